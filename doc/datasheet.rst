.. ============================================================================
.. datasheet.rst  readyref reference macro datasheet
.. ============================================================================

=====================================================
readyref: 0.75 V sub-bandgap reference with wake-up
=====================================================

1 Description
=============

readyref is a 0.75 V sub-bandgap voltage reference macro on SKY130 with
power-down and a timed wake-up. VREF is back within 0.5 % of its settled
value at most 20 us after EN rises, without trim, and READY says so. It is
meant for a duty-cycled chip that powers its readout down between frames.

Two pnp_05v5 branches at an 8:1 emitter-area ratio set a PTAT current
through R1. A two-stage error amplifier with a large nfet_01v8_lvt input
pair holds the two branch nodes equal, and the R3/R4/R5 divider sums VEB
with the scaled PTAT term. The amplifier is compensated into the source
of its cascode, so its output holds through supply steps with edges of
1 us or slower. Every resistor is a res_xhigh_po unit, and R2/R1 is
centred on silicon, with the temperature coefficient of the resistor body
that ngspice drops (section 4). A MOS Widlar reference biases the
amplifier, and a start-up cell pulls both self-biased loops off zero.
The output filter RF (about 3.5 MOhm) with the
10 pF load sets a 4.5 kHz corner for supply rejection, and a switch shorts
RF while VREF settles. A sequencer clocked at 1 MHz kicks the start-up,
holds the filter bypass on, and raises READY after a fixed count once the
analog section reports PGOOD. PGOOD rests on the amplifier's own
regulation, sensed on its devices, so READY is also checked at the kit's
skewed process corners sf and fs.

::

    EN ──┬──────────────► bias ── VBN ──┐
         │                 ▲            ▼
         │   KICK ──► start ┴──────► amp (VA +, VB -) ── VO ──┬── R2A ── VA ── Q1  (1 unit)
         │            │             ▲                         ├── R2B ── VB ── R1 ── Q2  (8 units)
         │            │             └── pull DRIVE, preset ───┤
         │            │                 MIRROR; sense VA,     │
         │            │                 DRIVE, MIRROR, CASC   │
         │            │                                       └── R3 ── VRAW ── R4 ── R5 ── VSS
         │            └── PGOOD ──┐                                      │
         │            FAST ──► filter (RF, bypass switch, pull-down) ────┴──► VREF ── 10 pF
    CLK ─┴────────────────────────┴──► sequencer ──► KICK, FAST, READY

2 Pins
======

The macro has one supply and the ports below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - ground
     -
   * - EN
     - input
     - Enable, VDD logic, asynchronous to CLK. Low powers the macro down.
   * - CLK
     - input
     - 1 MHz clock for the sequencer
   * - VREF
     - output
     - 0.75 V reference through RF, for a capacitive load of 10 pF
   * - READY
     - output
     - High once VREF is within 0.5 % of its settled value

3 Operating conditions
======================

Every figure in this datasheet holds over the conditions below, which are
the corners that CI simulates.

.. list-table::
   :header-rows: 1
   :widths: 20 20 15 15 30

   * - Corner
     - Transistors
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 85 C
     - low
   * - ss_rlow_hot
     - slow
     - 1.62 V
     - 85 C
     - low

The wake-up rows are also run at 1.62 V and both ends of the temperature
range at each corner. The load on VREF is 10 pF, and READY drives a
sky130_fd_sc_hd__buf_1.

4 Electrical characteristics
============================

The table gives each figure's least, typical (tt) and greatest value over
the four corners. Unless a row says otherwise, the figures come from
``signoff run`` inside ``.ci/run`` on a clean clone of commit 2b4149c
(2026-12-26), with readyref_core extracted from its layout (capacitance
only) and the bias, start-up and filter cells as schematics. The model
rows come from the fitted Verilog-A model in the same run.

