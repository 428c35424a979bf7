.. ============================================================================
.. notes.rst  design failures met, with cause and fix
.. ============================================================================

======================
readyref design notes
======================

1 Design failures
=================

Each failure met during design is kept here with its cause and its fix. The
runs named are schematic simulations at the corner given.

1.1 Kit PNP ignores mult
------------------------

Eight pnp_05v5 units written as one instance with mult=8 carried the same
current at the same VEB as one unit. The kit's subcircuit uses mult only to
scale its mismatch, not its area. Q2 is therefore eight instances, and so is
every other matched unit.

1.2 First stage short of gain
-----------------------------

A plain pair with a mirror load gave 62 to 63 dB of open-loop gain, because
nfet_01v8_lvt in weak inversion has an intrinsic gain of only 150 to 200 in
the kit's model at any length from 4 um to 20 um. NMOS cascodes on the pair
raise the gain to 82 to 86 dB.

1.3 Cascode bias with a zero-current state
------------------------------------------

The first cascode bias came from an extra leg of the load mirror. The
operating point looked right, but a supply ramp left the amplifier dead with
its tail at 0 V. The bias is now copied from VBN through a small PMOS mirror.

1.4 Slow cascode gate at wake-up
--------------------------------

About 0.07 uA charged about 0.35 pF on the cascode gate, which took about
3 us. The cascodes were cut to 10/0.5 and their bias current doubled.

1.5 Offset sigma over target
----------------------------

A pair of 600 um2 a side gave 0.386 mV of input offset sigma over 60 samples.
At 720 um2 a side and L = 3 um it gives 0.345 mV over 100 samples.

1.6 Phase margin at ff_hot
--------------------------

Cutting the Miller capacitor to keep the crossover above 100 kHz left 60
degrees at ff_hot. A nulling resistor of about 320 kOhm moves the zero into
the left half plane and gives 68 degrees.

1.7 Load midpoints floating in power-down
-----------------------------------------

The midpoints of the stacked load devices sat at 1.44 V in power-down at tt.
Both now have pull-ups to VDD.

1.8 Amplifier overshoot at wake-up
----------------------------------

With VBN stepped on, OUT passes 1.22 V within 1 us and overshoots to 1.54
to 1.88 V, settling within 3 mV after 7 to 10 us. In power-down the mirror
node sits at VDD with 2 to 3 pF of load gate, which only half of the tail
can discharge, while the other half pulls the second-stage gate down at once.
The overshoot ends well before FAST falls at 15 us, so it was left as it is.
The wake bench holds the result.

1.9 Operating point of the psrr bench
-------------------------------------

At tt the .op of the psrr bench landed on the zero-current state of the
bias, with VREF at 15 mV, while the settled transient gave 0.752 V. The
bench's own comparison failed it as intended. Nodesets at the settled tt
values (benches/operating_point.spice) now steer .op, and the comparison
stays.

2 Tool failures
===============

2.1 vlnggen
-----------

vlnggen accepts only names ending in .v, and exits 0 when Verilator fails.
The Makefile builds from a .v copy, starts from an empty folder, and checks
that the shared object exists. A comment beginning with the word Verilator
was read as a directive and stopped the build, so it was reworded.

2.2 d_cosim
-----------

Output delays under about 0.5 ns made d_cosim warn that XSPICE time is
behind at every change, so the delay is 500 ps. Two co-simulated sequencers
in one ngspice run share the Verilator model's state and crashed ngspice with
a segmentation fault, so the wake bench runs its two cases on one macro, one
after the other.
