rovingbeam: 5-bit active phase shifter, 57 to 64 GHz, IHP SG13G2
===================================================================

Datasheet of the hard macro. Every figure below names the run that made it and says whether it
comes from the schematic, the extracted layout or the Verilog-A model. Only the last line of
``signoff run``, SIGNOFF PASS, is a sign-off; this datasheet is not one.

.. contents::
   :local:

What it is
----------

rovingbeam is the phase shifter of one receive channel of a 57 to 64 GHz radar sensor chip in
IHP SG13G2. It is an active I/Q vector modulator: a Lange quadrature hybrid and two baluns split
the input into differential I and Q; two npn13G2 Gilbert cells, each built of binary slices at
one current density, weight them by their tail currents; cascoded 3-bit current DACs of sg13_hv
nMOS set those currents; two sign bits pick the quadrant. The two cells' collectors are summed on
a de-Q'd inductive load and a degenerated cascode stage, matched to 50 ohm, drives the output
balun. A 5-bit phase word selects one of 32 states 11.25 deg apart. A bias block with a wake
boost, level shifters and a SystemVerilog controller complete it. The radar powers the macro
down between chirp frames: it wakes in about 12 ns and draws about 1.5 uA while off. There is
no trim: every error is untrimmed.

The hybrid, baluns and load inductors are lumped models with a stated Q (``passives/``), outside
the drawn core. The vector-modulator core (both Gilbert cells, both DACs, the sign switches and
the power-down switches) is drawn (``layout/core.tcl``); the other blocks are schematics.

Block diagram
-------------

::

              +------------------------- lumped passives, stated Q -------------------------+
   RFIN 50R ->| Lange hybrid --I--> balun_i --(rppd terminations, CT = VB1)--> INI+/-       |
              |  iso: rppd 50R --Q--> balun_q --(rppd terminations, CT = VB1)--> INQ+/-      |
              +-----------------------------------|-----------------------------------------+
   core (drawn)          +------------------------v-----------------------+
                         | gilbert_i: 3 binary slices (lower pair + quad)  |--OUT+/-- L_load 50 pH
   SI, CI[2:0] (VDDA) -->|   tails: dac_i (7 cascoded sg13_hv nMOS units)  |     || rppd to VDDA
   SQ, CQ[2:0] (VDDA) -->| gilbert_q + dac_q; power-down ties (TIE)        |         |
                         +-------------------------------------------------+    outstage
   IREF -> bias (mirrors, line drivers, wake boost, power-down switches, TIE)   (degenerated CE +
   PD, PHASE[4:0], CLK, RST_N (VDDL) -> ctrl (SystemVerilog) -> level shifters   cascode, 50 ohm)
                                         -> SI SQ CI CQ, PDA/PDA_B, ENA          -> balun_o -> RFOUT

Pins
----

========== ========= ===========================================================================
pin        type      level and use
========== ========= ===========================================================================
RFIN       RF in     50 ohm, 57 to 64 GHz; DC-coupled to the hybrid (no DC on the pin)
RFOUT      RF out    50 ohm, the output balun's secondary
VDDA       supply    2.5 V +-5 %, the analog part (about 15 mA biased)
VDDL       supply    1.2 V +-10 %, the controller and the level shifters' input side
VSS        ground    common to both supplies and the RF ports
IREF       bias in   50 uA into the pin from a reference that sources current from VDDA (a pMOS
                     mirror with real compliance); pulled to VDDA in power-down, so the reference
                     gives only leakage then
CLK        logic in  VDDL levels, 250 MHz in the benches (4 ns a word)
RST_N      logic in  active low, asynchronous assert, released on CLK (two edges)
PD         logic in  high = power-down; change it while CLK is high (as from a rising-edge flop)
PHASE[4:0] logic in  the phase word k = 0 to 31: phase shift 11.25 k deg; loaded at the rising
                     edge of CLK
========== ========= ===========================================================================

Operating conditions
--------------------

