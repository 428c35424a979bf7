<!-- =========================================================================
     README.md  readyref sub-bandgap reference macro
     ========================================================================= -->

# readyref

readyref is a 0.75 V sub-bandgap voltage reference macro on SKY130 with power-down and a timed wake-up. Two pnp_05v5 branches at an 8:1 emitter-area ratio set a PTAT current through R1, a two-stage error amplifier holds the two branch nodes equal, and an R3/R4/R5 divider of res_xhigh_po units sums VEB with the scaled PTAT term. The amplifier is compensated into the source of its cascode, so VO holds through supply steps with edges of 1 us or slower. A MOS Widlar reference biases the amplifier, a start-up cell pulls both self-biased loops off zero and lets go once the core's own branch current runs, and a SystemVerilog sequencer clocked at 1 MHz kicks the start-up, shorts the output filter resistor while VREF settles, and then raises READY. READY is the signal the chip acts on, so PGOOD, which releases the count, rests on the amplifier's own regulation (its output device and cascodes out of triode and its input pair balanced), and READY is checked at the kit's skewed process corners sf and fs as well as the project's. VREF is back within 0.5% of its value 20 us after EN, untrimmed. R2/R1 is centred on silicon, where the res_xhigh_po body has a temperature coefficient that ngspice drops, so the project's silicon bench restores it, and the body's thermal noise, in copies of the kit's models made at run time. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1 Block diagram

```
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
```

The sources are laid out as follows.

| Block | Source |
|---|---|
| readyref_core (PNPs, resistors, amplifier) | `xschem/readyref_core.sch`, drawn with vector instances for the arrays of units |
| readyref_core layout | `layout/readyref_core.tcl`, with the regions `layout/readyref_core_pnp.tcl`, `layout/readyref_core_res.tcl` and `layout/readyref_amp.tcl` |
| readyref_amp | `xschem/readyref_amp.sch` |
| readyref_bias | `xschem/readyref_bias.sch` |
| readyref_start | `xschem/readyref_start.sch` |
| readyref_filter | `xschem/readyref_filter.sch` |
| readyref_analog | `spice/readyref_analog.spice` |
| readyref (with the sequencer in d_cosim) | `spice/readyref.spice` |
| readyref_sequencer | `rtl/readyref_sequencer.sv` |
| Sequencer testbench and reset test | `tb/readyref_sequencer_tb.sv` (Verilator), `tb/readyref_sequencer_reset_tb.sv` (Icarus), run by `tb/sequencer.tcl` and `tb/reset.tcl` |
| Sequencer flow (OpenROAD, sky130hd) | `flow/readyref_sequencer.tcl` with `flow/readyref_sequencer.sdc` |
| Sequencer as sky130_fd_sc_hd cells for the power-up bench | `scripts/sequencer_cells.tcl` (Yosys), writing `build/cells/readyref_sequencer.spice` at build time |
| Behavioural model | `model/readyref.va` (Verilog-A for OpenVAF), fitted and compared by `model/model_bench.tcl` with `model/fit.tcl` |
| Benches | `benches/*.sp`, `benches/silicon.tcl` with the restored resistor models of `scripts/resistor_models.tcl`, and the power-down bench's reading of every node against its expected rail in `benches/powerdown_rails.txt` by `scripts/rail_distance.tcl` |
| Spread over seed sets and by device group | `scripts/pooled_sigma.tcl` and `scripts/mismatch_split.tcl`, with their known-answer tests in `tests/measure_test.tcl` and `tests/mismatch_split_test.tcl` |
| Centroid and count test of the drawn core | `tests/centroid_test.tcl`, with the flat extraction of `scripts/flat_extract.tcl` (Magic) and the reduction of `scripts/centroids.tcl` |
| Sign-off configurations | `signoff/readyref.toml` (every row, core extracted), `signoff/readyref_core.toml` (the drawn core), `signoff/readyref_skew.toml` (READY at the kit's skewed corners sf and fs) |

## 2 Results

The table below gives each row at the typical corner and its worst over the corners tt, ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and C) and ss_rlow_hot (ss, 1.62 V, 85 C, low R and C), a crossing that the project's configuration holds as a fourth corner. The rows at 1.62 V add -40 C and 85 C at each corner, and the skewed rows run at sf and fs (one device type fast, the other slow), 1.62 V, -40 C and 85 C. Every figure is from `signoff run` of `signoff/readyref.toml`, `signoff/readyref_core.toml` and `signoff/readyref_skew.toml` inside `.ci/run` on a clean clone of commit 2b4149c, 2026-12-26, unless the row names another run. The core is the extracted layout (capacitance only), and the bias, start-up and filter stay schematics, which is why signoff labels the rows of `readyref.toml` "met on the schematic".

