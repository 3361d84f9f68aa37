v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
synapse.sch   self-biased wide-swing cascode PMOS mirror
------------------------------------------------------------------------------} -420 -760 0 0 0.3 0.3 {}
T {Input branch MP1, MP3, MNB and output branch MP2, MP4 follow
"A Compact Wide-swing Self-biased Cascode Current Mirror for Wide
Dynamic-range Applications", Section III, Fig. 3(b).} -420 -640 0 0 0.25 0.25 {}
T {Mirror, 4 units a side} 60 -520 0 0 0.3 0.3 {}
T {Cascodes, 2 units a side} 60 -280 0 0 0.3 0.3 {}
T {Bias device} 60 -60 0 0 0.3 0.3 {}
T {288 um2 a side for sigma 1.5 % at 100 nA. A larger gate slows the
start-up at 100 nA past 10 us. Total W/L 2 keeps V_SG high enough at
30 nA for the cascode and low enough at 10 uA to keep IN above 0.5 V.} 1740 -480 0 0 0.2 0.2 {}
T {W/L 50 a side keeps V_SG low enough for 100 mV of mirror V_SD at 10 uA
and at sf, -40 C, where the bias device is in triode and V_SD is
V_SG1 - V_SG3. L = 2 keeps the gate on IN small for start-up at 100 nA
and still limits the DIBL difference between MP3 and MP4.
nf = 4 halves the drain area that MP4 adds to OUT.} 1340 -240 0 0 0.2 0.2 {}
T {Body at VSS raises V_T at low current (Section III).
W/L 73 sets V_GS low enough at 30 nA on fast, hot corners, where MP1
has the least V_SG, and high enough to stay saturated at 100 nA at ss_cold.} 240 -20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -400 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -380 -360 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -380 -320 0 0 {name=p4 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -440 0 0 {name=MP1A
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
C {devices/lab_pin.sym} 120 -470 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 -440 0 0 {name=l2 lab=X}
C {devices/lab_pin.sym} 120 -440 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l4 lab=DRAIN1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -440 0 0 {name=MP1B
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
C {devices/lab_pin.sym} 320 -470 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l6 lab=X}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l8 lab=DRAIN1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -440 0 0 {name=MP1C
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
C {devices/lab_pin.sym} 520 -470 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 480 -440 0 0 {name=l10 lab=X}
C {devices/lab_pin.sym} 520 -440 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l12 lab=DRAIN1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -440 0 0 {name=MP1D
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
C {devices/lab_pin.sym} 720 -470 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l14 lab=X}
C {devices/lab_pin.sym} 720 -440 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l16 lab=DRAIN1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -440 0 0 {name=MP2A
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
C {devices/lab_pin.sym} 960 -470 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 920 -440 0 0 {name=l18 lab=X}
C {devices/lab_pin.sym} 960 -440 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 960 -410 0 1 {name=l20 lab=DRAIN2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -440 0 0 {name=MP2B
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
C {devices/lab_pin.sym} 1160 -470 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1120 -440 0 0 {name=l22 lab=X}
C {devices/lab_pin.sym} 1160 -440 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1160 -410 0 1 {name=l24 lab=DRAIN2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -440 0 0 {name=MP2C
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
C {devices/lab_pin.sym} 1360 -470 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1320 -440 0 0 {name=l26 lab=X}
C {devices/lab_pin.sym} 1360 -440 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1360 -410 0 1 {name=l28 lab=DRAIN2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -440 0 0 {name=MP2D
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
C {devices/lab_pin.sym} 1560 -470 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1520 -440 0 0 {name=l30 lab=X}
C {devices/lab_pin.sym} 1560 -440 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1560 -410 0 1 {name=l32 lab=DRAIN2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=MP3A
L=2
W=50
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
C {devices/lab_pin.sym} 120 -230 0 1 {name=l33 lab=DRAIN1}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l34 lab=IN}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l36 lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MP3B
L=2
W=50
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
C {devices/lab_pin.sym} 320 -230 0 1 {name=l37 lab=DRAIN1}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l38 lab=IN}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l40 lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -200 0 0 {name=MP4A
L=2
W=50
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
C {devices/lab_pin.sym} 960 -230 0 1 {name=l41 lab=DRAIN2}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l42 lab=IN}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 960 -170 0 1 {name=l44 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -200 0 0 {name=MP4B
L=2
W=50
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
C {devices/lab_pin.sym} 1160 -230 0 1 {name=l45 lab=DRAIN2}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l46 lab=IN}
C {devices/lab_pin.sym} 1160 -200 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1160 -170 0 1 {name=l48 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=MNB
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
C {devices/lab_pin.sym} 120 10 0 1 {name=l49 lab=X}
C {devices/lab_pin.sym} 80 40 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 120 40 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 120 70 0 1 {name=l52 lab=IN}
