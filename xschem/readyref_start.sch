v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* readyref_start.sch  start-up for bias and core, PGOOD
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Bias zero-current sense} -40 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPUA
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=MPU_1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {12 x 0.42/20 LVT, 55 to 140 nA, still wins at 1 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MPUB
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=MPU_1}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=MPU_2}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MPUC
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=MPU_2}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=MPU_3}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MPUD
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=MPU_3}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=MPU_4}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MPUE
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=MPU_4}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=MPU_5}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MPUF
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=MPU_5}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=MPU_6}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MPUG
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=MPU_6}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 30 0 1 {name=l27 sig_type=std_logic lab=MPU_7}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MPUH
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 sig_type=std_logic lab=MPU_7}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 30 0 1 {name=l31 sig_type=std_logic lab=MPU_8}
C {lab_pin.sym} 1840 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=MPUI
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l33 sig_type=std_logic lab=MPU_8}
C {lab_pin.sym} 2060 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 30 0 1 {name=l35 sig_type=std_logic lab=MPU_9}
C {lab_pin.sym} 2100 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 0 0 0 {name=MPUJ
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 1 {name=l37 sig_type=std_logic lab=MPU_9}
C {lab_pin.sym} 2320 0 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 30 0 1 {name=l39 sig_type=std_logic lab=MPU_10}
C {lab_pin.sym} 2360 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=MPUK
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l41 sig_type=std_logic lab=MPU_10}
C {lab_pin.sym} 2580 0 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 30 0 1 {name=l43 sig_type=std_logic lab=MPU_11}
C {lab_pin.sym} 2620 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 280 0 0 {name=MPUL
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l45 sig_type=std_logic lab=MPU_11}
C {lab_pin.sym} -20 280 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 310 0 1 {name=l47 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 280 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=MSN
W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 280 250 0 1 {name=l49 sig_type=std_logic lab=S}
C {lab_pin.sym} 240 280 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 310 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 280 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {two VBN units, 1 uA} 300 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 280 0 0 {name=MSEN
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 250 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 280 0 0 {name=l54 sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 310 0 1 {name=l55 sig_type=std_logic lab=S}
C {lab_pin.sym} 540 280 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {S preset high in power-down} 560 320 0 0 0.2 0.2 {}
T {Bias injection} -40 460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MJEN
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l57 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 560 0 0 {name=l58 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 590 0 1 {name=l59 sig_type=std_logic lab=NJ}
C {lab_pin.sym} 20 560 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 560 0 0 {name=MJ
W=0.42 L=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 280 530 0 1 {name=l61 sig_type=std_logic lab=NJ}
C {lab_pin.sym} 240 560 0 0 {name=l62 sig_type=std_logic lab=S}
C {lab_pin.sym} 280 590 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 560 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {0.42/16, mild kick into VBP} 300 600 0 0 0.2 0.2 {}
T {VO release sense} -40 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=MI1
W=4 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 840 0 0 {name=l66 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 870 0 1 {name=l67 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 840 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {IB/5 reference} 40 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 840 0 0 {name=MVOA
W=0.5 L=17 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 280 810 0 1 {name=l69 sig_type=std_logic lab=T}
C {lab_pin.sym} 240 840 0 0 {name=l70 sig_type=std_logic lab=VO}
C {lab_pin.sym} 280 870 0 1 {name=l71 sig_type=std_logic lab=MVO_1}
C {lab_pin.sym} 280 840 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {4 x 0.5/17, strong inversion, release 0.91 to 0.97 V} 300 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=MVOB
W=0.5 L=17 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l73 sig_type=std_logic lab=MVO_1}
C {lab_pin.sym} 500 840 0 0 {name=l74 sig_type=std_logic lab=VO}
C {lab_pin.sym} 540 870 0 1 {name=l75 sig_type=std_logic lab=MVO_2}
C {lab_pin.sym} 540 840 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 840 0 0 {name=MVOC
W=0.5 L=17 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 810 0 1 {name=l77 sig_type=std_logic lab=MVO_2}
C {lab_pin.sym} 760 840 0 0 {name=l78 sig_type=std_logic lab=VO}
C {lab_pin.sym} 800 870 0 1 {name=l79 sig_type=std_logic lab=MVO_3}
C {lab_pin.sym} 800 840 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 840 0 0 {name=MVOD
W=0.5 L=17 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l81 sig_type=std_logic lab=MVO_3}
C {lab_pin.sym} 1020 840 0 0 {name=l82 sig_type=std_logic lab=VO}
C {lab_pin.sym} 1060 870 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 840 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 840 0 0 {name=MTEN
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1320 810 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 840 0 0 {name=l86 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1320 870 0 1 {name=l87 sig_type=std_logic lab=T}
C {lab_pin.sym} 1320 840 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {T preset high in power-down} 1340 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 840 0 0 {name=MTP
W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1580 810 0 1 {name=l441 sig_type=std_logic lab=T}
C {lab_pin.sym} 1540 840 0 0 {name=l442 sig_type=std_logic lab=P}
C {lab_pin.sym} 1580 870 0 1 {name=l443 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 840 0 1 {name=l444 sig_type=std_logic lab=VSS}
T {T released once VO nears VDD} 1600 880 0 0 0.2 0.2 {}
T {Amplifier start-up} -40 1020 0 0 0.4 0.4 {}
T {While VO is below the release level, T is high and DRIVE, the gate of the
amplifier's output device, is pulled down by 6 IB, plus 2 IB more while
KICK is high. The Miller capacitor then limits how fast VO rises, and the
amplifier takes over from a gate already near its operating point.
An injection into VO instead pushed DRIVE above VDD through the Miller
capacitor and the two fought at ss_cold for 7 us. The switches sit below
the bias units, so that ND1 and ND2 rest at VSS in power-down.} -40 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1240 0 0 {name=MDT
W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l401 sig_type=std_logic lab=ND1}
C {lab_pin.sym} -20 1240 0 0 {name=l402 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 1270 0 1 {name=l403 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1240 0 1 {name=l404 sig_type=std_logic lab=VSS}
T {on while VO is low} 40 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1240 0 0 {name=MDB1
W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 280 1210 0 1 {name=l405 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 240 1240 0 0 {name=l406 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 1270 0 1 {name=l407 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 280 1240 0 1 {name=l408 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1240 0 0 {name=MDB2
W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 1210 0 1 {name=l409 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 500 1240 0 0 {name=l410 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 1270 0 1 {name=l411 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 540 1240 0 1 {name=l412 sig_type=std_logic lab=VSS}
T {with MDB5 to MDB8, six bias units, 6 IB} 300 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1240 0 0 {name=MDB5
W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2100 1210 0 1 {name=l437 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 2060 1240 0 0 {name=l438 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2100 1270 0 1 {name=l439 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 2100 1240 0 1 {name=l440 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1240 0 0 {name=MDB6
W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2360 1210 0 1 {name=l445 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 2320 1240 0 0 {name=l446 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2360 1270 0 1 {name=l447 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 2360 1240 0 1 {name=l448 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1240 0 0 {name=MDB7
W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2620 1210 0 1 {name=l453 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 2580 1240 0 0 {name=l454 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2620 1270 0 1 {name=l455 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 2620 1240 0 1 {name=l456 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2860 1240 0 0 {name=MDB8
W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2880 1210 0 1 {name=l457 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 2840 1240 0 0 {name=l458 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2880 1270 0 1 {name=l459 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 2880 1240 0 1 {name=l460 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1240 0 0 {name=MDK
W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 1210 0 1 {name=l413 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 760 1240 0 0 {name=l414 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 800 1270 0 1 {name=l415 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 800 1240 0 1 {name=l416 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1240 0 0 {name=MDB3
W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1060 1210 0 1 {name=l417 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 1020 1240 0 0 {name=l418 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 1270 0 1 {name=l419 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1060 1240 0 1 {name=l420 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1240 0 0 {name=MDB4
W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1320 1210 0 1 {name=l421 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 1280 1240 0 0 {name=l422 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 1270 0 1 {name=l423 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1320 1240 0 1 {name=l424 sig_type=std_logic lab=VSS}
T {KICK adds two more units} 820 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1240 0 0 {name=MND2
W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1580 1210 0 1 {name=l425 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1540 1240 0 0 {name=l426 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1580 1270 0 1 {name=l427 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1240 0 1 {name=l428 sig_type=std_logic lab=VSS}
T {ND2 to VSS in power-down} 1600 1280 0 0 0.2 0.2 {}
T {VO headroom sense} -40 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=ME
W=48 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l129 sig_type=std_logic lab=VO}
C {lab_pin.sym} -20 1400 0 0 {name=l130 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1430 0 1 {name=l131 sig_type=std_logic lab=P}
C {lab_pin.sym} 20 1400 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {VBP replica from VO, 48x the bias PMOS W/L; the short
channel's lower threshold makes PGOOD wait for the
headroom that regulation needs, and four fingers keep
P's capacitance low} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1400 0 0 {name=MPS
W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 280 1370 0 1 {name=l133 sig_type=std_logic lab=P}
C {lab_pin.sym} 240 1400 0 0 {name=l134 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 1430 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1400 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {IB / 19, trip near 0.3 V of VO headroom,
P clears within 0.3 us} 300 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=MPEN
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l137 sig_type=std_logic lab=P}
C {lab_pin.sym} 500 1400 0 0 {name=l138 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 1430 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1400 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {PGOOD logic} -40 1580 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MG1
W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1680 0 0 {name=l142 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 1710 0 1 {name=l143 sig_type=std_logic lab=G1}
C {lab_pin.sym} 20 1680 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1680 0 0 {name=MG2
W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 280 1650 0 1 {name=l145 sig_type=std_logic lab=G1}
C {lab_pin.sym} 240 1680 0 0 {name=l146 sig_type=std_logic lab=T}
C {lab_pin.sym} 280 1710 0 1 {name=l147 sig_type=std_logic lab=G2}
C {lab_pin.sym} 280 1680 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 1680 0 0 {name=MG3
W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 1650 0 1 {name=l149 sig_type=std_logic lab=G2}
C {lab_pin.sym} 500 1680 0 0 {name=l150 sig_type=std_logic lab=P}
C {lab_pin.sym} 540 1710 0 1 {name=l151 sig_type=std_logic lab=G3}
C {lab_pin.sym} 540 1680 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 1680 0 0 {name=MG0
W=4 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 1650 0 1 {name=l153 sig_type=std_logic lab=G7}
C {lab_pin.sym} 760 1680 0 0 {name=l154 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 1710 0 1 {name=l155 sig_type=std_logic lab=G}
C {lab_pin.sym} 800 1680 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {IB/5 charge current, slow rise, fast fall} 820 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1680 0 0 {name=MG4
W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1060 1650 0 1 {name=l157 sig_type=std_logic lab=G}
C {lab_pin.sym} 1020 1680 0 0 {name=l158 sig_type=std_logic lab=S}
C {lab_pin.sym} 1060 1710 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1680 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1680 0 0 {name=MG5
W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1320 1650 0 1 {name=l161 sig_type=std_logic lab=G}
C {lab_pin.sym} 1280 1680 0 0 {name=l162 sig_type=std_logic lab=T}
C {lab_pin.sym} 1320 1710 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1680 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1680 0 0 {name=MG6
W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1580 1650 0 1 {name=l165 sig_type=std_logic lab=G}
C {lab_pin.sym} 1540 1680 0 0 {name=l166 sig_type=std_logic lab=P}
C {lab_pin.sym} 1580 1710 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1680 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1680 0 0 {name=CG model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 1650 0 1 {name=l169 sig_type=std_logic lab=G}
C {lab_pin.sym} 1820 1710 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {rise slower than the P and T senses} 1860 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1680 0 0 {name=MB1
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2100 1650 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2060 1680 0 0 {name=l172 sig_type=std_logic lab=G}
C {lab_pin.sym} 2100 1710 0 1 {name=l173 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2100 1680 0 1 {name=l174 sig_type=std_logic lab=VDD}
T {LVT holds PGOOD low below 1 V} 2120 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1680 0 0 {name=MB2
W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2360 1650 0 1 {name=l175 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2320 1680 0 0 {name=l176 sig_type=std_logic lab=G}
C {lab_pin.sym} 2360 1710 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 1680 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1680 0 0 {name=MB3
W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2620 1650 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 1680 0 0 {name=l180 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2620 1710 0 1 {name=l181 sig_type=std_logic lab=PGOOD}
C {lab_pin.sym} 2620 1680 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1960 0 0 {name=MB4
W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l183 sig_type=std_logic lab=PGOOD}
C {lab_pin.sym} -20 1960 0 0 {name=l184 sig_type=std_logic lab=GB}
C {lab_pin.sym} 20 1990 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1960 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {supply sense} 0 1900 0 0 0.3 0.3 {}
T {U stays low until MU1, with its gate at VSS, carries IB, at 1.30 to 1.45 V
of VDD. Below that the bias PMOS starves, T reads a low VO as high, and
PGOOD could rise with VO far from regulation. Once U is high, MU3 adds
about half again, so U falls 60 to 90 mV lower. The VO headroom sense,
not this one, guards the amplifier.} 0 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2060 0 0 {name=MU1
W=0.6 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2060 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2090 0 1 {name=l303 sig_type=std_logic lab=U}
C {lab_pin.sym} 20 2060 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2060 0 0 {name=MU3
W=0.42 L=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1580 2030 0 1 {name=l330 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 2060 0 0 {name=l331 sig_type=std_logic lab=UB}
C {lab_pin.sym} 1580 2090 0 1 {name=l332 sig_type=std_logic lab=U}
C {lab_pin.sym} 1580 2060 0 1 {name=l333 sig_type=std_logic lab=VDD}
T {hysteresis, on once good} 1580 2100 0 0 0.2 0.2 {}
T {gate at VSS, trip well below 1.62 V} 20 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2060 0 0 {name=MU2
W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 280 2030 0 1 {name=l305 sig_type=std_logic lab=U}
C {lab_pin.sym} 240 2060 0 0 {name=l306 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 2090 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2060 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {one bias unit, IB} 280 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2060 0 0 {name=MUP
W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 2030 0 1 {name=l309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 2060 0 0 {name=l310 sig_type=std_logic lab=U}
C {lab_pin.sym} 540 2090 0 1 {name=l311 sig_type=std_logic lab=UB}
C {lab_pin.sym} 540 2060 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 2060 0 0 {name=MUN
W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 2030 0 1 {name=l313 sig_type=std_logic lab=UB}
C {lab_pin.sym} 760 2060 0 0 {name=l314 sig_type=std_logic lab=U}
C {lab_pin.sym} 800 2090 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2060 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {UB, a fourth input of the PGOOD NOR} 540 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2060 0 0 {name=MG7
W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1060 2030 0 1 {name=l317 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1020 2060 0 0 {name=l318 sig_type=std_logic lab=UB}
C {lab_pin.sym} 1060 2090 0 1 {name=l319 sig_type=std_logic lab=G7}
C {lab_pin.sym} 1060 2060 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2060 0 0 {name=MG8
W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1320 2030 0 1 {name=l321 sig_type=std_logic lab=G}
C {lab_pin.sym} 1280 2060 0 0 {name=l322 sig_type=std_logic lab=UB}
C {lab_pin.sym} 1320 2090 0 1 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2060 0 1 {name=l324 sig_type=std_logic lab=VSS}
T {Wire loads} -40 2140 0 0 0.4 0.4 {}
C {capa.sym} 0 2240 0 0 {name=CW1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 2210 0 1 {name=l187 sig_type=std_logic lab=S}
C {lab_pin.sym} 0 2270 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {capa.sym} 120 2240 0 0 {name=CW2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 120 2210 0 1 {name=l189 sig_type=std_logic lab=NJ}
C {lab_pin.sym} 120 2270 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {capa.sym} 240 2240 0 0 {name=CW3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 240 2210 0 1 {name=l191 sig_type=std_logic lab=T}
C {lab_pin.sym} 240 2270 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2240 0 0 {name=CW4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 360 2210 0 1 {name=l193 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 360 2270 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {capa.sym} 480 2240 0 0 {name=CW5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 480 2210 0 1 {name=l195 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 480 2270 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {capa.sym} 840 2240 0 0 {name=CW8 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 840 2210 0 1 {name=l201 sig_type=std_logic lab=P}
C {lab_pin.sym} 840 2270 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {capa.sym} 960 2240 0 0 {name=CW9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 960 2210 0 1 {name=l203 sig_type=std_logic lab=G}
C {lab_pin.sym} 960 2270 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 2240 0 0 {name=CW10 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1080 2210 0 1 {name=l205 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1080 2270 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {Load mirror preset} -40 2320 0 0 0.4 0.4 {}
T {While T is high, MIRROR, the gate of the amplifier's PMOS load, is pulled
through the load's own diode by 3 IB, so the gate stands near its operating
point when the start-up releases, in place of VDD. The pull on DRIVE is 6 IB,
and 8 IB during KICK, so the start-up still wins while the pair's whole tail
sits on the diode side at low VO. Both scale with the load and the tail.} -40 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2520 0 0 {name=MKM
W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 2490 0 1 {name=l429 sig_type=std_logic lab=NKM}
C {lab_pin.sym} -20 2520 0 0 {name=l430 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 2550 0 1 {name=l431 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2520 0 1 {name=l432 sig_type=std_logic lab=VSS}
T {on while VO is low} 40 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2520 0 0 {name=MKB[3:0]
W=3 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 280 2490 0 1 {name=l433 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 240 2520 0 0 {name=l434 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 2550 0 1 {name=l435 sig_type=std_logic lab=NKM}
C {lab_pin.sym} 280 2520 0 1 {name=l436 sig_type=std_logic lab=VSS}
T {four 3/2 units, 3 IB} 300 2560 0 0 0.2 0.2 {}
T {Power-down pulls} -40 2640 0 0 0.4 0.4 {}
T {With EN low, the PGOOD chain between MG1 and MG0 and the VO sense chain
sit between off devices, so each node is pulled to VSS.} -40 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MPD[6:0]
W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l449 sig_type=std_logic lab=G1,G2,G3,G7,MVO_1,MVO_2,MVO_3}
C {lab_pin.sym} -20 2800 0 0 {name=l450 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 2830 0 1 {name=l451 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2800 0 1 {name=l452 sig_type=std_logic lab=VSS}
T {one switch a node} 40 2840 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p207 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p208 lab=VSS}
C {ipin.sym} -300 -60 0 0 {name=p209 lab=EN}
C {ipin.sym} -300 -40 0 0 {name=p210 lab=ENB}
C {ipin.sym} -300 -20 0 0 {name=p211 lab=KICK}
C {ipin.sym} -300 0 0 0 {name=p212 lab=VBN}
C {iopin.sym} -300 20 0 0 {name=p213 lab=VBP}
C {iopin.sym} -300 40 0 0 {name=p214 lab=VO}
C {opin.sym} -300 60 0 0 {name=p215 lab=PGOOD}
C {iopin.sym} -300 80 0 0 {name=p216 lab=DRIVE}
C {iopin.sym} -300 100 0 0 {name=p217 lab=MIRROR}