ngspice drops the temperature coefficient of the res_xhigh_po body, so the table gives the temperature coefficient in three forms, each named for what it is. The tc rows are ngspice's own figure with the kit's models as they are. The silicon rows are the same tc deck run by the silicon bench with the body coefficient restored in copies of the kit's models made at run time. The combined library states it on the body's model card (tc1 = -1.47e-3 - 5e-7 Rs, tc2 = 2.7e-6, about 25 C), and the device library writes it on the body element itself (tc1 = -1.47e-3, tc2 = 2.7e-6, the same at every corner, about ngspice's 27 C because its tnom line is commented out). ngspice's own kit library applies the device library's coefficient, so at every corner the bench runs a lone unit through that library at the corner's resistor section and holds the restored unit's R(T)/R(25) to it within 3 % of the temperature term (0.39 % to 1.22 % in the run above). Neither reading is settled here, so both are held to the specification's 60 ppm/C in rows of the project's own. The silicon figures are what the kit's stated coefficients predict for silicon. R2/R1 is centred on the device library's reading.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| VREF after wake-up, typical | 0.7425 to 0.7575 V | 0.7513 V | | met |
| VREF after wake-up, every corner | 0.735 to 0.765 V | | 0.7488 to 0.7516 V | met |
| VREF after wake-up, skewed corners | 0.735 to 0.765 V (own row) | | 0.7474 to 0.7518 V | met |
| VREF sigma under mismatch, untrimmed, 100 samples | at most 4 mV | 2.13 mV | | met; five seed sets pooled give 1.99 mV, sets 1.74 to 2.15 mV (`make mismatch-seeds` on 029cda0, the design of 2b4149c, core extracted), under the 2.0 mV goal by less than the pooled figure's sampling error of about 3 % |
| Box-method TC, -40 to 85 C, ngspice (body coefficient dropped) | at most 60 ppm/C | 29.7 ppm/C | 31.8 ppm/C (ss_cold) | met |
| The same, stretch | at most 30 ppm/C | 29.7 ppm/C | 31.8 ppm/C (ss_cold) | missed at ss_cold and ss_rlow_hot (stretch, gates nothing) |
| Box-method TC of the core alone, ngspice | at most 60 ppm/C | 30.9 ppm/C | 32.8 ppm/C (ss_cold) | met (`readyref_core.toml`, three corners) |
| Box-method TC, body coefficient restored, combined library | at most 60 ppm/C (own row) | 28.9 ppm/C | 31.0 ppm/C (ff_hot) | met |
| Box-method TC, body coefficient restored, device library | at most 60 ppm/C (own row) | 15.9 ppm/C | 17.7 ppm/C (ff_hot) | met, also under the stretch 30 ppm/C |
| DC PSRR | at least 45 dB | 92.9 dB | 77.7 dB (ff_hot) | met |
| PSRR at 100 kHz (stretch) | at least 30 dB | 55.7 dB | 54.6 dB (ss_rlow_hot) | met |
| Loop phase margin, 10 pF, filter in place | at least 55 deg | 75.4 deg | 70.6 deg (ff_hot) | met |
| VREF after 1 us and 1 ms supply ramps | 0.735 to 0.765 V | | 0.7488 to 0.7516 V | met |
| EN to READY | at most 20 us | 14.8 us | 15.8 us (ss_cold) | met |
| VREF error when READY rises | at most 0.5 % | 0.0002 % | 0.003 % (ff_hot) | met |
| EN to READY at 1.62 V, -40 and 85 C | at most 20 us | 15.8 us (-40 C) | 15.8 us | met (own row); over the 14 us aim (stretch row, `signoff/pending`, wake_time_aim) |
| VREF error when READY rises, 1.62 V, -40 and 85 C | at most 0.5 % | 0.006 % (85 C) | 0.009 % (ff_hot, 85 C) | met (own row) |
| EN to READY and error at READY, skewed corners | at most 20 us and 0.5 % | | 15.8 us (fs_cold), 0.012 % (fs_hot) | met (own rows) |
| EN to PGOOD | 1.5 us (aim) | 3.26 us | 4.19 us (ss_cold) | missed (stretch, gates nothing) |
| Releases of the start-up from EN to READY | at most 1 | 1 | 1 | met (own row, also at 1.62 V and the skewed corners) |
| Time PGOOD spends low between its first rise and READY | 0 us | 0 us | 0 us | met (own row, also at 1.62 V and the skewed corners) |
| VO's peak at wake-up | none (printed) | 1.77 V | 1.94 V (ff_hot, 1.98 V) | open (`signoff/pending`, wake_overshoot) |
| VREF error when READY rises on a 1 ms supply ramp, EN tied high | at most 0.5 % | 0.011 % | 0.012 % (ss_cold) | met (own row) |
| The same on a ramp to 1.62 V, -40 and 85 C | at most 0.5 %, aim 0.25 % | 0.015 % (85 C) | 0.017 % (ss_cold, 85 C) | met (own row and stretch row) |
| The same at the skewed corners | at most 0.5 % (own row) | | 0.022 % (sf_hot) | met |
| Time READY is high with VREF over 0.5 % off, 0.36 V supply steps in 1 us and 10 us | 0 us | 0 us | 0 us | met (own row); the steps move VREF by 0.089 % (1 us) and 0.046 % (10 us) at tt, 0.108 % at worst (ff_hot) |
| READY low during a 1.8 V to 1.7 V dip of 10 us | 0 us | 0 us | 0 us | met (own row) |
| Time READY is high before PGOOD, READY and reset flops powered up set, clock stopped, 1 us and 1 ms ramps | 0 us | 0 us | 0 us | met (own row, sky130_fd_sc_hd cells) |
| Largest distance of a node from its expected rail, EN low | at most 50 mV | 0.002 mV | 0.10 mV (ff_hot) | met (own row) |
| Supply current of the operating point, EN low | at most 100 nA (own row) | 0.37 nA | 26.0 nA (ff_hot) | met |
| Active supply current | at most 25 uA | 14.3 uA | | met |
| Power-down current, ff_hot | at most 100 nA | | 26.0 nA | met |
| Model against transistors, -40 to 85 C | at most 3 mV | 0.479 mV | 0.728 mV (ff_hot) | met (model and extracted core) |
| Sequencer testbench failures | 0 | 0 | | met (logic, no known miss) |
| Unknown sequencer outputs after reset, Icarus | 0 | 0 | | met (logic, with a stopped-clock case) |
| Sequencer flow: routing violations | 0 | 0 | | met (sky130hd flow) |
| Sequencer flow: worst setup slack, slow and fast, 5 % derate | at least 0 ns | | 8.21 ns | met (sky130hd flow) |
| Sequencer flow: worst hold slack, slow and fast, 5 % derate | at least 0 ns | | 0.157 ns | met (sky130hd flow) |

The table below gives the wake-up and the ramp case at every corner and skewed corner from the same run (core extracted). The wake bench raises EN twice, half a clock apart, and gives the worse of the two. VA and VB are the core's branch nodes when the start-up lets go, the lower of the two wakes.

| Corner | EN to PGOOD (us) | EN to READY (us) | VA, VB at release (V) | VO's peak (V) | Error at READY (%) | Ramp: VDD at READY (V) | Ramp: error at READY (%) |
|---|---|---|---|---|---|---|---|
| tt | 3.26 | 14.8 | 0.670, 0.681 | 1.77 | 0.0002 | 1.449 | 0.011 |
| ss_cold | 4.19 | 15.8 | 0.793, 0.791 | 1.60 | 0.001 | 1.461 | 0.012 |
| ff_hot | 2.65 | 14.3 | 0.558, 0.576 | 1.94 | 0.003 | 1.500 | 0.008 |
| ss_rlow_hot | 2.84 | 14.8 | 0.540, 0.558 | 1.57 | 0.002 | 1.467 | 0.011 |
| sf, 1.62 V, -40 C | 3.66 | 15.3 | 0.792, 0.799 | 1.59 | 0.002 | 1.620 | 0.009 |
| fs, 1.62 V, -40 C | 4.01 | 15.8 | 0.794, 0.797 | 1.60 | 0.004 | 1.457 | 0.014 |
| sf, 1.62 V, 85 C | 3.05 | 14.8 | 0.544, 0.561 | 1.57 | 0.002 | 1.449 | 0.022 |
| fs, 1.62 V, 85 C | 3.42 | 15.3 | 0.541, 0.557 | 1.59 | 0.012 | 1.508 | 0.011 |

The table below gives the three forms of the box-method coefficient side by side at every corner, from the same run (core extracted).

| Corner | ngspice, body coefficient dropped (ppm/C) | Combined library restored (ppm/C) | Device library restored (ppm/C) | Restored unit against ngspice's kit library (% of the temperature term) |
|---|---|---|---|---|
| tt | 29.7 | 28.9 | 15.9 | 0.81 |
| ss_cold | 31.8 | 28.8 | 14.5 | 1.22 |
| ff_hot | 25.6 | 31.0 | 17.7 | 0.39 |
| ss_rlow_hot | 30.1 | 26.1 | 16.0 | 0.39 |

The amplifier's repair for READY (its output device 7.2/1 in place of 4.8/2 and the compensation returned into the cascode's source) moved these figures from the CI run of 788a1f5 (32.3, 25.8 and 14.7 ppm/C at tt), most at ff_hot, where the combined reading rose from 25.3 to 31.0 ppm/C. The cause was not isolated. Candidates are the output device, whose change moves the amplifier's systematic offset, and the leakage of the new senses on DRIVE and MIRROR, neither measured. The model bench's own estimate with the combined library's tc1 restored gives 20.5 to 25.4 ppm/C (23.9 at tt), below the transistors, because the model holds the PNP area ratio constant over temperature (`signoff/pending`, model_area_term).

