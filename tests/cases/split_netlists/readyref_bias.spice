* Test input for tests/mismatch_split_test.tcl
.subckt readyref_bias VDD VSS EN ENB VBN VBP
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 mult=1 m=1
.ends
