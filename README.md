<!-- =========================================================================
     README.md  readyref sub-bandgap reference macro
     ========================================================================= -->

# readyref

readyref is a 0.75 V sub-bandgap voltage reference macro on SKY130 with power-down and a timed wake-up. Two pnp_05v5 branches at an 8:1 emitter-area ratio set a PTAT current through R1, a two-stage Miller error amplifier holds the two branch nodes equal, and an R3/R4/R5 divider of res_xhigh_po units sums VEB with the scaled PTAT term. A MOS Widlar reference biases the amplifier, a start-up cell pulls both self-biased loops off zero, and a SystemVerilog sequencer clocked at 1 MHz kicks the start-up, shorts the output filter resistor while VREF settles, and then raises READY. VREF is back within 0.5% of its value 20 us after EN, untrimmed.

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
| Benches | `benches/*.sp` |
| Sign-off configurations | `signoff/readyref.toml` (every row, core extracted), `signoff/readyref_core.toml` (the drawn core) |

## 2 Results

All figures below come from one run, `signoff run -j 8 signoff/readyref.toml` inside `.ci/run` on a clean clone of commit 3311a5c, 2026-12-25, and all are simulations of the schematic (no layout is extracted yet, and no model is built yet). Worst is the worst corner of tt, ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C).

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| VREF after wake-up, typical | 0.7425 to 0.7575 V | 0.7519 V | tt | 0.7517 to 0.7519 V | met, schematic |
| VREF after wake-up, every corner | 0.735 to 0.765 V | 0.7519 V | tt | 0.7502 to 0.7519 V | met, schematic |
| VREF sigma under mismatch, untrimmed | at most 4 mV | 2.45 mV | tt, 100 samples | | met, schematic |
| Box-method TC, -40 to 85 C | at most 60 ppm/C (stretch 30) | 24.4 ppm/C | ss_cold | 21.4 to 24.4 ppm/C | met, schematic |
| DC PSRR | at least 45 dB | 74.8 dB | ss_cold | 74.8 to 83.4 dB | met, schematic |
| PSRR at 100 kHz (stretch) | at least 30 dB | 35.3 dB | ss_cold | 35.3 to 36.2 dB | met, schematic |
| Loop phase margin, 10 pF, filter in place | at least 55 deg | 68.2 deg | ff_hot | 68.2 to 75.3 deg | met, schematic |
| VREF after 1 us and 1 ms supply ramps | 0.735 to 0.765 V | 0.7517 V | tt, 1 ms | 0.7502 to 0.7517 V | met, schematic |
| EN to READY | at most 20 us | 16.2 us | tt | 15.2 to 16.2 us | met, schematic |
| VREF error when READY rises | at most 0.5 % | 0.127 % | tt, EN tied high, 1 ms ramp | 0.002 to 0.127 % | met, schematic |
| Active supply current | at most 25 uA | 12.4 uA | tt | | met, schematic |
| Power-down current | at most 100 nA | 4.6 nA | ff_hot | | met, schematic |
| Model against transistors | at most 3 mV | | | | not built (`signoff/pending`) |
| Sequencer testbench and reset test | 0 failures | | | | not built (`signoff/pending`) |
| Sequencer flow: routing, setup, hold | 0 violations, slack at least 0 | | | | not built (`signoff/pending`) |

The TC and DC PSRR limits bind the extracted core; these schematic figures do not stand for it, and the configuration that will judge the extracted core waits for the layout (`signoff/pending`, core_extracted). The ngspice resistor model leaves out the kit's tc1, so the silicon TC is estimated later, with the model.

![VREF against temperature](doc/vref_temperature.png)

VREF against temperature at tt, 1.8 V, from the tc bench run by `make plots` on commit 3311a5c, 2026-12-25 (schematic).

![VREF during supply ramps](doc/vref_ramp.png)

VREF during a 1 us and a 1 ms supply ramp at tt, with KICK and FAST low, from the ramp bench run by `make plots` on commit 3311a5c, 2026-12-25 (schematic).

## 3 Use

Two commands do all the set-up and work on a fresh machine of this kind (Debian, with ngspice, xschem, Verilator, the SKY130 PDK under `PDK_ROOT` and the `signoff` command installed).

The main job runs the wake-up at the typical corner, from power-down through EN to READY, and prints VREF, the EN to READY time and the error of VREF when READY rises:

```
make wake
```

The tests build everything from source, run the known-answer tests of the measurement scripts, and run `signoff run` on the whole configuration:

```
make test
```

The sign-off command `signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. `.ci/run` installs the Debian packages it uses, runs `make test` and prints `signoff/pending`. On a clean clone with 8 cores, the whole of `.ci/run` took 286 s on commit 3311a5c and 529 s on commit aac3a84 (both 2026-12-25, with the same figures), well under the 30 minutes allowed.

Other targets are `make netlists`, `make lvs-netlists` (without wire loads), `make sequencer`, `make headroom` (the amplifier's saturation margins at tt and ss_cold) and `make plots` (the two plots in `doc/`, drawn by gnuplot from the Debian package gnuplot-nox, which CI does not need).
