Design review
=============

The plan of rovingbeam was reviewed before any circuit existed, by reviewers who had no part in
it and read only the requirements and the plan; a second review of the plan later added case S1.
Each row is a failing case the review showed, its severity, the fix, and the bench, run or row of
this project that now covers it. Runs named here are `signoff sim` runs of the schematic at the
corner given, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Tail current is not the weight at 61 GHz: a pair compresses through rE and its phase moves
       with current density, so an ideal-weight table misses rms_phase (5.4 to 10.8 deg).
     - blocks rms_phase, function, model_agreement
     - Binary slices at one current density: slice b is 2^b identical Nx = 1 units (lower pair
       and quad each), each on the tail of its own DAC bit (cells/gilbert). The ``weights`` bench
       measures each cell's w(n) in place; ``bench/codegen.tcl`` makes ``rtl/code_table.svh``
       from them; the controller and the benches read that file.
     - ``weights`` bench (typ); rows rms_phase, rms_gain, rms_phase_mismatch,
       rms_gain_mismatch, function_typ, function.
   * - R2
     - L_load mis-sized: 200 pH on about 60 fF resonates at 46 GHz, costing gain and tilt.
     - margin (gain_avg)
     - L_load from the node's capacitance (28 quad collectors, the outstage input, wiring):
       60 pH a side (passives/lload, set in cells/afe).
     - ``weights`` bench prints the peak of abs(Z_load) and its frequency; row gain_avg.
   * - R3
     - The clock runs in power-down: 15 to 17 flip-flops at 5 to 8 uA each at fast.
     - blocks pd_current
     - One static OR gate holds the internal clock high while PD; bias_en = not PD at once;
       codes clear asynchronously (rtl/ctrl.sv). The reset synchroniser's clock is held too once
       reset is released.
     - ``powerdown`` bench at fast with CLK running and the controller as the kit's standard
       cells at transistor level; row pd_current.
   * - R4
     - IREF left open against a current source: 50 uA keeps flowing, or the pin rises out of range.
     - blocks pd_current
     - The bench reference is an hv pMOS mirror with real compliance (bench/lib/iref_src); in
       power-down an hv pMOS in cells/bias pulls IREF to VDDA.
     - ``powerdown`` prints iref_pd_v and iref_pd_ua beside pd_current_ua.
   * - R5
     - Held bias does not hold: DAC gates switched to VSS dump charge into VBN at wake; a cold
       start on a 50 uA mirror takes 190 to 540 ns.
     - blocks wake
     - DAC units are cut at their cascode gate; mirror gates stay on VBN, which is isolated and
       held in power-down; line drivers settle every line from 0 V within 20 ns at slow; the
       wake row is measured from the cold case, the held case printed beside it.
     - ``bias`` design bench (settling from 0 V at slow); ``wake`` bench from the cold case,
       wake_held_ns beside it; row wake.
   * - R6
     - Level shifters too weak at slow-cold: 14 to 24 ns to drive PDA.
     - blocks wake, function at slow
     - hv inverter buffers after each shifter, sized for the line (nbuf = 4 for PDA, 1 for a
       code line): 1.37 ns at slow.
     - ``lshift`` design bench at slow and fast with real loads.
   * - R7
     - The wake measurement can pass a failing wake (short reference window, wrong start state).
     - blocks wake (false pass)
     - Final state = mean of the last 5 ns; at least 80 ns and 3 times the figure; the
       measurement fails if the last 10 ns drift by more than 0.05 dB or 0.3 deg; start state
       stated (cold).
     - ``bench/meas/tests/rf.test``: a known exponential (tau 30 ns), a cut-off run that must
       fail, a run under 3 times the figure, missing and garbled input.
   * - R8
     - CPU time under-counted: the controller as transistors at the 0.82 ps step.
     - margin (CI time)
     - Maximum step T/20 stated in each deck; ``make rates`` records each transient bench's
       rate; func and wake run the controller's RTL through d_cosim with the kit's buffers at
       transistor level on its outputs; powerdown keeps the standard cells as transistors.
     - ``make rates`` (doc/rates.txt); the CI log.
   * - R9
     - The off quad device was labelled reverse-biased; it is forward-biased by VBE - 0.3 V.
     - cosmetic
     - Headroom table corrected in the plan.
     - none needed.
   * - S1
     - Every cold wake could put conducting HBTs above 1.5 V VCE: codes released at 4 to 8 ns
       while VQH and VCB were still rising, and the output cascode's tail has no code to gate it;
       vce_max_v counted only after wake.
     - blocks hbt_vce (false pass)
     - The controller releases the codes and a new RF enable (ENA, gating the output stage's
       tail at its cascode) 6 clock edges (22 to 24 ns) after PD falls, after every line has
       settled (bias bench: 15 ns at slow); vce_max_v is taken over the whole func run, power-down
       and wake included.
     - ``func`` bench (vce_max_v over the whole run, which starts cold in power-down); row
       hbt_vce. The case held: a 45 ns cold wake at fast with the HBT probe, the controller
       releasing the codes after 2 edges, drove quad devices of the I cell to 1.59 V VCE while
       conducting; after 6 edges every core device stayed under 1.46 V (runs kept outside the
       project, on the design of the first cut). The same runs found the bias block's npn VCN
       follower at 2.7 V (replaced by an hv nMOS follower) and the output cascodes at 2.27 to
       2.39 V while VCB charged their emitter nodes at a few to tens of uA (a slower cascode-base feed
       brought that to 1.58 V). In the signoff run the func bench gives 1.58 to 1.66 V at the
       output cascodes, from the RF swing of a chain with 10 dB more gain than planned: row
       hbt_vce stays open (signoff/pending).
