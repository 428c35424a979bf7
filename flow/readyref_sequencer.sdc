# =============================================================================
# readyref_sequencer.sdc  timing constraints of the wake-up sequencer
# =============================================================================

# Mean clock arrival
# at_mean_arrival gives '-clock clk' before the tree and adds a reference
# pin once it is built.
source /opt/signoff/sdc.tcl

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

set period 1000.0

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Drivers and loads
# -----------------------------------------------------------------------------
# Each output drives the buffered control input of an analog block (a small
# inverter and about 100 um of route to it), taken here as 20 fF.

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# -----------------------------------------------------------------------------
# Asynchronous inputs
# -----------------------------------------------------------------------------
# EN comes from the host and PGOOD from the supply monitor, neither of them
# timed to CLK. Both reach only asynchronous clears, whose release the
# synchroniser retimes, so there is no setup or hold relation to check at a
# register.
# The 10 ns bound keeps their routes short, so a clear reaches every flop
# within a small part of the period. It stops at the registers, because a
# bound to an output port would still subtract the output delay.

set asynchronous [get_ports {EN PGOOD}]
set registers    [concat [all_registers -data_pins] [all_registers -async_pins]]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous -to $registers
set_false_path -hold -from $asynchronous

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
# The analog blocks sample nothing, but every wake-up step is a whole number
# of clocks. Outputs must settle within 10 ns of the register clock (1 % of a
# step), counted from the mean clock arrival once the tree is built. EN
# reaches KICK and FAST through gates alone, and its input delay of 0 holds
# that path to the same 10 ns. The minimum of 0 is met by any register,
# because nothing downstream holds data.

set settle  10.0
set outside [at_mean_arrival clk]
set outputs [get_ports {KICK FAST READY}]
set_output_delay {*}$outside -max [expr {$period - $settle}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
