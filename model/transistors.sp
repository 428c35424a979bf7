readyref model comparison: the analog top level as transistors over temperature
* =============================================================================
* transistors.sp  settled VREF of readyref_analog against temperature
* =============================================================================

.include header.spice
.include cells.spice
.include readyref_analog.spice

* -----------------------------------------------------------------------------
* Supply, controls and loads
* -----------------------------------------------------------------------------
* Each point starts from zero supply, as in the tc bench.
vsup    supply  0      pwl(0 0 5u {vdd})
rsup    supply  vdd    1
ren     vdd     en     10k
vkick   kick_s  0      pwl(0 0 5u {vdd} 9u {vdd} 9.01u 0)
rkick   kick_s  kick   1k
vfast   fast_s  0      pwl(0 0 5u {vdd} 20u {vdd} 20.01u 0)
rfast   fast_s  fast   1k

xdut    vdd 0 en kick fast vref pgood readyref_analog
cload   vref    0      10p
vload   vload   0      {vdd}
xpgload pgood 0 0 vload vload pgood_buffered sky130_fd_sc_hd__buf_1

.save v(vref)

.control
set num_threads=1
foreach celsius -40 -20 0 20 27 45 65 85
  option temp = $celsius
  tran 0.2u 50u
  meas tran vref_point avg v(vref) from=40u to=50u
  echo "transistor_point $celsius $&vref_point"
end
.endc
.end
