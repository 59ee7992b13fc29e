# rovingbeam

rovingbeam is a 5-bit active phase-shifter hard macro for each receive channel of a 57 to 64 GHz
radar sensor chip in IHP SG13G2. It is an I/Q vector modulator: a Lange quadrature hybrid and two
baluns feed two npn13G2 Gilbert cells, built of binary slices at one current density, whose tails
are cascoded 3-bit current DACs of sg13_hv nMOS; two sign bits pick the quadrant. A bias block
with a wake boost, level shifters, a degenerated cascode output stage matched to 50 ohm and a
SystemVerilog controller complete it. The radar powers the macro down between chirp frames: it
wakes in about 12 ns and draws about 1.5 uA while off, with 60 of its 88 HBTs' bases switched
to their emitters and the other 28 (the quads on the SP base lines) off with base and emitter
each held at VSS by switches of its own (see "Power-down" below). Its main figure is the RMS phase error over the band across all 32 states. The
vector-modulator core (both Gilbert cells, both DACs, the sign and power-down switches) is drawn:
layout/core.tcl, DRC clean and LVS matched, and every bench simulates its extraction with
resistance (reduced, and checked against the full extraction). A
Verilog-A model (OpenVAF) stands for the active part in records too long for transistors; the
controller has a self-checking bench, a reset test and a run of the kit's stock OpenROAD flow.
The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
            +--------------------------- lumped passives, stated Q (passives/) ---------------+
 RFIN 50R ->| Lange hybrid --I--> balun_i --(rppd term, CT=VB1)--> INI+/-                     |
            |   iso: rppd 50R --Q--> balun_q --(rppd term, CT=VB1)--> INQ+/-                    |
            +----------------------------------------|-----------------------------------------+
 core (drawn)            +---------------------------v-----------------------+
                         | gilbert_i: 3 binary slices (lower pair + quad)     |--OUT+/-- L_load 50 pH
  SI,CI[2:0] (VDDA) ---->|   tails: dac_i (7 cascoded sg13_hv nMOS units)     |     || rppd to VDDA
  SQ,CQ[2:0] (VDDA) ---->| gilbert_q + dac_q; power-down ties on TIE          |         |
                         +----------------------------------------------------+      cap_cmim
 IREF -> bias (mirrors, line drivers, wake boost, PD switches, TIE): VBN VCN VB1 VQH VQL VBO |
 PD, PHASE[4:0], CLK, RST_N (VDDL) -> ctrl (SV) -> level shifters                  outstage (degenerated
                                       -> SI SQ CI CQ, PDA/PDA_B, ENA               CE + cascode, rppd
                                                                                   match) -> balun_o -> RFOUT 50R
