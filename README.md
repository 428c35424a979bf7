<!-- =========================================================================
     README.md  readyref sub-bandgap reference macro
     ========================================================================= -->

# readyref

readyref is a 0.75 V sub-bandgap voltage reference macro on SKY130 with power-down and a timed wake-up. Two pnp_05v5 branches at an 8:1 emitter-area ratio set a PTAT current through R1, a two-stage Miller error amplifier holds the two branch nodes equal, and an R3/R4/R5 divider of res_xhigh_po units sums VEB with the scaled PTAT term. A MOS Widlar reference biases the amplifier, a start-up cell pulls both self-biased loops off zero, and a SystemVerilog sequencer clocked at 1 MHz kicks the start-up, shorts the output filter resistor while VREF settles, and then raises READY. VREF is back within 0.5% of its value 20 us after EN, untrimmed. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1 Block diagram

```
 EN ──┬──────────────► bias ── VBN ──┐
      │                 ▲            ▼
      │   KICK ──► start ┴──────► amp (VA +, VB -) ── VO ──┬── R2A ── VA ── Q1  (1 unit)
      │            │             ▲                         ├── R2B ── VB ── R1 ── Q2  (8 units)
      │            │             └── pull DRIVE, sense VO ─┘
      │            │                                       └── R3 ── VRAW ── R4 ── R5 ── VSS
      │            └── PGOOD ──┐                                      │
      │            FAST ──► filter (RF, bypass switch, pull-down) ────┴──► VREF ── 10 pF
 CLK ─┴────────────────────────┴──► sequencer ──► KICK, FAST, READY
```

The sources are laid out as follows.

| Block | Source |
|---|---|
| readyref_core (PNPs, resistors, amplifier) | `xschem/readyref_core.sch`, typed out by `scripts/readyref_core_sch.tcl` |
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
| Behavioural model | `model/readyref.va` (Verilog-A for OpenVAF), fitted and compared by `model/model_bench.tcl` with `model/fit.tcl` |
| Benches | `benches/*.sp` |
| Sign-off configurations | `signoff/readyref.toml` (every row, core extracted), `signoff/readyref_core.toml` (the drawn core) |

## 2 Results

The table below gives each row twice: with the core as a schematic and with readyref_core drawn and extracted. Worst is the worst of tt, ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and C) and, for the extracted column, the crossing ss_rlow_hot (ss, 1.62 V, 85 C, low R and C), which the project's configuration holds as a fourth corner. The rows at 1.62 V add -40 C and 85 C at each of those corners.

- Extracted: `signoff run` of `signoff/readyref.toml` and `signoff/readyref_core.toml` inside `.ci/run` on a clean clone of commit df20603, 2026-12-25, which gave the same analog figures as the earlier run on ddb0b8f. The core is the extracted layout, and the bias, start-up and filter stay schematics, which is why signoff labels these rows "met on the schematic".
- Schematic: `signoff sim --schematic` of `signoff/readyref.toml` at the three corners of the specification, on commit 1ddf4c8 for every row but wake-up and dip, on commit 9db3a3f for the wake-up rows and on commit 5bb38c1 for the dip row. The circuits and benches of those commits equal the present ones for the rows they give. The core's schematic here carries no estimated wire loads.

| Row | Limit | Schematic, worst | Extracted core, worst | Status |
|---|---|---|---|---|
| VREF after wake-up, typical | 0.7425 to 0.7575 V | 0.7514 V (tt) | 0.7515 V (tt) | met |
| VREF after wake-up, every corner | 0.735 to 0.765 V | 0.7498 to 0.7514 V | 0.7499 to 0.7515 V | met |
| VREF sigma under mismatch, untrimmed, tt, 100 samples | at most 4 mV | 2.89 mV | 2.89 mV | met on the schematic, as the specification asks |
| Box-method TC, -40 to 85 C | at most 60 ppm/C (stretch 30) | 21.2 ppm/C (ff_hot) | 21.2 ppm/C (ff_hot) | met |
| Box-method TC of the core alone | at most 60 ppm/C | | 20.4 ppm/C (ff_hot) | met (`readyref_core.toml`) |
| DC PSRR | at least 45 dB | 66.1 dB (ss_cold) | 59.5 dB (ss_rlow_hot) | met |
| PSRR at 100 kHz (stretch) | at least 30 dB | 36.8 dB (ss_cold) | 35.8 dB (ss_rlow_hot) | met |
| Loop phase margin, 10 pF, filter in place | at least 55 deg | 77.7 deg (ff_hot) | 76.5 deg (ff_hot) | met |
| VREF after 1 us and 1 ms supply ramps | 0.735 to 0.765 V | 0.7498 to 0.7512 V | 0.7499 to 0.7513 V | met |
| EN to READY | at most 20 us | 14.2 us (tt) | 18.2 us (ss_rlow_hot) | met |
| VREF error when READY rises | at most 0.5 % | 0.123 % (ff_hot) | 0.142 % (ff_hot) | met |
| EN to READY at 1.62 V, -40 and 85 C | at most 20 us | 14.2 us | 18.2 us (ss, low R, 85 C) | met (own row) |
| VREF error when READY rises, 1.62 V | at most 0.5 % | 0.131 % (ss, 85 C) | 0.336 % (ss, low R, -40 C) | met (own row) |
| READY low during a 1.8 V to 1.7 V dip of 10 us | 0 us | 0 us | 0 us | met (own row) |
| Active supply current | at most 25 uA | 12.4 uA (tt) | 12.4 uA (tt) | met |
| Power-down current | at most 100 nA | 4.6 nA (ff_hot) | 6.1 nA (ff_hot) | met |
| Model against transistors, -40 to 85 C | at most 3 mV | | 0.673 mV (ss_rlow_hot), 0.462 mV at tt | met (model and extracted core; run on dd591f8) |
| Sequencer testbench failures | 0 | | 0 | met (logic, one listed known miss) |
| Unknown sequencer outputs after reset, Icarus | 0 | | 0 | met (logic) |
| Sequencer flow: routing violations | 0 | | 0 | met (sky130hd flow) |
| Sequencer flow: worst setup slack, slow and fast, 5 % derate | at least 0 ns | | 8.20 ns | met (sky130hd flow) |
| Sequencer flow: worst hold slack, slow and fast, 5 % derate | at least 0 ns | | 0.172 ns | met (sky130hd flow) |