ngspice drops the temperature coefficient of the res_xhigh_po body, so the
temperature coefficient is given three ways. The ngspice rows use the
kit's models as they are. The silicon rows run the same tc deck with the
body coefficient restored in copies of the kit's models made at run time,
once as the kit's combined library states it on the body's model card
(tc1 = -1.47e-3 - 5e-7 Rs, tc2 = 2.7e-6, about 25 C) and once as its
device library writes it on the body element (tc1 = -1.47e-3,
tc2 = 2.7e-6, the same at every corner, about 27 C). ngspice's own kit
library applies the second, and a lone restored unit agrees with a unit
run through that library within 1.22 % of the temperature term at every
corner. The silicon rows are what the kit's stated coefficients predict
for silicon. R2/R1 is centred on the device library's reading, where VREF
peaks between 20 C and 27 C. Under the combined reading VREF rises by
2.1 mV to 2.4 mV from -40 C to 85 C at every corner, flat above 60 C, so
its coefficient is a residual slope.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - VREF after wake-up
     - 0.7488
     - 0.7513
     - 0.7516
     - V
     - extracted, wake bench
   * - VREF sigma under mismatch, tt, row's 100 samples
     -
     - 2.13
     -
     - mV
     - extracted, dc bench
   * - VREF sigma under mismatch, tt, five seed sets pooled
     -
     - 1.99
     -
     - mV
     - extracted, dc bench, ``make mismatch-seeds`` on 029cda0, the design of 2b4149c
   * - Temperature coefficient, box method, -40 to 85 C, ngspice
     - 25.6
     - 29.7
     - 31.8
     - ppm/C
     - extracted, tc bench
   * - Temperature coefficient, body coefficient restored, combined library
     - 26.1
     - 28.9
     - 31.0
     - ppm/C
     - extracted, silicon bench
   * - Temperature coefficient, body coefficient restored, device library
     - 14.5
     - 15.9
     - 17.7
     - ppm/C
     - extracted, silicon bench
   * - Temperature coefficient, model with the combined library's tc1
     - 20.5
     - 23.9
     - 25.4
     - ppm/C
     - model, model bench
   * - PSRR at DC
     - 77.7
     - 92.9
     - 97.3
     - dB
     - extracted, psrr bench
   * - PSRR at 100 kHz
     - 54.6
     - 55.7
     - 56.0
     - dB
     - extracted, psrr bench
   * - Loop phase margin, 10 pF, filter in place
     - 70.6
     - 75.4
     - 81.4
     - deg
     - extracted, loop bench
   * - EN to PGOOD
     - 2.65
     - 3.26
     - 4.19
     - us
     - extracted, wake bench
   * - EN to READY
     - 14.3
     - 14.8
     - 15.8
     - us
     - extracted, wake bench
   * - VO's peak at wake-up
     - 1.57
     - 1.77
     - 1.94
     - V
     - extracted, wake bench
   * - VREF error when READY rises
     -
     - 0.0002
     - 0.009
     - %
     - extracted, wake bench
   * - VREF error when READY rises on a 1 ms supply ramp, EN tied high
     - 0.007
     - 0.011
     - 0.022
     - %
     - extracted, wake_ramp bench
   * - Largest distance of a node from its expected rail, EN low
     - 0.0008
     - 0.0016
     - 0.10
     - mV
     - extracted, powerdown bench
   * - VREF after a 1 us or 1 ms supply ramp
     - 0.7488
     - 0.7513
     - 0.7516
     - V
     - extracted, ramp bench
   * - Active supply current
     -
     - 14.3
     -
     - uA
     - extracted, idd bench
   * - Power-down current, ff_hot
     -
     -
     - 26.0
     - nA
     - extracted, idd bench
   * - Model against transistors, -40 to 85 C
     - 0.33
     - 0.48
     - 0.73
     - mV
     - model and extracted, model bench

The wake-up and ramp figures include the rows at 1.62 V, -40 C and 85 C
and the skewed corners sf and fs at 1.62 V, -40 C and 85 C
(``signoff/readyref_skew.toml``). On the 1 ms ramp READY rises at 1.42 V
to 1.62 V of supply, once the amplifier regulates, with VREF within
0.022 % of its final value. The model's estimate
with the restored coefficient reads a few ppm/C below the transistors',
because it holds the PNP area ratio constant over temperature.