READY rests on the reference's own regulation. PGOOD, which releases the sequencer's count, rises only once the start-up has let go on the core's own branch current, the amplifier's output device is out of triode, its cascodes keep their margin, and its input pair steers its tail within 8 % of balance. Each sense sets a device against one of its own type, so the skewed corners move both sides of it. On the slow ramp READY now rises at 1.42 V to 1.62 V of supply with VREF within 0.022 % everywhere, against 3.0 % at a cold skewed corner before (design review R7.6), and on a slow fall PGOOD drops with VREF still within 0.01 % (`doc/notes.rst`, 1.43). At sf, 1.62 V, -40 C the amplifier's margins on the schematic are now 126 mV on the pair, 137 mV on the DRIVE cascode and 99 mV on the MIRROR cascode, against 122 mV and 25 mV on the pair and the DRIVE cascode before (the headroom bench at the skewed crossings of `benches/crossings.toml`, run by `signoff sim --schematic` on the working tree of the design of 2b4149c; the MIRROR cascode was not printed before). Supply steps of 0.36 V in 1 us moved VREF by 0.59 % before and by 0.11 % at most now, with READY high throughout, and DC supply rejection rose from 77.0 dB to 92.9 dB at tt. The price is a slower wake-up: PGOOD waits for the amplifier to slew VO down from the rail after the start-up lets go, so EN to READY is 14.3 us to 15.8 us, against 12.8 us to 14.8 us in the CI run of 788a1f5, and the active current is 14.3 uA against 12.3 uA.

