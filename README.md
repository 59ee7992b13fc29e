# rovingbeam

rovingbeam is a 5-bit active phase-shifter hard macro for each receive channel of a 57 to 64 GHz
radar sensor chip in IHP SG13G2. It is an I/Q vector modulator: a Lange quadrature hybrid and two
baluns feed two npn13G2 Gilbert cells, built of binary slices at one current density, whose tails
are cascoded 3-bit current DACs of sg13_hv nMOS; two sign bits pick the quadrant. A bias block
with a wake boost, level shifters, a degenerated cascode output stage matched to 50 ohm and a
SystemVerilog controller complete it. The radar powers the macro down between chirp frames: it
wakes in about 15 ns and draws about 1.4 uA while off, with every HBT base switched to its
emitter. Its main figure is the RMS phase error over the band across all 32 states. The
vector-modulator core (both Gilbert cells, both DACs, the sign and power-down switches) is drawn:
layout/core.tcl, DRC clean and LVS matched, and every bench simulates its extraction. A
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

FILL_RESULTS

## Using it

| command | what it does |
|---|---|
| `make` | simulates the macro at typical (sweep, 32 states, 57 to 64 GHz) and writes `doc/phase_gain.png` |
| `make test` | what CI runs: the measurement tests (tcltest), the core's layout and extraction, then `signoff run` whole on each configuration in `signoff/` |
| `make build` | the generated files the benches read: the controller as the kit's standard cells, the states of the code table, the core's layout, its extraction and the lean copy of it that the macro's benches simulate (`layout/lean.tcl`), the HBT probes, the model (OpenVAF) and its analog part |
| `make layout` | the core's layout from `layout/core.tcl` (Magic, the kit's device generators and npn13G2 cells): `build/layout/core.gds`; `make layout-png` draws `doc/core_layout.png` |
| `make weights` | the weights bench at typical; its weights file `bench/weights/typ.txt` and the code table `rtl/code_table.svh` made from it |
| `make logic`, `make flow` | the controller's self-checking bench and reset test (Icarus, RTL and gates, and the mixed ngspice run with the model), and the controller through the kit's stock OpenROAD flow timed at its slow and fast corners |
| `make model-params` | the model bench at typ, slow and fast, one at a time; the fitted cards `model/params/CORNER.inc` |
| `make frames` | a train of chirp frames through the model at typ: `doc/frames.png` |
| `make wake-held` | the held wake (20 ns of power-down, then release) at typical, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI: `doc/crossings.rst` |
| `make rates` | each transient bench's rate on a 2 ns slice (`doc/rates.txt`) |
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
| `layout/` | `core.tcl`, the Magic Tcl script that draws the core (common-centroid DAC rows with dummies, I and Q mirrored about the summing bus, slices in one row at one pitch); `lean.tcl`, which merges the extraction's transistor fingers for the long transients |
| `rtl/` | the controller (`ctrl.sv`), the generated code table, the scripts that write it as the kit's standard cells |
| `model/` | the Verilog-A model (`rovingbeam.va`), the script that writes its analog part from `afe`, and its fitted cards a corner |
| `flow/` | the controller's OpenROAD-flow-scripts configuration, constraints and the one script that runs the flow and times it |
| `bench/` | plain ngspice decks, one a figure group; `bench/meas/` the measurements in Tcl with their tests; `bench/logic/` the controller's Icarus benches; `bench/model.tcl` the model bench; `bench/codegen.tcl` the code-table generator; `bench/crossings.tcl` the crossings run |
| `signoff/` | the two configurations, the copies of the locked limits, and `pending` |
| `tests/faults/` | the planted faults, patches applied by signoff to a copy: a Q balun taken the wrong way round (caught by rms_phase), the Q balun's terminations mistyped (moves the model's I/Q fit; caught by rms_phase), a mistyped DAC bit pattern in the layout script (caught by LVS), quadrant 3 given quadrant 1's signs in the controller (caught by logic_bench) |
| `doc/` | the datasheet and its plot generators, the model's description, design review table, design failures, the CPU record, the crossings, plots, the core's layout picture |