=========================== ======================== ===========================================
condition                   range                    corners of the sign-off (process, supply, T)
=========================== ======================== ===========================================
VDDA                        2.375 to 2.625 V         typ tt 2.5 V 27 C; slow ss 2.375 V -40 C;
VDDL                        1.08 to 1.32 V           fast ff 2.625 V 85 C (VDDL 1.2, 1.08, 1.32 V);
temperature                 -40 to 85 C              resistors, capacitors and HBTs at their own
input level                 -20 dBm and below        worst-case (slow) and best-case (fast) models
=========================== ======================== ===========================================

The three corners are samples of these ranges. Points inside the ranges that the corners do not
reach (the cold high-gain and the hot low-gain ends, the passives' spread against the
transistors) were run once outside CI (``make crossings``, doc/crossings.rst).

Electrical characteristics
--------------------------

Every row of the specification, from one clean-clone CI run (``bash .ci/run`` on 2026-12-23,
started 04:30 UTC, commit fe8c93b, the run the README names; the table is generated by doc/datasheet.tcl
from that run's values, ``make datasheet-plots``). Source: the macro's rows were simulated on
the blocks' schematics with the core as its extracted layout with resistance (signoff's
extraction reduced by layout/reduce.tcl: fingers merged, every capacitor, the resistors of the
nets that carry DC or RF current; doc/rc_check.rst compares it with the full extraction);
signoff's table calls that "schematic" because every block but the core is one.
model_agreement compares the Verilog-A model with that netlist; the logic and flow rows are
Icarus and OpenROAD runs. The drawn core's own row (core_rms_phase, on signoff's extraction)
and its DRC and LVS are in ``signoff/core.toml``: DRC zero errors, LVS
matched, core_rms_phase 2.32 deg worst (slow) on the same netlist, SIGNOFF PASS in the
same CI run.

.. include:: ds_table.rst

Phase and gain of the 32 states
-------------------------------

.. image:: ds_states.png

Phase of S21 relative to state 0 and gain of the 32 states against frequency, at typ, slow and
fast (bench sweep, the run named under the table above; schematic with the core extracted with
resistance). The states step by 11.25 deg at every frequency of the band; the mean gain at
61 GHz is 2.60 to 3.68 dB over the corners (row gain_avg, at least -9 dB), peaking near 58 GHz
at typ, 57 GHz at slow and 59.5 GHz at fast: the redrawn core's summing bus loads the output
about 12 fF more, which the output load is not yet retuned for.

RMS errors against frequency
----------------------------

.. image:: ds_rms.png

RMS phase error and RMS gain error over the 32 states against frequency (the figure definitions
of the architecture, "Figures"), at typ, slow and fast, with the limits. Worst 2.32 deg and
0.379 dB, both at slow; under mismatch (ten fixed-seed samples at typ) 2.38 deg and 0.389 dB.
The table's error (the code table is one fixed term a corner) dominates; the band adds little.

Input and output match
----------------------

.. image:: ds_match.png

S11 and S22, the worst over the 32 states at each frequency, at typ, slow and fast. The input
match does not follow the code (the baluns' rppd terminations; the hybrid sends the
code-dependent reflection to its isolated port): at most -21.3 dB. The output stage is a 50 ohm
driver (rppd shunts on its cascode collectors): S22 at most -13.2 dB (fast), a datasheet figure
with no row. With the passives at L -10 %, Q 1.3x the output match reaches -8.65 dB
(doc/crossings.rst).

Wake
----

.. image:: ds_wake.png

Per-cycle gain and phase against time after the PD edge, relative to the final state (the mean
of the last 5 ns), at typ, slow and fast: the cold wake (every line from 0 V) with the
controller's RTL releasing the codes at the second clock edge, 7.5 ns after PD falls (bench
wake at reltol 1e-2, the CI run named under the table). Wake to within 0.5 dB and 3 deg: 11.56 ns
typ, 11.85 ns slow, 11.56 ns fast (row wake, at most 50 ns; the 15 ns stretch met at these three
corners). The RF comes on about 9.5 ns after the edge; what remains then is a gain overshoot of
0.6 to 0.9 dB that falls under 0.5 dB within about 1 to 1.5 ns of its peak: the DAC units' and the output tail's mirror drains
step from 0 V as their cascodes connect and lift the VBN line, which the bias block's 3-unit
replica pulls back (doc/failures.rst, bias). At the crossing ss, 85 C, 2.375 V, with the
controller as its gate netlist (it releases the codes 8.70 ns after PD there) and PD 0.23 ns
after a rising CLK edge, the cold wake takes 12.35 ns, under the 15 ns stretch (bench
wake_gates in ``make crossings``, 2026-12-23, outside CI; the wake was run at no other
crossing). The held case (20 ns of power-down after a wake, then release; VBN held on its line
meanwhile) runs outside CI: wake_held_ns 11.54 ns at typ (``make wake-held``, 2026-12-23, the
design of the CI run).