```

## Results

From one `bash .ci/run` (`make test`: the measurement tests, the core's layout and extraction,
then `signoff run` on `signoff/rovingbeam.toml` with `signoff/core.toml` beside it on two
cores) on a clean clone of the commit fe8c93b ("Failures: the cold wake at ss, 85 C over the
stretch, its cause and three attempts"), with an empty HOME, run on 2026-12-23 on 8 cores,
started 04:30 UTC, nothing else running: `make test` ran the measurement tests (226 passed, 0
failed), built the controller, the model, the core's layout, its resistive extraction and the
reduced netlist, and the probes, and both configurations ended **SIGNOFF PASS**:
`signoff/rovingbeam.toml` (spec 20 of 20 items in 1,877 s, faults 3 of 3 in 161 s) and
`signoff/core.toml` (DRC zero errors, LVS matched, extraction, core_rms_phase at three corners,
the layout fault caught). The whole `.ci/run` took **34.8 minutes of wall time and 222
CPU-minutes** (`/usr/bin/time`: 13,145 s user, 152 s system): inside the plan's 40 minutes,
**over its 200 CPU-minutes** (signoff/pending, cpu_goal). The three func runs took 26.2 to 26.6
minutes each on one thread, the three wakes 15.6 to 17.2, p1db 10.3, the three powerdown runs
9.1 to 10.9, the sweeps 2.0 to 2.2 (each run's deck to its log, by their files' times). Commits
after it change docs only: the README, the datasheet and its generated plots and table (`make
datasheet-plots` on that run), doc/design_review.rst, doc/model.rst, doc/failures.rst,
signoff/pending, comments of cells/bias.spice, an unused read in bench/crossings.tcl (outside
CI), and the time-out of
the design bench wake_gates, which CI does not run, in signoff/rovingbeam.toml and a comment of
the Makefile.

Figures of both configurations come from the **schematic with the core extracted with
resistance**: every block as transistors with the lumped passives, the drawn core as signoff's
extraction of its layout with resistance (Magic), reduced by `layout/reduce.tcl` (fingers
merged, every capacitor, 322 of its 8,409 resistors: those of the nets that carry DC or RF
current); `make rc-check` compares the 32-state sweep at typ on it with the sweep on the full
extraction: every state within 0.03 dB and 0.12 deg at 61 GHz (doc/rc_check.rst). Signoff's
extraction gives the RF buses (INIP, ININ, INQP, INQN, OUTP, OUTN) no resistance and puts
every HBT pin of a net on one node, so no netlist here holds a resistance between two HBTs of
one net (signoff/pending, rf_bus_resistance). signoff's table calls the macro's
figures "on the schematic", since the other blocks are schematics; core_rms_phase is the same
netlist in `signoff/core.toml`; the model_agreement row compares the **model** with that
netlist; the logic and flow rows are from Icarus and OpenROAD. Worst over the corners typ (tt,
2.5 V, 27 C), slow (ss, 2.375 V, -40 C) and fast (ff, 2.625 V, 85 C) unless the row names fewer;
mismatch rows over 10 fixed-seed samples at typ. The last column is signoff's verdict on the row
in that run.

| row | limit | worst | where | margin | verdict |
|---|---|---|---|---|---|
| rms_phase: RMS phase error, 57 to 64 GHz, 32 states | at most 6 deg | 2.32 deg | slow (2.22 typ, 2.08 fast) | 3.68 deg | met |
| rms_phase_mismatch: the same, 10 mismatch samples | at most 6 deg | 2.38 deg | typ, sample 2 | 3.62 deg | met |
| rms_gain: RMS gain error | at most 1.5 dB | 0.379 dB | slow | 1.12 dB | met |
| rms_gain_mismatch | at most 1.5 dB | 0.389 dB | typ, sample 9 | 1.11 dB | met |
| gain_avg: mean gain at 61 GHz | at least -9 dB | 2.60 dB | slow (3.19 typ, 3.68 fast) | 11.6 dB | met |
| input_match: S11 | at most -10 dB | -21.42 dB | typ | 11.4 dB | met |
| stability: mu, 1 to 200 GHz | at least 1 | 1.0633 | every corner, at 1 GHz | 0.063 | met |
| pd_current (powerdown from the biased state, CLK running, 85 C) | at most 5 uA | 1.46 uA | fast | 3.54 uA | met |
| pd_vbe (powerdown) | at most 0.1 V | 0.041 V | fast | 0.059 V | met |
| function_typ: states in order (func) | 32 | 32 | typ | 0 | met |
| function | 32 | 32 | typ, slow, fast | 0 | met |
| active_power (func) | at most 48 mW | 43.5 mW | typ (38.6 slow, 48.0 fast) | 4.5 mW | met |
| hbt_vce: largest VCE of a biased HBT (func: cold wake, 32 states at -20 dBm, power-down entry) | at most 1.5 V | 1.396 V | fast, output CE pair (1.317 typ, 1.345 slow) | 0.104 V | met |
| wake: cold wake (wake bench) | at most 50 ns | 11.85 ns | slow (11.56 typ, 11.56 fast) | 38.1 ns | met |
| wake_stretch (stretch; the three corners) | at most 15 ns | 11.85 ns | slow | 3.15 ns | met |
| op1db: output 1 dB compression (stretch, p1db) | at least -5 dBm | -8.87 dBm | typ | -3.87 dB | missed (gates nothing) |
| model_agreement: model against transistors, RMS phase at 61 GHz | at most 1 deg | 0.037 deg | fast (0.011 typ, 0.010 slow) | 0.963 deg | met |
| logic_bench: the controller's self-checking bench (RTL, gates, mixed run with the model) | 0 | 0 failures | | | met |
| logic_reset: unknown outputs after reset, PD high from time zero included (Icarus, RTL and gates) | 0 | 0 | | | met |
| flow_violations, flow_setup, flow_hold (stock OpenROAD flow, slow and fast, 5 % derate) | 0; at least 0 ns | 0; 0.357 ns; 0.068 ns | slow (setup), fast (hold) | 0.068 ns (hold) | met |
| core_rms_phase: RMS phase error on the core's reduced resistive netlist (core.toml) | at most 6 deg | 2.32 deg | slow (2.22 typ, 2.08 fast) | 3.68 deg | met (extracted) |
| core DRC, LVS, extraction, layout fault (core.toml) | zero errors, match | 0 errors, matched, fault caught | | | met |

Also printed (no row): s22_max_db, the output match, -13.27 dB worst (fast; -13.75 typ, -14.06
slow) against the plan's -10 dB; the mean gain at 57, 61 and 64 GHz, 3.74, 3.19 and 1.40 dB at
typ (3.94, 2.60, 0.50 slow; 3.32, 3.68, 2.40 fast); stability's mu_min_10_200, 1.0671 to 1.0679
(state 8 at 10 GHz, the output's passive reflection); the model's fitted I/Q gain ratio -0.41
to +0.08 dB, I/Q phase +0.03 to +1.1 deg and bias time constant 2.26 to 2.79 ns (from the bias bench's settle_ns, which holds the
disturbance of the word's arrival; model/params holds the same cards, refitted by `make
model-params` on this design). Outside CI, on the same netlist
(`make ir`, 2026-12-22): the IR differences of the DACs' unit sources 0.06 mV (spread within a
DAC), 0.34 mV (I mean minus Q mean) and 0.31 mV (lift from code 1 to code 7) at typ, against
budgets of 1.5, 1 and 1.5 mV, and a common lift of 2.0 mV.

Where the figures stand: the phase shifter does its job at every corner (32 of 32 states in
order, RMS phase error 2.1 to 2.3 deg against 6 over the corners and the mismatch samples),
every binding row is met, and every figure of the macro comes from its drawn core's extraction
with resistance. The core was redrawn for its currents: each DAC row returns over TopMetal1 fed
at its centre, both halves over the same path to a TopMetal2 pin, with via arrays and widths at
half the process's current limits and contacted substrate lines at the HBTs; on it the RMS phase
error stays 2.2 deg at typ with resistance where the old drawing gave 8.9. The new summing bus
(TopMetal1, for its 4.2 mA), its taps and the tie lines add about 12 fF to each output in the
differential load: the mean gain fell by 0.74 dB at typ (0.22 fast, 1.10 slow) and OP1dB to
-8.9 dBm. The output load is to be retuned with the RF leads (design review R25): a first cut
with leads from a floorplan sketch met every row but narrowed the band, since the core's
output pins sit 72 um inside its edge, and was not kept (doc/failures.rst, signoff/pending).
Every operating point at fast (85 C) now goes straight to gmin stepping with 100 iterations a
step, which held on every extraction tried (doc/failures.rst).
The power-down rules hold in both transitions, but for one word of the specification's (below,
"Power-down"), and no conducting HBT passes
1.40 V VCE over a cold wake, 32 states at -20 dBm and a power-down entry (func, whose run now
lasts until the output cascodes, the last HBTs to carry over 1 uA after PD, have fallen under
it). The power-down current is read after an entry from the biased state, every tail on. The
controller clears on a reset in every state of PD, in the RTL as in the gates. The cold wake
takes 11.6 to 11.9 ns at the three sign-off corners (typ, slow, fast; wake bench, the
controller's RTL through d_cosim), and 12.35 ns at the crossing ss, 85 C, 2.375 V with the
controller as its gate netlist, which releases the codes 8.70 ns after PD there (wake_gates in
the crossings run of 2026-12-23, outside CI): the 15 ns stretch is met at the three corners
and at that crossing, the only one where the wake was run. The bias block's VBN replica of 3
units (1.8 mA) buys that for about 3.3 mW (active power 43.5 against 40.2 mW at typ; 48.0 mW at
fast, where no row applies). CI's 222 CPU-minutes are over the budget's 200 (123 in the run of
26effa5 on 2026-12-22, on decks that differ by the operating-point option and the output
stage's two power-down ties: the option costs nothing measurable in a transient slice, nor does
the extraction's node order, seven re-extractions giving the same iterations; no 2-core run of
this commit was made): func is at its floor of one word a clock, p1db and the wake are shorter, the powerdown
deck solves with KLU; the maximum step T/8 and KLU on the 61 GHz transients were measured and
not kept (the one moved every cycle by 0.6 dB and 16 deg, the other found no operating point at
slow), and no device was spare enough to cut (doc/cpu.rst). Outside CI the crossings
(doc/crossings.rst, 2026-12-23, this design) meet every row's figure at all eight cases; the
bias lines' 5 ns from 0 V (6.2 to 7.5 ns there, 6.2 to 7.0 ns at the three corners) and the
output match at one end of the passives' spread (S22 -8.65 dB) are missed there and listed in
signoff/pending. The held wake (`make wake-held`: 20 ns of power-down after a wake, then
release) gave 11.54 ns at typ on this design (2026-12-23, outside CI).

Plots: the datasheet's (`doc/ds_*.png`, from the run above by `doc/datasheet.tcl`),
`doc/frames.png` (the model, `make frames`, on the cards refitted on this design),
`doc/core_layout.png` and `doc/core_layout_detail.png` (the drawn core and its centre with the
contacts and vias, `make layout-png`); `doc/phase_gain.png`,
`doc/func_typ.png` and `doc/weights.png` are from earlier runs of the design, named in their
titles. `doc/rates.txt` is `make rates` on the run of 2026-12-21 on the capacitance-only core; `doc/cpu.rst` records the CPU measures
and what they cost in accuracy.

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off; the table above is not one.
Rows not yet met, and every part not built yet, stand in [signoff/pending](signoff/pending) with
their reasons; `make test` prints that list at its end. Design failures met on the way, each
with its cause and fix, are in [doc/failures.rst](doc/failures.rst); the design review's
findings and what covers each, in [doc/design_review.rst](doc/design_review.rst).

### Power-down

What holds in power-down (PD high), by device (88 npn13G2: cells/outstage.spice,
cells/gilbert.spice, cells/core.spice). Figures: the powerdown bench at fast (2026-12-22, on these
cells), 150 to 170 ns after PD, with each HBT's |VBE| printed by the same deck (outside CI).

- The core's 28 lower-pair HBTs: bases on VB1 through the input baluns' secondaries and their
  terminations, each tail tied to VB1 (TIE), VB1 at VSS: base at its emitter (|VBE| at most
  0.12 uV).
- The 28 quads on the SN base lines: both quad emitters of each unit tied to SN (TIE): base at
  its emitter (at most 50 nV).
- The 28 quads on the SP base lines: **not switched to their emitters**. Their base line SP and
  their emitters (tied to SN) fall to VSS each through a stack of its own (two 2u nMOS, TIE and
  PDA); held at VSS apart, |VBE| at most 48 nV, the bases within 0.3 uV of VSS. For these the
  specification's "every HBT base is switched to its emitter" holds only by both ends resting on
  VSS; a switch from SP to SN in the drawn core would make it hold by wording (not built: the
  core is not redrawn for it).
- The output stage's CE pair: each base switched to its own emitter (Mpp/Mpn, nMOS on PDA) and
  held at VSS by its clamp (6.3 uV).
- The output cascodes: base cb at VDDA, each emitter tied to it by a long pMOS (0.041 V at 150 ns,
  still falling: the row pd_vbe's largest, at most 0.1 V).

## Using it

| command | what it does |
|---|---|
| `make` | simulates the macro at typical (sweep, 32 states, 57 to 64 GHz) and writes `doc/phase_gain.png` |
| `make test` | what CI runs: the measurement tests (tcltest), the core's layout and extraction, then `signoff run` whole on each configuration in `signoff/` (the core's beside the macro's), then prints `signoff/pending` |
| `make build` | the generated files the benches read: the controller as the kit's standard cells, the states of the code table, the core's layout, its resistive extraction and the reduced netlist of it that both configurations sign off and every bench simulates (`layout/reduce.tcl`), the HBT probes, the model (OpenVAF) and its analog part |
| `make layout` | the core's layout from `layout/core.tcl` (Magic, the kit's device generators and npn13G2 cells): `build/layout/core.gds`; `make layout-png` draws `doc/core_layout.png` |
| `make weights` | the weights bench at typical; its weights file `bench/weights/typ.txt` and the code table `rtl/code_table.svh` made from it |
| `make logic`, `make flow` | the controller's self-checking bench and reset test (Icarus, RTL and gates, and the mixed ngspice run with the model; through `signoff sim`, which gives the mixed run its corner), and the controller through the kit's stock OpenROAD flow timed at its slow and fast corners |
| `make model-params` | the model bench at typ, slow and fast, one at a time; the fitted cards `model/params/CORNER.inc` |
| `make frames` | a train of chirp frames through the model at typ: `doc/frames.png` |
| `make rc-check` | the reduced resistive core against signoff's full resistive extraction: the sweep at typ on both (and on the capacitance-only extraction for reference), every state within 0.1 dB and 0.5 deg at 61 GHz, with the CPU of each, outside CI; writes `doc/rc_check.rst` (run it again whenever the layout changes) |
| `make wake-held` | the held wake (20 ns of power-down, then release) at typical, outside CI |
| `make ir [IR_CONFIG=FILE]` | the IR design bench of the core's two DACs (`bench/ir.sp`, operating points at code 7 in both DACs and the 32 states) at typical and slow, outside CI: the spread of the unit sources within a DAC, I mean minus Q mean, the shared lift at code 7 minus code 1 and the common lift against the bias replica, in mV, on the core netlist that the configuration's `extracted` key names; it fails on a netlist with no resistance on the DAC sources (such as the capacitance-only one of `signoff/core_cap.toml`) |
| `make kick` | the kick design bench at typical and fast, outside CI (`bench/kick.sp`, about 12 minutes a corner on one thread): the output cascode base, the output tail and the summing node in common mode, each kicked in its own run by a 1 mA, 2 ps current pulse in states 0 and 8, RF input quiet; the ring-down of those nodes and of the output collectors in common mode fitted by the matrix pencil (`bench/meas/kick.tcl`), and each resonance's decay per cycle, the ratio of successive peaks (the plan's bound: 0.5) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, and the cold wake with the controller as its gate netlist at ss, 85 C, 2.375 V (`bench/wake_gates.sp`, about 35 minutes), outside CI: `doc/crossings.rst` |
| `make rates [RUN=DIR]` | each transient bench's rate past its operating point and its whole run's CPU, from 2 and 4 ns slices of the decks in a signoff run folder (`doc/rates.txt`) |
| `make datasheet-plots RUN=DIR` | the datasheet's plots `doc/ds_*.png` and electrical table `doc/ds_table.rst` from a signoff run folder (default `build/signoff/rovingbeam`; `CAPTION=TEXT` heads the table), outside CI (`doc/datasheet.tcl`) |
| `signoff sim signoff/rovingbeam.toml BENCH --corner typ --samples 0` | one bench at one corner, while designing |

The project needs these tools, which this kind of machine ships: ngspice 45 with the kit's
compiled models, OpenVAF, Yosys (with read_slang), Icarus Verilog with ngspice's d_cosim,
OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`) and OpenSTA, Magic and KLayout, tclsh with
tcltest, gnuplot for the plots (and ImageMagick's convert, which reduces the datasheet's plot
of the 32 states to 128 colours), the kit ihp-sg13g2 under `$PDK_ROOT`, and **signoff**, the
project's sign-off command (`signoff help`). `signoff run` judges every row of
`signoff/rovingbeam.toml` (which includes the locked limits `signoff/rovingbeam.limits.toml`) at
the typical, slow and fast corners and over fixed-seed mismatch, and the drawn core in
`signoff/core.toml` (DRC, LVS, extraction, the RMS phase row on the extracted core, which
includes `signoff/core.limits.toml`); only its last line, SIGNOFF PASS, is signed off.

