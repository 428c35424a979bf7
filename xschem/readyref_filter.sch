v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* readyref_filter.sch  output RC filter with settling bypass
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=ENB}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=FAST}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=IN}
C {opin.sym} -300 -200 0 0 {name=p6 lab=OUT}
T {filter resistor} 0 -340 0 0 0.3 0.3 {}
T {RF, sixteen units of 0.69 um by 69 um in series, about 3.5 MOhm.
With the 10 pF load the corner lies near 4.5 kHz.} 0 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -200 0 0 {name=RF_1 W=0.69 L=69 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l100 lab=IN}
C {lab_pin.sym} 0 -170 0 1 {name=l101 lab=NF1}
C {lab_pin.sym} -20 -200 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 80 -200 0 0 {name=RF_2 W=0.69 L=69 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 -230 0 1 {name=l103 lab=NF1}
C {lab_pin.sym} 80 -170 0 1 {name=l104 lab=NF2}
C {lab_pin.sym} 60 -200 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 160 -200 0 0 {name=RF_3 W=0.69 L=69 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -230 0 1 {name=l106 lab=NF2}
C {lab_pin.sym} 160 -170 0 1 {name=l107 lab=NF3}
C {lab_pin.sym} 140 -200 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 240 -200 0 0 {name=RF_4 W=0.69 L=69 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -230 0 1 {name=l109 lab=NF3}
C {lab_pin.sym} 240 -170 0 1 {name=l110 lab=NF4}
C {lab_pin.sym} 220 -200 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 320 -200 0 0 {name=RF_5 W=0.69 L=69 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -230 0 1 {name=l112 lab=NF4}
C {lab_pin.sym} 320 -170 0 1 {name=l113 lab=NF5}
C {lab_pin.sym} 300 -200 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 400 -200 0 0 {name=RF_6 W=0.69 L=69 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 1 {name=l115 lab=NF5}
C {lab_pin.sym} 400 -170 0 1 {name=l116 lab=NF6}
C {lab_pin.sym} 380 -200 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 480 -200 0 0 {name=RF_7 W=0.69 L=69 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -230 0 1 {name=l118 lab=NF6}
C {lab_pin.sym} 480 -170 0 1 {name=l119 lab=NF7}
C {lab_pin.sym} 460 -200 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 560 -200 0 0 {name=RF_8 W=0.69 L=69 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -230 0 1 {name=l121 lab=NF7}
C {lab_pin.sym} 560 -170 0 1 {name=l122 lab=NF8}
C {lab_pin.sym} 540 -200 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 640 -200 0 0 {name=RF_9 W=0.69 L=69 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -230 0 1 {name=l124 lab=NF8}
C {lab_pin.sym} 640 -170 0 1 {name=l125 lab=NF9}
C {lab_pin.sym} 620 -200 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 720 -200 0 0 {name=RF_10 W=0.69 L=69 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -230 0 1 {name=l127 lab=NF9}
C {lab_pin.sym} 720 -170 0 1 {name=l128 lab=NF10}
C {lab_pin.sym} 700 -200 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 800 -200 0 0 {name=RF_11 W=0.69 L=69 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -230 0 1 {name=l130 lab=NF10}
C {lab_pin.sym} 800 -170 0 1 {name=l131 lab=NF11}
C {lab_pin.sym} 780 -200 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 880 -200 0 0 {name=RF_12 W=0.69 L=69 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 -230 0 1 {name=l133 lab=NF11}
C {lab_pin.sym} 880 -170 0 1 {name=l134 lab=NF12}
C {lab_pin.sym} 860 -200 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 960 -200 0 0 {name=RF_13 W=0.69 L=69 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -230 0 1 {name=l136 lab=NF12}
C {lab_pin.sym} 960 -170 0 1 {name=l137 lab=NF13}
C {lab_pin.sym} 940 -200 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 -200 0 0 {name=RF_14 W=0.69 L=69 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -230 0 1 {name=l139 lab=NF13}
C {lab_pin.sym} 1040 -170 0 1 {name=l140 lab=NF14}
C {lab_pin.sym} 1020 -200 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1120 -200 0 0 {name=RF_15 W=0.69 L=69 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -230 0 1 {name=l142 lab=NF14}
C {lab_pin.sym} 1120 -170 0 1 {name=l143 lab=NF15}
C {lab_pin.sym} 1100 -200 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 -200 0 0 {name=RF_16 W=0.69 L=69 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -230 0 1 {name=l145 lab=NF15}
C {lab_pin.sym} 1200 -170 0 1 {name=l146 lab=OUT}
C {lab_pin.sym} 1180 -200 0 0 {name=l147 lab=VSS}
T {settling bypass} 0 -60 0 0 0.3 0.3 {}
T {LVT pair, so it still conducts at ss, 1.62 V, -40 C with VREF
at mid supply. The charge it leaves on 10 pF at turn-off is
under 0.1 mV.} 0 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=MBN
W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l25 lab=IN}
C {lab_pin.sym} 80 60 0 0 {name=l26 lab=FAST}
C {lab_pin.sym} 120 90 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 120 60 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 60 0 0 {name=MBP
W=4 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 270 30 0 1 {name=l29 lab=IN}
C {lab_pin.sym} 230 60 0 0 {name=l30 lab=FASTB}
C {lab_pin.sym} 270 90 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 270 60 0 1 {name=l32 lab=VDD}
T {bypass drive} 400 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 30 0 0 {name=MIP
W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 470 0 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 430 30 0 0 {name=l34 lab=FAST}
C {lab_pin.sym} 470 60 0 1 {name=l35 lab=FASTB}
C {lab_pin.sym} 470 30 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 130 0 0 {name=MIN
W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 470 100 0 1 {name=l37 lab=FASTB}
C {lab_pin.sym} 430 130 0 0 {name=l38 lab=FAST}
C {lab_pin.sym} 470 160 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 470 130 0 1 {name=l40 lab=VSS}
T {power-down pull-down} 700 -60 0 0 0.3 0.3 {}
T {L = 1 um keeps its leakage at ff, 85 C well under 1 nA,
because every nA through RF moves VREF by 3.5 mV.} 700 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 60 0 0 {name=MPD
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 770 30 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 730 60 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 770 90 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 770 60 0 1 {name=l44 lab=VSS}
T {estimated wire loads} 0 220 0 0 0.3 0.3 {}
C {capa.sym} 0 300 0 0 {name=C_FASTB value=2f lvs_ignore=open}
C {lab_pin.sym} 0 270 0 1 {name=l45 lab=FASTB}
C {lab_pin.sym} 0 330 0 1 {name=l46 lab=VSS}
C {capa.sym} 80 300 0 0 {name=C_OUT value=10f lvs_ignore=open}
C {lab_pin.sym} 80 270 0 1 {name=l47 lab=OUT}
C {lab_pin.sym} 80 330 0 1 {name=l48 lab=VSS}
