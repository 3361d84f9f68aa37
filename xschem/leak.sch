v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
leak.sch   switched 10, 20 and 40 nA sinks on VMEM
------------------------------------------------------------------------------} -420 -1400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -1170 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -1140 0 0 {name=p3 lab=VBP}
C {devices/iopin.sym} 40 -1080 0 0 {name=p5 lab=LEAK2}
C {devices/iopin.sym} 40 -1050 0 0 {name=p6 lab=LEAK1}
C {devices/iopin.sym} 40 -1020 0 0 {name=p7 lab=LEAK0}
C {devices/iopin.sym} 40 -990 0 0 {name=p8 lab=VMEM}
T {local reference} 100 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -900 0 0 {name=MP1
L=7.5
W=2.5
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
C {devices/lab_pin.sym} 160 -930 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 120 -900 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 160 -870 0 0 {name=l3 lab=nbias}
C {devices/lab_pin.sym} 160 -900 0 0 {name=l4 lab=VDD}
T {2.5 um / 7.5 um lvt on VBP: 107 nA within 1 % over the corners} 240 -960 0 0 0.25 0.25 {}
T {7 % above 100 nA, because a unit holds its current only above 90 mV of VMEM} 240 -930 0 0 0.25 0.25 {}
T {one long device, since a stack of bias-diode copies loses 25 % to body effect} 240 -900 0 0 0.25 0.25 {}
T {The reference is one mirror from IBIAS through VBP} 100 -1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -700 0 0 {name=MD
L=7
W=0.7
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -730 0 0 {name=l5 lab=nbias}
C {devices/lab_pin.sym} 120 -700 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 160 -670 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 160 -700 0 0 {name=l8 lab=VSS}
T {10 units carry the reference, so a unit sinks a tenth of it} 240 -730 0 0 0.25 0.25 {}
T {0.7 um / 7 um: weak inversion at 10 nA, saturated about 90 mV above VSS} 240 -700 0 0 0.25 0.25 {}
T {4.9 um2 a unit: sigma about 4 % against the reference, 6 fF on VMEM for all seven} 240 -670 0 0 0.25 0.25 {}
T {sinks: 17 N units in one row, the bits centred among the diode units} 700 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -900 0 0 {name=MU0
L=7
W=0.7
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
C {devices/lab_pin.sym} 820 -930 0 0 {name=l9 lab=VMEM}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l10 lab=gate0}
C {devices/lab_pin.sym} 820 -870 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 -900 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -700 0 0 {name=MG0
L=0.5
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
C {devices/lab_pin.sym} 720 -730 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l14 lab=LEAK0}
C {devices/lab_pin.sym} 720 -670 0 0 {name=l15 lab=gate0}
C {devices/lab_pin.sym} 720 -700 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -700 0 0 {name=MO0
L=0.5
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
C {devices/lab_pin.sym} 920 -730 0 0 {name=l17 lab=gate0}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l18 lab=off0}
C {devices/lab_pin.sym} 920 -670 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=MIP0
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l22 lab=LEAK0}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l23 lab=off0}
C {devices/lab_pin.sym} 820 -500 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MIN0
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
C {devices/lab_pin.sym} 820 -430 0 0 {name=l25 lab=off0}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l26 lab=LEAK0}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -900 0 0 {name=MU1
L=7
W=0.7
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -930 0 0 {name=l29 lab=VMEM}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l30 lab=gate1}
C {devices/lab_pin.sym} 1220 -870 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 -900 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -700 0 0 {name=MG1
L=0.5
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
C {devices/lab_pin.sym} 1120 -730 0 0 {name=l33 lab=nbias}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l34 lab=LEAK1}
C {devices/lab_pin.sym} 1120 -670 0 0 {name=l35 lab=gate1}
C {devices/lab_pin.sym} 1120 -700 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -700 0 0 {name=MO1
L=0.5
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
C {devices/lab_pin.sym} 1320 -730 0 0 {name=l37 lab=gate1}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l38 lab=off1}
C {devices/lab_pin.sym} 1320 -670 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1320 -700 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MIP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l42 lab=LEAK1}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l43 lab=off1}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MIN1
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
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l45 lab=off1}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l46 lab=LEAK1}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -900 0 0 {name=MU2
L=7
W=0.7
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -930 0 0 {name=l49 lab=VMEM}
C {devices/lab_pin.sym} 1580 -900 0 0 {name=l50 lab=gate2}
C {devices/lab_pin.sym} 1620 -870 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1620 -900 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -700 0 0 {name=MG2
L=0.5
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
C {devices/lab_pin.sym} 1520 -730 0 0 {name=l53 lab=nbias}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l54 lab=LEAK2}
C {devices/lab_pin.sym} 1520 -670 0 0 {name=l55 lab=gate2}
C {devices/lab_pin.sym} 1520 -700 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -700 0 0 {name=MO2
L=0.5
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
C {devices/lab_pin.sym} 1720 -730 0 0 {name=l57 lab=gate2}
C {devices/lab_pin.sym} 1680 -700 0 0 {name=l58 lab=off2}
C {devices/lab_pin.sym} 1720 -670 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1720 -700 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=MIP2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -530 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l62 lab=LEAK2}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l63 lab=off2}
C {devices/lab_pin.sym} 1620 -500 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MIN2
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
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l65 lab=off2}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l66 lab=LEAK2}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l68 lab=VSS}
T {1, 2 and 4 units: 10, 20 and 40 nA} 800 -960 0 0 0.25 0.25 {}
T {the bits switch the unit gates, so only the unit drains touch VMEM} 800 -930 0 0 0.25 0.25 {}
T {and an off unit sits at V_GS = 0 with pA of leakage at ff_hot} 800 -900 0 0 0.25 0.25 {}
T {gate pass and pull-down 0.5 um long, so their leakage stays off nbias} 800 -640 0 0 0.25 0.25 {}
T {bit inverters of minimum size drive the pull-downs} 800 -340 0 0 0.25 0.25 {}
