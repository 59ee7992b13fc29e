Design failures
===============

Each failure met while designing rovingbeam: the symptom, its cause, and the fix. Figures name
the bench and corner that showed them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - block
     - symptom
     - cause
     - fix
   * - dac / bias
     - DAC unit current 0.53 mA instead of 0.6 mA (core bench, typ).
     - VBN came from a plain 1/10 diode at VDS = 0.95 V while the units sit at about 0.35 V.
     - VBN is made by a scaled copy of the whole unit (mirror under a cascode on VCN): 0.598 to
       0.621 mA.
   * - dac
     - A cascode the size of the mirror (50u/0.5u) gave 0.58 mA and a soft knee.
     - Its VGS with body effect was about 1.0 V, leaving the mirror 0.29 V of VDS.
     - Cascode 100u/0.45u ng=20: VGS 0.88 V, the mirror keeps 0.35 to 0.39 V.
   * - bias
     - VB1 and VBO took 19 to 21 ns to settle at slow (bias bench), over the 20 ns budget.
     - rppd rises when cold and VDDA is low, so the pull-up RC is slower, and the shunt starts
       to conduct before 1.5 V.
     - Pull-up resistors cut by 25 %: 15 ns at slow.
   * - bias
     - Every line slowed (VCN 2.7 to 12 ns) after all mirrors were moved to L = 1 um.
     - The gate load on the pMOS reference grew four times; it took about 6 ns to fall on 100 uA.
     - pMOS mirrors back to L = 0.5 um; only the NREF side keeps L = 1 um.
   * - bias
     - The shunt gate references overshot to 3.2 V at wake and relaxed slowly.
     - The rising lines coupled through the shunts' gate-source capacitance into 50 to 100 kohm
       resistor references.
     - A diode-connected replica reference: low impedance, and it removes the pMOS threshold
       from the line value.
   * - lshift
     - 2.0 to 2.3 ns with the PDA load at slow-cold (lshift bench), over the 2 ns budget (R6).
     - pMOS pair too weak (0.5u/1u); each output had one edge waiting on the slow pMOS-driven
       rise; a small first inverter drove the large output stage.
     - pMOS 1u/0.45u, Y from X and YB from XB, a three-stage taper scaled by nbuf: 1.37 ns.
   * - bench
     - Core bench read every magnitude error as 703 % and every phase as -124.6 deg.
     - ngspice does not expand a nested ``$wre_{$n}`` and put n in silently; ``if $n = 7`` was
       never true, so the code-7 values were never stored.
     - Values stored with ``set`` in every run, the error lines written out for each n.
   * - controller
     - The controller as the kit's standard cells at transistor level cost about 20 ms a time
       point (1224 points of 20 ns in 24 s of CPU, typ): a 180 ns func run at the 0.82 ps step
       would take about an hour a corner.
     - About 900 PSP transistors evaluated at every time point of the RF transient.
     - func and wake run the controller's RTL through d_cosim with the kit's buffers at
       transistor level on its outputs (design review R8); powerdown, which has no RF tone and
       a 20 ps step, keeps the standard cells at transistor level.
   * - afe
     - The first sweep (typ) gave 104 deg of RMS phase error: the phase fell by about 11.25 deg a
       state instead of rising.
     - The hybrid's Q output lags I by 90 deg, while the code table's quadrant rotation takes a
       positive Q weight to lead I.
     - The Q balun's secondary is taken reversed in cells/afe (180 deg on Q): 2.15 deg with the
       ideal table, 2.0 deg with the table from the in-place weights (sweep, typ).
   * - bias
     - An HBT conducting at 2.7 V VCE during a cold wake at fast (a 45 ns wake run with the HBT
       probe): the npn emitter follower that drives VCN.
     - The follower's emitter starts at 0 V (VCN is pulled down in power-down) and its collector
       is on VDDA; it charges the 2 pF line with VDDA across it. Its steady VCE was 1.47 V at fast.
     - The follower and its replica diode are hv nMOS at one current density (source follower);
       no HBT is left in the bias block. VCN settles in 15 to 16 ns at slow and fast (bias bench).
   * - benches
     - The 61 GHz transients took 0.19 ps a step with gear at reltol 1e-4 (10432 points in the
       first 2 ns of func, 116 s of CPU): about three hours a corner.
     - Gear's truncation-error estimate on a 61 GHz tone at reltol 1e-4.
     - func, wake and p1db set trapezoidal integration at reltol 1e-3 before their transient:
       3000 points in the same 2 ns, held by the 0.82 ps (T/20) step bound.
   * - p1db
     - Timestep too small at the initial time point of the fourth of 42 transients (typ), and of
       every later one.
     - Repeated transients in one session after altering the sine source, with trapezoidal
       integration; not traced further.
     - One transient a state with the available power stepped every 0.6 ns by a bench source
       (11 steps, -30 to 0 dBm): two transients, 4 minutes at typ.
   * - dac, outstage
     - func (typ) counted 20 of 32 states in order: after each code change the phase took 3 to
       4 ns to settle, the whole of a 4 ns state; the wake's gain rose in two steps over 10 ns
       after the codes were released.
     - The cascode gates were switched through a 2u nMOS in series with a 4u pMOS (DAC) and a 4u
       nMOS (the outstage's 3 pF tail cascode gate). Near VCN the nMOS keeps about 0.4 V of
       overdrive (body effect): kilohms against 0.5 to 3 pF. Each switched gate also takes its
       charge out of VCN.
     - Transmission gates (12u nMOS and 24u pMOS a DAC bit, 16u and 32u for the outstage), 4u
       pull-downs, a 3 pF reservoir on VCN and a VCN follower of twice the current: code steps
       settle within about 1 ns (func cut at 72 ns, typ).
   * - core
     - Right after the codes were released the output sat 180 deg from its state for about 4 ns,
       then dipped 30 dB and turned (func cut at 72 ns, typ).
     - Sign changes swap the quad base lines between VQH and VQL through 4u pMOS switches, and
       each line carried a 0.94 pF RF bypass: about 2 ns of time constant.
     - 16u pMOS switches and 0.25 pF bypasses (10 ohm at 61 GHz): 0.13 ns; sweep unchanged
       (2.0 deg, typ).
   * - benches
     - At slow the operating point of func failed: gmin and source stepping both failed, and the
       transient could not start (func cut at 72 ns).
     - In power-down VBN is isolated and held, so its only DC paths are junction and gate
       leakage, femtoamperes at -40 C: a node with no usable DC path.
     - ``rshunt=1e12`` in the configuration's ngspice options (1 pA a volt on every node, far
       under every current the rows judge); at the cold start it puts VBN at 0 V, the cold case.
   * - outstage
     - The output cascodes conducted over 30 uA at 2.39 V VCE during a cold wake at fast (45 ns
       wake run with the HBT probe, codes after 6 edges).
     - In power-down their emitter nodes are clamped to VSS; at wake the cascode base (behind
       500 ohm and a 2 pF bypass) rose within about 1 ns and the cascodes charged those nodes
       with VDDA across them.
     - A 3 kohm base feed (6 ns): the same run gives 1.58 V at over 30 uA, still over the
       1.5 V bound; listed in signoff/pending.
   * - wake
     - The wake measurement refused the cold-wake figure, 35.6 ns at typ (signoff run): each run
       lasted 100 ns after its PD edge, under 3 times the figure.
     - The runs were sized for a wake of about 30 ns; after the codes are released the gain
       creeps for about 20 ns (the VCN and bias lines recovering from the switched gates, and
       self-heating).
     - Open, listed in signoff/pending: longer runs (about 110 ns after each edge, near CI's
       time limit with the held case) or a faster settle.
   * - outstage
     - The output cascodes reached 1.99 V VCE at over 1 uA in a cold wake (outseq bench, typ,
       first version of the pre-levelled cascode base).
     - The pre-level divider on the cascode base was too weak: cb stood at 0.43 V when ENA rose,
       and the cascodes then lifted their emitter nodes with VDDA across them.
     - A stiffer divider (Rcu over Rcd, about 0.56 VDDA within 0.5 ns of PDA falling).
   * - outstage
     - The CE pair reached 1.98 V VCE at a power-down entry (outseq bench, typ).
     - The emitter ties closed while the CE pair still conducted, and its bases fell with the
       tail node clamped to VSS.
     - The tail gate is cut first (48u pull-down, about 0.3 ns), the CE bases fall slowly behind
       4 kohm feeds and the tail node through a weak clamp.
   * - outstage
     - The cascode emitters stuck at 2.46 V while they should have sat at the pre-level (a run
       of the output stage at typ).
     - nMOS ties had too little gate voltage to pass a level of about 2 V.
     - pMOS ties with their n-well on cb.
   * - outstage
     - The cascode emitters rose with cb at ENA (a run of the output stage at typ).
     - The ties were opened by a delayed copy of ENA.
     - The ties are gated by ENA itself.
   * - outstage
     - 0.16 V of \|VBE\| was left on the cascodes 150 ns after PD (outstage bench, fast), against
       the pd_vbe row's 0.1 V.
     - The long pMOS ties that put each cascode base at its emitter were 20 um long: too slow.
     - 10 um long ties: 0.040 V on the cascodes, 0.026 V on the CE pair (outstage bench, fast).
   * - outstage
     - At slow the CE pair Q1/Q2 reached 1.62 V VCE at over 1 uA about 3 ns after ENA in a cold
       wake (outseq bench, slow, with the first cut's bias block).
     - At ss and -40 C the tail needs its gate near 0.9 V before it conducts, while the cascode
       lets the CE collectors float up to about 2.0 V; VBO was still at 1.09 V when ENA rose.
     - Bleeds of about 3 uA on the CE collectors mended slow (1.44 V) but moved typ to 1.61 V and
       were taken out again; what stands is in signoff/pending (hbt_vce).
   * - core layout
     - The first drawn core gave 2.5 dB of mean gain at 61 GHz against 19.8 dB on the schematic
       (sweep at typ on the extracted core).
     - An OUTN line in each half ran 0.4 um beside a shared OUTP line: about 120 fF a side in the
       summed-collector load, where L_load assumed 15 fF of wiring.
     - One Metal5 line a net between the halves, 2.45 um apart (31.8 fF a net), and L_load
       retuned to 50 pH for the drawn core.
   * - core layout
     - 56 pSD.i and 610 pSD.j errors in the kit's DRC deck on the first drawn core.
     - Magic's hv MOS generator with gate contacts on one side leaves the pSD of the guard ring
       0.22 um from the open gate end; the rule asks 0.4 um.
     - ``gate_extension 0.4`` on every MOS.
   * - core layout
     - signoff's extraction reported VBN and VSS shorted.
     - After ``getcell`` Magic's ``cellname list self`` named the device cell just placed, so the
       DAC unit's wiring went into the mirror's generated cell, shared with the dummy unit.
     - The script keeps the cell being edited itself (``proc edit``).
   * - core layout
     - LVS refused the core's schematic: it holds ideal elements (CWOP and nine more).
     - The wire-estimate capacitors in cells/core.spice.
     - The drawn core's schematic keeps no wire estimates; the extraction carries the wiring.
   * - core layout
     - 6 M3.b and 32 M2.b spacing errors; M1.d on the 0.3 um pull-downs' contact strips; the
       substrate extracted as a node of its own; Magic's ``port`` command hidden.
     - Buses 0.2 um apart and a via pad beside a gate tab; strips under the minimum area; no
       substrate tap tied to VSS by metal; a Tcl proc named ``port``.
     - Gaps of at least 0.25 um and pads on gate fingers; longer strips; guard rings tied to the
       sources; the proc renamed ``pin``.
   * - p1db
     - The bench's second transient (state 4 after state 0) stopped with 'timestep too small' at
       its first time point, on a core lower-pair HBT, whichever state ran second (p1db, typ,
       with the degenerated output stage).
     - Repeated transients in one ngspice session, as in the first cut's 42-transient version;
       not traced further.
     - One transient: the controller's lines switch from state 0 to state 4 at 45 ns by bench
       sources, the available power steps every 9 ns (five base-feed time constants, R13).
   * - bias
     - 150 uA of power-down current (bias bench, typ, first cut of the wake boost).
     - Holding the shunt reference VGQH at VSS in power-down left a path from VDDA through its
       10 kohm and the replica diode.
     - Series switches (XSQH, XSQL) open the references' resistors in power-down.
   * - wake
     - The wake measurement refused every run of the cold-only wake bench (wake, typ).
     - The post script cut its window at 80 ns after the edge, so a run could never show the
       80 ns that rf::wake requires.
     - The post script reads every cycle to the end of the run.
   * - bias
     - The NREF mirrors gave 1.5 times their current and pulled VQH 0.39 V under VDDA instead of
       0.25 V (bias runs at slow).
     - A 2.5u mirror finger against a 5u diode finger at L = 0.5u.
     - Equal fingers of 2.5u on every NREF mirror, and XMN1 trimmed to 9.6u for the DAC unit's
       current.
   * - bias
     - VBO sagged 0.2 V when ENA turned the output stage on, and took 10 ns to come back
       (pdentry, typ).
     - A 6.5 kohm pull-up could not charge the output stage's base feeds.
     - 2.2 kohm and a 35u shunt on VBO.
   * - bias, core
     - At a power-down entry the core's quads carried over 1 uA at 2.24 to 2.38 V VCE (pdentry,
       typ, with the lines held 3 ns after PDA; outseq, typ, with the first cut's bias).
     - The core's power-down switches pull every quad emitter and tail node to VSS with PDA while
       the quad base lines (and VB1) are still up: the quads are forward-biased with VDDA on
       their collectors. At a wake the released emitter nodes are charged through the quads as
       their bases rise (up to 2.21 V, pdentry, typ).
     - Open (signoff/pending, hbt_vce): the specification's form of power-down, each base
       switched to its own emitter, in the core's schematic and layout.
   * - core
     - With the quad emitters tied to their base lines in power-down (a prototype on the
       schematic core), the slice-2 quads still reached 1.65 V VCE at an entry (pdentry, typ,
       schematic).
     - The quad-line pull-downs on PDA fought the sign switches while the slice-2 tails, the
       slowest to turn off, still conducted.
     - In the prototype each quad-line pull-down is stacked with the tie line (1.11 V worst at
       an entry, pdentry, typ, schematic). Not in the drawn core yet: signoff/pending, hbt_vce.
   * - benches, core layout
     - With the extracted core in every bench, a clean-clone CI run had wake still running after
       56 minutes (92.5 simulated ns, limit 60) and func heading for about three hours a corner.
     - The extracted core (about 1,000 parasitic capacitors, many of them between nets) costs 2.3
       times as much a time point: a 3 ns slice of func at typ took 203 s of CPU against 87 s
       with the core's schematic (both with every core busy).
     - The macro's benches simulate the core's schematic with wire estimates taken from its
       extraction; signoff/core.toml judges the extracted core (DRC, LVS, the RMS phase row in
       the macro's sweep). The extracted reruns of the transient rows stand in signoff/pending.
   * - doc
     - doc/plot_states.tcl refused the sweep's record: 7 columns, not 5.
     - The sweep bench now writes S22 beside S21 and S11.
     - The plot reads 7 columns.
   * - p1db
     - The first run of the one-transient p1db bench stopped unfinished after 30 minutes (typ,
       with every core busy).
     - 106 simulated ns at 20 to 29 CPU-s a ns under a 30-minute limit.
     - The bench's limit is 60 minutes (signoff/rovingbeam.toml, from the measured rate); the
       CI run the README names finished it.
   * - crossings
     - signoff sim refused the bias bench at a crossing: its deck never uses {vddl}, which the
       run set; and the first table marked runs that had finished as failed.
     - The script set the logic supply for every bench; and runs of an interrupted first
       invocation wrote their exit files into the new run's folder.
     - The logic supply goes only to benches whose deck or included bench file reads {vddl};
       the script clears its folder before a run and can rewrite the table from the logs
       (``tclsh bench/crossings.tcl table``).
   * - frames (model)
     - The first frames run on the model (three frames, 64 ns apart) drew frames 1 and 3 as one
       curve: both played the words 3 to 12.
     - The phase word is a free-running count of the clock (bit 4 a square wave of 128 ns), and
       a 64 ns frame period divides its 128 ns cycle.
     - Frames 60 ns apart (40 ns on, 20 ns of power-down): they start at the words 3, 18 and 1
       (bench/frames.sp).
   * - faults (model)
     - Two slips in the Q cell's DAC (its mirror and cascode gates swapped; its cascode gate on
       VBN) moved the model's fitted I/Q gain ratio by +1.6 and -2.0 dB (model bench, typ, on
       copies), but the second left the sweep's RMS phase at 5.61 deg at fast, under the 6 deg
       row, and the first gave 4.47 deg at 61 GHz at typ.
     - A tail-current error of that size in one cell gives about 2 dB of I/Q imbalance, a few
       degrees of RMS phase.
     - The model's fault is a slip in the Q balun's terminations (tests/faults/q_term_decimal.patch):
       rms_phase missed at every corner (10.5 to 12.9 deg), the fitted I/Q phase moves by 26 deg.
   * - outstage (wake)
     - The output stage's CE pair carried up to 0.18 mA at 1.96 V VCE early in a cold wake
       (outseq, fast; 2.01 V in func at fast in the CI run the README named before).
     - The bias block's wake boost brings VBO up in under 1 ns, so the CE bases rose within
       0.5 ns while cb, with the cascode emitters tied to it, still fell from VDDA to its
       pre-level behind its 2 pF bypass: the CE pair charged its tail node from 0 V with its
       collectors near VDDA. Holding the CE bases down for a fixed time (an RC copy of PDA)
       only moved the race: 1.78 V at fast with 1.5 ns; with 3 ns and a lower pre-level 1.49 V
       at fast (the cascodes then 1.87 V) and 1.80 V at slow, where the held bases left the
       tail node uncharged until ENA.
     - While ENA is low each CE base is tied to its emitter and the tail node to VBO (pMOS and
       nMOS switches, cells/outstage.spice): the CE pair sees VBE = 0 until ENA, and starts
       with its emitters near VBO. outseq: 1.43 V at fast, 1.42 V at slow.
   * - extracted core (CPU)
     - The macro's transients with the drawn core cost 2.3 times as much a time point as with
       its schematic (a 3 ns slice of func at typ: 203 s against 87 s).
     - signoff's extraction gives each finger of a multi-finger transistor as its own device:
       666 MOS devices against the schematic's 148.
     - layout/lean.tcl merges the fingers back as LVS does (98 devices; every extracted
       capacitor kept), and signoff/rovingbeam.toml gives that netlist as the core's
       ``extracted`` (doc/cpu.rst).
   * - bias (wake)
     - Lines from 0 V took up to 8.7 ns to 1 % at slow (bias bench; the plan asks 5 ns), and
       in the macro the gain after the code and ENA release crept down by about 2 dB over 8 ns
       (func, typ), holding the wake at 16.5 to 17 ns.
     - VBN: the boost's 2x replica copy left VBN 1 to 7 % low at the boost's end, and the line
       then settled at C x (switch R + 1/gm), about 3.5 ns; in the macro VBN rose 7.8 % after
       release (an afe run without RF, typ: VDDA current +35 %, decaying in ~2.5 ns), partly
       because VCN dips ~30 % at release and starved the VBN replica's cascode, partly (4.4 %
       with an ideal fixed gate) because the 19 units' mirror drains step from 0 to ~0.35 V
       as their cascodes connect. VB1, VBO, VQH, VCB: the shunts' gate-to-well capacitance
       lifted their gate references 0.2 to 0.3 V as the lines rose, and the lines overshot
       with them; VCN: BCN finished its last 0.8 V on 120 uA.
     - cells/bias.spice: replica cascode gate on ECN; 4x boost copy and a 30u line switch
       (unit current within 1.2 % 5 ns after release, every corner); VGQH at 50 uA with every
       well of its scheme on VDDA, VG15 at 50 uA; BCN lift 16u and a doubled replica stack
       during the boost; boost strengths retuned. Slow: every line to 1 % in 5.3 ns (typ 5.6,
       fast 5.7), supply +3 %. In the macro the release overshoot is +20 % (VDDA current) and
       the wake about 15.0 ns from wake.txt (typ; 16.1 ns with the ECN change alone). Not mended:
       the mirror-drain step; a replica at a full unit's 600 uA halves it (+12.6 %) but costs
       about 0.4 mA with a stronger PREF.
   * - core
     - hbt_vce missed: the core's quads carried over 1 uA at 2.24 to 2.38 V VCE at a power-down
       entry and up to 2.21 V in a cold wake (pdentry, typ, schematic); 2.28 V typ, 2.08 V slow,
       2.58 V fast in func (the clean-clone CI run the README names).
     - The Gilbert units' power-down switches pulled every quad-emitter and tail node to VSS on
       PDA while the quad base lines were still up (entry), and released those nodes at VSS to be
       charged through the quads from VDDA as the bases rose (wake).
     - The emitters tied to base lines, in the schematic and the drawn core (the quads on SP are
       not tied: README, "Power-down"): tie switches
       on TIE (both quad emitters X1, X2 to SN, T to VB1), each quad-line pull-down stacked with a
       TIE switch, TIE = ENAB and ENAB delayed (bias block), closing 1.9 to 2.8 ns after the RF
       enable falls and opening within 0.5 ns when it rises. Worst core VCE at an entry 1.117 V
       typ (the output stage's 1.219 V is the worst at fast); in the wake no core HBT over 1.4 V
       at typ, 1.40 V at fast (lower pairs); the output
       stage's CE pair is the wake's worst (1.717 V typ, 1.968 V fast). pdentry, schematic. A
       first tie of X1 to SP left its SN quad at SN - SP plus the tie's lag: 1.78 V at fast in
       the wake.
   * - wake (measurement, CPU)
     - At reltol 1e-2 the wake measurement refused its runs: single 61 GHz cycles spread by
       1.3 deg in a settled state (typ, pulse clock), then by 0.59 deg at fast with a smooth clock
       (the clean-clone CI run started 2026-12-21 10:44 UTC), against the check's 0.3 deg.
     - The integration's absolute phase error moves with the step; the pulse clock's breakpoints
       cut the step at every edge, and at fast something still moves single cycles with the
       4 ns clock period (a diagnosis run: 2 ns means of the gain alternate by 0.03 dB); that
       cause is not found.
     - The clock is a smooth square wave (bench/lib/clocking.inc), and wake and wake_held stay at
       reltol 1e-3 with 0.82 ps; func and p1db stay at 1e-2 (doc/cpu.rst).
   * - wake (measurement), cause found
     - The 0.59 deg above: the same record at fast, reltol 1e-2 and 1.64 ps, with the bench clock
       held still from 24.5 ns, showed the same single cycles, 0.76 deg and 0.059 dB apart over
       10 ns, with 2 ns means alternating at a 4.1 ns period (two diagnosis runs of the wake deck,
       2026-12-21; the co-simulated controller had not loaded in either, so the macro stayed
       off, which does not enter a reading of the demodulation).
     - Not the clock: the demodulation. It integrated v cos and v sin by trapezoids on the
       samples, with the period's ends interpolated; on an even 1.64 ps step (ten samples a
       period, each cycle's samples 0.007 ps later against the period) that weights each end by
       where the samples fall, and the pattern repeats every 4.1 ns. A steady sine on that step
       read 0.35 deg and 0.032 dB apart from cycle to cycle.
     - rf::demod integrates the straight lines between the samples exactly against cos and sin
       and solves for the sine that gives the same integrals on the record's own sample times
       (bench/meas/rf.tcl; test demod-sliding): the steady sine reads within 0.001 deg. On the
       two records above the spread fell to 0.011 deg and 0.0016 dB. The wake runs at reltol
       1e-2 with 1.64 ps; the three corners were accepted with 0.002 deg of drift
       (doc/cpu.rst).
   * - bias (VBN) / wake
     - The wake stretch (15 ns) missed at typ and fast: 15.08 and 15.54 ns. Once the RF came on
       the gain stood 2.2 dB and 4 deg over its final value and fell back with about 3 ns
       (wake runs at reltol 1e-2, 2026-12-21).
     - When the codes connect the DAC units, their mirror drains step from 0 to 0.35 V and the
       gate charge that the mirrors give up lifted VBN by 42 mV (a 40 ns wake run at fast with
       the bias lines saved): the tails ran 20 % high (VDDA current 19.4 against 16.2 mA) until
       VBN's 6 pF recovered through the half-unit replica's 1/gm, about 3 ns.
     - Not kept: a one-shot from the RF enable that switched the wake boost's 2-unit copy in for
       2.4 ns held VBN within 1 % meanwhile, but at its end VBN jumped 32 mV (the copy's switch
       opens before its current stops) and the wake stayed at 15.4 ns at fast. Kept: the VBN
       replica at 1.5 units and 900 uA (three times the gm) with the PREF diode at 200 uA, so
       that its larger feed does not slow PREF: 1.3 dB of overshoot falling with about 1.4 ns,
       wake 12.56 typ, 12.82 slow, 12.74 fast (wake bench), for about 1.8 mW (active power 40.6
       against 38.8 mW at typ). The bias lines
       from 0 V now take up to 6.9 ns (VCN, whose replica node ECN carries the larger cascode
       gate), against the plan's 5 ns (pending, crossings).
   * - model bench
     - After the core became one extracted cell, the model bench's bias run stopped: unknown
       subcircuit dac_unit.
     - It dropped the deck's include of cells/dac.spice as if the netlist held the DAC, which it
       no longer does once the core is listed as one cell.
     - It drops only cells/bias.spice (bench/model.tcl).
   * - rates (tool)
     - After the clean-clone CI run of commit 7405fa1, the first ``make rates`` on that run's
       folder left the wake and func records of its typ runs missing: the datasheet's wake plot
       could not read ``spec/wake/typ/wake_edges.txt``.
     - bench/rates.tcl ran its cut decks in the run folder itself, and each deck's control block
       begins by deleting the bench's records (``shell rm -f wake.txt ...``) and then writes its
       own.
     - The slices run in a copy of the run folder under build/rates/ (records not copied). The
       datasheet's wake plot takes its typ trace from a ``signoff sim`` run of the same netlists
       (wake_ns 12.558 ns, as in the CI run); the CI run's figures stand in its
       values.csv and logs, which the slices did not touch.
   * - ctrl (reset in power-down)
     - With PD high from time zero and RST_N pulsed during power-down, the RTL's rf_en and codes
       stayed unknown after the wake (12 unknowns in the reset test, Icarus) while the gate
       netlist cleared; the reset test had passed only through PD's own edge at time zero
       (design review R27).
     - One asynchronous clear, rst_ok AND NOT pd, for every register: it stays low while PD is
       high, so a reset then makes no edge on it, and a flip-flop takes one asynchronous control
       (the slang front end refuses a second: "multiple asynchronous loads unsupported").
     - Reset and PD clear separate registers: the reset clears the data registers and a
       reset-side count, PD a release mask and a wake-side count; each output is its data
       register AND the mask (rtl/ctrl.sv). The reset test sets PD at its declaration: 12
       unknowns on the old RTL, 0 on the new RTL and on the gates. 14 flip-flops, 56 cells.
   * - ctrl (flow)
     - After that change the stock flow's worst setup slack fell from 0.972 to 0.357 ns (slow,
       5 % derate); hold 0.068 ns as before.
     - Hold repair put about 0.66 ns of delay buffers on PD for the removal checks at the two
       PD-cleared flip-flops; the clock-gating setup check of PD at the clock's OR gate then
       carries that delay.
     - None: every slack stays positive at both corners, and no timing exception was added.
   * - logic bench
     - ``make logic`` failed outside signoff (exit 2: SIGNOFF_HEADER not set).
     - Its mixed ngspice run of the controller and the model needs signoff's header and netlist
       of the corner.
     - The target runs the bench through ``signoff sim ... logic --corner typ``; the script
       stops at once with exit 1, naming the variable, when run outside signoff.
   * - powerdown bench
     - pd_current and pd_vbe were read after an entry in which no tail had turned on (design
       review R29).
     - PD rose at 12.5 ns, before the controller released the codes and the RF enable at 16 ns.
     - PD rises at 24.5 ns (CLK high), after every tail of word 5 has been on for about 6 ns
       (fast: I bit 2 and Q bit 2 at 2.63 mA, Q bit 1 at 1.31 mA, the output tail at 7.71 mA, each
       at 90 % by 18.2 to 18.7 ns); VDDA 17.0 mA before the edge. The supply current still falls
       150 ns after the edge at fast (VDDA, about 60 ns; 20 ns windows from 100, 120 and 140 ns
       read 14.7, 7.2 and 2.0 % over the 150 ns window's mean), so the window stays there and the
       figure reads the high side of a decaying current.
   * - all benches (solver)
     - With ``klu`` in the configuration's ``[spice]`` options the sweep and the stability bench
       gave no value at typ ("Transient op failed, timestep too small"); with ``.option klu`` in
       func and wake their operating point at slow blew up to NaN in the first iteration (1 ns
       slices, 2026-12-21), while at typ and fast the same decks ran to the same record as Sparse.
     - KLU's ordering and pivoting on these circuits' cold, high-impedance operating points (the
       macro in power-down at -40 C; every state's operating point from nothing in the AC
       benches); gmin and source stepping then fail too.
     - Sparse everywhere but the powerdown deck, whose operating point (the macro active) holds at
       every corner with KLU (doc/cpu.rst).
   * - func bench (probe window)
     - 5.5 ns after the power-down entry the output cascodes still carried 2 to 3 uA, past the
       end of the run and of the HBT probe's window.
     - Their emitters drift up to their base through the long pMOS ties: 6.6 to 7.9 ns over 1 uA
       (pdentry, three corners).
     - The run ends 9 ns after PD, and the deck refuses vce_max_v while any HBT carries over 1 uA
       above 0.1 V V_CE in its last 0.5 ns.
   * - func bench (state 0)
     - State 0 read at 27 to 28 ns stood +0.045 dB and +0.21 deg off its value at 60 ns (typ),
       and the error landed in the 31 -> 0 step.
     - A slow tail of about 8 ns after the wake, under the wake figure's 0.5 dB and 3 deg.
     - State 0 is read after word 31, word 0 held unread through the wake; the first states read
       still carry the tail (0.37 deg in the 0 -> 1 step against the old run).
   * - p1db bench
     - Power steps of 9 ns (five time constants of the output stage's base feed), while a step
       settles to 0.003 dB within 0.5 ns (typ).
     - The only slow settling is the code change from state 0 to state 4, about 9 ns.
     - 5 ns power steps, 9 ns after the code change; the post script fails on a step whose last
       2 ns differ from the 2 ns before by over 0.05 dB.
   * - datasheet tests
     - With the p1db steps ending on whole ns, the test record's first step read 4.977 dB
       instead of 5.0.
     - A sample exactly at a step's end took the next step's value.
     - The record's generator switches 10 ps after the nominal time, as the deck's 20 ps ramp.
   * - bias (CPU cuts not kept)
     - One boost switch shared by the lines: VQH 2.09 to 1.87 V and VB1, VBO about +0.1 V (bias
       bench, slow). One pull-up switch shared: VBO +30 mV, VQH -22 mV at slow.
     - Off, the shared node ties the lines together through their boost rppds; each line's value
       depends on its own switch's drop.
     - One switch a line, as before; only the two reference switches of VGQH and VGQL (one
       supply, one gate) are merged (13 mV at 75 uA, VQH and VQL within 3.1 mV at every corner).
   * - outstage, lshift, bench buffers (CPU cuts not kept)
     - The output stage's weak power-down clamps removed: +0.03 dB and +0.26 deg in every state.
       A common-gate shifter input: the latch never flipped at slow and drew 196 uA. The bench's
       buffers as 200 ohm: edges 0.11 to 0.30 ns earlier, 1.77 dB and 33 deg per cycle at the code
       steps, no CPU saved.
     - The clamps' off capacitance on the CE bases counts at 61 GHz; the driving cell's nMOS
       cannot take the cross-coupled pMOS's current; sg13g2_buf_1 is the controller's own output
       cell, and Sparse ordered the smaller matrix with more fill.
     - All three kept as they were (doc/cpu.rst).
   * - measurement tests
     - A clean-clone CI run, stopped by hand and started again in the same clone, failed one
       datasheet test (wake-columns: "file already exists").
     - The datasheet tests' scratch folder, left by the stopped run, was reused as it was.
     - The tests remove their scratch folder before they start.
   * - core layout
     - Contacting the kit's npn13G2 p+ ring as the substrate tie: 2,520 npnG2.e errors (a contact
       0.27 um from TRANS), 5,712 Cnt.c (Activ around the contact), and the extraction shorted
       INIP to ININ.
     - The ring is 0.2 um from the device's TRANS region; the base via, moved up to clear the
       ring's contacts, put its Metal2 pad on the emitter's, so each base met the shared tail.
     - The ring is left as the kit draws it and the base via where it was; separate contacted p+
       lines run under the lower pairs, between the pairs and the quads, and on the axis.
   * - core layout
     - A tie line on the axis between the I and Q quad rows: 56 pSD.b errors (pSD space 0.31 um).
     - The two rows' cells were 0.84 um apart, less than the line's pSD and its two spaces.
     - The halves 1.2 um further apart (the axis 4.8 um above the quads, was 4.2).
   * - core layout
     - OUTP and OUTN moved to TopMetal1 (1.64 um, 1.96 um apart) for their 4.2 mA: OUTP to OUTN
       16.4 fF (6.3 fF on the old Metal5 lines), mean gain 3.94 to 1.65 dB (sweep, typ,
       capacitance-only extraction).
     - The 2 um thick lines couple along their sides, and that coupling counts twice in the
       differential load.
     - The lines 12 um apart, over the quad rows, each column tapped through an M3 stub: 1.1 fF
       between them, mean gain 3.32 dB. Each line still has 48.6 fF against 31.9 on the old
       Metal5 line (the stubs, the tie lines, the lines' own fringe); the output load is tuned
       to it in the RF leads' work.
   * - reduce.tcl
     - With the capacitors on one pair of nodes summed, the netlist's capacitors came out wrong
       (a hand-made case: 1 fF and 3 fF summed to 2 fF); a clean-clone CI run stopped first on
       the unchanged tests, which read the values' text.
     - Tcl's `dict with` on the stored entry set the loop's own variable for the value to the
       first capacitor's, so each pair got its first value times its count.
     - The sum taken from the entry without `dict with`, a capacitor alone on its pair keeps its
       text as extracted, and a test sums two capacitors; the netlist's total (2,043.29 fF)
       equals the extraction's.
   * - reduce.tcl
     - Reduced netlist 0.66 dB and 1.9 deg from the full extraction (sweep, typ, the core before
       its redraw).
     - lean.tcl's merge by net joined the bulk taps of the TIE switches drawn in four slices,
       which shorted the VSS return across the core.
     - Only fingers that abut (a chain of shared source/drain nodes) are one device.
   * - reduce.tcl
     - A unit's bulk node joined to its source: 0.14 dB and 0.43 deg off.
     - The bulk tap sits on the return's side of the unit's via stack; joining the nodes
       bypassed the stack.
     - The bulk pin moves onto the source pin; the two nodes stay apart.
   * - reduce.tcl
     - Pruning links under 0.1 % of a node's conductance: 0.40 dB and 1.4 deg off.
     - After exact elimination the old thin VSS strap's conductance was spread over many small
       links, and pruning cut them.
     - Nothing is pruned; every other node is eliminated exactly.
   * - reduce.tcl
     - Resistance kept on the quad bases: 19 % more Newton iterations a sweep, S21 within
       0.0004 dB.
     - The extra nodes slowed each operating point's gmin stepping.
     - The quad bases become one node each.
   * - benches (operating points at fast, 85 C)
     - CI of d99a86b (2026-12-22, the project's CI machine): no operating point at
       fast in sweep, stability and core.toml's sweep ("Transient op failed"); every run passed
       here. Reproduced here on 2026-12-22 with ngspice's default order (plain Newton, then gmin
       stepping) on the netlist of that day: 17 of 32 states without an operating point.
     - At 80 C and above one npn13G2 (kit card, self-heating on) gives NaN from a cold start in
       plain Newton, even when off; gmin stepping crosses a fold near gmin 2e-5 S with a NaN and
       step-backs, and whether it gets across depends on the netlist's order: signoff's
       extraction names nodes and places resistors differently on every run (16 runs here; the
       four whose reduced values were compared hold the same values). Source stepping with
       every thermal node's nodeset (reset each state) passed on the netlist it was tried on
       first and failed on each of the 7 re-extracted netlists then tried.
     - ``.option noopiter itl2=100`` (straight to gmin stepping, 100 iterations a step) in
       every deck that CI runs on the macro (sweep, stability, func, wake, powerdown, p1db, the
       model bench's AC runs) and in weights. Before: op-only decks at fast, 32 states, 18
       netlists (16 re-extractions, the CI clone's and that day's): ``noopiter itl2=100`` gave
       every operating point on all 18; ``itl2=100`` and ``itl2=200`` without noopiter failed 14
       states on one. Then, 2026-12-22 from 14:40 UTC, op-only copies of each deck at fast on 13
       netlists (12 re-extractions and main's build): every operating point with the option;
       noopiter alone (``itl2`` at its 50) failed on one sweep deck (re-extraction 2: 10 of the
       first 25 states, where the run was stopped, after dynamic gmin, true gmin and source
       stepping); the default order failed on none of these 13. The transient decks' operating
       points with the option equal the default's within 2.6 uV; the sweep's records within
       4.8e-6 dB and 6.5e-5 deg of noopiter alone at typ, slow and fast; the model bench at fast
       prints the same figures but model_weights_err_pct (4.3e-7 against 2.3e-7 %) on main's
       build. The design benches outside CI (wake_held, headroom, outseq, pdentry) keep ngspice's
       default order.
   * - kick bench
     - First cut of bench/kick.sp (2026-12-22, typ): of three transients in one ngspice session,
       the second found no operating point (dynamic and true gmin stepping and source stepping
       failed, "Transient op failed, timestep too small" on a core HBT) and wrote no record.
     - A transient after another in the same session starts its operating point from the first
       one's end (the pulse sources changed with ``alter``), as p1db met with two transients.
     - Each run from its own cold operating point: the state and the kick set with
       ``alterparam``, then ``reset``; six runs a corner, every operating point found at typ and
       fast.
   * - kick measurement
     - The sum kick's record at the cascode base, state 8, typ, read a resonance at 117.6 GHz with
       a decay per cycle of 0.521, over the plan's 0.5 (kick, 2026-12-22 15:44).
     - The fit split the output balun's common-mode ring (118.4 GHz), 2.6 % of that record's
       peak, into two close poles, 0.521 and 0.495; the records that hold the ring at 10 % of
       their peak or more all read 0.494 to 0.497.
     - Each resonance read in the record where it rings largest against the record's peak
       (kick::group: readings within 2 % are one resonance; the range of the others printed):
       0.497 at typ, 0.481 at fast, read at the output collectors at 185 and 174 % of the peak.
   * - output balun (cells/afe), VDDA decoupling
     - Kick at slow (ss, -40 C), state 0, run as a check beside typ and fast (kick, slow,
       2026-12-22 16:10; the run was paused by the machine after 4 of its 6 transients, so state
       8 is missing): the output collectors' common-mode ring at 117.9 GHz decays 0.509 a cycle
       and the supply's at 5.8 GHz 0.510, over the plan's 0.5 (typ 0.497 and 0.485, fast 0.481
       and 0.465).
     - Both are passive tanks, no loop in them (the decays follow the tanks' own Q; the same in
       every record of every kick). The output balun's secondary in common mode: its leakage
       inductance, lh (1 - kc) = 25 pH a side, against cs and the collectors (about 72 fF),
       damped only by the 147 ohm shunts and the winding's loss (by hand Q 4.7, 0.51 a cycle);
       the supply: the bench's 100 pH package stand-in against VDDA's nearly lossless cap_cmim
       (5.4 pF) and the blocks. At cold the rppd shunts rise and damp less. Each found by moving
       one element (AC, typ): cs 65 to 72 fF moved 118.0 to 113.5 GHz, the 100 pH to 50 pH moved
       6.0 to 8.5 GHz, L_load 50 to 55 pH moved only the summing node's tank (62.0 to 59.5 GHz).
     - Proposed, not made (cells/afe is another part's): about 2 ohm in the output balun's
       centre-tap feed, which only the common mode crosses (14 mV of DC drop at 7.2 mA): 0.497
       to 0.253 at typ in a scratch copy of the kick deck (tail kick, state 0), the other rings
       unchanged; and a damped decoupling, 4 ohm in series with two of the four cap_cmim (not
       run yet: the scratch run at slow with both was paused by the machine). Both then to be
       checked against the sweep's S22 and gain, and the supply's ring against the package's
       real inductance.
   * - afe / outstage (ENA's buffer, design review R30)
     - With XLrf at nbuf=2 (sized for 0.3 pF; ENA carries about 0.19 pF: the output stage's
       gates, 0.16 pF by the charge of a 2.5 V edge at typ, and 30 fF of wire), the output CE
       pair reached 1.518 V VCE at 73 uA in the cold wake (outseq, fast, 2026-12-22; 1.447 V
       with nbuf=1).
     - ENA rose in 0.6 ns instead of 1.1 ns (10 to 90 %, small deck of XLrf on the stage, typ), so
       enb lifted cb to VDDA before the tail's cascode had pulled the tail node down from VBO:
       the cascode emitters xp, off, rode up with cb to 2.28 V, and the CE pair turned on with
       its tail node at 0.76 V.
     - XLrf kept at nbuf=1, under its load on purpose: ENA's rise is part of the output stage's
       wake order (a comment at XLrf says so).
   * - afe (RF leads, design review R25; a first cut, not kept)
     - With a floorplan's leads in (0.5 pH and 0.1 fF a um: 80 um from the core's outputs to
       L_load, 40 um on the input secondaries, the output collectors and to the output stage's
       coupling caps) and the load as it is (L_load 50 pH, Rdq 164 ohm): mean gain -5.43 dB at
       61 GHz and falling from 57 GHz up (-3.00 dB at 57, -7.22 at 64), against 3.37 dB without
       the leads (sweep deck on 4 of the 32 states, typ, 2026-12-22).
     - The core's summing bus ends 72 um inside its edge: 80 um of lead, 40 pH a side, in series
       with L_load. At resonance the lead's far end carries about half of the pin's voltage,
       and a resistor there damps the pin's tank about four times less than at the pin.
     - Retuned in that cut: L_load 11 pH, Rdq 83 ohm at the lead's far end, balun_o lp 85 pH and
       cs 70 fF, the collector shunts 114 ohm. Every row met at nine cases (sweep, 2026-12-22:
       RMS phase at most 3.08 deg, gain_avg -5.57 dB at ss 85 C, S22 at most -12.72 dB at the
       passives' cases), but the mean gain peaked from about 59 GHz (slow) to 63 GHz (fast) with
       the band edges up to 10 dB under 61 GHz (typ: -4.73 dB at 57, 3.11 at 61, -2.45 at 64).
       Not kept: the core's output pins move to its edge, or the output stage and L_load sit at
       them, before the leads go in (signoff/pending, review_r25_r26).
   * - afe (operating point at fast, the same cut)
     - With Rdq as rppd 4u x 1u (82 ohm), state 14 of the sweep at fast found no operating
       point: dynamic gmin, true gmin and source stepping failed (sweep, fast, 2026-12-22).
       Rppd 4u x 0.5u and 3u x 0.7u passed that state, and 3u x 0.7u all 32 states.
     - The fold of gmin stepping at 80 C and above (the row on the benches' operating points at
       fast, above): a resistor between two nodes at one DC voltage (Rdq across L_load) still
       moves the stepping's path.
     - Rdq 3u x 0.7u in that cut. No cure: any change of the netlist may meet the same fold, so a
       sweep at fast follows each change of the RF nets.
   * - bias (VBN) / wake, at ss, 85 C, 2.375 V
     - The cold wake with the controller as its gate netlist (bench/wake_gates.sp, PD 0.29 ns
       after a rising CLK edge at the pins) took 15.51 ns at ss, 85 C, 2.375 V, over the 15 ns
       stretch (2026-12-23; 15.36 ns reported with PD 0.23 ns after the edge); the wake bench,
       with the RTL through d_cosim, never ran that crossing.
     - The synthesized controller releases the codes 8.70 ns after PD there (0.87 ns from CLK
       to the RF enable), and the gain then stood up to 0.83 dB over its final value and fell
       with about 2 ns: VBN, lifted by the DAC units' and the output tail's mirror drains as
       their cascodes connect (+31 mV at 12.5 ns), recovered through the 1.5-unit replica's
       1/gm, about 2 ns on its 6 pF at 85 C, and the release also met VBN still 17 mV high
       from the wake boost. A no-RF copy of the run (its DAC and output-stage currents from the
       inductors' DC) tracked the RF gain within 0.05 dB and served each attempt (2.5 minutes
       against 33).
     - Attempt 1, not kept: the replica at 3 units and 1.8 mA, its cascode gate's ECN stack at
       240 uA: PREF, now under 233u of pMOS mirror gates on 200 uA, and ECN came up late, VBN
       overshot the boost's end by 70 to 139 mV (bias bench, ss 85 C and slow). Attempt 2, not
       kept: PREF at 400 uA (8x mirror): the bias lines as before, the gain's overshoot after
       the release at most 0.39 dB at ss 85 C (no-RF copy), but the output CE pair's VCE at
       its turn-on rose from 1.492 to 1.509 V in outseq at ff, -40 C, 2.625 V (release 4 ns
       after PD): NREF, with twice the mirror gate, is about 0.3 ns later, so PREF, VG15 and
       VBO were lower in the boost and the CE bases behind their 1.8 ns feed stood lower when
       the tail turned on; VG15 at 100 uA alone gave 1.512 V. Kept (attempt 3): attempt 2 with
       the VBO boost at 445 ohm (800 before) and VG15 at 100 uA into half the rppd: outseq
       1.485 V there (1.441 fast, 1.427 slow, 1.409 typ, each under its value before; 1.442 V
       against 1.447 at ff, -40 C, 2.625 V in a copy of outseq with the release 7.5 ns after
       PD, as the controller gives it), and
       the cold wake with the gate netlist 12.35 ns at ss, 85 C, PD 0.23 ns after the edge
       (attempt 2's bias, and the same with this bias in the crossings run of 2026-12-23). The
       bias block draws 1.3 mA more (3.76 against 2.45 mA at typ, bias bench).
