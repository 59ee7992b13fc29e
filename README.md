# rovingbeam

rovingbeam is a 5-bit active phase-shifter hard macro for each receive channel of a 57 to 64 GHz
radar sensor chip in IHP SG13G2. It is an I/Q vector modulator: a Lange quadrature hybrid and two
baluns feed two npn13G2 Gilbert cells, built of binary slices at one current density, whose tails
are cascoded 3-bit current DACs of sg13_hv nMOS; two sign bits pick the quadrant. A bias block
with a wake boost, level shifters, a degenerated cascode output stage matched to 50 ohm and a
SystemVerilog controller complete it. The radar powers the macro down between chirp frames: it
wakes in tens of nanoseconds and draws microamperes while off. Its main figure is the RMS phase
error over the band across all 32 states. The vector-modulator core (both Gilbert cells and both
DACs) is drawn: layout/core.tcl, DRC clean and LVS matched.

```
            +--------------------------- lumped passives, stated Q (passives/) ---------------+
 RFIN 50R ->| Lange hybrid --I--> balun_i --(rppd term, CT=VB1)--> INI+/-                     |
            |   iso: rppd 50R --Q--> balun_q --(rppd term, CT=VB1)--> INQ+/-                    |
            +----------------------------------------|-----------------------------------------+
 core (drawn)            +---------------------------v-----------------------+
                         | gilbert_i: 3 binary slices (lower pair + quad)     |--OUT+/-- L_load 50 pH
  SI,CI[2:0] (VDDA) ---->|   tails: dac_i (7 cascoded sg13_hv nMOS units)     |     || rppd to VDDA
  SQ,CQ[2:0] (VDDA) ---->| gilbert_q + dac_q                                  |         |
                         +----------------------------------------------------+      cap_cmim
 IREF -> bias (mirrors, line drivers, wake boost, PD switches): VBN VCN VB1 VQH VQL VBO   |
 PD, PHASE[4:0], CLK, RST_N (VDDL) -> ctrl (SV) -> level shifters                  outstage (degenerated
                                       -> SI SQ CI CQ, PDA/PDA_B, ENA               CE + cascode, rppd
                                                                                   match) -> balun_o -> RFOUT 50R
```

## Results

From one `bash .ci/run` (`make test`: the measurement tests, the core's layout, then `signoff run`
on `signoff/rovingbeam.toml` and `signoff/core.toml`) on a clean clone of the commit "The macro's
benches simulate the core's schematic with wire estimates from its extraction", run on 2026-12-21
on 8 cores, started 04:53 UTC: `make test` ran the measurement tests (38 passed, 0 failed), built the
controller, the probes and the core's layout, and `signoff run signoff/rovingbeam.toml` took 74
minutes of wall time and 417 CPU-minutes. That run ended SIGNOFF FAIL on one item only: the
wake row, met at every corner, still stood in signoff/pending, and signoff refuses a pending row
under which nothing fails; the row is gone from the list since. `signoff run signoff/core.toml`
did not run in it (make stopped at the first configuration); it was run on its own in the same
clone afterwards: DRC zero errors, LVS 194 devices and 29 ports matched, extraction, the row below and the layout fault caught, ending SIGNOFF PASS (4 minutes, 11 CPU-minutes). Figures of `signoff/rovingbeam.toml` are from the
**schematic** (transistors with the lumped passives; the drawn core as its schematic with wire
estimates taken from its extraction); the row core_rms_phase is from the **extracted layout** of
the core (`signoff/core.toml`). Worst over the corners typ (tt, 2.5 V, 27 C), slow (ss, 2.375 V,
-40 C) and fast (ff, 2.625 V, 85 C) unless the row names fewer; mismatch rows over 10 fixed-seed
samples at typ. The last column is signoff's verdict on the row in that run. The commits after
that run change only comments, the pending list, docs and plots.

