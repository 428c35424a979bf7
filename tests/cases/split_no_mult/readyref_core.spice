* Test input for tests/mismatch_split_test.tcl: a core netlist with a resistor that has no mult.
*
.subckt readyref_core VDD VSS VBN EN ENB VO VFB VRAW DRIVE MIRROR
x1 VDD VSS VBN EN ENB VA VB VO DRIVE MIRROR readyref_amp
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XR1[0] VE2 N1[0] VSS sky130_fd_pr__res_xhigh_po W=5.73 L=25.8 mult=1 m=1
XR4[0] N45 N4[0] VSS sky130_fd_pr__res_xhigh_po W=5.73 L=25.8 m=1
C_VA VA VSS 20f m=1
.ends

.subckt readyref_amp VDD VSS VBN EN ENB INP INN OUT DRIVE MIRROR
XMINP_1 PAIR_P INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=60 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
XMLD_1 MIRROR_MID MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=2.5 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
XCMILLER MILLER OUT sky130_fd_pr__cap_mim_m3_1 W=20.5 L=20.5 MF=1 m=1
.ends
