* Test input for tests/mismatch_split_test.tcl
.subckt readyref_filter VDD VSS ENB FAST IN OUT
XRF_1 NF1 IN VSS sky130_fd_pr__res_xhigh_po W=0.69 L=69 mult=1 m=1
.ends
