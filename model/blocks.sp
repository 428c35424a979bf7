readyref model blocks: PNP branches, resistor units and filter over temperature
* =============================================================================
* blocks.sp  block simulations for the model's fit
* =============================================================================

.include header.spice
.include cells.spice

* -----------------------------------------------------------------------------
* PNP branches
* -----------------------------------------------------------------------------
* Q1 is one unit and Q2 eight, as in readyref_core, each forced at three
* emitter currents round the PTAT current (about 1.5 uA at 27 C).
iq1_low   0  e1_low   1.0u
iq1_mid   0  e1_mid   1.5u
iq1_high  0  e1_high  2.2u
xq1_low   0  0  e1_low   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_mid   0  0  e1_mid   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_high  0  0  e1_high  sky130_fd_pr__pnp_05v5_W3p40L3p40

iq2_mid   0  e2_mid   1.5u
xq2_1     0  0  e2_mid   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2     0  0  e2_mid   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3     0  0  e2_mid   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4     0  0  e2_mid   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5     0  0  e2_mid   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6     0  0  e2_mid   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7     0  0  e2_mid   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8     0  0  e2_mid   sky130_fd_pr__pnp_05v5_W3p40L3p40

* -----------------------------------------------------------------------------
* Resistor units
* -----------------------------------------------------------------------------
* One core unit at a low and a high common mode, for the body's voltage
* coefficient, and one filter unit. Each carries 20 mV, about a core unit's
* share of R2.
vlow_a    low_a   0  0.31
vlow_b    low_b   0  0.29
xr_low    low_a   low_b   0  sky130_fd_pr__res_xhigh_po_5p73 l=25.8
vhigh_a   high_a  0  1.21
vhigh_b   high_b  0  1.19
xr_high   high_a  high_b  0  sky130_fd_pr__res_xhigh_po_5p73 l=25.8
vrf_a     rf_a    0  0.76
vrf_b     rf_b    0  0.74
xr_rf     rf_a    rf_b    0  sky130_fd_pr__res_xhigh_po w=0.69 l=69

* -----------------------------------------------------------------------------
* Output filter, bypass on
* -----------------------------------------------------------------------------
vfvdd     fvdd    0  {vdd}
vfin      fin     0  0.745
vfout     fout    0  0.740
xfilter   fvdd 0 0 fvdd fin fout readyref_filter

.control
set num_threads=1
foreach celsius -40 -27.5 -15 -2.5 10 22.5 35 47.5 60 72.5 85
  option temp = $celsius
  op
  let r_low  = 0.02 / i(vlow_b)
  let r_high = 0.02 / i(vhigh_b)
  let r_rf   = 0.02 / i(vrf_b)
  let r_fast = 0.005 / i(vfout)
  echo "pnp_point $celsius $&v(e1_low) $&v(e1_mid) $&v(e1_high) $&v(e2_mid)"
  echo "resistor_point $celsius $&r_low $&r_high $&r_rf $&r_fast"
end
.endc
.end