5 Wake-up
=========

A rising EN starts the bias, and KICK and FAST rise with it without a
clock. The start-up cell pulls DRIVE, the gate of the amplifier's output
device, and presets MIRROR, the gate of its PMOS load, so VO rises and
charges VA and VB through R2A and R2B. It lets go once Q1 carries more
than a replica PNP unit fed a quarter of a bias unit, that is once the
core's own branch current is established, which happens once per wake
with VA and VB between 0.54 V and 0.80 V over the corners. The pull exceeds the
preset by half the tail current, so the input pair overrides it as soon as
VB passes VA. PGOOD then rises once the loop regulates: the bias runs, the
start-up has let go, the output device is out of triode, the lower of
DRIVE and MIRROR lies above the cascodes' sources, the input pair steers
its tail within 8 % of balance, and the supply lies above its sense trip.
Each of these senses sets a device against one of its own type, so the
skewed corners sf and fs move both sides of it. PGOOD rises 2.65 us to 4.19 us
after EN over the corners, the skewed corners and at 1.62 V, and rises
once, with no runt before READY (wake bench, core extracted, the run of
section 4). The sequencer's reset is released two clock edges after both
EN and PGOOD are high, and the count then runs. The table gives the clock
edges, counted from the first rising edge of CLK after both EN and PGOOD
are high.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Signal
     - Edge
     - Meaning
   * - KICK falls
     - 5
     - The start-up cell's extra pull ends
   * - FAST falls
     - 11
     - RF filters VREF again
   * - READY rises
     - 12
     - VREF lies within 0.5 % of its settled value

A low EN or a low PGOOD clears READY and raises KICK and FAST at once,
with no clock, and the count starts again two edges after both are high.
A PGOOD runt of any width therefore drops READY for at least 12 clocks.
PGOOD falls when the amplifier leaves regulation or the supply falls below
its sense trip. On a slow fall of the supply it fell at 1.53 V at sf,
-40 C, 1.47 V at ss, -40 C with low resistors and 1.45 V at fs, -40 C,
each with VREF within 0.01 % of its value at 1.98 V (``doc/notes.rst``,
1.43, schematic). With the clock stopped, READY stays low. The figure
shows the wake-up at tt, 15 us after the supply came up with EN low.

.. image:: wake.png

The figure is from the wake bench in the run of section 4 (core
extracted).

READY stays high through 0.36 V supply steps between 1.62 V and 1.98 V,
up and down, with edges of 1 us or slower, which move VREF by at most
0.108 % at any corner (step bench, the run of section 4), because the
amplifier is compensated into its cascode's source, so DRIVE follows VDD
and VO holds. A faster rise fails this. A rise from 1.62 V to 1.98 V in
100 ns or 20 ns takes PGOOD low, so READY falls, FAST bypasses RF and the
count starts again, and VREF leaves its 0.5 % band while READY is low.

6 Output impedance and load
===========================

VREF leaves the macro through RF, so its output impedance is 3.59 MOhm at
DC and 3.50 MOhm at 1 kHz at tt (output bench, ``make output`` on commit
788a1f5, core extracted, as on 0852e66 before the amplifier was
resized). A DC load current of 1.05 nA moves VREF by 0.5 %, which is the
largest load that VREF can drive within its accuracy, so a
resistive load must exceed about 700 MOhm. A capacitor C that is sampled
at a rate f draws f C VREF on average and acts as a resistance of
1 / (f C), so f C must stay below about 1.4 nF/s (1.4 fF at 1 MHz). VREF
can therefore drive the gate of a buffer and nothing that draws current.
An ADC, a sampling capacitor or a bias network needs a buffer of its own.
These limits come from the output impedance by calculation, and no bench
loads VREF with a switched capacitor yet.

7 Noise
=======

