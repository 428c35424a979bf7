readyref wake: EN to READY through the sequencer, and EN tied high on a supply ramp
* =============================================================================
* wake.sp  wake-up time and VREF error at READY
* =============================================================================

.include ../spice/readyref_analog.spice
.include ../spice/readyref.spice
.param vdd=1.8

* -----------------------------------------------------------------------------
* Supply ramp with EN tied high, then a wake from power-down
* -----------------------------------------------------------------------------
* One macro, because two co-simulated sequencers in one run share the
* Verilator model's state and crash ngspice. EN follows the supply through
* the 1 ms ramp, so PGOOD alone holds the sequencer in reset until VO can be
* regulated. EN then falls at 1.06 ms and rises again at 1.1203 ms, away from
* a clock edge, and the final VREF is read 80 us later.
vsup    supply  0      pwl(0 0 1m {vdd})
rsup    supply  vdd    1
vclk    clk_s   0      pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk    clk_s   clk    1k
ven     en_s    0      pwl(0 0 1m {vdd} 1.06m {vdd} 1.0601m 0 1.1203m 0 1.12031m {vdd})
ren     en_s    en     1k
xdut    vdd 0 en clk vref ready readyref
cload   vref    0      10p
vload   vload   0      {vdd}
xrdload ready 0 0 vload vload ready_buffered sky130_fd_sc_hd__buf_1

.save v(en) v(ready) v(vref) v(xdut.kick) v(xdut.fast)

.control
tran 0.5u 1.2m

* supply ramp with EN tied high
meas tran t_ready_ramp when v(ready)=0.9 rise=1
meas tran vref_at_ready_ramp find v(vref) when v(ready)=0.9 rise=1
meas tran vref_final_ramp avg v(vref) from=1.05m to=1.06m
let ramp_ready_us = 1e6 * t_ready_ramp
let ramp_error_pct = 100 * abs(vref_at_ready_ramp - vref_final_ramp) / vref_final_ramp
echo "ramp_ready_us = $&ramp_ready_us"
echo "vref_error_pct = $&ramp_error_pct"
echo "vref_v = $&vref_final_ramp"

* wake from power-down
meas tran t_en     when v(en)=0.9 rise=1 td=1.1m
meas tran t_ready  when v(ready)=0.9 rise=1 td=1.1m
meas tran vref_at_ready find v(vref) when v(ready)=0.9 rise=1 td=1.1m
meas tran vref_final avg v(vref) from=1.19m to=1.2m
let t_ready_us = 1e6 * (t_ready - t_en)
let vref_error_pct = 100 * abs(vref_at_ready - vref_final) / vref_final
echo "t_ready_us = $&t_ready_us"
echo "vref_error_pct = $&vref_error_pct"
echo "vref_v = $&vref_final"

* waveform for the datasheet (make plots)
wrdata wake.txt v(en) v(xdut.kick) v(xdut.fast) v(ready) v(vref)
.endc
.end
