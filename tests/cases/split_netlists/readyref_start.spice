* Test input for tests/mismatch_split_test.tcl
.subckt readyref_start VDD VSS EN ENB KICK VBN VBP VO PGOOD DRIVE MIRROR
XM1 G1 EN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 mult=1 m=1
x2 G1 VSS VSS VDD VDD G2 sky130_fd_sc_hd__inv_1
.ends