ngspice gives the res_xhigh_po body no noise, so the figures below come in
two kinds. The output bench runs ``.noise`` at tt about the settled state
with the kit's models as they are, and its resistor check reads a lone
unit at 0.076 of its thermal noise, the noise of its two heads alone. The
silicon bench runs the same deck with every body written as a plain
resistor at its zero-bias value, which ngspice gives its thermal noise,
and its check reads the lone unit at its thermal noise within 2 %. The
table gives both at tt, with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18 20

   * - Output noise at VREF
     - 10 Hz to 100 kHz
     - At 1 kHz
     - Source
   * - Transistors and resistor heads (bodies silent)
     - 74.5 uV rms
     - 924 nV/rtHz
     - output bench, ``make output`` on commit 788a1f5
   * - With the bodies' thermal noise restored
     - 78.3 uV rms
     - 967 nV/rtHz
     - silicon bench, the run of section 4

The restored figure is the one to expect on silicon, as far as the kit
states the resistor's noise (thermal only). ngspice has no periodic noise
analysis, so the sequencer's clock adds no noise that ``.noise`` can show.

8 Power-down
============

With EN low the bias and the amplifier are off, VO and the filter output
are pulled to VSS, and the sequencer is held in reset with KICK, FAST and
READY low. Every node of the analog blocks settles at a rail. The power-down
bench judges each node from the rail that its power-down pull sets, listed
in ``benches/powerdown_rails.txt``, and the node farthest from its rail lies
0.002 mV from it at tt and at most 0.10 mV at any corner. Unlabelled nets
inside the extracted resistor strings are judged from the nearer rail. The
supply current is 26.0 nA at ff_hot, 1.98 V, 85 C (idd bench, and the same
from the power-down bench's operating point), most of it the subthreshold
current of the amplifier's output device, which is wider and shorter than
before (``doc/notes.rst``, 1.45). Both come from the run of section 4,
with the core extracted.

9 Mismatch
==========

VREF has a sigma of 2.13 mV over the row's 100 fixed-seed mismatch samples
at tt, 1.8 V, 27 C, untrimmed (dc bench, core extracted, the run of
section 4). One set of 100 can sit well off the spread, so the same bench
was run with four more seed sets (``make mismatch-seeds`` on commit
029cda0, the design of 2b4149c). The five sets gave 1.74 mV to 2.15 mV,
and the 500 samples pool to 1.99 mV, which is the figure to expect. Before
the repair for READY the same run gave 2.02 mV for the row's set and
2.09 mV pooled (commit 19819ec), and before the amplifier was resized
2.96 mV and 3.14 mV (commit 794dcb9).

The amplifier's input offset reaches VREF amplified about sevenfold. A
split by device group (``make mismatch-split``, schematic, the row's seed
set with mismatch on in one group at a time, ``doc/notes.rst`` 3.9) gives
the shares below on commit 788a1f5, before the repair for READY. It was
not run again, and the start-up cell's new comparators, whose offsets do
not reach VREF in regulation, are not in it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Group
     - Sigma (mV)
     - Share of the sum
   * - Input pair
     - 1.496
     - 50.6 %
   * - Mirror load
     - 1.072
     - 26.0 %
   * - Cascodes and their bias
     - 0.119
     - 0.3 %
   * - Tail
     - 0.007
     - 0.0 %
   * - Second stage and Rz
     - 0.009
     - 0.0 %
   * - Amplifier power-down switches
     - 0.000
     - 0.0 %
   * - R1, R2A, R2B and dummies
     - 0.839
     - 15.9 %
   * - R3, R4, R5
     - 0.279
     - 1.8 %
   * - PNPs
     - 0.492
     - 5.5 %
   * - Bias cell
     - 0.019
     - 0.0 %
   * - Start-up cell
     - 0.000
     - 0.0 %
   * - Filter
     - 0.000
     - 0.0 %
   * - Sum of the groups
     - 2.104
     -
   * - All mismatch on
     - 2.147
     -

The load's part fell from 2.23 mV before the resize to 1.07 mV and the
pair's from 1.84 mV to 1.50 mV (the same run on commit 794dcb9's design),
so the input pair now carries half of the variance.

