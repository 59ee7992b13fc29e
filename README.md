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

RESULTS_TABLE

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
