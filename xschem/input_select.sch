v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
input_select.sch   pixel or calibration current onto IN
------------------------------------------------------------------------------} -420 -560 0 0 0.3 0.3 {}
T {CAL inverter} 60 -380 0 0 0.3 0.3 {}
T {Pass devices} 360 -380 0 0 0.3 0.3 {}
T {Parking} 360 -180 0 0 0.3 0.3 {}
T {Minimum size, it only drives four gates.} 160 -240 0 0 0.2 0.2 {}
T {MNPIX at W/L 53 keeps the drop at 10 uA under 40 mV at every corner
and crossing (fs, 85 C, 1.98 V puts IN highest). MNCAL carries 2 uA only.
Off, the gate sits at least 0.5 V below both ends, so the leakage is negligible.} 700 -320 0 0 0.2 0.2 {}
T {Copy of the synapse bias device with its drain at VDD. The parked
source sits 30 to 100 mV above IN at the same current up to 2 uA,
so switching moves little charge on the column line.} 1000 -80 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -340 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -300 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -380 -260 0 0 {name=p3 lab=IIN}
C {devices/iopin.sym} -380 -220 0 0 {name=p4 lab=ICAL}
C {devices/iopin.sym} -380 -180 0 0 {name=p5 lab=CAL}
C {devices/iopin.sym} -380 -140 0 0 {name=p6 lab=IN}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MPI
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l2 lab=CAL}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l4 lab=CAL_N}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MNI
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l5 lab=CAL_N}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l6 lab=CAL}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MNPIX
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l9 lab=IN}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l10 lab=CAL_N}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l12 lab=IIN}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MNCAL
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l13 lab=IN}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l14 lab=CAL}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l16 lab=ICAL}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MNPIXPARK
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l17 lab=PARK}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 lab=CAL}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l20 lab=IIN}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MNCALPARK
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l21 lab=PARK}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l22 lab=CAL_N}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l24 lab=ICAL}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MNR
L=0.15
W=11
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l28 lab=PARK}