The output noise at tt from 10 Hz to 100 kHz is 78.3 uV rms with the bodies' thermal noise restored (silicon bench in the run above), 967 nV/rtHz at 1 kHz; the output bench's figure with ngspice's silent res_xhigh_po bodies, 74.5 uV rms, is from `make output` on 788a1f5 and was not rerun on this design. Crossings of the ranges outside the corners, the ramp case at more crossings, the mismatch run from zero at ss_cold and the PGOOD trip under mismatch are recorded in `doc/notes.rst`, section 3, from the designs named there.

![VREF against temperature](doc/vref_temperature.png)

VREF against temperature at tt, ss_cold and ff_hot, on transistors (core extracted) as ngspice gives them and with the body coefficient restored under each reading (silicon bench), and from the fitted model with and without the combined library's tc1 (model bench), drawn by `scripts/plots.tcl` from `make plots` on 2b4149c (the benches of the CI run above at tt, ss_cold and ff_hot). The other datasheet curves (wake-up, PSRR, mismatch) are in [doc/datasheet.rst](doc/datasheet.rst).

![VREF during supply ramps](doc/vref_ramp.png)

VREF during a 1 us and a 1 ms supply ramp at tt, with KICK and FAST low, from the ramp bench in `make plots` on 2b4149c (core extracted).