The ngspice resistor model leaves out the kit's tc1, so the model bench also gives the silicon estimate with the kit's tc1 and tc2 restored: 49.6 to 57.8 ppm/C over the four corners (53.98 at tt), under the 60 ppm/C of the row, from the model in the runs on df20603 and dd591f8. Since dd591f8 the model bench runs the tc bench's own deck for the transistors and one thread a run, which moved the model's agreement by at most 3 uV; every other figure of that run equals the one in the table. The sequencer testbench lists one known miss, a READY flop that powers up set (`signoff/pending`, ready_powerup). Crossings of the ranges outside the three corners, the mismatch run from zero at ss_cold and the PGOOD trip under mismatch are recorded in `doc/notes.rst`, section 3.

![VREF against temperature](doc/vref_temperature.png)

VREF against temperature at tt, ss_cold and ff_hot, on transistors (core extracted) and from the fitted model with and without the kit's resistor tc1, from the model bench run by `make plots` on the sources of commit df20603, 2026-12-25. The other datasheet curves (wake-up, PSRR, mismatch) are in [doc/datasheet.rst](doc/datasheet.rst).

![VREF during supply ramps](doc/vref_ramp.png)

VREF during a 1 us and a 1 ms supply ramp at tt, with KICK and FAST low, from the ramp bench run by `make plots` on commit 9db3a3f, 2026-12-25 (core extracted).

## 3 Layout

readyref_core is 221.7 um by 298.8 um (66,256 um2). The resistor array lies on top, and the PNP array and the amplifier lie below it on either side of a routing channel. The PNPs form a 5 x 5 array with Q1 at the centre, the eight Q2 units round it and sixteen dummies on the outside, inside a substrate guard ring. The 135 resistor units and ten dummies share one orientation, with R2A and R2B interleaved in column pairs mirrored about R1. The input pair is drawn ABBA in two rows with end dummies, and the mirror load is interleaved the same way. In the clean-clone run above the core has no DRC error in Magic's full rules or the kit's KLayout deck, matches its schematic in netgen, and both planted faults (a Miller capacitor typed too small in the schematic and the amplifier inputs crossed in the layout) fail LVS.

A few departures from ideal matching remain, and none of them is simulated apart from the extracted capacitance. In the resistor array, six series links between column pairs of R2A and R2B run through the channel with met3 of unequal length, R1 sits half a row above the common centroid of R2A and R2B, and the parallel unit of R2B sits at the edge of the matched block, which moves its centroid about 1.5 um along the rows. The VE2 ring of the PNP array meets the edge and corner Q2 units in slightly different shapes, and the end dummies of the mirror load are L 4 where the load is L 10.

![readyref_core layout](doc/readyref_core_layout.png)

The layout of readyref_core, drawn from the GDS of `make layout` on commit 1ddf4c8 by `make layout-png` (KLayout in batch).

## 4 Use

Two commands do all the set-up and work on a fresh machine of this kind (Debian, with ngspice, xschem, Verilator, Magic, Netgen, KLayout, the SKY130 PDK under `PDK_ROOT` and the `signoff` command installed).

The main job runs the wake-up at the typical corner, from power-down through EN to READY, and prints VREF, the EN to READY time and the error of VREF when READY rises:

```
make wake
```

The tests build everything from source (netlists, the sequencer model and the core's GDS), run the known-answer tests of the measurement scripts, and run `signoff run` on both configurations:

```
make test
```

The sign-off command `signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. `.ci/run` installs the Debian packages it uses, runs `make test` and prints `signoff/pending`. On a clean clone with 8 cores, the whole of `.ci/run` took 1262 s on commit df20603, 1026 s on commit eefed52 and 988 s on commit dd591f8 (2026-12-25), with the same figures but for the model's agreement (see section 2), under the 30 minutes allowed.

Other targets are `make netlists`, `make lvs-netlists` (without wire loads), `make sequencer`, `make layout` (build/layout/readyref_core.gds), `make headroom` (the amplifier's saturation margins at tt and ss_cold, on the schematic), `make sequencer-tb` (the sequencer's Verilator testbench and Icarus reset test), `make flow` (the sequencer through the OpenROAD flow, in build/flow), `make model` (the model's fit and comparison at tt), `make output` (output impedance, largest load and noise at tt), and `make plots` and `make layout-png` (the plots in `doc/`, drawn by gnuplot from the Debian package gnuplot-nox and by KLayout, which CI does not need). Four records that take too long for CI have targets of their own, with their results in `doc/notes.rst`: `make crossings`, `make mismatch-cold`, `make pgood-trip` and `make model-frames` (1,000 frames of power-down and wake-up with the fitted model and the co-simulated sequencer).