Compression
-----------

.. image:: ds_p1db.png

Output power and gain against the available input power at 61 GHz, states 0 and 4, at typ
(bench p1db, one transient with steps of 5 ns, 9 ns after the change of state and 25 ns for the
held step, each read over its last 2 ns; the CI run named under the table). Output 1 dB compression -8.87 dBm (state 0) and -8.77 dBm (state 4), input
-9.49 and -9.97 dBm: the stretch row's -5 dBm is missed; the -20 dBm operating level is 9.5 dB
under the input compression point. The step at -10 dBm held 25 ns moves the gain by under 0.001 dB
from 8 to 25 ns (self-heating, bounded at 0.3 dB by the plan). The transient runs at reltol
1e-2, where the gain reads about 0.2 dB low (doc/cpu.rst), so these output powers are on the
low side by up to 0.2 dB.

Power-down
----------

In power-down (PD high, CLK running) the controller's clock is held inside, every bias line and
every HBT base is at VSS but the output cascodes' (at VDDA, their emitters tied to it), and IREF
is pulled to VDDA so the reference gives only leakage. 60 of the 88 HBTs have their base
switched to their emitter: the core's lower pairs (bases and tails on VB1), its quads on the SN
lines (emitters tied to SN), the output stage's CE pair and cascodes. The other 28, the core's
quads on the SP lines, are not: their base line and their emitters (on SN) are each pulled to
VSS by a switch stack of its own, so their |VBE| is the difference of two lines held at VSS (at
most 48 nV at fast, 150 to 170 ns after PD: the powerdown bench with each device printed,
2026-12-22). Bench powerdown, entered from the biased state (every tail on, VDDA 16.9 mA at
fast) and read 150 to 170 ns after PD: 1.46 uA from both supplies and the reference at fast
(85 C; 1.28 uA of it on VDDL, the controller's leakage), against 5 uA, still falling slowly
there; largest |VBE| 0.041 V (the output cascodes, whose long ties are still settling). The power-down entry: the RF enable falls first, the output stage's tail is cut in
about 0.3 ns and its CE bases tied to their emitters, the core's emitters are tied to their base
lines (TIE) 1.9 to 2.8 ns later, and only then do the base lines fall; no conducting HBT passes
1.22 V VCE at an entry (design bench pdentry, typ to fast).

Controller timing
-----------------

.. image:: ds_ctrl.png

The controller (``rtl/ctrl.sv``) registers the phase word at each rising edge of CLK and maps it
through the code table (below) to the two sign bits and the two DAC codes. Power-down (PD high)
holds the internal clock high by one static gate (no register toggles while off), clears the
codes, the signs and the RF enable asynchronously, and drops BIAS_EN at once. At a wake, PD
falls while CLK is high: BIAS_EN rises at once (the bias block's lines come up from 0 V with the
wake boost), and the codes and the RF enable are released at the second rising edge of CLK after
PD falls (4 to 8 ns). RST_N low holds BIAS_EN, the RF enable and every code low, in power-down too; its release is
synchronised to CLK. The reset clears the data registers and PD a release mask, one asynchronous
control a flip-flop, and each output is its data register AND the mask, so either clear acts
whatever the state of the other. The controller's self-checking bench and reset test (Icarus, on the RTL and
on its gate netlist) and the stock OpenROAD flow at the kit's slow and fast corners with a 5 %
derate are rows logic_bench, logic_reset and flow_* in the table above.

Code table
----------

