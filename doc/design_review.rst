.. ============================================================================
.. design_review.rst  faults found in the plan, and what covers them
.. ============================================================================

=========================
readyref design review
=========================

1 Findings
==========

The plan was reviewed before design work, by reading and hand calculation,
and a second reading followed (R2). The landed first circuit was then
reviewed by reading its netlists and by simulating it at crossings of the
ranges (R3). A proposed repair of the READY flop that powers up set was
reviewed before it was built (R4), by reading and by simulation in decks
outside the project, which are not kept. The built macro was then reviewed
by reading its netlists, layout scripts, decks and logs and by simulation
in folders of its own (R5). The redesign of the resistor network was
reviewed by reading the change and its CI run, with an extraction and
runs in a folder of its own (R6). The repair of READY and the amplifier's
resize were reviewed the same way, with runs at the kit's skewed corners
(R7). The table below gives each finding with its
failing case, its severity, the fix that went into the design, and the
bench or run that covers it. A finding not repaired yet says so and stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - tt, 1.8 V, 27 C: the offset gain to VREF is 7.3, not 6.6, because the
       emitter resistance of each branch (R1 / ln 8) was left out, and the PNP
       current-gain mismatch was missing.
     - medium
     - The amplifier was held to about 0.37 mV of input offset sigma, with
       about 600 um2 per input device and a large LVT load; since R5.2 the
       pair has 1620 um2 a side and the load 443 um2 a side.
     - ``dc`` bench, 100 samples from zero with KICK low (row vref_sigma)
   * - DR2
     - ss, 1.62 V, -40 C: a pfet_01v8 mirror load needs 1.18 V and leaves the
       input pair about 0.15 V.
     - medium
     - Load and second stage are pfet_01v8_lvt.
     - ``headroom`` bench at tt and ss_cold (saturation margins printed)
   * - DR3
     - Any corner: a DC temperature sweep carries a false operating point
       from one temperature to the next.
     - medium
     - Each temperature point is a transient from zero supply, and
       ``scripts/box_tc.tcl`` rejects a point with VREF outside 0.70 to 0.80 V.
     - ``tc`` bench at every corner
   * - DR4
     - 1 ms supply ramp with EN tied high: the sequencer never sees a reset,
       so READY can rise with VREF at zero.
     - high
     - The sequencer is reset while EN or PGOOD is low. PGOOD comes from
       readyref_start. A READY flop that powers up set is cleared by the
       same reset (R5.4).
     - ``wake`` bench, second case (EN tied high, 1 ms ramp); the
       ``sequencer`` bench (Verilator testbench with a supply ramp and EN
       tied high, Icarus reset test with EN high from time zero); the
       stopped-clock case is open in ``signoff/pending`` (ready_powerup) and
       is the testbench's listed known miss
   * - DR5
     - Power-up with KICK low at ss_cold: a threshold sense on VO releases
       near 0.61 V, below the 0.67 V where the loop climbs on its own.
     - medium
     - The start-up releases its VO pull-up between 0.8 V and 1.1 V at every
       corner.
     - ``dc`` bench (100 samples, KICK low) and ``ramp`` bench
   * - DR6
     - tt, 27 C: a 28/46 divider gives 0.745 V, and one R2 unit moves VREF by
       8 mV.
     - medium
     - The divider centres VREF. R5 is made of half units for a finer step.
     - Row vref_typical (``wake`` bench at tt)
   * - DR7
     - Every corner: the mirror pole of the large LVT load sits near the
       crossover and can take about 15 degrees.
     - medium
     - The loop bench measures the margin with the real load and filter.
     - ``loop`` bench at every corner (row phase_margin)
   * - R2.1
     - 1 ms ramp with EN tied high at ff, 85 C: a MOS threshold on VDD trips
       near 1.1 V, so READY rises while VO is pinned near VDD.
     - high
     - PGOOD needs a started bias, a regulated VO and a supply sense that
       follows the bias PMOS threshold, not a fixed level of VDD.
     - ``wake`` bench, second case, at every corner
   * - R2.2
     - The tc and psrr_dc rows bind the extracted core, but the plan judged
       only the schematic.
     - high
     - A configuration of kind analog for readyref_core, with DRC, LVS and
       the tc and psrr_dc rows on the extracted netlist.
     - ``signoff/readyref_core.toml`` (DRC, LVS, row tc_extracted), and the
       tc and psrr rows of ``signoff/readyref.toml`` with the core extracted
   * - R2.3
     - ss_cold: an AC analysis about a false operating point reports a high
       PSRR for a reference that has not started.
     - medium
     - The psrr and loop benches compare VREF at the operating point with a
       settled transient from zero supply and fail beyond 1 mV.
     - ``psrr`` and ``loop`` benches (op_error_mv)
   * - R2.4
     - R2 / R1 centred on the ngspice zero-slope point leaves about 45 ppm/C
       on silicon, where the body's tc1 adds VT tc1 to the slope.
     - medium
     - R2 was first 39.5 units, between the zero-slope ratio of ngspice and
       a silicon estimate of the model, which fell short (R5.1). It is now
       38.5 units, set on transistors with the body coefficient restored.
     - ``tc`` bench; ``silicon`` bench (rows tc_silicon_combined and
       tc_silicon_libsref); ``model`` bench (model.tc_silicon_ppm, the
       model with the kit's tc1 and tc2)
   * - R2.5
     - A second stage at the load's channel length is 3600 um2 with an 18 pF
       gate, which slows wake-up and puts its pole near the crossover.
     - medium
     - The second stage has a short channel, W/L set for the load's gate
       voltage.
     - ``loop`` and ``wake`` benches at every corner
   * - R3.1
     - ss, 1.62 V, 85 C: the supply sense of readyref_start (MU1, 0.5/12)
       sits low after start-up, so PGOOD and READY never rise. Elsewhere it
       trips 50 mV below 1.62 V with about 19 mV of mismatch sigma and no
       hysteresis, and a dip near the trip clears READY at once.
     - high
     - MU1 is 0.6/8 and MU3 adds hysteresis once the sense reads good. The
       supply condition rises at 1.30 to 1.45 V over the corners and
       crossings and falls 60 to 88 mV lower, and over 100 samples at the
       highest crossing it rises at 1.50 V at mean plus three sigma. The VO
       headroom sense (ME, now 24/1) guards the amplifier. Once READY is
       high, a low PGOOD acts only through the synchroniser and needs two
       low samples in a row. A READY flop that powers up set then escapes
       the asynchronous reset, which stays open (``doc/notes.rst``, 1.30).
     - Rows wake_time_low_supply and wake_error_low_supply (1.62 V, -40 and
       85 C, every corner), row dip_ready, ``make crossings`` and
       ``make pgood-trip`` (``doc/notes.rst``, 3.1 and 3.3)
   * - R3.2
     - benches/operating_point.spice sets a nodeset on a net that became a
       port, so it steers nothing.
     - low
     - The nodeset names xdut.drive. The nodesets on the amplifier's inner
       nets are gone too, because extraction renames them and ngspice
       ignored them with the core drawn.
     - ``psrr`` and ``loop`` benches (op_error_mv)
   * - R3.3
     - Notes item 1.20 gives the DRIVE pull as one bias unit, two with
       KICK, against two and four in the netlist.
     - low
     - The note gives two and four units.
     - Reading of ``doc/notes.rst`` against the netlist
   * - R3.4
     - The sequencer's output bridge drives 1.8 V at every supply, 0.18 V
       above the buffers' rail at 1.62 V.
     - low
     - The bridge drives the deck's vdd.
     - ``wake`` bench at every corner
   * - R4.1
     - Proposed repair SUPPLY_OK = NOR(S, UB) as an asynchronous reset of
       the sequencer. On a 1 us ramp at every corner S starts at 0 V and
       its pull-up is slow, and U reads high before the bias starts, so
       SUPPLY_OK rises at 1.03 to 1.34 V with the bias off and stays high
       for 1.4 to 3.7 us. A flop set at power-up was still cleared, by an
       earlier window in which UB is high, not by the bias sense.
     - low
     - Not built. The reset became EN and PGOOD instead (R5.4).
     - ``powerup`` bench (row ready_powerup)
   * - R4.2
     - Clock stopped after READY, supply sagging to 1.36 to 1.45 V, below
       the range: READY stays high for 108 to 144 us with VREF 1.1 % to
       4.9 % low, because PGOOD acts only through the synchroniser once
       READY is high.
     - medium, if the guarantee is read to cover brown-outs with the clock
       stopped
     - Since the repair of R5.4, a low PGOOD clears READY at once without a
       clock. PGOOD falls with the supply sense or once VO's headroom is
       below about 0.3 V. The sag itself was not simulated again.
     - Verilator testbench (READY never high unless EN and PGOOD are);
       datasheet, section 14
   * - R4.3
     - Clock stopped, dips of 1 to 5 us to 0.4 to 0.7 V: READY stays high
       through the dip with VREF 21 % to 32 % off at 0.5 V and below, and
       is cleared on the recovery.
     - low
     - As R4.2. The dips were not simulated again.
     - Datasheet, section 14
   * - R4.4
     - Slow supply fall at ss, -40 C: VREF leaves its 0.5 % band at 1.454 V
       and PGOOD falls only at 1.434 V.
     - low
     - None, as R4.2, since both lie below the supply range.
     - Datasheet, section 14

   * - R5.1
     - tt, 1.8 V, core extracted, with the res_xhigh_po body coefficient
       that ngspice drops restored: 61.4 ppm/C under the combined
       library's reading, over the 60 ppm/C limit, and 40.1 ppm/C under the
       device library's. ngspice itself gave about 21 ppm/C.
     - high
     - R2 is 38.5 units a side (R2/R1 = 9.625) and R3 18.5 units, for about
       25 ppm/C under the combined reading and 13 to 15 ppm/C under the
       device library's, read as the kit writes it (``doc/notes.rst``,
       1.32 and 1.34).
     - ``silicon`` bench at every corner (rows tc_silicon_combined and
       tc_silicon_libsref), with its own check of a lone restored unit
   * - R5.2
     - tt: the row's seed set gives 2.89 mV, five seed sets pooled 3.49 mV,
       and the amplifier's mirror load carries about 58 % of the variance.
     - high
     - A split by device group put 54 % of the variance in the load and
       36 % in the pair. Two of the sink's six bias units moved to the
       tail, and the pair (540/3 a side) and the load (2 x 2 units of
       7.8/14.2) grew with their current at the same current density, so
       every margin of the headroom bench at ss, 1.62 V, -40 C stays. Cc
       is 29 um square, and the start-up's preset and pull scale with the
       load and the tail (``doc/notes.rst``, 1.40). The row's set gives
       2.02 mV and five sets pool to 2.09 mV, under the 2.5 mV target and
       over the 2.0 mV goal. Current 12.3 uA, phase margin 71.9 to 82.9
       degrees, error at READY at most 0.017 %, but EN to READY 12.8 to
       14.8 us against 12.8 to 13.8 us before.
     - ``make mismatch-split`` (``doc/notes.rst``, 3.9) and the CI run on
       788a1f5, ``make mismatch-seeds`` on 19819ec, the same design; the
       goal and the 14 us aim stay open (``signoff/pending``, spread_goal
       and wake_time_aim)
   * - R5.3
     - ss, 1.62 V, 85 C, low resistors: VO overshoots to 1.457 V at wake-up
       and EN to READY is 18.2 us of the 20 us allowed.
     - high for margin
     - The core brings the load's gate out as MIRROR, and readyref_start
       pulls it through the load's diode by 1.5 IB while VO is below the
       release level, so it stands near its operating point. The pull on
       DRIVE is 4 IB, plus 2 IB during KICK. P clears four times faster,
       P high releases T, and the counts are 9 for FAST and 10 for READY.
       PGOOD came 1.00 to 2.03 us after EN and READY 12.8 to 13.8 us (CI
       run of 794dcb9). Since the amplifier grew for R5.2, the preset is
       3 IB and the pull on DRIVE 6 IB, plus 2 IB during KICK; PGOOD comes
       1.28 to 2.92 us after EN and READY 12.8 to 14.8 us, later at
       ss_cold, where VA and VB charge into the larger pair's gate. VO
       still peaks at 1.53 V at tt and 1.68 V at ff_hot, held under VDD
       by the headroom sense (``doc/notes.rst``, 1.35, 1.36, 1.39, 1.40).
     - ``wake`` bench at every corner and at 1.62 V, -40 and 85 C, with
       the stretch rows wake_pgood_aim and wake_time_aim and the row
       wake_pgood_runt (CI run of 788a1f5); the overshoot, the PGOOD aim
       and the 14 us aim stay open (``signoff/pending``, wake_overshoot,
       wake_pgood_aim and wake_time_aim)
   * - R5.4
     - Icarus, EN high from time zero, clock stopped: a READY flop that
       powers up set holds off its own reset.
     - high
     - The sequencer's reset is EN and PGOOD, cleared at once and released
       two edges later. PGOOD starts low on its capacitor, so a flop that
       powers up set is cleared before the clock runs. A bias-running term
       that starts low, as a third term, was weighed: it would keep the
       two-sample runt filter, but it needs a new port and a sense shown
       to start low at every corner and ramp, which NOR(S, UB) of R4.1
       failed. Any low PGOOD now drops READY at once, as the datasheet
       says.
     - ``powerup`` bench (the synthesised sequencer as sky130_fd_sc_hd
       cells, its READY and reset flops held set through a quarter of a
       1 us and a 1 ms ramp, clock held low), row ready_powerup at every
       corner; the Verilator testbench's stopped-clock case and the Icarus
       test's stopped-clock DUT, sampled from 1 ps (CI run of commit 794dcb9)
   * - R5.5
     - R3 and R4 + R5 were drawn as blocks whose centroids lay 36.1 um
       apart, the largest gradient term of the array.
     - medium
     - R3 takes the column pairs 2-3 and 6-7 of the divider and R4 with R5
       the pairs 0-1, 4-5 and 8-9, so both lie on one centroid by unit
       centres. Weighting each parallel unit at a quarter, R3 sits 1.2 um
       along the rows and 5.1 um up from R4 + R5.
     - LVS of readyref_core (``signoff/readyref_core.toml``) and the
       centroid test in ``make test`` (CI run of commit f0e15cb), which
       holds R3 against R4 + R5 within 5.5 um. The gradient itself is not
       simulated.
   * - R5.6
     - With wire resistance extracted once, R5's lower end sat 0.87 mV
       above VSS, because its current ran through the guard rings.
     - low
     - R5's lower end meets the VSS tap in metal1 below the ring.
     - LVS of readyref_core. Extraction is capacitance only, so the strap's
       effect is not simulated.
   * - R5.7
     - The datasheet named a sampling capacitor as a suitable load, while a
       1 pF capacitor sampled at 1 MHz pulls VREF about 78 % low.
     - medium
     - The datasheet gives the largest sampled load, f C of about 1.4 nF/s,
       and asks for a buffer for an ADC. No bench loads VREF with a
       switched capacitor yet.
     - Datasheet, section 6; open (``signoff/pending``,
       sampled_load_bench)
   * - R5.8
     - EN low: nodes of readyref_start sit between off devices.
     - low
     - The start-up switches sit below their bias units, so ND1 rests at
       VSS, and ND2, the PGOOD chain (G1, G2, G3, G7) and the VO sense
       chain (MVO_1 to MVO_3) have a pull-down each. Measured before, ND1
       was 444 mV from VDD at tt, held by the start-up switch as a source
       follower, and the other nodes settled within 11 mV through
       leakage.
     - ``powerdown`` bench, row powerdown_float (largest distance of any
       node from its rail, at most 50 mV) at every corner (CI run of commit 794dcb9)
   * - R5.9
     - The model's PNP area ratio is constant over temperature, so its
       silicon estimate reads low, and its planted fault is gross.
     - medium
     - Not repaired. The silicon bench now gives the transistors' own
       figure beside the model's estimate.
     - Open (``signoff/pending``, model_area_term)
   * - R5.10
     - xschem/readyref_core.sch was typed out by a script.
     - style
     - The core is drawn by hand with vector instances (R2A[37:0] and so
       on), with the reasons for its counts beside the devices, and the
       script is gone.
     - ``make netlists`` and LVS of readyref_core
   * - R5.11
     - The wake bench raises EN at one phase of the clock.
     - low
     - The wake bench raises EN twice, half a clock apart, and prints the
       worse of each figure.
     - ``wake`` bench at every corner (CI run of commit 794dcb9)
   * - R5.12
     - 1 ms ramp to 1.62 V with EN tied high, cold, at a process crossing
       outside the corners: READY rose at VDD = 1.43 V with VREF 3.2 % low.
     - high
     - The VO headroom sense ME is four times stronger (48/0.5 in four
       fingers), so PGOOD waits until VO has about 0.3 V of headroom, the
       output device's need. Weighed: a sense of DRIVE saw only 1.5 times
       the settled current at the old release, and an LVT sense held PGOOD
       low in regulation (``doc/notes.rst``, 1.37). PGOOD rises at
       1.567 V at ss, 85 C, low resistors (mean of 100 mismatch samples,
       sigma 6 mV).
     - ``wake_ramp`` bench, rows ramp_error and ramp_error_low_supply at
       every corner, stretch row ramp_error_aim (0.25 %) (CI run of commit 794dcb9);
       ``make ramp-crossings`` and ``make pgood-trip``
       (``doc/notes.rst``, 3.1 and 3.3)
   * - R6.1
     - Nothing in ``make test`` read device positions, so README's
       matching figures were typed by hand, and one was wrong (R1 lies
       13.3 um above the centroid of R2A and R2B, not 15.8 um). With one
       end dummy of the resistor array removed, the extraction held 144
       units against the schematic's 145, and LVS and DRC still passed.
     - medium
     - ``tests/centroid_test.tcl`` extracts the core flat with its labels,
       reduces each resistor group in series and parallel (a parallel unit
       weighs a quarter), holds six centroid pairs to tolerances stated
       beside them, and counts every group and every model, dummies
       included. README's matching figures are its output.
     - ``make test`` in the CI run of commit f0e15cb, with two planted
       layout cases (an input pair device out of its ABBA place, an end
       dummy left out) that pass signoff's LVS and fail the test
   * - R6.2
     - The silicon bench scaled the device library's tc1 with the resistor
       corner (-1.62e-3 at the high corner) and expanded it about 25 C. The
       device library writes tc1 = -1.47e-3 and tc2 = 2.7e-6 on the body
       element at every corner, about ngspice's 27 C, and a lone unit
       through ngspice's own library reads R(-40)/R(25) = 1.106 at tt, hh
       and ll alike.
     - medium
     - The reading is constant, as the kit writes it. The silicon bench runs
       a lone unit through ngspice's own library at the corner's resistor
       section and holds the restored unit's R(T)/R(25) to it within 3 % of
       the temperature term (0.4 % to 1.2 % in the CI run of commit
       f0e15cb, and 12 % for the old reading at the high and low corners
       in runs of the bench's unit decks in a scratch folder, not kept).
     - ``silicon`` bench at every corner in the CI run of commit f0e15cb
       (row tc_silicon_libsref, figure kit_unit_error_pct) and
       ``tests/silicon_test.tcl``
   * - R6.3
     - Under the combined reading VREF rises from -40 C to 85 C at every
       corner, by 2.3 to 2.5 mV, so its 25 ppm/C is a residual slope, while
       the note beside R2 and README said that R2 gives a flat VREF under
       both readings.
     - low
     - The note beside R2, README and the datasheet say that R2 is centred
       on the device library's reading, where VREF peaks between 20 C and
       27 C, and that the combined reading leaves a rising slope. Centring
       between the two readings would need R2 between 38 and 38.5 units,
       where ngspice's own figure rises toward 48 ppm/C.
     - Temperature points of the ``silicon`` bench at every corner in the
       CI run of commit f0e15cb
   * - R7.1
     - READY high, supply 1.98 V to 1.62 V in 1 us at tt: VO fell from
       1.21 V to 0.96 V and VREF stayed more than 0.5 % off for 17 us
       (0.74 % at worst), 0.61 % with 10 us edges, while PGOOD and READY
       stayed high.
     - high
     - Cc returns into PAIR_P, the source of the DRIVE cascode, in place
       of DRIVE, so DRIVE follows VDD above the crossover and VO holds
       (``doc/notes.rst``, 1.41). READY stays high through 0.36 V steps
       up and down with edges of 1 us or slower, which move VREF by at
       most 0.108 % (1 us edges) and 0.055 % (10 us edges) over the
       corners. A rise from 1.62 V to 1.98 V in 100 ns or 20 ns takes
       PGOOD low, so READY falls and VREF leaves its 0.5 % band while
       READY is low. DC supply rejection rose to 92.9 dB and the
       rejection at 100 kHz to 55.7 dB at tt.
     - ``step`` bench at every corner, 0.36 V steps up and down with 1 us
       and 10 us edges, row step_ready_off (0 us); row dip_ready still
       held (CI run of commit 2b4149c)
   * - R7.2
     - tt: after EN, VO swung between 0.2 V and 1.7 V two or three times
       before the loop held it, because the start-up let go on VO's level
       with VA and VB near 0.16 V and the pair off.
     - medium
     - The start-up releases once Q1 carries more than a replica W3p40
       unit fed IB/4, so VA and VB are up and the pair conducts. The pull
       on DRIVE exceeds the preset on MIRROR by less than the tail, so the
       pair can override it once VA and VB are up. A slew-limited pull was
       not adopted, because VO at the rail charges the core fastest
       (``doc/notes.rst``, 1.44).
     - ``wake`` bench, figures start_releases (one per wake, rows
       wake_start_releases and skew_start_releases), release_va_v and
       release_vb_v at every corner, at 1.62 V, -40 and 85 C, and at the
       skewed corners (CI run of commit 2b4149c); VO's peak stays open
       (``signoff/pending``, wake_overshoot)
   * - R7.3
     - .ci/run took 2,117 s on 8 cores and the benches about 14,100 s of
       CPU, over the 20 minutes that CI may take.
     - medium
     - Not met. The dc, ramp, idd, dip, psrr, loop and output benches and
       the model's loop deck run at ngspice's default reltol where their
       figures read the same, every bench's settling hold is cut to what
       its figure needs, the ramp bench no longer runs its transient twice,
       wake_ramp is clocked by a sine, and the skewed corners run beside
       the main configuration. The tc and tc_core benches stay at reltol
       1e-4, because at the default a point at ff_hot settled at a false
       state. The repair added the step bench and the skewed configuration,
       so CI still takes 2043 s (``signoff/pending``, ci_time).
     - The CI run of commit 2b4149c (2043 s on 8 cores)
   * - R7.4
     - The centroid test read each device at the first corner of its box,
       so the mirror's end dummies read 5.10 um from the load.
     - low
     - ``scripts/flat_extract.tcl`` writes each device's bounding box into
       the extraction, and ``scripts/centroids.tcl`` takes its centre. The
       mirror's dummies now read on the load's centroid.
     - ``make centroid-test`` in ``make test``, with a known-answer case of
       unequal device sizes and cases of garbled boxes
   * - R7.5
     - The power-down bench judged each node from the nearer rail, so a
       node held at the wrong rail read 0 mV.
     - low
     - Each node is judged from its expected rail, read from
       ``benches/powerdown_rails.txt``, and a node that no entry names
       fails the bench. The operating point's supply current is a figure
       of its own. Unlabelled extracted nets inside resistor strings are
       still judged from the nearer rail.
     - ``powerdown`` bench at every corner, rows powerdown_float and
       powerdown_op (100 nA), ``tests/rail_distance_test.tcl``
   * - R7.6
     - 1 ms ramp to 1.62 V, EN tied high, cold, at a skewed process corner:
       READY rose at VDD = 1.43 V with VREF 3.0 % low, because the headroom
       sense set VO against the bias PMOS's threshold.
     - high
     - PGOOD rests on the amplifier's own state: the output device out of
       triode, the lower of DRIVE and MIRROR above the cascodes' sources,
       and the input pair steering within 8 % of balance, each sensed
       against devices of the same type (``doc/notes.rst``, 1.43). MOUT
       7.2/1 lifts DRIVE, and the DRIVE cascode's margin at sf, 1.62 V,
       -40 C rose from 25 mV to 137 mV (``doc/notes.rst``, 1.42).
     - ``signoff/readyref_skew.toml``: wake and wake_ramp at sf and fs,
       cold and hot, 1.62 V, rows skew_ramp_error, skew_wake_time and
       skew_wake_error (CI run of commit 2b4149c); headroom bench at the
       skewed crossings (``benches/crossings.toml``)
   * - R7.7
     - The ramp bench counted READY high at half the instantaneous supply,
       which leakage can hold at a few millivolts of supply.
     - low
     - READY counts as high above half the final supply, and the first
       crossing is measured.
     - ``wake_ramp`` bench in both configurations

2 Changes to the plan during design
===================================

Nine changes to the plan's blocks and ports were made while the design was
simulated. The review of the first circuit covered the first four, by reading the
netlists and by simulation, and found them sound (the VFB break point gives
the exact loop gain, the DRIVE pull releases between 0.84 V and 0.88 V and
helps the amplifier below the final VO, and the unbuffered CLK cannot
change a count). The table below gives the reason for each and the bench
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Covered by
   * - readyref_core gains the port VFB, the top of its resistors, beside VO.
       readyref_analog joins them.
     - The loop bench needs a break point for double injection, and the core
       holds the whole loop.
     - ``loop`` bench at every corner
   * - The start-up cell pulls DRIVE, the gate of the amplifier's output
       device, instead of injecting current into VO. DRIVE is a port of
       readyref_amp, readyref_core and readyref_start.
     - An injection into VO pushed DRIVE above VDD through the Miller
       capacitor, and start-up and amplifier fought for 7 us at ss_cold
       (``doc/notes.rst``, 1.20).
     - ``wake``, ``ramp`` and ``dc`` benches
   * - PGOOD needs, besides a started bias and a regulated VO, a supply sense
       that tracks the pfet_01v8 threshold.
     - At low supply the bias PMOS starves and the VO sense reads a low VO
       as high (``doc/notes.rst``, 1.21).
     - ``wake`` bench, EN tied high through a 1 ms ramp, at every corner
   * - In spice/readyref.spice, CLK reaches the sequencer's bridge directly,
       without a sky130_fd_sc_hd buffer. EN and PGOOD keep their buffers,
       and KICK, FAST and READY still reach the analog through buffers.
     - CLK drives nothing but the sequencer, and a transistor buffer on it
       made every clock edge an analog event, which nearly doubled the
       time of the wake bench.
     - ``wake`` bench at every corner
   * - readyref_core and readyref_start gain the port MIRROR, the gate of
       the amplifier's PMOS load. The layout brings it to the core's bottom
       edge beside DRIVE.
     - The start-up presets the load's gate while it pulls DRIVE, so that
       the amplifier takes over near its operating point (R5.3).
     - ``wake`` bench at every corner; LVS of readyref_core. This change has
       had no separate review yet.
   * - The sequencer's reset is EN and PGOOD, with no READY term.
     - A READY flop that powers up set held off its own reset (R5.4).
     - ``powerup`` and ``sequencer`` benches. This change has had no
       separate review yet.
   * - The amplifier is compensated into the cascode's source: Cc and Rz
       return into PAIR_P in place of DRIVE. MOUT is 7.2/1 in place of
       4.8/2.
     - A Miller capacitor on DRIVE made VO follow a supply step in 1 us
       (R7.1), and MOUT 4.8/2 left the DRIVE cascode 25 mV of margin at
       sf, 1.62 V, -40 C (R7.6).
     - ``step``, ``loop`` and ``psrr`` benches at every corner; LVS of
       readyref_core. This change has had no separate review yet.
   * - readyref_core gains the ports VA and CASC, and readyref_amp the port
       CASC. The layout brings VA out on the left edge beside VFB and VRAW
       and CASC to the bottom edge, and labels VB without making it a port.
     - The start-up compares VA with a replica PNP, and the cascode sense
       of PGOOD needs the cascodes' gate. The wake bench probes VB.
     - LVS of readyref_core. This change has had no separate review yet.
   * - PGOOD rests on the amplifier's state (output device, cascodes, input
       balance) in place of the VO level and headroom senses, and the
       start-up releases on Q1's current.
     - A headroom estimate from one device type let READY rise early at a
       skewed corner (R7.6), and a release on VO's level let the loop
       relax (R7.2).
     - ``wake``, ``wake_ramp``, ``step`` and ``powerdown`` benches, and
       ``signoff/readyref_skew.toml`` at sf and fs. This change has had no
       separate review yet.