## 3 Layout

readyref_core is 221.7 um by 352.4 um (78,131 um2), 54 um taller than before the amplifier was resized for the spread. The resistor array lies on top, and the PNP array and the amplifier lie below it on either side of a routing channel. The PNPs form a 5 x 5 array with Q1 at the centre, the eight Q2 units round it and sixteen dummies on the outside, inside a substrate guard ring. The 134 resistor units and eleven dummies share one orientation in five rows. R2A and R2B fill eight columns each, interleaved in column pairs mirrored about R1, and R3 and R4 + R5 share the divider's ten columns in column pairs on one centroid. R5's lower end meets the VSS tap on metal1. The input pair is drawn ABBA in four rows, the middle two swapped, so that both sides share one centroid along and across the rows; each device is five 13.5/3 fingers, eight devices a side (540/3), with end dummies. The mirror load is cross-coupled in two rows, each device two 7.8/14.2 fingers in series. The load's gate line runs to the core's bottom edge as the port MIRROR, beside DRIVE, for the start-up's preset, and the cascodes' gate line runs there as the port CASC for PGOOD's cascode sense. VA leaves on the left edge beside VFB and VRAW for the start-up's current sense, and VB is labelled on its track, though not a port, so that benches can probe it. The output device is three 2.4/1 fingers, and the compensation capacitor's nulling resistor ends on the PAIR_P track of the cascode row, which runs out to meet it. In the clean-clone run above the core has no DRC error in Magic's full rules or the kit's KLayout deck, matches its schematic in netgen, and both planted faults (the compensation capacitor typed too small in the schematic and the amplifier inputs crossed in the layout) fail LVS.

signoff's LVS leaves out every device whose pins all sit on one rail, so it does not see the dummies. The centroid test (`tests/centroid_test.tcl`, run by `make test`) extracts the core flat with its labels kept, places each device at the centre of its drawn box, reduces each resistor group between its named nets in series and in parallel, where a parallel unit weighs a quarter of a series one, and counts every group and every model, dummies included. The table below gives its output in the clean-clone run above, with the distance it allows beside each pair. Its two planted cases, an input pair device out of its ABBA place and an end dummy of the resistor array left out, both pass signoff's LVS and both fail the test.

| Group | Units | Against | Offset along the rows, up (um) | Allowed distance (um) |
|---|---|---|---|---|
| Q2 | 8 | Q1 (1 unit) | 0.000, 0.000 | 0.01 |
| R2B | 40 | R2A (40 units) | 0.576, 0.000 | 0.75 |
| R1 | 4 | R2A and R2B | -0.720, 13.346 | 14.0 |
| R4 + R5 | 30 | R3 (20 units) | 1.198, -5.128 | 5.5 |
| Input pair, VB side | 40 fingers | VA side (40 fingers) | 0.000, 0.000 | 0.01 |
| Mirror load, output side | 4 | diode side (4) | 0.000, 0.000 | 0.01 |
| Dummies | 16 PNP, 11 resistor, 16 pair fingers, 4 load | | | |

