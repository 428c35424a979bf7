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
      │            │             └── sense, inject ────────┘
      │            │                                       └── R3 ── VRAW ── R4 ── R5 ── VSS
      │            └── PGOOD ──┐                                      │
      │            FAST ──► filter (RF, bypass switch, pull-down) ────┴──► VREF ── 10 pF
 CLK ─┴────────────────────────┴──► sequencer ──► KICK, FAST, READY
```

The sources are laid out as follows.

| Block | Source |
|---|---|
| readyref_core (PNPs, resistors, amplifier) | `xschem/readyref_core.sch`, typed out by `scripts/readyref_core_sch.tcl` |
| readyref_amp | `xschem/readyref_amp.sch` |
| readyref_bias | `xschem/readyref_bias.sch` |
| readyref_start | `xschem/readyref_start.sch` |
| readyref_filter | `xschem/readyref_filter.sch` |
| readyref_analog | `spice/readyref_analog.spice` |
| readyref (with the sequencer in d_cosim) | `spice/readyref.spice` |
| readyref_sequencer | `rtl/readyref_sequencer.sv` |
| Benches | `benches/*.sp` |
| Sign-off configuration | `signoff/readyref.toml` |

## 2 Results

RESULTS_TABLE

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

The sign-off command `signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. `.ci/run` installs the Debian packages it uses, runs `make test` and prints `signoff/pending`. CI_TIME

Other targets are `make netlists`, `make lvs-netlists` (without wire loads), `make sequencer`, `make headroom` (the amplifier's saturation margins at tt and ss_cold) and `make plots` (the two plots in `doc/`).
