v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
membrane.sch   2 pF membrane capacitor and reset switch
------------------------------------------------------------------------------} -420 -1400 0 0 0.3 0.3 {}
T {4 x 500 fF: 15.62 um square at 2.0 fF/um2 plus edge, top plate on VMEM} 100 -420 0 0 0.3 0.3 {}
T {18 um: 1 ns of RST leaves under 2 mV at 10 uA at 85 C and 1.62 V too} 700 -420 0 0 0.3 0.3 {}
T {two fingers share one drain, so VMEM sees half the junction, and 0.03 nA off at ff_hot} 700 -390 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=VMEM}
C {devices/iopin.sym} 40 -570 0 0 {name=p2 lab=RST}
C {devices/iopin.sym} 40 -540 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -300 0 0 {name=C1 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l1 lab=VMEM}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -300 0 0 {name=C2 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -330 0 0 {name=l3 lab=VMEM}
C {devices/lab_pin.sym} 340 -270 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -300 0 0 {name=C3 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l5 lab=VMEM}
C {devices/lab_pin.sym} 460 -270 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -300 0 0 {name=C4 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l7 lab=VMEM}
C {devices/lab_pin.sym} 580 -270 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M1
L=0.15
W=18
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
C {devices/lab_pin.sym} 820 -330 0 0 {name=l9 lab=VMEM}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l10 lab=RST}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l12 lab=VSS}
