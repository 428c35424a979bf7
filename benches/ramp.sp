readyref ramp: VREF after a supply ramp, start-up cell alone
* =============================================================================
* ramp.sp  VREF after a 1 us or 1 ms supply ramp
* =============================================================================

.include ../spice/readyref_analog.spice
.param vdd=1.8
.param tramp=1e-6

* -----------------------------------------------------------------------------
* Supply and controls
* -----------------------------------------------------------------------------
* EN is tied to the supply, and KICK and FAST stay low, so only the start-up
* cell brings the reference up, and VREF settles through RF (35 us), so it is
* read 500 us after the ramp.
vsup    supply  0      pwl(0 0 {tramp} {vdd})
rsup    supply  vdd    1
ren     vdd     en     10k
vkick   kick_s  0      0
rkick   kick_s  kick   1k
vfast   fast_s  0      0
rfast   fast_s  fast   1k

* -----------------------------------------------------------------------------
* Reference and its loads
* -----------------------------------------------------------------------------
xdut    vdd 0 en kick fast vref pgood readyref_analog
cload   vref    0      10p
vload   vload   0      {vdd}
xpgload pgood 0 0 vload vload pgood_buffered sky130_fd_sc_hd__buf_1

.save v(vdd) v(vref)
.tran 0.2u {tramp + 500u}
.meas tran vref_v avg v(vref) from={tramp + 490u} to={tramp + 500u}

* waveform for the datasheet plot (make plots)
.control
run
wrdata ramp.txt v(vdd) v(vref)
.endc
.end
