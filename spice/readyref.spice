* =============================================================================
* readyref.spice  reference macro with co-simulated sequencer
* =============================================================================

* The deck supplies readyref_analog and the sky130_fd_sc_hd cells. A second
* copy of the cell library redefines every cell, so it is not included here.

.subckt readyref VDD VSS EN CLK VREF READY

* Analog section
xanalog VDD VSS EN KICK FAST VREF PGOOD readyref_analog

* Input buffers
* CLK reaches only the sequencer, so it goes straight to the bridge. A
* transistor buffer on it made every clock edge an analog event and nearly
* doubled the time of the wake bench.
xbuffer_en    EN    VSS VSS VDD VDD en_buf    sky130_fd_sc_hd__buf_2
xbuffer_pgood PGOOD VSS VSS VDD VDD pgood_buf sky130_fd_sc_hd__buf_2

* Sequencer in d_cosim
* The vector order follows the wrapper ports, most significant bit first,
* so the input vector is {PGOOD, EN, CLK} and the output {READY, FAST, KICK}.
abridge_in  [CLK en_buf pgood_buf] [clk_event en_event pgood_event] bridge_in
asequencer  [pgood_event en_event clk_event] [ready_event fast_event kick_event] seqmodel
abridge_out [kick_event fast_event ready_event] [kick_dac fast_dac ready_dac] bridge_out

.model bridge_in  adc_bridge in_low=0.9 in_high=0.9
+                            rise_delay=50p fall_delay=50p
* An output delay below about 0.5 ns makes d_cosim warn that XSPICE time is
* behind the co-simulation time at every output change.
.model seqmodel   d_cosim    simulation="$ROOT/build/verilator/readyref_sequencer.so"
+                            delay=500p
* The bridge drives the deck's supply level, so the buffers never see an
* input above their own rail.
.model bridge_out dac_bridge out_low=0 out_high={vdd}
+                            t_rise=100p t_fall=100p

* Output buffers
xbuffer_kick  kick_dac  VSS VSS VDD VDD KICK  sky130_fd_sc_hd__buf_2
xbuffer_fast  fast_dac  VSS VSS VDD VDD FAST  sky130_fd_sc_hd__buf_2
xbuffer_ready ready_dac VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

.ends readyref