| row | limit | worst | where | margin | verdict |
|---|---|---|---|---|---|
| rms_phase: RMS phase error, 57 to 64 GHz, 32 states | at most 6 deg | 2.27 deg | slow | 3.73 deg | met |
| rms_phase_mismatch: the same, 10 mismatch samples | at most 6 deg | 2.40 deg | typ, sample 7 | 3.60 deg | met |
| rms_gain: RMS gain error | at most 1.5 dB | 0.373 dB | slow | 1.13 dB | met |
| rms_gain_mismatch | at most 1.5 dB | 0.392 dB | typ, sample 7 | 1.11 dB | met |
| gain_avg: mean gain at 61 GHz | at least -9 dB | 4.29 dB | fast | 13.3 dB | met |
| input_match: S11 | at most -10 dB | -20.28 dB | slow | 10.3 dB | met |
| stability: mu, 1 to 200 GHz | at least 1 | 1.0633 | all three, at 1 GHz | 0.063 | met |
| pd_current (powerdown, CLK running) | at most 5 uA | 1.61 uA | fast | 3.4 uA | met |
| pd_vbe (powerdown) | at most 0.1 V | 0.045 V | fast (output stage) | 0.055 V | met |
| function_typ: states in order (func) | 32 | 32 | typ | 0 | met |
| function | 32 | 32 | typ, slow, fast | 0 | met |
| active_power (func) | at most 48 mW | 39.0 mW | typ | 9.0 mW | met |
| wake: cold wake (wake bench) | at most 50 ns | 16.95 ns | fast (16.51 typ, 16.85 slow) | 33 ns | met |
| wake_stretch (stretch) | at most 15 ns | 16.95 ns | fast | -1.95 ns | missed (gates nothing) |
| op1db: output 1 dB compression (stretch, p1db) | at least -5 dBm | -7.57 dBm | typ, state 4 | -2.57 dB | missed (gates nothing) |
| hbt_vce: largest VCE of a biased HBT (func, over wake, 32 states, power-down entry) | at most 1.5 V | 2.58 V | fast (2.28 typ, 2.08 slow), the core's quads | -1.08 V | missed, pending |
| core_rms_phase: RMS phase error, extracted core (core.toml) | at most 6 deg | 2.31 deg | slow (2.21 typ, 2.07 fast) | 3.69 deg | met (extracted) |
| core DRC, LVS, extraction (core.toml) | zero errors, match | 0 errors, 194 devices and 29 ports matched | | | met |
| model_agreement, logic_bench, logic_reset, flow_* | | not built yet | | | pending |

Also printed (no row): s22_max_db, the output match, -13.2 dB worst (fast) against the plan's
-10 dB; the sweep's mean gain at 61 GHz 4.29 to 4.74 dB over the three corners.

Where the figures stand: the phase shifter does its job at every corner (32 of 32 states in
order, RMS phase error 2.0 to 2.4 deg against 6 over the corners and the mismatch samples), and
the binding rows are met but one. The gain is now set by the headroom (about +4 to +5 dB at the
three corners; 0.8 to 9.9 dB between the lowest- and highest-gain points of the ranges, sweep on
the schematic core before the layout), the output stage is matched to 50 ohm (S22 -13.2 dB worst)
and the cold wake takes 16.5 to 16.95 ns, with the bias block's wake boost and the codes at the
second clock edge. The one binding row missed is hbt_vce: the core's quads carry over 1 uA at
2.1 to 2.6 V VCE at the power-down entry and during the cold wake, because the core's power-down
switches pull every quad emitter to VSS rather than to its base; a prototype on the schematic
with the specification's own form (each base switched to its emitter) brought the core's part
under 1.4 V at typ and waits to be drawn (signoff/pending). The drawn core is DRC clean and LVS
matched; the macro's rows run on its schematic with wire estimates from its extraction, because
the extracted core costs 2.3 times as much a time point in the 61 GHz transients (pending,
extracted_reruns), and the CI is over the plan's CPU budget (pending, cpu_budget). The
crossings (`make crossings`, doc/crossings.rst, run once after that CI run) meet every row's
figure at all eight cases; the bias lines' 5 ns from 0 V and the output match at one end of the
passives' spread are missed there (pending, crossings).

