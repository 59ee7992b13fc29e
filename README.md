# rovingbeam

rovingbeam is a 5-bit active phase-shifter hard macro for each receive channel of a 57 to 64 GHz
radar sensor chip in IHP SG13G2. It is an I/Q vector modulator: a Lange quadrature hybrid and two
baluns feed two npn13G2 Gilbert cells, built of binary slices at one current density, whose tails
are cascoded 3-bit current DACs of sg13_hv nMOS; two sign bits pick the quadrant. A bias block,
level shifters, a cascode output stage and a SystemVerilog controller complete it. The radar powers
the macro down between chirp frames: it wakes in tens of nanoseconds and draws microamperes while
off. Its main figure is the RMS phase error over the band across all 32 states.

```
            +--------------------------- lumped passives, stated Q (passives/) ---------------+
 RFIN 50R ->| Lange hybrid --I--> balun_i --(rppd term, CT=VB1)--> INI+/-                     |
            |   iso: rppd 50R --Q--> balun_q --(rppd term, CT=VB1)--> INQ+/-                    |
            +----------------------------------------|-----------------------------------------+
 core                    +---------------------------v-----------------------+
                         | gilbert_i: 3 binary slices (lower pair + quad)     |--OUT+/-- L_load to VDDA
  SI,CI[2:0] (VDDA) ---->|   tails: dac_i (7 cascoded sg13_hv nMOS units)     |     (summed collectors)
  SQ,CQ[2:0] (VDDA) ---->| gilbert_q + dac_q                                  |         |
                         +----------------------------------------------------+      cap_cmim
 IREF -> bias (mirrors, line drivers, PD switches): VBN VCN VB1 VQH VQL VBO VCB          |
 PD, PHASE[4:0], CLK, RST_N (VDDL) -> ctrl (SV) -> level shifters + hv buffers       outstage (cascode,
                                       -> SI SQ CI CQ, PDA/PDA_B, ENA              diff) -> balun_o -> RFOUT 50R
```

## Results

From one `bash .ci/run` (`make test`, `signoff run signoff/rovingbeam.toml`) on a clean clone of
the commit "Makefile: make the build folder before Yosys writes its log", run on 2026-12-20 on
8 cores in about 90 minutes, every figure from the **schematic** (transistors with the lumped passives and
estimated wire loads; nothing is drawn yet). Worst over the corners typ (tt, 2.5 V, 27 C), slow
(ss, 2.375 V, -40 C) and fast (ff, 2.625 V, 85 C) unless the row names fewer; mismatch rows over
10 fixed-seed samples at typ. The last column is signoff's verdict on the row in that run. That run
ended SIGNOFF FAIL, because hbt_vce and wake were not yet on the pending list; they are now, so the
same figures give SIGNOFF OPEN. The commits after that run change only comments, the pending list and the docs.

| row | limit | worst | where | verdict |
|---|---|---|---|---|
| rms_phase: RMS phase error, 57 to 64 GHz, 32 states | at most 6 deg | 2.10 deg | slow | met |
| rms_phase_mismatch: the same, 10 mismatch samples | at most 6 deg | 2.19 deg | typ, sample 9 | met |
| rms_gain: RMS gain error | at most 1.5 dB | 0.38 dB | slow | met |
| rms_gain_mismatch | at most 1.5 dB | 0.39 dB | typ, sample 9 | met |
| gain_avg: mean gain at 61 GHz | at least -9 dB | 18.1 dB | slow | met |
| input_match: S11 | at most -10 dB | -19.1 dB | slow | met |
| stability: mu, 1 to 200 GHz | at least 1 | 1.047 | all three | met |
| function_typ: states in order (func) | 32 | 32 | typ | met |
| function | 32 | 32 | typ, slow, fast | met |
| active_power (func) | at most 48 mW | 37.8 mW | typ | met |
| pd_current (powerdown, CLK running) | at most 5 uA | 1.56 uA | fast | met |
| pd_vbe (powerdown) | at most 0.1 V | 0.5 uV | fast | met |
| hbt_vce: largest VCE of a biased HBT (func, from the PD edge) | at most 1.5 V | 1.66 V | typ | missed, pending |
| wake: cold wake (wake bench) | at most 50 ns | 35.6 ns at typ, refused by the measurement (run under 3 times the figure) | typ | not measured, pending |
| wake_stretch | at most 15 ns (stretch) | as wake | | not measured |
| op1db: output 1 dB compression (stretch) | at least -5 dBm | +0.93 dBm | typ | met |
| model_agreement, logic_bench, logic_reset, flow_* | | not built yet | | pending |


Where the figures stand: the phase shifter does its job at every corner (32 of 32 states in
order, RMS phase error about 2 deg against 6). Two binding rows are open: the output cascodes
reach 1.66 V VCE while conducting (the chain has about 20 dB of gain, 10 dB above the plan, and
the output stage swings harder than its design case), and the wake bench's runs are too short for
the 35.6 ns it measures (design review R7 asks 3 times the figure). The output match of the
output stage is poor (about -3 dB, no row). Plots: `doc/phase_gain.png` (32 states, sweep, typ),
`doc/weights.png` (weights bench, typ), `doc/func_typ.png` (per-cycle gain and phase of the func
run above, typ).

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off; the table above is not one.
Every figure is from the schematic (transistors with the lumped passives, estimated wire loads);
nothing is drawn yet. Rows not yet met, and every part not built yet, stand in
[signoff/pending](signoff/pending) with their reasons.

## Using it

| command | what it does |
|---|---|
| `make` | simulates the macro at typical (sweep, 32 states, 57 to 64 GHz) and writes `doc/phase_gain.png` |
| `make test` | what CI runs: the measurement tests (tcltest), then `signoff run` whole on each configuration in `signoff/` |
| `make build` | the generated files the benches read: the controller as the kit's standard cells, the states of the code table, the HBT probes |
| `make weights` | the weights bench at typical; its weights file `bench/weights/typ.txt` and the code table `rtl/code_table.svh` made from it |
| `make rates` | each transient bench's rate on a 2 ns slice (`doc/rates.txt`) |
| `signoff sim signoff/rovingbeam.toml BENCH --corner typ --samples 0` | one bench at one corner, while designing |

The project needs these tools, which this kind of machine ships: ngspice 45 with the kit's
compiled models, Yosys (with read_slang), Icarus Verilog with ngspice's d_cosim, tclsh with
tcltest, gnuplot for the plots, the kit ihp-sg13g2 under `$PDK_ROOT`, and **signoff**, the
project's sign-off command (`signoff help`). `signoff run` judges every row of
`signoff/rovingbeam.toml` (which includes the locked limits `signoff/rovingbeam.limits.toml`) at
the typical, slow and fast corners and over fixed-seed mismatch; only its last line, SIGNOFF PASS,
is signed off.

## The repository

| folder | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: `gilbert`, `dac`, `core`, `bias`, `lshift`, `outstage`, and the levels `afe` (every analog block) and `top` (the macro) |
| `passives/` | lumped models of the hybrid, baluns and load inductors, each with its stated Q at 61 GHz |
| `rtl/` | the controller (`ctrl.sv`), the generated code table, the scripts that write it as the kit's standard cells |
| `bench/` | plain ngspice decks, one a figure group; `bench/meas/` the measurements in Tcl with their tests; `bench/codegen.tcl` the code-table generator |
| `signoff/` | the configuration, the copy of the locked limits, and `pending` |
| `doc/` | design review table, design failures, plots, rates |
