readyref pgood: supply levels at which PGOOD rises and falls
* =============================================================================
* pgood.sp  PGOOD trip and hysteresis on a slow supply ramp
* =============================================================================

.include ../spice/readyref_analog.spice
.param vdd=1.8

* -----------------------------------------------------------------------------
* Supply up and down, EN tied high
* -----------------------------------------------------------------------------
* 1 mV/us is slow against the PGOOD filter, which lags by about 2 us.
vsup    supply  0      pwl(0 0 1m {vdd} 1.2m {vdd} 2.2m 1.0)
rsup    supply  vdd    1
ren     vdd     en     10k
vkick   kick_s  0      0
rkick   kick_s  kick   1k
rfast   vdd     fast   10k

* -----------------------------------------------------------------------------
* Reference and its loads
* -----------------------------------------------------------------------------
xdut    vdd 0 en kick fast vref pgood readyref_analog
cload   vref    0      10p
vload   vload   0      {vdd}
xpgload pgood 0 0 vload vload pgood_buffered sky130_fd_sc_hd__buf_1

.save v(vdd) v(pgood) v(xdut.xsplit.xstart.ub) v(xdut.xsplit.vbp)

.control
tran 1u 2.2m
let pgood_margin = v(pgood) - 0.5 * v(vdd)
let supply_margin = 0.5 * v(vdd) - v(xdut.xsplit.xstart.ub)
meas tran t_rise when pgood_margin=0 rise=last td=0.1m
meas tran t_fall when pgood_margin=0 fall=1 td=1.2m
meas tran t_supply_rise when supply_margin=0 rise=last td=0.1m
meas tran t_supply_fall when supply_margin=0 fall=1 td=1.2m
let bias_vgs_wave = v(vdd) - v(xdut.xsplit.vbp)
meas tran vgs_at_top find bias_vgs_wave at=1.1m
meas tran vdd_at_rise find v(vdd) at=t_rise
meas tran vdd_at_fall find v(vdd) at=t_fall
meas tran vdd_at_supply_rise find v(vdd) at=t_supply_rise
meas tran vdd_at_supply_fall find v(vdd) at=t_supply_fall
let hysteresis_mv = 1000 * (vdd_at_rise - vdd_at_fall)
let supply_hysteresis_mv = 1000 * (vdd_at_supply_rise - vdd_at_supply_fall)
echo "bias_vgs_v = $&vgs_at_top"
echo "rise_v = $&vdd_at_rise"
echo "fall_v = $&vdd_at_fall"
echo "hysteresis_mv = $&hysteresis_mv"
echo "supply_rise_v = $&vdd_at_supply_rise"
echo "supply_fall_v = $&vdd_at_supply_fall"
echo "supply_hysteresis_mv = $&supply_hysteresis_mv"
.endc
.end
