Design review
=============

The plan of rovingbeam was reviewed before any circuit existed, by reviewers who had no part in
it and read only the requirements and the plan; a second review of the plan later added case S1.
The first cut, measured, was reviewed again (findings R10 to R15), and a reviewer who had no part
in the plan worked cases through its revision (R16 to R19). The design with the drawn core was
read again, with runs of the review's own, and a reviewer who had no part in the plan worked cases
through that revision (R20 to R36); the rows below hold those findings whose fix is built (R20
to R24, R26, R27, R29, R31, R32, R35), and signoff/pending lists the rest.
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
     - ``bias`` design bench (settling from 0 V at slow); ``wake`` bench from the cold case;
       row wake; the held case outside CI (``make wake-held``: 11.54 ns at typ on the design of
       the CI run the README names, 2026-12-23).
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
     - First cut: the controller released the codes and a new RF enable (ENA, gating the output
       stage's tail at its cascode) 6 clock edges (22 to 24 ns) after PD fell, after every line
       had settled (bias bench: 15 ns at slow). This revision (R11) releases them at the second
       edge again, with every line brought up by a wake boost (5.3 ns to 1 % at slow, bias
       bench); the output stage's cascode base is pre-levelled with its emitters tied to it, and
       its CE bases tied to their emitters with the tail node on VBO, until ENA (R16). The core's
       quads: each quad emitter and tail tied to its base line (TIE) in power-down and until the
       RF enable rises, so every emitter rises with its base (R17). Worst conducting HBT in a
       cold wake 1.32 V typ, 1.35 V slow, 1.40 V fast (pdentry, the output stage's CE pair).
     - ``func`` bench (vce_max_v over the whole run, which starts cold in power-down); row
       hbt_vce. The case held: a 45 ns cold wake at fast with the HBT probe, the controller
       releasing the codes after 2 edges, drove quad devices of the I cell to 1.59 V VCE while
       conducting; after 6 edges every core device stayed under 1.46 V (runs kept outside the
       project, on the design of the first cut). The same runs found the bias block's npn VCN
       follower at 2.7 V (replaced by an hv nMOS follower) and the output cascodes at 2.27 to
       2.39 V while VCB charged their emitter nodes at a few to tens of uA (a slower cascode-base feed
       brought that to 1.58 V). Row hbt_vce in the clean-clone CI run the README names:
       1.320 V typ, 1.353 V slow, 1.401 V fast (func; met).
   * - R10
     - Gain about +20 dB at typ, +11 to +27 dB over the ranges; the output cascodes at 1.58 to
       1.66 V VCE at -20 dBm; S22 about -3 dB.
     - blocks hbt_vce
     - The output stage is a 50 ohm driver: CE pair degenerated by 15 ohm of rppd, cascode base at
       VDDA (its DC VCE is VBE alone), rppd shunts on the collectors for the match, output balun
       lp 60 pH; the core's load de-Q'd by 164 ohm of rppd a side, L_load 50 pH for the drawn
       core. Gain 0.8 to 9.9 dB over the ranges' extremes (sweep, schematic core, ss 85 C and
       ff -40 C), S22 -13.2 to -14.0 dB (sweep at typ, slow, fast, schematic core).
     - ``sweep`` (gain_avg_db, s22_max_db); ``headroom`` bench (worst biased VCE at -20 dBm at
       57, 61 and 64 GHz: 1.15 V at ff -40 C, 1.19 V at slow, schematic core); row hbt_vce;
       ``make crossings``.
   * - R11
     - Wake slow and refused by its measurement: codes after 6 edges, lines 15 ns from 0 V at
       slow, a creep of 10 to 20 ns after release.
     - blocks wake; stretch missed
     - Wake boost in the bias block (a 3 ns one-shot from PDA: second pull-ups, a 2-unit copy of the
       VBN replica, a lift of the VCN follower's gate, a doubled replica stack), the VBN
       replica's cascode on its own gate line (so VCN's dip at the release no longer starves it), lower-
       impedance shunt references; a VCN follower of 240 uA; codes and ENA at the second edge
       (rtl/ctrl.sv, WAKE_EDGES = 2). The gain overshoot after the release (VBN lifted by the
       DAC units' mirror drains as their cascodes connect, 2.2 dB falling with 3 ns) is cut by a
       VBN replica of 3 units at 1.8 mA (six times the first cut's gm; its ECN stack at 240 uA and the PREF
       diode at 400 uA so that they stay quick): wake 11.56 ns typ, 11.85 ns slow, 11.56 ns fast (the
       CI run the README names), and 12.35 ns at ss, 85 C, 2.375 V with the controller as its
       gate netlist (crossings, 2026-12-23; 15.51 ns with the 1.5-unit replica): row met and the
       15 ns stretch met at the three corners and that crossing. The lines from 0 V to 1 % take
       6.2 to 7.0 ns at the three corners (bias bench) and 6.2 to 7.5 ns at the crossings,
       against the plan's 5 ns (signoff/pending, crossings; doc/failures.rst, bias).
     - ``wake`` at every corner (row wake; wake_stretch printed); ``bias`` bench; ``wake_gates``
       in ``make crossings`` (ss, 85 C, 2.375 V).
   * - R12
     - CI far over its time aim: about 90 minutes on 8 cores and 560 CPU-minutes.
     - blocks CI
     - Leaner level shifter (10 devices, not 18: 286 PSP devices in the macro, not 340); func
       162 ns (not 180); the held wake out of CI (``make wake-held``); wake 92.6 ns (not 237);
       p1db one transient of 106 ns; the long transients at reltol 1e-2 with a 1.64 ps step
       (2.3 times less CPU, relative figures within 0.4 deg; the clock without time-step
       breakpoints) and the drawn core with its fingers merged (doc/cpu.rst); the wake at reltol
       1e-2 too, once the per-cycle demodulation read a sine exactly on any sampling (its
       trapezoid rule had moved single cycles with the even step, doc/failures.rst); the core's
       configuration beside the macro's. The clean-clone CI run the README names: 53.5 minutes
       and 280 CPU-minutes, inside the budget (60, 300) and over its goals (30, 200;
       signoff/pending, cpu_goal).
     - ``make rates``; the CI run quoted in the README.
   * - R13
     - p1db read compression before the bias settled: 0.6 ns steps against a 0.8 ns base feed
       and about 5 ns of self-heating.
     - margin (op1db)
     - Only the small-signal step and the steps that bracket compression (-12, -10, -8 dBm), the
       step at -10 dBm in state 4 held 25 ns (p1db_heat_db, its gain drift from 8 to 25 ns). The
       first cut's 9 ns steps (five time constants of the 4 kohm, 0.45 pF base feed) are 5 ns
       since revision 3: a power step settles to 0.003 dB within 0.5 ns (typ), and the post script
       fails on a step whose last 2 ns differ from the 2 ns before by over 0.05 dB; 9 ns after the
       code change from state 0 to 4. The measurement fails unless two steps bracket compression
       (rf::op1db and its tests). OP1dB -7.97 dBm (state 0; the stretch's -5 dBm is missed).
     - ``p1db`` (row op1db, stretch).
   * - R14
     - mu_min 1.047 at every corner, where it falls not said.
     - margin
     - The stability bench prints the state and frequency of its smallest mu; 1.063 at typ in
       state 3 at 1 GHz with this revision's output stage (stability, typ, schematic core): the
       passives and the output match set it, not the transistors' corner.
     - row stability, on the extracted core.
   * - R15
     - The HBT probe counted a device biased only from 30 uA: cascodes at 2.3 to 2.4 V with 10 to
       30 uA during a cold wake were not counted.
     - blocks hbt_vce (false pass)
     - Biased from 1 uA of collector current (bench/meas/hbtprobe.tcl).
     - row hbt_vce (func); ``pdentry`` design bench.
   * - R16
     - The output cascode's base (3 kohm, 2 pF) was still rising when the tail turned on: 0.1 to
       1.8 mA at 1.7 to 1.8 V.
     - blocks hbt_vce
     - The cascode base is made in the output stage from VDDA: pre-levelled to about 0.56 VDDA
       with the cascode emitters tied to it while ENA is low, lifted to VDDA by a 56u pMOS when
       ENA rises (0.4 ns). The CE pair then charged its tail node from 0 V with its collectors
       still near VDDA (1.96 V at fast, outseq: the bias boost brings VBO up faster than cb
       falls); its bases are now tied to its emitters and its tail node to VBO until ENA.
       Output stage in a cold wake: 1.43 V fast, 1.42 V slow (outseq); 1.32 to 1.40 V
       (pdentry, typ to fast).
     - ``outseq`` design bench; row hbt_vce (func, over the wake).
   * - R17
     - At a power-down entry the output tail stayed on about 2 ns while its cascode base fell in
       0.6 ns.
     - blocks hbt_vce
     - Output stage: tail gate cut first (48u pull-down), cascode base held at VDDA, CE bases
       tied to their emitters, long ties putting each cascode base at its emitter. Bias block:
       every line held 3 ns after PDA (PDD). Core: the emitters tied to base lines (both quad
       emitters of a unit to its SN line, each tail to VB1, on TIE = the RF enable's
       complement AND its delayed copy, closing 1.9 to 2.8 ns after the RF enable falls), and
       each quad-line pull-down stacked with a TIE switch, drawn in layout/core.tcl. Worst
       conducting HBT at an entry 1.12 V typ, 1.19 V slow, 1.22 V fast (pdentry).
     - ``pdentry`` design bench; row hbt_vce (func ends with an entry from the biased state).
   * - R18
     - The wake run was sized for the stretch: an 80 ns run accepts at most 26.7 ns.
     - margin (wake)
     - The wake bench is the cold case alone, released at 8.5 ns (the first CLK-high after the
       reset synchroniser); it runs 80 ns after the edge while the figure stays under 26.7 ns
       (12.82 ns worst), and is lengthened with the figure.
     - ``wake`` (rf::wake_check refuses a run under 3 times the figure).
   * - R19
     - At the cold, highest-gain point the output cascode's DC VCE is 0.25 V + VBE = 1.25 V,
       leaving 0.15 V of swing under 1.4 V.
     - blocks hbt_vce at the cold end
     - Cascode base at VDDA (DC VCE = VBE) and a gain set by degeneration and the de-Q'd load:
       worst biased VCE at -20 dBm 1.15 V at ff -40 C, input compressed by 0.54 dB at -17 dBm
       there (headroom bench, schematic core).
     - ``headroom`` design bench; ``make crossings`` (the ranges' gain extremes).
   * - R20
     - The core was signed off on an extraction without resistance, and its VSS return was one
       0.4 um Metal4 strap: on signoff's resistive extraction the sweep at typ gave 8.92 deg RMS
       phase error, 1.48 dB RMS gain error and 0.93 dB mean gain (2.21 deg, 0.37 dB, 3.95 dB
       capacitance-only); the IR bench on it, typ: Q units 0.31 to 0.35 mA against I's 0.47 to
       0.55 mA, Q's sources 86 to 98 mV above VSS.
     - blocks rms_phase on silicon (hidden from every row)
     - Core redrawn (layout/core.tcl): each DAC row's VSS on TopMetal1 16 um wide, fed at its
       centre by a TopMetal2 strap (12 um) that carries the VSS pin on the axis, so both halves
       return over the same path; every unit's source stacked to it through via arrays. Both
       configurations simulate one reduced resistive netlist (``layout/reduce.tcl``: fingers
       merged, every capacitor, 322 of 8,409 resistors), validated against signoff's full
       resistive extraction by ``make rc-check`` (doc/rc_check.rst). Full resistive extraction
       of the redrawn core, sweep at typ: 2.215 deg, 0.370 dB, 3.19 dB (capacitance-only 2.210
       deg, 0.371 dB, 3.32 dB); IR bench, as R35.
     - row core_rms_phase on the reduced resistive netlist at typ, slow and fast (signoff/core.toml:
       2.22, 2.32, 2.08 deg in the clean-clone CI run the README names) and every row of
       signoff/rovingbeam.toml on it; ``make rc-check``; ``make ir``.
   * - R21
     - Each DAC's source bus was fed from one end: unit currents 0.546 to 0.472 mA along the I
       row at code 7 (IR bench on the old layout's resistive extraction, typ), a spread of 22.3
       mV in the unit sources.
     - margin (code weights)
     - The TopMetal1 return is the source bus, fed at its centre (its ends about 0.1 mV above
       its centre, est.). IR bench on signoff's full resistive extraction of the redrawn core:
       spread within a DAC 0.059 mV typ, 0.056 mV slow.
     - ``make ir`` (spread, at code 7 and every table state); row core_rms_phase.
   * - R22
     - Single via cuts and narrow wires on mA paths: one 0.19 um cut a level at each 0.6 mA
       tail drop (150 % of a via's 0.4 mA), single cuts on the output column taps, OUTP and OUTN
       1.2 um of Metal5 at up to 4.2 mA (3.5 mA/um against 2).
     - reliability (electromigration)
     - Every DC wire and via at no more than half the limits of the SG13G2 process specification,
       section 2.15, the current and width beside each in layout/core.tcl: tails 2 x 2 via arrays
       (0.15 mA a cut) on 1 um of Metal4; a unit's source through five via1 (0.12 mA each), a row
       of via2 and arrays of via3, via4 and TopVia1 to the TopMetal1 return; quad and pair
       collectors on 0.7 um of Metal1 with two via1 (0.15 mA each); each column tap 2 x 2 arrays
       and one TopVia1 (0.6 mA against 0.7); OUTP and OUTN on TopMetal1 1.64 um (2.6 mA/um
       against 7.5).
     - the layout script's sizing; DRC 0, LVS match (signoff/core.toml).
   * - R23
     - No substrate ties at the HBTs: the npn13G2 ring uncontacted, the nearest VSS taps 13 to
       23 um away, nothing between the I and Q rows.
     - margin (coupling, latch-up)
     - Contacted p+ lines on VSS under the lower pairs, between the pairs and the quads, and on
       the axis between the I and Q quad rows (the halves 1.2 um further apart for it), joined
       by Metal2 at every Gilbert unit's edge to the VSS bus over the pairs and at the axis to
       the VSS straps. The kit's ring itself is left uncontacted: contacts on it broke the
       deck's npnG2.e rule (doc/failures.rst).
     - DRC 0, LVS match; doc/core_layout.png, doc/core_layout_detail.png.
   * - R24
     - RF buses fed from one end: the far slices see about 1 to 2 ps more (est.).
     - margin (slice balance)
     - The inputs enter on the left and OUTP, OUTN leave on the right, so every slice sees the
       same input-plus-output length; each bit's units are also placed symmetrically about the
       row's centre (S2 S1 S2 S0 S2 S1 S2), which takes out a delay linear in x. Signoff's
       resistive extraction gives the RF buses no resistance and puts every HBT pin of a net on
       one node, so no netlist here holds a resistance between two HBTs of one net: listed in
       signoff/pending (``rf_bus_resistance``).
     - row core_rms_phase (capacitance of the buses; resistance not extracted).
   * - R26
     - The stability row read the output balun's loss resistor: at 1 GHz S21 S12 is about 0 and
       mu = 1/abs(S22) = 1.0633 at every corner; the amplifier's margin and its common-mode loops
       (the shared cascode base) were never shown.
     - margin (stability unshown)
     - The stability bench also prints mu_min_10_200 with its state and frequency: 1.0675 at typ
       and 1.0679 at fast, both in state 8 at 10.0 GHz (``stability``, 2026-12-22). It still falls
       at the band's low end on the output's passive reflection (abs(S22) 0.937; S12 under 5e-6
       at every point), so mu shows no inner loop. The kick design bench (``make kick``) kicks the
       output cascode base, the output tail and the summing node in common mode, each in its own
       run (1 mA for 2 ps; states 0 and 8; RF input quiet), fits the ring-down of those nodes and
       of the output collectors by the matrix pencil and reads each resonance where it rings
       largest. Largest decay per cycle 0.497 at typ (118.4 GHz) and 0.481 at fast (119.1 GHz):
       the output balun's common-mode resonance (the secondary's leakage inductance against cs
       and the collectors, de-Q'd by the 147 ohm shunts; cs 65 to 72 fF moves it to 113.5 GHz).
       The summing node's common-mode tank (L_load) 0.442 at 61.6 GHz and 0.449 at 63.5 GHz; the
       bench's supply (100 pH against VDDA's decoupling) 0.485 at 6.0 GHz and 0.465 at 6.3 GHz.
       Each ring is its passive tank's, none raised by a loop (by hand the output balun's common
       mode gives 0.51: 25 pH of leakage, Q 4.7 from the shunts and the winding's loss); the
       output's is 0.003 under the bound at typ, and over it at slow (0.509, the supply's 0.510;
       state 0 only): doc/failures.rst, with the fix proposed (about 2 ohm in the output balun's
       centre-tap feed: 0.253 at typ in a scratch copy), not made here.
     - ``stability`` (mu_min_10_200); the ``kick`` bench at typ and fast (kick_decay_max), outside
       CI (2026-12-22).
   * - R27
     - The RTL was not cleared by a reset during power-down: with PD high from time zero, RST_N
       made no edge on the one clear (rst_ok AND NOT pd), and rf_en and the codes stayed unknown
       after the wake (12 unknowns in Icarus) while the gates cleared; the co-simulation read an
       unknown as 0.
     - blocks logic_reset (false pass)
     - Reset and PD clear separate registers, one asynchronous control a flip-flop: the reset
       the data registers, PD a release mask; each output is its data register AND the mask
       (rtl/ctrl.sv). The reset test keeps PD high from its declaration and pulses RST_N then:
       12 unknowns on the old RTL, 0 on the new RTL and on the gates. The co-simulated benches
       read an unknown output as VDDL/2, a level no valid state has (``out_undef``). ``make
       logic`` runs the bench through signoff.
     - row logic_reset (RTL and gates); row logic_bench; the stock flow (flow_setup 0.357 ns,
       flow_hold 0.068 ns, ``flow``, 2026-12-21).
   * - R29
     - The power-down bench never reached the biased state: PD rose at 12.5 ns, before the codes
       and the RF enable (16 ns).
     - margin (pd_current, pd_vbe)
     - PD rises at 24.5 ns (CLK high), every tail of word 5 on for about 6 ns before it (I bit 2,
       Q bits 1 and 2, the output tail; fast). The window stays 150 to 170 ns after the edge,
       where the supply current still falls (about 60 ns at fast). pd_current 1.457 uA at fast,
       0.991 uA at typ; pd_vbe 0.0414 V at fast (``powerdown``, 2026-12-21).
     - rows pd_current, pd_vbe (``powerdown``).
   * - R31
     - CI had little room on a 2-core machine: 280 CPU-minutes on 8 cores, 104 minutes pinned to
       2 cores, before the resistive core and the RF leads add to it.
     - blocks landings on 2 cores
     - The CPU a simulated ns cut where measurement allowed (R32) and the whole ``.ci/run``
       budgeted at 200 CPU-minutes on 8 cores; the clean-clone CI run, its wall time and
       CPU-minutes from ``/usr/bin/time``, quoted in the README.
     - the clean-clone CI run the README names (17.1 minutes, 107 CPU-minutes on 8 cores; 56.6
       minutes and 106 CPU-minutes pinned to 2 cores); signoff/pending, cpu_goal.
   * - R32
     - The budget sat under the benches' own floors at 13 CPU-s a simulated ns.
     - blocks landings on 2 cores
     - Each lever tried on a slice and kept only within 0.3 deg and 0.05 dB of the present
       settings (doc/cpu.rst): T/8 (-17 % CPU, but -0.64 dB and -16 deg per cycle) and KLU on the
       61 GHz transients (-15 %, same record, but no operating point at slow) not kept; KLU kept
       for the powerdown deck (-22 %); the dead VCB driver removed (no measurable saving; no
       other device spare); func at its floor of a word a clock (161.5 ns: its end now covers the
       output cascodes' 6.6 to 7.9 ns over 1 uA after PD), p1db 106 to 64 ns, the wake 92.6 to
       88.6 ns; powerdown 194.5 ns for R29. The same func slice ran at 4.15 CPU-s a simulated ns
       on this session's machine against 13.1 recorded before.
     - doc/cpu.rst; the clean-clone CI run the README names.
   * - R35
     - The IR rule budgeted a term that moves no ratio (each unit's own via stack, equal in every
       unit) and missed the differences that do.
     - false fail; area spent on a harmless term
     - The IR budget in differences: spread within a DAC at most 1.5 mV, I mean minus Q mean at
       most 1 mV, the lift at code 7 minus code 1 at most 1.5 mV; the IR design bench prints them
       and the common lift against the bias replica's source. On signoff's full resistive
       extraction of the redrawn core: 0.059, 0.343, 0.307 mV and 2.03 mV common at typ; 0.056,
       0.325, 0.291 and 1.93 mV at slow; on the reduced netlist that the configurations
       simulate: 0.060, 0.344, 0.307 and 2.04 mV at typ, 0.057, 0.326, 0.291 and 1.94 mV at slow
       (``make ir``, 2026-12-22).
     - ``make ir`` (bench/ir.sp), outside CI.
