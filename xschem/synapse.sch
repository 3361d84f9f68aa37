v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
synapse.sch   self-biased cascode mirror with weight slices
------------------------------------------------------------------------------} -420 -1160 0 0 0.3 0.3 {}
T {Input branch MP1, MP3, MNB and each output slice follow
"A Compact Wide-swing Self-biased Cascode Current Mirror for Wide
Dynamic-range Applications", Section III, Fig. 3(b).} -420 -1040 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -840 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -800 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -380 -760 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -380 -720 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -380 -680 0 0 {name=p5 lab=WEIGHT1}
C {devices/ipin.sym} -380 -640 0 0 {name=p6 lab=WEIGHT0}
T {Headers} 60 -860 0 0 0.3 0.3 {}
T {pfet_01v8 of L = 0.5, since an lvt or minimum-length header is not off at
ff_hot. 20/0.5 drops 2.3 mV at 5 uA, so both input units drop 2.3 mV at 10 uA
in, and one off passes 1.6 pA at ff_hot. The input has two units because it
carries two slices' current, so every header drops alike. Gates of MH1 and
MH2_0 at VSS keep the input and slice 0 always on.} 1740 -840 0 0 0.2 0.2 {}
T {Mirror, 4 units in, 2 a slice} 60 -620 0 0 0.3 0.3 {}
T {Cascodes, 4 half units in, 2 a slice} 60 -380 0 0 0.3 0.3 {}
T {288 um2 in and 144 um2 a slice, every slice at the input's current
density, so the weight is set by unit count. The enabled units at weight 1
load X with 576 um2, as the 1:1 mirror did. An off slice's gates still load
X in weak inversion, which start-up at 100 nA sees. Slices 0 and 1 of
144 um2 give 3 sigma of 1.8 % at w = 0.5. Total W/L 2 a side keeps V_SG
high enough at 30 nA for the cascode and low enough at 10 uA to keep IN
above 0.5 V.} 3540 -600 0 0 0.2 0.2 {}
T {12.5/1 half units, so that each slice lies about the centre. W/L 50 a side
keeps V_SG low enough for 100 mV of mirror V_SD at 10 uA and at sf, -40 C.
The off slices' cascodes load IN too, so L = 1 keeps all twelve at 150 um2,
under the 400 um2 of the 1:1 mirror, and start-up at 100 nA near the
1:1 mirror's 7.3 us. nf = 2 shares each half unit's drain on OUT.} 3540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -760 0 0 {name=MH1A
L=0.5
W=20
nf=2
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
C {devices/lab_pin.sym} 120 -790 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 -760 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 120 -760 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 120 -730 0 1 {name=l4 lab=SOURCE1}
C {sky130_fd_pr/pfet_01v8.sym} 300 -760 0 0 {name=MH1B
L=0.5
W=20
nf=2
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
C {devices/lab_pin.sym} 320 -790 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -760 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 320 -760 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l8 lab=SOURCE1}
C {sky130_fd_pr/pfet_01v8.sym} 500 -760 0 0 {name=MH2_0
L=0.5
W=20
nf=2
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
C {devices/lab_pin.sym} 520 -790 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 480 -760 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 520 -760 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 520 -730 0 1 {name=l12 lab=SOURCE2_0}
C {sky130_fd_pr/pfet_01v8.sym} 700 -760 0 0 {name=MH2_1
L=0.5
W=20
nf=2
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
C {devices/lab_pin.sym} 720 -790 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 680 -760 0 0 {name=l14 lab=GATE1}
C {devices/lab_pin.sym} 720 -760 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l16 lab=SOURCE2_1}
C {sky130_fd_pr/pfet_01v8.sym} 900 -760 0 0 {name=MH2_2
L=0.5
W=20
nf=2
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
C {devices/lab_pin.sym} 920 -790 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 880 -760 0 0 {name=l18 lab=GATE2}
C {devices/lab_pin.sym} 920 -760 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l20 lab=SOURCE2_2}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -760 0 0 {name=MH2_3
L=0.5
W=20
nf=2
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
C {devices/lab_pin.sym} 1120 -790 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1080 -760 0 0 {name=l22 lab=GATE3}
C {devices/lab_pin.sym} 1120 -760 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l24 lab=SOURCE2_3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -520 0 0 {name=MP1A
L=12
W=6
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
C {devices/lab_pin.sym} 120 -550 0 1 {name=l25 lab=SOURCE1}
C {devices/lab_pin.sym} 80 -520 0 0 {name=l26 lab=X}
C {devices/lab_pin.sym} 120 -520 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 120 -490 0 1 {name=l28 lab=DRAIN1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -520 0 0 {name=MP1B
L=12
W=6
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
C {devices/lab_pin.sym} 320 -550 0 1 {name=l29 lab=SOURCE1}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l30 lab=X}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l32 lab=DRAIN1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -520 0 0 {name=MP1C
L=12
W=6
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
C {devices/lab_pin.sym} 520 -550 0 1 {name=l33 lab=SOURCE1}
C {devices/lab_pin.sym} 480 -520 0 0 {name=l34 lab=X}
C {devices/lab_pin.sym} 520 -520 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 520 -490 0 1 {name=l36 lab=DRAIN1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -520 0 0 {name=MP1D
L=12
W=6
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
C {devices/lab_pin.sym} 720 -550 0 1 {name=l37 lab=SOURCE1}
C {devices/lab_pin.sym} 680 -520 0 0 {name=l38 lab=X}
C {devices/lab_pin.sym} 720 -520 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 720 -490 0 1 {name=l40 lab=DRAIN1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -520 0 0 {name=MP2_0A
L=12
W=6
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
C {devices/lab_pin.sym} 920 -550 0 1 {name=l41 lab=SOURCE2_0}
C {devices/lab_pin.sym} 880 -520 0 0 {name=l42 lab=X}
C {devices/lab_pin.sym} 920 -520 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 920 -490 0 1 {name=l44 lab=DRAIN2_0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -520 0 0 {name=MP2_0B
L=12
W=6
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
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l45 lab=SOURCE2_0}
C {devices/lab_pin.sym} 1080 -520 0 0 {name=l46 lab=X}
C {devices/lab_pin.sym} 1120 -520 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1120 -490 0 1 {name=l48 lab=DRAIN2_0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -520 0 0 {name=MP2_1A
L=12
W=6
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
C {devices/lab_pin.sym} 1320 -550 0 1 {name=l49 lab=SOURCE2_1}
C {devices/lab_pin.sym} 1280 -520 0 0 {name=l50 lab=X}
C {devices/lab_pin.sym} 1320 -520 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1320 -490 0 1 {name=l52 lab=DRAIN2_1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -520 0 0 {name=MP2_1B
L=12
W=6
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
C {devices/lab_pin.sym} 1520 -550 0 1 {name=l53 lab=SOURCE2_1}
C {devices/lab_pin.sym} 1480 -520 0 0 {name=l54 lab=X}
C {devices/lab_pin.sym} 1520 -520 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1520 -490 0 1 {name=l56 lab=DRAIN2_1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -520 0 0 {name=MP2_2A
L=12
W=6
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
C {devices/lab_pin.sym} 1720 -550 0 1 {name=l57 lab=SOURCE2_2}
C {devices/lab_pin.sym} 1680 -520 0 0 {name=l58 lab=X}
C {devices/lab_pin.sym} 1720 -520 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1720 -490 0 1 {name=l60 lab=DRAIN2_2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -520 0 0 {name=MP2_2B
L=12
W=6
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
C {devices/lab_pin.sym} 1920 -550 0 1 {name=l61 lab=SOURCE2_2}
C {devices/lab_pin.sym} 1880 -520 0 0 {name=l62 lab=X}
C {devices/lab_pin.sym} 1920 -520 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1920 -490 0 1 {name=l64 lab=DRAIN2_2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -520 0 0 {name=MP2_3A
L=12
W=6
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
C {devices/lab_pin.sym} 2120 -550 0 1 {name=l65 lab=SOURCE2_3}
C {devices/lab_pin.sym} 2080 -520 0 0 {name=l66 lab=X}
C {devices/lab_pin.sym} 2120 -520 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2120 -490 0 1 {name=l68 lab=DRAIN2_3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -520 0 0 {name=MP2_3B
L=12
W=6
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
C {devices/lab_pin.sym} 2320 -550 0 1 {name=l69 lab=SOURCE2_3}
C {devices/lab_pin.sym} 2280 -520 0 0 {name=l70 lab=X}
C {devices/lab_pin.sym} 2320 -520 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2320 -490 0 1 {name=l72 lab=DRAIN2_3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -280 0 0 {name=MP3A
L=1
W=12.5
nf=2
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
C {devices/lab_pin.sym} 120 -310 0 1 {name=l73 lab=DRAIN1}
C {devices/lab_pin.sym} 80 -280 0 0 {name=l74 lab=IN}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l76 lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -280 0 0 {name=MP3B
L=1
W=12.5
nf=2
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
C {devices/lab_pin.sym} 320 -310 0 1 {name=l77 lab=DRAIN1}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l78 lab=IN}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l80 lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -280 0 0 {name=MP3C
L=1
W=12.5
nf=2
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
C {devices/lab_pin.sym} 520 -310 0 1 {name=l81 lab=DRAIN1}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l82 lab=IN}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l84 lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -280 0 0 {name=MP3D
L=1
W=12.5
nf=2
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
C {devices/lab_pin.sym} 720 -310 0 1 {name=l85 lab=DRAIN1}
C {devices/lab_pin.sym} 680 -280 0 0 {name=l86 lab=IN}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l88 lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -280 0 0 {name=MP4_0A
L=1
W=12.5
nf=2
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
C {devices/lab_pin.sym} 920 -310 0 1 {name=l89 lab=DRAIN2_0}
C {devices/lab_pin.sym} 880 -280 0 0 {name=l90 lab=IN}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l92 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -280 0 0 {name=MP4_0B
L=1
W=12.5
nf=2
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
C {devices/lab_pin.sym} 1120 -310 0 1 {name=l93 lab=DRAIN2_0}
C {devices/lab_pin.sym} 1080 -280 0 0 {name=l94 lab=IN}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l96 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -280 0 0 {name=MP4_1A
L=1
W=12.5
nf=2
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
C {devices/lab_pin.sym} 1320 -310 0 1 {name=l97 lab=DRAIN2_1}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l98 lab=IN}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l100 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -280 0 0 {name=MP4_1B
L=1
W=12.5
nf=2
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
C {devices/lab_pin.sym} 1520 -310 0 1 {name=l101 lab=DRAIN2_1}
C {devices/lab_pin.sym} 1480 -280 0 0 {name=l102 lab=IN}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l104 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -280 0 0 {name=MP4_2A
L=1
W=12.5
nf=2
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
C {devices/lab_pin.sym} 1720 -310 0 1 {name=l105 lab=DRAIN2_2}
C {devices/lab_pin.sym} 1680 -280 0 0 {name=l106 lab=IN}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l108 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -280 0 0 {name=MP4_2B
L=1
W=12.5
nf=2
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
C {devices/lab_pin.sym} 1920 -310 0 1 {name=l109 lab=DRAIN2_2}
C {devices/lab_pin.sym} 1880 -280 0 0 {name=l110 lab=IN}
C {devices/lab_pin.sym} 1920 -280 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l112 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -280 0 0 {name=MP4_3A
L=1
W=12.5
nf=2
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
C {devices/lab_pin.sym} 2120 -310 0 1 {name=l113 lab=DRAIN2_3}
C {devices/lab_pin.sym} 2080 -280 0 0 {name=l114 lab=IN}
C {devices/lab_pin.sym} 2120 -280 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=l116 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -280 0 0 {name=MP4_3B
L=1
W=12.5
nf=2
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
C {devices/lab_pin.sym} 2320 -310 0 1 {name=l117 lab=DRAIN2_3}
C {devices/lab_pin.sym} 2280 -280 0 0 {name=l118 lab=IN}
C {devices/lab_pin.sym} 2320 -280 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l120 lab=OUT}
T {Bias device} 60 -100 0 0 0.3 0.3 {}
T {Body at VSS raises V_T at low current (Section III).
W/L 73 sets V_GS low enough at 30 nA on fast, hot corners, where MP1
has the least V_SG, and high enough to stay saturated at 100 nA at ss_cold.} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNB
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=l121 lab=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 120 30 0 1 {name=l124 lab=IN}
T {Slice decoder} 1260 -100 0 0 0.3 0.3 {}
T {Thermometer of WEIGHT: GATE1 = NOR (01 and up), GATE2 = NOT WEIGHT1
(10 and up), GATE3 = NAND (11). A low gate turns its header on. Minimum
logic: the gates are static loads.} 2200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MD1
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
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l126 lab=WEIGHT1}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l128 lab=NOR_MID}
C {sky130_fd_pr/pfet_01v8.sym} 1300 120 0 0 {name=MD2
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
C {devices/lab_pin.sym} 1320 90 0 1 {name=l129 lab=NOR_MID}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l130 lab=WEIGHT0}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l132 lab=GATE1}
C {sky130_fd_pr/nfet_01v8.sym} 1300 240 0 0 {name=MD3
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
C {devices/lab_pin.sym} 1320 210 0 1 {name=l133 lab=GATE1}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l134 lab=WEIGHT1}
C {devices/lab_pin.sym} 1320 240 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 360 0 0 {name=MD4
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
C {devices/lab_pin.sym} 1320 330 0 1 {name=l137 lab=GATE1}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l138 lab=WEIGHT0}
C {devices/lab_pin.sym} 1320 360 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MD5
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
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l142 lab=WEIGHT1}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l144 lab=GATE2}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=MD6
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
C {devices/lab_pin.sym} 1620 90 0 1 {name=l145 lab=GATE2}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l146 lab=WEIGHT1}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MD7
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
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l150 lab=WEIGHT1}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l152 lab=GATE3}
C {sky130_fd_pr/pfet_01v8.sym} 1900 120 0 0 {name=MD8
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
C {devices/lab_pin.sym} 1920 90 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1880 120 0 0 {name=l154 lab=WEIGHT0}
C {devices/lab_pin.sym} 1920 120 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l156 lab=GATE3}
C {sky130_fd_pr/nfet_01v8.sym} 1900 240 0 0 {name=MD9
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
C {devices/lab_pin.sym} 1920 210 0 1 {name=l157 lab=GATE3}
C {devices/lab_pin.sym} 1880 240 0 0 {name=l158 lab=WEIGHT1}
C {devices/lab_pin.sym} 1920 240 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l160 lab=NAND_MID}
C {sky130_fd_pr/nfet_01v8.sym} 1900 360 0 0 {name=MD10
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
C {devices/lab_pin.sym} 1920 330 0 1 {name=l161 lab=NAND_MID}
C {devices/lab_pin.sym} 1880 360 0 0 {name=l162 lab=WEIGHT0}
C {devices/lab_pin.sym} 1920 360 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1920 390 0 1 {name=l164 lab=VSS}
