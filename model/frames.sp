readyref model record: VREF over 1,000 frames of power-down and wake-up
* =============================================================================
* frames.sp  the fitted model with the co-simulated sequencer
* =============================================================================

.control
pre_osdi readyref.osdi
.endc

.include header.spice
.include cells.spice
.include fit.spice
.include readyref.spice

* The model stands in for the analog section of the macro.
.subckt readyref_analog VDD VSS EN KICK FAST VREF PGOOD
nmodel VDD VSS EN KICK FAST VREF PGOOD readyref_ngspice
.ends readyref_analog

* -----------------------------------------------------------------------------
* Supply, clock and frames
* -----------------------------------------------------------------------------
* A frame is 40 us with EN high and 10.37 us with it low, so EN's rise walks
* through the clock period from one frame to the next.
vsup    vdd     0      {vdd}
vclk    clk_s   0      pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk    clk_s   clk    1k
ven     en_s    0      pulse(0 {vdd} 10u 5n 5n 40u 50.37u)
ren     en_s    en     1k
xdut    vdd 0 en clk vref ready readyref
cload   vref    0      10p

.save v(en) v(ready) v(vref)

.control
set num_threads=1
tran 0.1u 50.39m

* Every clock edge is a time point, so the waveform is written on the
* 0.1 us grid to keep it near 500,000 rows.
linearize v(en) v(ready) v(vref)
wrdata frames.txt v(en) v(ready) v(vref)
.endc
.end