The phase word k = 8q + m: the table gives the I and Q DAC codes (nI, nQ) for m; the quadrant q
rotates the vector by q x 90 deg: q = 0 (+nI, +nQ), 1 (-nQ, +nI), 2 (-nI, -nQ), 3 (+nQ, -nI).
The table (``rtl/code_table.svh``, generated by ``bench/codegen.tcl`` from the weights bench at
typ) was chosen from each cell's measured complex weights in place, so the table error (about
2 deg) is one fixed term at each corner.

===  ===  ===
m    nI   nQ
===  ===  ===
0    7    0
1    7    2
2    7    3
3    6    4
4    5    5
5    4    6
6    2    6
7    1    7
===  ===  ===

Duty-cycled frames (the model)
------------------------------

.. image:: frames.png

A train of three chirp frames (40 ns on, 20 ns of power-down between them, the phase word
stepping one step a clock) through the Verilog-A model at typ, driven by the controller's RTL
(``make frames``, bench/frames.sp, run on 2026-12-23 with the cards fitted on this design,
model/params/typ.inc): per-cycle gain and phase from each frame's power-down release. The gain
comes up when the controller releases the codes, 7.5 ns after PD falls, and the phase then
steps 11.25 deg a clock. The model's bias settles in one time constant fitted from the bias
block alone (2.26 ns at typ); it does not carry the transistors' gain overshoot after the
release (the wake bench's 11.6 ns on transistors), so a frame's first 5 ns after the codes'
release read from the model are optimistic. Records of this length on transistors cost about 10 to 12 CPU-seconds
a simulated ns on this machine in the CI run named above (func and wake), 4.4 to 4.6 in a run
on 2026-12-22 and 13 to 14 on an earlier day
(doc/cpu.rst); the model runs them in minutes.

The core's layout
-----------------

.. image:: core_layout.png

The drawn core (``layout/core.tcl``, Magic, from the kit's device generators and its npn13G2
cells): each DAC's seven units in a common-centroid row D B2 B1 B2 B0 B2 B1 B2 D with dummies at
its ends, I and Q mirrored about the summing bus, the Gilbert slices in one row at one pitch,
the power-down tie switches beside their units. Each DAC row returns its current (up to 4.2 mA)
on TopMetal1 16 um wide, fed at its centre by a TopMetal2 strap that carries the VSS pin on the
axis, so both halves return over the same path; every unit's source is stacked to it through
via arrays, and every DC wire and via is sized to half the process's current limits. The inputs
enter on the left, OUTP and OUTN (TopMetal1) leave on the right; contacted p+ substrate lines run
along and between the HBT rows.

.. image:: core_layout_detail.png

The core's centre: the B0 unit's VSS stack (via arrays to the TopMetal1 return), the TopMetal2
strap and pin, the S0 slice with the substrate tie lines, the tail drops' via arrays.

DRC zero errors and LVS matched in ``signoff/core.toml``. Both configurations simulate one
netlist of the core: signoff's extraction with resistance, reduced by ``layout/reduce.tcl``
(fingers merged, every capacitor, the resistors of the nets that carry DC or RF current),
checked against the full extraction by ``make rc-check`` (doc/rc_check.rst). The IR design
bench (``make ir``) gives, on it at typ, a spread of 0.06 mV among a DAC's unit sources, 0.34 mV
between the I and Q means and 0.31 mV of lift from code 1 to code 7, against budgets of 1.5, 1
and 1.5 mV.

Using the model
---------------

``model/rovingbeam.va`` (OpenVAF) stands for the active part: each cell's complex weight at the
code, its sign, the I/Q gain and phase, the output stage's gain and compression and a first-order
bias settling, with the lumped passives kept as SPICE around it (``build/model/afe_model.spice``,
the ports of ``afe``). Its parameters at typ, slow and fast are fitted from block runs at the
same corner by the model bench (``bench/model.tcl``), which also compares the model with the
transistors on the RMS phase error at 61 GHz over the 32 words (row model_agreement). The model
holds at 61 GHz, not over the band; it is for records too long for transistors (frames, the
controller's mixed run). How to instance it, its equations and its parameters: doc/model.rst.
