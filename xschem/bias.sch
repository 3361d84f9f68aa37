v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
bias.sch   VBP and VBN from the 1 uA bench current
------------------------------------------------------------------------------} -420 -1400 0 0 0.3 0.3 {}
T {P unit: 2 um / 1 um lvt carries 1 uA, VBP is its gate} 60 -420 0 0 0.3 0.3 {}
T {metal tie: VBP is the IBIAS diode node under its own pin name} 360 -420 0 0 0.3 0.3 {}
T {P unit copy feeds the N unit} 60 -120 0 0 0.3 0.3 {}
T {N unit: 1 um / 1 um carries 1 uA, VBN is its gate} 360 -120 0 0 0.3 0.3 {}
T {25 um2 gate decoupling holds VBN within 25 mV when the width delay switches} 660 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -570 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -540 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} 40 -510 0 0 {name=p4 lab=VBP}
C {devices/iopin.sym} 40 -480 0 0 {name=p5 lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -340 0 0 {name=M1
L=1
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
C {devices/lab_pin.sym} 160 -370 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 120 -340 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 160 -310 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 160 -340 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/res_generic_m1.sym} 440 -340 0 0 {name=R1
W=1
L=1
model=res_generic_m1
mult=1}
C {devices/lab_pin.sym} 440 -370 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 440 -310 0 0 {name=l6 lab=VBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -200 0 0 {name=M2
L=1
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
C {devices/lab_pin.sym} 160 -230 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l8 lab=VBP}
C {devices/lab_pin.sym} 160 -170 0 0 {name=l9 lab=VBN}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 -200 0 0 {name=M3
L=1
W=1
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
C {devices/lab_pin.sym} 460 -230 0 0 {name=l11 lab=VBN}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l12 lab=VBN}
C {devices/lab_pin.sym} 460 -170 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 -200 0 0 {name=M4
L=5
W=5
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
C {devices/lab_pin.sym} 760 -230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l16 lab=VBN}
C {devices/lab_pin.sym} 760 -170 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l18 lab=VSS}
