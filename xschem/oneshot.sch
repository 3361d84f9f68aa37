v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
oneshot.sch   reset pulse and spike from the comparator edge
------------------------------------------------------------------------------} -420 -1400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -1170 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -1140 0 0 {name=p3 lab=COMP}
C {devices/iopin.sym} 40 -1110 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} 40 -1080 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} 40 -1050 0 0 {name=p6 lab=RST}
C {devices/iopin.sym} 40 -1030 0 0 {name=p7 lab=SPIKE}
T {set: latchb = not ((COMP and armed) or latch)} 100 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -900 0 0 {name=MS1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -870 0 0 {name=l1 lab=setp}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l2 lab=COMP}
C {devices/lab_pin.sym} 220 -930 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -900 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=MS2
L=0.15
W=2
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
C {devices/lab_pin.sym} 420 -870 0 0 {name=l5 lab=setp}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l6 lab=armed}
C {devices/lab_pin.sym} 420 -930 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 420 -900 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -780 0 0 {name=MS3
L=0.15
W=2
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
C {devices/lab_pin.sym} 320 -750 0 0 {name=l9 lab=latchb}
C {devices/lab_pin.sym} 280 -780 0 0 {name=l10 lab=latch}
C {devices/lab_pin.sym} 320 -810 0 0 {name=l11 lab=setp}
C {devices/lab_pin.sym} 320 -780 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -650 0 0 {name=MS4
L=0.15
W=2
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
C {devices/lab_pin.sym} 220 -680 0 0 {name=l13 lab=latchb}
C {devices/lab_pin.sym} 180 -650 0 0 {name=l14 lab=COMP}
C {devices/lab_pin.sym} 220 -620 0 0 {name=l15 lab=setn}
C {devices/lab_pin.sym} 220 -650 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -550 0 0 {name=MS5
L=0.15
W=2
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
C {devices/lab_pin.sym} 220 -580 0 0 {name=l17 lab=setn}
C {devices/lab_pin.sym} 180 -550 0 0 {name=l18 lab=armed}
C {devices/lab_pin.sym} 220 -520 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 -550 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -650 0 0 {name=MS6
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
C {devices/lab_pin.sym} 420 -680 0 0 {name=l21 lab=latchb}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l22 lab=latch}
C {devices/lab_pin.sym} 420 -620 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l24 lab=VSS}
T {reset: latch = not (widthedge or latchb)} 600 -1000 0 0 0.25 0.25 {}
T {hold needs no input here: widthedge stays high until latchb rises} 600 -970 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -780 0 0 {name=MR2
L=0.15
W=3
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
C {devices/lab_pin.sym} 720 -750 0 0 {name=l29 lab=latch}
C {devices/lab_pin.sym} 680 -780 0 0 {name=l30 lab=latchb}
C {devices/lab_pin.sym} 720 -810 0 0 {name=l31 lab=resetq}
C {devices/lab_pin.sym} 720 -780 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -650 0 0 {name=MR4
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
C {devices/lab_pin.sym} 920 -680 0 0 {name=l37 lab=latch}
C {devices/lab_pin.sym} 880 -650 0 0 {name=l38 lab=latchb}
C {devices/lab_pin.sym} 920 -620 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 920 -650 0 0 {name=l40 lab=VSS}
T {output drivers} 1100 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MB1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -870 0 0 {name=l41 lab=resetb}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l42 lab=latch}
C {devices/lab_pin.sym} 1220 -930 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1220 -900 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -780 0 0 {name=MB2
L=0.15
W=2.5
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
C {devices/lab_pin.sym} 1220 -810 0 0 {name=l45 lab=resetb}
C {devices/lab_pin.sym} 1180 -780 0 0 {name=l46 lab=latch}
C {devices/lab_pin.sym} 1220 -750 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1220 -780 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=MC1
L=0.15
W=12
nf=4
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
C {devices/lab_pin.sym} 1420 -870 0 0 {name=l49 lab=RST}
C {devices/lab_pin.sym} 1380 -900 0 0 {name=l50 lab=resetb}
C {devices/lab_pin.sym} 1420 -930 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1420 -900 0 0 {name=l52 lab=VDD}
T {drives the 12 um switch gate, about 25 fF, in 0.1 ns} 1460 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -780 0 0 {name=MC2
L=0.15
W=4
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
C {devices/lab_pin.sym} 1420 -810 0 0 {name=l53 lab=RST}
C {devices/lab_pin.sym} 1380 -780 0 0 {name=l54 lab=resetb}
C {devices/lab_pin.sym} 1420 -750 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1420 -780 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -900 0 0 {name=MP1
L=0.15
W=2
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
C {devices/lab_pin.sym} 1720 -870 0 0 {name=l57 lab=SPIKE}
C {devices/lab_pin.sym} 1680 -900 0 0 {name=l58 lab=resetb}
C {devices/lab_pin.sym} 1720 -930 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1720 -900 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -780 0 0 {name=MP2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -810 0 0 {name=l61 lab=SPIKE}
C {devices/lab_pin.sym} 1680 -780 0 0 {name=l62 lab=resetb}
C {devices/lab_pin.sym} 1720 -750 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1720 -780 0 0 {name=l64 lab=VSS}
T {pulse width: starved rise of widthdel from latchb, one stage ahead of latch} 100 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -350 0 0 {name=MW1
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
C {devices/lab_pin.sym} 220 -320 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l66 lab=latchb}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l67 lab=widthdel}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -230 0 0 {name=MW2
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
C {devices/lab_pin.sym} 220 -260 0 0 {name=l69 lab=widthsrc}
C {devices/lab_pin.sym} 180 -230 0 0 {name=l70 lab=latchb}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l71 lab=widthdel}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -130 0 0 {name=MW3
L=1
W=16
nf=8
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
C {devices/lab_pin.sym} 220 -160 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 180 -130 0 0 {name=l74 lab=VBP}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l75 lab=widthsrc}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l76 lab=VDD}
T {8 P units on VBP: 8 uA copied straight from the IBIAS diode, so the slope holds over the corners} 260 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -230 0 0 {name=MCW
L=1.03
W=1.03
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
C {devices/lab_pin.sym} 470 -260 0 0 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 430 -230 0 0 {name=l202 lab=widthdel}
C {devices/lab_pin.sym} 470 -200 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 470 -230 0 0 {name=l204 lab=VSS}
T {gate oxide, not MIM: its corner shift runs against the gate delays} 500 -260 0 0 0.25 0.25 {}
T {1.06 um2 keeps RST at 1.02 ns or more over the crossings} 500 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -350 0 0 {name=MQ1
L=0.15
W=2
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
C {devices/lab_pin.sym} 670 -320 0 0 {name=l79 lab=widthtrip}
C {devices/lab_pin.sym} 630 -350 0 0 {name=l80 lab=widthdel}
C {devices/lab_pin.sym} 670 -380 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 670 -350 0 0 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 -230 0 0 {name=MQ2
L=1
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
C {devices/lab_pin.sym} 670 -260 0 0 {name=l83 lab=widthtrip}
C {devices/lab_pin.sym} 630 -230 0 0 {name=l84 lab=widthdel}
C {devices/lab_pin.sym} 670 -200 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 670 -230 0 0 {name=l86 lab=VSS}
T {re-arm hold: starved rise of holddel} 900 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -450 0 0 {name=MH1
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
C {devices/lab_pin.sym} 1020 -420 0 0 {name=l87 lab=holdsrc}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l88 lab=VBP}
C {devices/lab_pin.sym} 1020 -480 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l90 lab=VDD}
T {1 P unit, 1 uA on about 10 fF: re-arms about 18 ns after RST falls at tt} 1060 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -330 0 0 {name=MH2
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
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l91 lab=holddel}
C {devices/lab_pin.sym} 980 -330 0 0 {name=l92 lab=widthedge}
C {devices/lab_pin.sym} 1020 -360 0 0 {name=l93 lab=holdsrc}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MH3
L=0.15
W=2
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
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l95 lab=holddel}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l96 lab=widthedge}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l98 lab=VSS}
T {empties holddel while widthedge is high} 1060 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -230 0 0 {name=CH model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -260 0 0 {name=l99 lab=holddel}
C {devices/lab_pin.sym} 1250 -200 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -350 0 0 {name=MD1
L=0.15
W=2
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
C {devices/lab_pin.sym} 1470 -320 0 0 {name=l101 lab=hold}
C {devices/lab_pin.sym} 1430 -350 0 0 {name=l102 lab=holddel}
C {devices/lab_pin.sym} 1470 -380 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1470 -350 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -230 0 0 {name=MD2
L=1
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
C {devices/lab_pin.sym} 1470 -260 0 0 {name=l105 lab=hold}
C {devices/lab_pin.sym} 1430 -230 0 0 {name=l106 lab=holddel}
C {devices/lab_pin.sym} 1470 -200 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1470 -230 0 0 {name=l108 lab=VSS}
T {weak long pull-down limits crowbar on the slow holddel ramp} 1510 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -350 0 0 {name=ME1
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
C {devices/lab_pin.sym} 1720 -320 0 0 {name=l109 lab=armed}
C {devices/lab_pin.sym} 1680 -350 0 0 {name=l110 lab=hold}
C {devices/lab_pin.sym} 1720 -380 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1720 -350 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -230 0 0 {name=ME2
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
C {devices/lab_pin.sym} 1720 -260 0 0 {name=l113 lab=armed}
C {devices/lab_pin.sym} 1680 -230 0 0 {name=l114 lab=hold}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1720 -230 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -350 0 0 {name=MQ3
L=0.15
W=2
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
C {devices/lab_pin.sym} 820 -320 0 0 {name=l301 lab=widthedge}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l302 lab=widthtrip}
C {devices/lab_pin.sym} 820 -380 0 0 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 820 -350 0 0 {name=l304 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -230 0 0 {name=MQ4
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
C {devices/lab_pin.sym} 820 -260 0 0 {name=l305 lab=widthedge}
C {devices/lab_pin.sym} 780 -230 0 0 {name=l306 lab=widthtrip}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l308 lab=VSS}
T {strong pfet, long weak nfet: the trip rises with VDD, so the ramp} 640 -120 0 0 0.25 0.25 {}
T {shortens where a low supply slows the gates} 640 -95 0 0 0.25 0.25 {}
T {long reset: widthedge stays high for about 0.3 ns or more, so holddel empties} 100 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1250 0 0 {name=MR5
L=0.15
W=3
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
C {devices/lab_pin.sym} 720 -1280 0 0 {name=l401 lab=VDD}
C {devices/lab_pin.sym} 680 -1250 0 0 {name=l402 lab=widthedge}
C {devices/lab_pin.sym} 720 -1220 0 0 {name=l403 lab=resetq}
C {devices/lab_pin.sym} 720 -1250 0 0 {name=l404 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1250 0 0 {name=MR6
L=0.15
W=2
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
C {devices/lab_pin.sym} 920 -1280 0 0 {name=l405 lab=latch}
C {devices/lab_pin.sym} 880 -1250 0 0 {name=l406 lab=widthedge}
C {devices/lab_pin.sym} 920 -1220 0 0 {name=l407 lab=VSS}
C {devices/lab_pin.sym} 920 -1250 0 0 {name=l408 lab=VSS}
T {widthedge ends the pulse itself, four stages sooner than through hold} 700 -1320 0 0 0.25 0.25 {}
T {small MS1: COMP sees little load, and the rise of latchb is not timed} 100 -970 0 0 0.25 0.25 {}
T {MS4 and MS5 at 2 um: COMP sets latchb in about 0.1 ns} 100 -940 0 0 0.25 0.25 {}
T {MB1 and MB2 drive the RST and SPIKE inverters, 19 um of gate} 1100 -970 0 0 0.25 0.25 {}
T {MW2 at 1 um: a small switch keeps latchb light} 100 -30 0 0 0.25 0.25 {}
T {MQ3 at 2 um: widthedge drives the latch reset and the hold} 640 -70 0 0 0.25 0.25 {}
T {MR2 and MR5 at 3 um: two series pfets raise latch as fast as one of 1.5 um} 700 -1350 0 0 0.25 0.25 {}
