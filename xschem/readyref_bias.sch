v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* readyref_bias.sch  self-biased Widlar current reference
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {PMOS mirror} -40 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {unit 4/2, VBP diode} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP2
W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=NG}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {unit 4/2} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MP3
W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {unit 4/2, output branch} 560 40 0 0 0.2 0.2 {}
T {Output diode} -40 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MN3
W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 280 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 310 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {unit 4/2 copied by the amplifier, 0.5 uA} 40 320 0 0 0.2 0.2 {}
T {Weak-inversion pair} -40 460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MN1
W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l17 sig_type=std_logic lab=NG}
C {lab_pin.sym} -20 560 0 0 {name=l18 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 590 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 560 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {8/2, gm/ID near 23 per V} 40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 560 0 0 {name=MN2A
W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 280 530 0 1 {name=l21 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 240 560 0 0 {name=l22 sig_type=std_logic lab=NG}
C {lab_pin.sym} 280 590 0 1 {name=l23 sig_type=std_logic lab=NS}
C {lab_pin.sym} 280 560 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {ratio 8} 300 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 560 0 0 {name=MN2B
W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 530 0 1 {name=l25 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 500 560 0 0 {name=l26 sig_type=std_logic lab=NG}
C {lab_pin.sym} 540 590 0 1 {name=l27 sig_type=std_logic lab=NS}
C {lab_pin.sym} 540 560 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 560 0 0 {name=MN2C
W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 530 0 1 {name=l29 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 760 560 0 0 {name=l30 sig_type=std_logic lab=NG}
C {lab_pin.sym} 800 590 0 1 {name=l31 sig_type=std_logic lab=NS}
C {lab_pin.sym} 800 560 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 560 0 0 {name=MN2D
W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1060 530 0 1 {name=l33 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1020 560 0 0 {name=l34 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1060 590 0 1 {name=l35 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1060 560 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 560 0 0 {name=MN2E
W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1320 530 0 1 {name=l37 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1280 560 0 0 {name=l38 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1320 590 0 1 {name=l39 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1320 560 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 560 0 0 {name=MN2F
W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1580 530 0 1 {name=l41 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1540 560 0 0 {name=l42 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1580 590 0 1 {name=l43 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1580 560 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 560 0 0 {name=MN2G
W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1840 530 0 1 {name=l45 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1800 560 0 0 {name=l46 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1840 590 0 1 {name=l47 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1840 560 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 560 0 0 {name=MN2H
W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2100 530 0 1 {name=l49 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2060 560 0 0 {name=l50 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2100 590 0 1 {name=l51 sig_type=std_logic lab=NS}
C {lab_pin.sym} 2100 560 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {Source resistor} -40 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 840 0 0 {name=RS1 W=1.41 L=19.25 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 810 0 1 {name=l53 sig_type=std_logic lab=NS}
C {lab_pin.sym} 0 870 0 1 {name=l54 sig_type=std_logic lab=NR1}
C {lab_pin.sym} -20 840 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {5 x 1.41/19.25, 0.50 uA at tt} 40 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 260 840 0 0 {name=RS2 W=1.41 L=19.25 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 810 0 1 {name=l56 sig_type=std_logic lab=NR1}
C {lab_pin.sym} 260 870 0 1 {name=l57 sig_type=std_logic lab=NR2}
C {lab_pin.sym} 240 840 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 840 0 0 {name=RS3 W=1.41 L=19.25 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 810 0 1 {name=l59 sig_type=std_logic lab=NR2}
C {lab_pin.sym} 520 870 0 1 {name=l60 sig_type=std_logic lab=NR3}
C {lab_pin.sym} 500 840 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 780 840 0 0 {name=RS4 W=1.41 L=19.25 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 810 0 1 {name=l62 sig_type=std_logic lab=NR3}
C {lab_pin.sym} 780 870 0 1 {name=l63 sig_type=std_logic lab=NR4}
C {lab_pin.sym} 760 840 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 840 0 0 {name=RS5 W=1.41 L=19.25 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 810 0 1 {name=l65 sig_type=std_logic lab=NR4}
C {lab_pin.sym} 1040 870 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 840 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {Power-down} -40 1020 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MPD1
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1120 0 0 {name=l69 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1150 0 1 {name=l70 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1120 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {long channel, low leakage} 40 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1120 0 0 {name=MND1
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 280 1090 0 1 {name=l72 sig_type=std_logic lab=NG}
C {lab_pin.sym} 240 1120 0 0 {name=l73 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 280 1150 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1120 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1120 0 0 {name=MND2
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l76 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 1120 0 0 {name=l77 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 1150 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1120 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {Wire loads} -40 1300 0 0 0.4 0.4 {}
C {capa.sym} 0 1400 0 0 {name=CW1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 1370 0 1 {name=l80 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 0 1430 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {capa.sym} 120 1400 0 0 {name=CW2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 120 1370 0 1 {name=l82 sig_type=std_logic lab=NG}
C {lab_pin.sym} 120 1430 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {capa.sym} 240 1400 0 0 {name=CW3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 240 1370 0 1 {name=l84 sig_type=std_logic lab=NS}
C {lab_pin.sym} 240 1430 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1400 0 0 {name=CW4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 360 1370 0 1 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 360 1430 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -100 0 0 {name=p88 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p89 lab=VSS}
C {ipin.sym} -300 -60 0 0 {name=p90 lab=EN}
C {ipin.sym} -300 -40 0 0 {name=p91 lab=ENB}
C {opin.sym} -300 -20 0 0 {name=p92 lab=VBN}
C {opin.sym} -300 0 0 0 {name=p93 lab=VBP}