The input pair is 540/3 a side and the mirror load 2 x 2 units of
7.8/14.2 a side. Both carry 2.25 times their former current at the
current density they had before, so that every saturation margin at ss,
1.62 V, -40 C stays, and two of the second stage's six sink units moved to
the tail to pay for it. The resistors and PNPs of the core set a floor of
0.9 mV to 1.0 mV in the two splits. The histogram below is the row's set,
from ``make plots`` on 2b4149c, the bench of the run of section 4.

.. image:: mismatch.png

10 Temperature and supply
=========================

The figure shows VREF against temperature at three corners, on
transistors as ngspice gives them and with the body coefficient restored
under each of the kit's readings (silicon bench), and from the fitted
model with and without the combined library's tc1 (model bench), from
``make plots`` on 2b4149c, core extracted. The figures are drawn by
``scripts/plots.tcl``.

.. image:: vref_temperature.png

Supply rejection is 77.7 dB or more at DC and 54.6 dB or more at 100 kHz
over the corners (psrr bench, core extracted, the run of section 4),
against 61.1 dB and 36.5 dB before the compensation was returned into
the cascode's source.

.. image:: psrr.png

11 Layout
=========

readyref_core, which holds the PNP array, the resistor array and the
amplifier, is drawn in Magic Tcl (``make layout``). It measures 221.7 um by
352.4 um (78,131 um2) and is DRC and LVS clean in the run of section 4.
The PNPs form a 5 x 5 array with Q1 at the centre and sixteen dummies. The
134 resistor units and eleven dummies lie in five rows, R2A and R2B
interleaved in column pairs mirrored about R1, and R3 interleaved with
R4 + R5 on one centroid. The input pair is drawn ABBA in four rows, the
middle two swapped, with end dummies, and the mirror load is
cross-coupled in two rows.
LVS does not see dummies, so a centroid and count test of the project's
own (``make test``) counts every group of the extracted core and holds
its centroids. In the run of section 4 the PNP array, the input pair and
the mirror load sit on exact common centroids, R2B lies 0.58 um from R2A
along the rows, R1 lies 13.3 um above the centroid of R2A and R2B, and
R4 + R5 lie 1.2 um along and 5.1 um below R3, because of the parallel end
units and R1's column over a dummy.
The bias, start-up and filter cells and the sequencer are not drawn yet,
so the macro has no full layout or abstract.

.. image:: readyref_core_layout.png

12 Views and the model
======================