## The repository

| folder | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: `gilbert`, `dac`, `core`, `bias`, `lshift`, `outstage`, and the levels `afe` (every analog block) and `top` (the macro) |
| `passives/` | lumped models of the hybrid, baluns and load inductors, each with its stated Q at 61 GHz |
| `layout/` | `core.tcl`, the Magic Tcl script that draws the core (common-centroid DAC rows with dummies, I and Q mirrored about the summing bus, slices in one row at one pitch); `reduce.tcl`, which reduces signoff's resistive extraction to the netlist every bench simulates (fingers merged, every capacitor, the resistance that moves a figure: its rule in its header) |
| `rtl/` | the controller (`ctrl.sv`), the generated code table, the scripts that write it as the kit's standard cells |
| `model/` | the Verilog-A model (`rovingbeam.va`), the script that writes its analog part from `afe`, and its fitted cards a corner |
| `flow/` | the controller's OpenROAD-flow-scripts configuration, constraints and the one script that runs the flow and times it |
| `bench/` | plain ngspice decks, one a figure group; `bench/meas/` the measurements in Tcl with their tests; `bench/logic/` the controller's Icarus benches; `bench/model.tcl` the model bench; `bench/codegen.tcl` the code-table generator; `bench/crossings.tcl` the crossings run |
| `signoff/` | the two configurations (`rovingbeam.toml`, `core.toml`), the core's full resistive and capacitance-only configurations for `make build` and `make rc-check` (`core_rc.toml`, `core_cap.toml`), the copies of the locked limits, and `pending` |
| `tests/faults/` | the planted faults, patches applied by signoff to a copy: a Q balun taken the wrong way round (caught by rms_phase), the Q balun's terminations mistyped (moves the model's I/Q fit; caught by rms_phase), a mistyped DAC bit pattern in the layout script (caught by LVS), quadrant 3 given quadrant 1's signs in the controller (caught by logic_bench) |
| `doc/` | the datasheet and its plot generators, the model's description, design review table, design failures, the CPU record, the crossings, plots, the core's layout picture |