Plots: `doc/phase_gain.png` (32 states, sweep, typ, the CI run above), `doc/func_typ.png`
(per-cycle gain and phase of that run's func at typ), `doc/core_layout.png` (the drawn core, from
`make layout-png`), `doc/weights.png` (weights bench at typ on the first cut: the code table
`rtl/code_table.svh` still comes from those weights). `doc/rates.txt` is from the first cut.

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off; the table above is not one.
Rows not yet met, and every part not built yet, stand in [signoff/pending](signoff/pending) with
their reasons. Design failures met on the way, each with its cause and fix, are in
[doc/failures.rst](doc/failures.rst); the design review's findings and what covers each, in
[doc/design_review.rst](doc/design_review.rst).

## Using it

| command | what it does |
|---|---|
| `make` | simulates the macro at typical (sweep, 32 states, 57 to 64 GHz) and writes `doc/phase_gain.png` |
| `make test` | what CI runs: the measurement tests (tcltest), the core's layout, then `signoff run` whole on each configuration in `signoff/` |
| `make build` | the generated files the benches read: the controller as the kit's standard cells, the states of the code table, the HBT probes, the core's one-file schematic |
| `make layout` | the core's layout from `layout/core.tcl` (Magic, the kit's device generators and npn13G2 cells): `build/layout/core.gds`; `make layout-png` draws `doc/core_layout.png` |
| `make weights` | the weights bench at typical; its weights file `bench/weights/typ.txt` and the code table `rtl/code_table.svh` made from it |
| `make wake-held` | the held wake (20 ns of power-down, then release) at typical, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI: `doc/crossings.rst` |
| `make rates` | each transient bench's rate on a 2 ns slice (`doc/rates.txt`) |
| `make datasheet-plots RUN=DIR` | the datasheet's plots `doc/ds_*.png` and electrical table `doc/ds_table.rst` from a signoff run folder (default `build/signoff/rovingbeam`; `CAPTION=TEXT` heads the table), outside CI (`doc/datasheet.tcl`) |
| `signoff sim signoff/rovingbeam.toml BENCH --corner typ --samples 0` | one bench at one corner, while designing |

The project needs these tools, which this kind of machine ships: ngspice 45 with the kit's
compiled models, Yosys (with read_slang), Icarus Verilog with ngspice's d_cosim, Magic and
KLayout, tclsh with tcltest, gnuplot for the plots (and ImageMagick's convert, which reduces the
datasheet's plot of the 32 states to 128 colours), the kit ihp-sg13g2 under `$PDK_ROOT`, and
**signoff**, the project's sign-off command (`signoff help`). `signoff run` judges every row of
`signoff/rovingbeam.toml` (which includes the locked limits `signoff/rovingbeam.limits.toml`) at
the typical, slow and fast corners and over fixed-seed mismatch, and the drawn core in
`signoff/core.toml` (DRC, LVS, extraction, the RMS phase row on the extracted core, which
includes `signoff/core.limits.toml`); only its last line, SIGNOFF PASS, is signed off.

## The repository

| folder | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: `gilbert`, `dac`, `core`, `bias`, `lshift`, `outstage`, and the levels `afe` (every analog block) and `top` (the macro) |
| `passives/` | lumped models of the hybrid, baluns and load inductors, each with its stated Q at 61 GHz |
| `layout/` | `core.tcl`, the Magic Tcl script that draws the core (common-centroid DAC rows with dummies, I and Q mirrored about the summing bus, slices in one row at one pitch) |
| `rtl/` | the controller (`ctrl.sv`), the generated code table, the scripts that write it as the kit's standard cells |
| `bench/` | plain ngspice decks, one a figure group; `bench/meas/` the measurements in Tcl with their tests; `bench/codegen.tcl` the code-table generator; `bench/crossings.tcl` the crossings run |
| `signoff/` | the two configurations, the copies of the locked limits, and `pending` |
| `tests/faults/` | the planted faults, patches applied by signoff to a copy: a Q balun taken the wrong way round (caught by rms_phase), a mistyped DAC bit pattern in the layout script (caught by LVS) |
| `doc/` | design review table, design failures, plots, rates, the core's layout picture |