A few departures from ideal matching remain, and none of them is simulated apart from the extracted capacitance. Each of R2A, R2B and R3 ends in two units in parallel in the bottom row, so R2A and R2B sit 0.58 um apart along the rows and R3 sits 1.2 um along the rows and 5.1 um above R4 + R5. R1's four units fill one column over a dummy, so R1 sits 13.3 um above the centroid of R2A and R2B and 0.72 um beside it. The series links between column pairs run through the channel in met3 of unequal length (92 um in all for R2A, 122 um for R2B), and each arm's riser to the channel runs beside one unit of its pair only. The array has no dummy rows, so the top and bottom rows sit at its edges. The VE2 ring of the PNP array meets the edge and corner Q2 units in slightly different shapes, and the end dummies of the mirror load are L 4 where the load is L 14.2.

![readyref_core layout](doc/readyref_core_layout.png)

The layout of readyref_core, drawn from the GDS of `make layout` on commit 788a1f5 by `make layout-png` (KLayout in batch).

## 4 Use

Two commands do all the set-up and work on a fresh machine of this kind (Debian, with ngspice, xschem, Verilator, Magic, Netgen, KLayout, the SKY130 PDK under `PDK_ROOT` and the `signoff` command installed).

The main job runs the wake-up at the typical corner and at 1.62 V, -40 C and 85 C, from power-down through EN to READY at two phases of the clock, and prints VREF, the EN to READY and EN to PGOOD times, VO's peak and the error of VREF when READY rises. Its three runs go side by side, and it took 101 s on a clean clone of commit 228478c with 8 cores and an empty HOME, the build included, against 745 s for the three runs one after another on 21481ec:

```
make wake
```

The tests build everything from source (netlists, the sequencer model, the sequencer as sky130_fd_sc_hd cells and the core's GDS), run the known-answer tests of the measurement scripts and of the restored resistor models, run the centroid and count test of the drawn core, and run `signoff run` on the three configurations, the skewed corners beside the main one:

```
make test
```

The sign-off command `signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. `.ci/run` installs the Debian packages it uses, runs `make test` and prints `signoff/pending`. On a clean clone with 8 cores and an empty HOME, the whole of `.ci/run` took 2043 s on commit 2b4149c (2026-12-26), over the 1,200 s that CI may take (`signoff/pending`, ci_time), against 2,117 s on ccca843 before the benches were cut. The benches' time fell to about half each for dc, ramp, powerup, model, psrr, loop, idd and dip with shorter holds and, where the figures read the same, ngspice's default reltol; tc, tc_core and silicon kept only the shorter holds, because at the default reltol a point of tc at ff_hot settled at a false state (`doc/notes.rst`, 2.17); and wake_ramp takes a third of its time with a sine clock (`doc/notes.rst`, 2.15), but the repair added the step bench, the skewed configuration and the sense comparators, so the main configuration's benches still take 1,642 s of its run. No run on a two-core machine was made, so whether CI lands within its 120 minutes there is not shown.

Other targets are `make netlists`, `make lvs-netlists` (without wire loads), `make sequencer`, `make sequencer-cells` (the sequencer synthesised to sky130_fd_sc_hd cells for the power-up bench), `make layout` (build/layout/readyref_core.gds), `make centroid-test` (the centroid and count test alone, with its planted cases), `make headroom` (the amplifier's saturation margins at tt and ss_cold, on the schematic), `make sequencer-tb` (the sequencer's Verilator testbench and Icarus reset test), `make flow` (the sequencer through the OpenROAD flow, in build/flow), `make model` (the model's fit and comparison at tt), `make output` (output impedance, largest load and noise at tt), and `make plots` and `make layout-png` (the plots in `doc/`, drawn by gnuplot from the Debian package gnuplot-nox and by KLayout, which CI does not need). Seven records that take too long for CI have targets of their own, with their results in `doc/notes.rst`: `make crossings`, `make ramp-crossings` (the 1 ms ramp with EN tied high at four crossings, cold and hot, slow and fast), `make mismatch-cold`, `make mismatch-seeds` (the dc bench's 100 samples at tt with the row's seed set and four more, pooled by `scripts/pooled_sigma.tcl`), `make mismatch-split` (the same bench's row set on the schematic with mismatch on in one device group at a time, by `scripts/mismatch_split.tcl`), `make pgood-trip` and `make model-frames` (1,000 frames of power-down and wake-up with the fitted model and the co-simulated sequencer).
