v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
comparator.sch   two-stage continuous-time comparator with lvt input pair
------------------------------------------------------------------------------} -420 -1400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -840 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} 40 -810 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} 40 -780 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} 40 -750 0 0 {name=p6 lab=OUT}
T {first stage} 100 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -600 0 0 {name=MT
L=1
W=60
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 lab=VDD}
T {30 P units, 30 uA: the comparator draws 35.6 uA at ff_hot, inside its 40 uA budget} 260 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -450 0 0 {name=M1
L=0.45
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l8 lab=VDD}
T {7.2 um2 a side for 5.7 mV of pair sigma at lvt's 10.9 mV um} 260 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -450 0 0 {name=M2
L=0.45
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l12 lab=VDD}
T {L = 0.45 lifts V_SG for headroom over x; shorter would leave the first stage too little gain, longer too slow a y} 660 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=M3
L=0.75
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l16 lab=VSS}
T {lvt loads hold x near 0.57 V at ff, 85 C, so the pair stays saturated at 0.375 V in; 4.5 um2 against lvt's 5.5 mV um} 260 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=M4
L=0.75
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l20 lab=VSS}
T {second stage and output} 100 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 0 {name=M5
L=0.15
W=1.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l21 lab=b}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l22 lab=y}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l24 lab=VSS}
T {lvt like the loads, so y at the trip stays within 0.13 V of x and the saturated pair divides it by 15; short, so y stays light} 1060 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -450 0 0 {name=M6
L=0.5
W=10
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -420 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 1020 -480 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l28 lab=VDD}
T {5 short P units: light b against the ramp lag, about 12 uA, drawn only while INP is above INN} 1060 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -450 0 0 {name=M7
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -420 0 0 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 1380 -450 0 0 {name=l30 lab=b}
C {devices/lab_pin.sym} 1420 -480 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1420 -450 0 0 {name=l32 lab=VDD}
T {strong lvt pull-up sets the trip point high, so b falls less} 1460 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=M8
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l34 lab=b}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l36 lab=VSS}