The views below are delivered. Generated views are built from the sources
by ``make``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - View
     - Source
   * - Schematics
     - ``xschem/*.sch``, netlisted by ``make netlists``
   * - Top levels
     - ``spice/readyref_analog.spice``, ``spice/readyref.spice``
   * - Core layout
     - ``layout/readyref_core.tcl``, GDS by ``make layout``
   * - Sequencer RTL
     - ``rtl/readyref_sequencer.sv``
   * - Sequencer flow
     - ``flow/readyref_sequencer.tcl`` (sky130hd, OpenROAD flow)
   * - Behavioural model
     - ``model/readyref.va`` with a fitted ``.model`` card for each corner

The model ``readyref`` has the ports of readyref_analog (VDD, VSS, EN,
KICK, FAST, VREF, PGOOD) and is written in continuous-time Verilog-A for
OpenVAF. It holds the PTAT current from nf VT ln(area2) over R1, with the
area ratio area2 fitted near 8, VEB of Q1 from a saturation current fitted
over temperature, VO as VEB plus the R2/R1 term,
the divider, the filter with its bypass, the start-up, PGOOD, the supply
current and power-down. The model bench (``make model`` at tt, and every
corner in CI) simulates the PNP branches, the resistor units, the filter
and the bias, start-up and core in their loop, fits the parameters with
``model/fit.tcl``, and writes ``fit.spice`` with two cards:
``readyref_ngspice`` and ``readyref_silicon``, which adds the kit's
resistor tc1 and tc2. To use it in ngspice::

    openvaf model/readyref.va -o readyref.osdi
    * in the deck
    .control
    pre_osdi readyref.osdi
    .endc
    .include fit.spice
    nref vdd 0 en kick fast vref pgood readyref_ngspice

The model agrees with the transistors' settled VREF from -40 C to 85 C
within the figure of section 4. Its amplifier gain (2e4) and bandwidth
(3 MHz) are set for the loop bench's crossover, not fitted, and it has no
supply rejection, noise or mismatch. Its wake-up is faster and cleaner than
the transistors', because the amplifier's overshoot at wake-up is not
modelled. Over 1,000 frames of power-down and wake-up at tt
(``make model-frames`` on commit df20603, before R2 changed, ``doc/notes.rst`` 3.4) it gave EN to READY of 13.6 us to 14.6 us and a VREF
error at READY of at most 0.0007 %. That run used the counts and the
start-up of the time, and it has not been repeated since the counts were
lowered and the start-up changed.

13 Verification
===============

The sequencer has a self-checking Verilator testbench around a behavioural
model of the reference, with a case in which its flops power up set and
the clock stays stopped, and a reset test in Icarus that samples from the
first picosecond, once with the clock running and once with it held low.
It goes through the stock OpenROAD flow on sky130hd at 1 MHz with the slow
and fast corners and a 5 % derate. The power-up bench runs the sequencer
synthesised to sky130_fd_sc_hd transistor cells beside the analog blocks,
with its READY and reset flops held set through the first quarter of a
1 us and a 1 ms supply ramp, EN tied high and the clock held low, and
READY stays low until PGOOD at every corner. The table gives their
figures from the run of section 4.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Check
     - Result
     - Limit
   * - Testbench failures
     - 0
     - 0
   * - Unknown outputs after reset (Icarus)
     - 0
     - 0
   * - Time READY is high before PGOOD, flops powered up set (power-up bench)
     - 0 us
     - 0 us
   * - Routing violations
     - 0
     - 0
   * - Worst setup slack, slow and fast
     - 8.21 ns
     - at least 0
   * - Worst hold slack, slow and fast
     - 0.157 ns
     - at least 0

Four planted faults are caught by the checks: the compensation capacitor
typed too small in the schematic and the amplifier inputs crossed in the
layout (both by LVS of readyref_core), the filter's pull-down gated by
FASTB in place of ENB (by the model's agreement with the transistors) and
the READY flop of the sequencer cleared on a clock edge instead of at once
(by its testbench).

14 Open items and limits
========================

The items below stand open in ``signoff/pending``.

- VO rises to the rail at wake-up, to 1.77 V at tt and 1.94 V at ff_hot,
  because the start-up pulls DRIVE until Q1 conducts and the amplifier
  then slews VO down. The start-up lets go once per wake.
- PGOOD comes 2.65 us to 4.19 us after EN, over the aim of 1.5 us, and EN
  to READY is up to 15.8 us, over the aim of 14 us, because PGOOD waits
  for that slew. The 20 us limit holds with 4.2 us to spare.
- The model holds the PNP area ratio constant over temperature, so its
  estimate with the body coefficient restored reads a few ppm/C below the
  transistors' (section 4).
- No bench loads VREF with a switched capacitor (section 6).
- CI takes 2043 s on 8 cores, over the 1,200 s it may take.
- The repair of READY (compensation, output device, PGOOD's senses, the
  start-up's release and the core's new ports) has had no design review
  by reviewers outside it.

Since READY follows PGOOD at once, a supply that sags below PGOOD's trip
or takes the amplifier out of regulation drops READY with no clock, for at
least 12 clocks. On a slow supply fall PGOOD drops at 1.45 V to 1.53 V at
the cold corners and skewed corners swept, with VREF still within 0.01 %
of its value (``doc/notes.rst``, 1.43, schematic). The supply condition of
PGOOD rises about 35 mV below 1.62 V at three sigma of mismatch at 1.62 V,
85 C with slow transistors and low resistors (``doc/notes.rst`` 3.8, from
the design before the repair, not run again). The mismatch of the new
senses was not run; each compares devices of one type whose offsets are
a few millivolts against trips some tens of millivolts from regulation.
