CPU of the long transients
==========================

The plan's budget (architecture, "CPU floors", revision 3): the whole ``.ci/run`` at most 200
CPU-minutes on a clean clone on 8 cores (goal 150), at most 40 minutes of wall time there (goal
30), no run over 45 minutes. A 61 GHz transient of the whole macro is paid per time point and per
evaluated device. Each lever of this revision was tried on a slice of a bench and kept only with
its accuracy recorded: against the present settings, state steps and per-cycle gain and phase
within 0.3 deg and 0.05 dB. The sections after this one record the earlier revision's measures.

The levers of revision 3
------------------------

Slices: a bench's deck as ``signoff sim`` lays it out, its transient cut (func at typ to 40 ns:
power-down to 8.5 ns, the wake, codes at 16 ns, words 1 to 3), one ngspice thread, ``rusage all``;
records compared by the figures' own per-cycle demodulation (bench/meas/rf.tcl). All runs on
2026-12-21, UTC times, with other runs sharing the cores as stated.

==============================  ===========================================  ====================================  ==========
lever                           CPU (same slice, side by side)               accuracy against the present settings  kept
==============================  ===========================================  ====================================  ==========
maximum step T/8 (2.05 ps)      func 40 ns, typ, 21:45: 24,456 to 19,604     steps within 0.06 deg; per cycle       no
against T/10 (1.64 ps)          points, 166.1 to 138.1 CPU-s (-17 %)         -0.64 dB and -16.4 deg (at most 0.82
                                                                             dB, 16.8 deg)
KLU against Sparse, func        func 40 ns, typ, 22:30: 182.8 to 155.2       identical record (0.0000 dB, 0.000     no
                                CPU-s (-15 %), same 24,456 points            deg); the operating point fails at
                                                                             slow (func, wake: NaN, gmin and
                                                                             source stepping fail) and at typ in
                                                                             the AC benches (sweep, stability)
KLU against Sparse, powerdown   powerdown, fast, 23:00: 378 to 294 CPU-s     pd_current 1.4564 to 1.4567 uA,        yes
                                (-22 %; its 1,100 PSP devices of the         pd_vbe 0.041342 to 0.041344 V; the
                                controller at transistor level)              operating point holds at slow and typ
bias: the VCB line driver (5    func 40 ns, typ, three pairs 22:07 to        per cycle at most 0.0093 dB and        yes (dead
MOS, 2 rppd; no block takes     22:47: 0 to 1 % (the pairs' spread is        0.162 deg; steps within 0.00 deg       circuit)
VCB) and one of two reference   3 %); one PSP instance is about 0.13 % of
switches, 353 to 347 PSP        the slice
level shifters: a common-gate   (not run for CPU)                            the latch never flipped at slow and    no
input without the lv inverter                                                drew 196 uA (lshift bench)
the bench's 10 sg13g2_buf_1     194.8 to 194.0 CPU-s: Sparse's factor time   edges 0.11 to 0.30 ns earlier; 1.77    no
behind the bridges as 200 ohm   rose 26 % on the smaller matrix              dB and 33 deg per cycle at the code
                                                                             steps (buf_1 is the controller's
                                                                             output cell)
output stage: its weak          (not kept for accuracy)                      +0.03 dB and +0.26 deg in every        no
power-down clamps removed                                                    state (their off capacitance on the
                                                                             CE bases)
func re-timed                   162 to 161.5 simulated ns                    typ 32 states, power 40.582 mW,        yes
                                                                             vce_max_v 1.32264 V (as before)
p1db re-timed                   106 to 64 simulated ns; p1db at typ 528 to   op1db_dbm -7.968 to -7.972,            yes
                                318 CPU-s                                    p1db_heat_db 0.001 to 0.000; every
                                                                             step's gain within 0.0012 dB
wake released at 8.5 ns         92.6 to 88.6 simulated ns                    wake_ns 12.558, 12.821, 12.738 (typ,   yes
                                                                             slow, fast; 12.56, 12.82, 12.74)
powerdown from the biased       182.5 to 194.5 simulated ns                  (design review R29; the figures are    (a fix,
state                                                                        in doc/design_review.rst)              not a lever)
==============================  ===========================================  ====================================  ==========

**The maximum step.** At reltol 1e-2 the T/10 step binds; T/8 cuts the points by a fifth and keeps
every state step, but moves the absolute per-cycle gain by 0.64 dB and the phase by 16 deg, far
over the bound (vce_max_v reads the signal swing, and p1db the absolute gain): T/10 stays.

**KLU.** The same func slice with KLU gave the same time points and the same record at 15 % less
CPU (matrix factor 28.9 to 14.6 s, solve 7.3 to 3.8 s), but its operating point at slow blew up
to NaN from the first iteration (func and wake; gmin stepping and source stepping then failed
too), and in ``[spice]`` for every deck it failed the sweep's and the stability bench's operating
points at typ (doc/failures.rst). The powerdown deck's operating point (the macro active) holds
at every corner with KLU, and that deck, the dearest a time point, keeps it.

**Evaluated devices.** PSP's evaluation is about half of a func time point (perf at 999 Hz on a
3 ns slice, 21:49: 36.5 % in its eval, 3.5 % in its Jacobian load, about 10 % more in libm's pow,
log and exp), and one instance about 0.13 %. No device is spare enough to move it: every level
shifter's both outputs have loads (the core's and the DACs' switches take both polarities), the
output stage's inverters of PDA_B and ENAB set the order of its cascode base against its ties
(design review R16, R17), and the cuts tried in the shifters, the bench's buffers and the output
stage are in the table. The dead VCB driver is gone.

**func's dwell.** A code change settles to within 0.05 dB and 0.3 deg of the state's final value
2.07 to 2.73 ns after its clock edge at typ, 2.19 to 2.78 at fast, 2.55 to 2.93 at slow (the
macro starts to move about 0.5 ns after the edge, the phase jumps about 1 ns after it). The
controller registers a word a clock of its specified 250 MHz (its flow is timed at 4 ns), which
func already uses, so the dwell stays 4 ns, read over its last 1 ns (61 cycles) from 2.96 ns after
the edge. The run gained nothing at its start (the first read must follow the wake's slow tail)
and lost 3.5 ns at its end: after PD rises the output cascodes carry over 1 uA for 6.6 to 7.9 ns
(pdentry, three corners), past the old run's 5.5 ns, so the run now ends 9 ns after PD, and the
deck refuses to print vce_max_v while any HBT still carries over 1 uA above 0.1 V in its last
0.5 ns. State 0 is read after word 31; word 0 is held unread through the wake.

**p1db's steps.** A power step settles to 0.003 dB within 0.5 ns at typ; only the code change
from state 0 to state 4 takes about 9 ns. Steps of 5 ns (9 after the code change), the -14 dBm
steps dropped, the held -10 dBm step of state 4 kept at 25 ns; the post script fails on a step
whose last 2 ns differ from the 2 ns before by over 0.05 dB.

**The sweep.** Each state's operating point starts from nothing and falls to dynamic gmin
stepping; the sweep and stability decks now skip the plain Newton that always fails first (the
section "The AC benches' operating points").

**This machine's speed.** The func slice at 21:45 cost 4.15 CPU-s a simulated ns (6.8 ms a point)
beside one other run, against 13.1 in ``make rates`` on the clean-clone CI run of 16:10 (one slice
at a time beside one other run) and 11.4 for a whole func at typ then: the same deck and settings
ran about three times as fast on this session's machine. Eight copies of one 3 ns func slice
started together took 14.8 to 16.4 CPU-s each, against 12.7 s alone (+22 %). CPU-minutes
measured on one day are not those of another; the budget is judged on the clean-clone CI run that
the README names.

**The CI runs of 2026-12-22 afternoon (commit ede5700, the operating-point option).** The
clean-clone run started 15:17 UTC beside three design helpers' runs (up to 14 runs on 8 cores)
failed: func took about 50 minutes a corner on 26.8 CPU-minutes (about half a core each) and the
three wakes did not finish inside their 31 minutes. The same commit alone, started 16:20 UTC with
every other run stopped: both configurations SIGNOFF PASS in 35.3 minutes of wall time and 222
CPU-minutes (``/usr/bin/time``: 13,204 s user, 138 s system), over the budget's 200; func 27.4
to 28.1 minutes a corner, the wakes 16.7 to 17.6, powerdown 9.6 to 10.8, p1db 10.5, the sweeps
1.4 to 2.1, against 18.5 to 19.0, 12.4 to 12.7, 6.8 to 8.2, 6.0 and 2.1 to 2.5 in the run of
26effa5 at 03:54 (run folders' file times). Not the option: the p1db deck of that run cut to
6 ns (typ, 17:00, the two runs side by side and alone) took 11,378 transient iterations at
3,675 points with and without it, 49.4 and 49.0 CPU-s. ``bench/rates.tcl`` on that run's folder,
alone: the wake at typ 8.73 CPU-s a simulated ns (2 to 4 ns). Not the netlist's order either
(each build's extraction orders the core's nodes anew): the same 6 ns p1db slice on that run's
netlist and on six other re-extractions, seven runs side by side at 18:00, took the same 11,378
transient iterations and 53.5 to 63.9 CPU-s (that run's netlist 58.8). What is left is the
machine's speed: the whole p1db of the morning's run took 6.0 minutes for 64 ns (about 5.6 CPU-s
a ns beside the rest of CI), the slice above about 7.3 a ns with one other run. The clean-clone run of b824d73 (the same
decks, with the output stage's power-down ties, the kick bench and the new figures), started
17:02 UTC, nothing else running: 38.0 minutes and 231 CPU-minutes (13,693 s user, 142 s
system); func 28.4 to 29.9 minutes a corner, the wakes 16.0 to 16.8, p1db 11.6, powerdown 9.9
to 10.9.

Integration tolerance
---------------------

At trapezoidal integration with reltol 1e-3 the local truncation error holds the step at about
0.74 ps: 1,345 accepted points a simulated ns, in power-down and biased alike, whatever the
maximum step (0.82 or 1.64 ps) or trtol (1, 7 or 20) (func deck at typ, 3 and 22 ns runs,
2026-12-21). Three runs of the func deck at typ cut to 40 ns (power-down, the wake from 8.5 ns,
states 0 to 3), one ngspice thread each, every core busy, compared by their per-cycle gain and
phase (the figures' own demodulation, bench/meas/rf.tcl):

=================  ==========  ========  =================  ===================  ============
reltol, max step   points/ns   CPU (s)   state 0 gain, dB   state 0 phase, deg   steps 0-1-2-3
=================  ==========  ========  =================  ===================  ============
1e-3, 0.82 ps      1,343       1,286     4.347              -165.89              18.54, 7.24, 10.97
3e-3, 0.82 ps      1,223       1,119     4.346              -167.03              18.57, 7.48, 10.80
1e-2, 1.64 ps      613         570       4.161              171.20 (-23 deg)     18.70, 7.52, 10.59
=================  ==========  ========  =================  ===================  ============

The wake's trend (gain 19 to 28 ns, phase likewise) was 6.344 to 4.347 dB and 3.43 deg at 1e-3,
6.156 to 4.161 dB and 3.44 deg at 1e-2. Every figure of the transient benches is a difference
within one run (states_in_order, wake_ns, p1db's compression), a power or a voltage; at 1e-2 the
state steps move by at most 0.4 deg against the 0 to 22.5 deg window and the wake's trend by
0.01 dB. The absolute gain reads 0.19 dB low, which makes op1db_dbm read up to 0.2 dB low (on
the safe side) and the signal swing in vce_max_v about 2 % low (under 0.01 V at -20 dBm). func,
p1db, wake, wake_held and the design benches pdentry, outseq and headroom run at reltol 1e-2
with a maximum step of T/10 = 1.64 ps, which then binds.

The wake measurement refuses a run whose single cycles spread by more than 0.3 deg over its
last 10 ns. At reltol 1e-2 it first refused the fast corner (0.59 deg in a settled state, the
clean-clone CI run started 2026-12-21 10:44 UTC), and for a while wake and wake_held stayed at
reltol 1e-3 and 0.82 ps, about 48 CPU-minutes a corner. Two diagnosis runs of the wake deck at
fast (reltol 1e-2, 1.64 ps, one with the bench clock held still from 24.5 ns) gave the same
spread with and without the clock: the cause was the demodulation, not the simulation. Its
trapezoid rule on v cos and v sin weighted a period's two ends by where the samples fell, and on
the even 1.64 ps step (ten samples a period, each cycle's 0.007 ps later against it) that
pattern repeats every 4.1 ns; a steady sine on that step read 0.35 deg and 0.032 dB apart from
cycle to cycle. rf::demod (bench/meas/rf.tcl) now integrates the straight lines between the
samples exactly and solves for the sine that gives the same integrals on the record's own
sample times, which reads a sine of the carrier exactly on any sampling (test demod-sliding:
within 0.001 deg with a 2nd harmonic of a sixth). The wake at reltol 1e-2 (``signoff sim ... wake
--corner typ,slow,fast``, 2026-12-21 13:54 UTC, three runs beside up to five others):

======  ===========================  ==============================
corner  wake_ns at 1e-2 (1e-3 [#]_)  spread of the last 10 ns
======  ===========================  ==============================
typ     15.083 (15.07)               0.0004 dB, 0.002 deg
slow    14.887 (14.90)               0.0004 dB, 0.002 deg
fast    15.542 (15.53)               0.0003 dB, 0.001 deg
======  ===========================  ==============================

.. [#] the clean-clone CI run of the commit "wake and wake_held back at reltol 1e-3 ...".

The three runs took 2,974 CPU-s together (1,080 s of wall time): about 16.5 CPU-minutes a
corner against 48.

Other runs of this revision, one at a time beside others (``/usr/bin/time`` of ``signoff sim``,
2026-12-21): func at typ 1,846 CPU-s (162 simulated ns), p1db at typ 1,287 CPU-s (106 ns),
wake_held at typ 1,599 CPU-s (152.6 ns; wake_held_ns 12.558 ns, on the design of the CI run
below; its first try stopped at signoff's default 30 minutes beside four other runs, so the bench
now has a run limit of 45), powerdown at typ 545 CPU-s (182.5 ns at a 20 ps step, 12,126 points: the controller as standard
cells at transistor level, about 45 ms a point), sweep at typ with its ten mismatch samples
941 CPU-s (about 85 s a run of 32 states), stability 84 s, model 110 s. A 100 ps step in
powerdown saved 28 % of its CPU but read pd_current 3 % low at fast (1.362 against 1.406 uA),
and was not kept. A profile of 20 ns of func at typ (perf): 37 % in the PSP model's evaluation
(plus most of the 14 % in libm), 44 % in ngspice itself (the HBT model, the matrix, the loads).

The AC benches' operating points
--------------------------------

sweep and stability set each of the 32 states with ``alter`` and run ``sp`` in it. ngspice solves
every analysis's operating point from the cold junction start, whatever the state before left, and
for these decks that start never converges by plain Newton: in every operating point of both decks
at typ, slow and fast (33 of 33 a run) its 100 iterations (``itl1``, which ngspice holds at 100 or
more; 300 and 1,000 failed too) end with every node but the sources' at NaN, and dynamic gmin
stepping, which starts again from zero, then finds the point. At typ (sweep deck, ``rusage all``,
2026-12-22): 538 Newton iterations an operating point, 101 of them the failed start and the rest
gmin stepping, 1.04 CPU-s (1.9 ms an iteration), against 0.05 s for the state's 15-point ``sp``;
parsing is 1.1 s a run.

Why the plain start fails, from the blocks alone with plain Newton only (``optran 1 0 0 0 0 0``, no
gmin or source stepping): one sg13_hv inverter (24u/12u, PSP) with its input at VDDA puts its
output at 7.4 V, then 3.7 V, and never converges (input at 0 V: 6 iterations; the lv inverter: 10);
nodes of the bias block's VCN and VBN loops reach 17 to 20 V and never converge; the output stage
with ideal bias lines goes to NaN (without its MOS switches and inverters, the tail mirror kept, it
converges in 9). Not the cause: self-heating (selft=0 in a copy of the kit's card: the same NaN,
420 iterations an operating point against 457), rshunt 1e5 and 1e8, gshunt 1e-9 to 1e-3, gmin 1e-6,
``nodedamping``; with 1 kohm on every node (rshunt 1e3, diagnosis only) it converges in 16.

Kept, in both decks: ``.option noopiter`` (straight to gmin stepping) and VDDL read from its bench
source (``@vvl[dc]``) in place of the deck's first ``op``, which served only that. The same gmin
stepping then runs from the same zero start; the records move only by the failed start's traces in
the devices. Runs of ``signoff sim ... --samples 0``, 2026-12-22, beside three to four other
ngspice runs on the machine:

=============================  ==========================  ============================
bench, corner                  Newton iterations a run     CPU-s (``/usr/bin/time``)
=============================  ==========================  ============================
sweep typ                      17,768 to 14,001 (-21 %)    39.4 to 29.8
sweep slow                     18,628 to 14,664 (-21 %)    40.1 to 34.6
sweep fast                     18,790 to 15,080 (-20 %)    41.7 to 33.8
stability typ, slow, fast      the same as sweep           38.4, 40.2, 44.7 to 31.1,
                                                           33.9, 35.5
core.toml sweep typ, slow,     (its own extraction)        113.7, 96.5, 131.5 to 95.6,
fast (with the extraction)                                 69.3, 111.1
=============================  ==========================  ============================

CPU is the median of three runs each, base and new alternating (core.toml: one run each); the six
runs of the macro's two benches took 244.5 CPU-s before and 198.7 after (-19 %). Records against
the decks before: sweep, every state and point, within 4.3e-7 dB and 4.7e-6 deg (core.toml's sweep
4.4e-7 dB, 5.2e-6 deg); stability's S11, S21 and S22 within 1.9e-6 dB and 1.3e-5 deg, its mu within
2.6e-9 at every point; every figure the post scripts print identical at every corner (mu_min and
the state where it falls too). Stability's S12 where it is under -237 dB (down to -371 dB at 1 GHz)
moved by up to 1.7 dB and 24 deg, an absolute change of at most 1.3e-13: the solve's rounding on a
matrix of 3,320 equations; every S12 point over -237 dB holds within 0.001 dB and 0.01 deg. On
signoff's full resistive extraction of the redrawn core (main's build at 4f07e84, 8,409 resistors,
fingers unmerged; the sweep deck at typ cut to 4 states, ngspice alone): 2,304 to 1,436 iterations,
101.3 to 67.4 CPU-s, records within 1.1e-7 dB and 1.3e-6 deg. The mismatch samples were not rerun.

Since 2026-12-22 every deck that CI runs on the macro sets ``.option noopiter itl2=100``: gmin
stepping's steps get 100 iterations, which one fold at fast needs on some extractions
(doc/failures.rst, operating points at fast). Its cost, measured the same day: op-only copies of the sweep deck at
fast (32 states, eight runs at a time) took 68.4 CPU-s on average over 12 re-extracted netlists
against 76.4 with ``noopiter`` alone; the whole sweep deck at typ, slow and fast 64.6, 57.0 and
65.9 CPU-s against 64.5, 63.0 and 76.5 (one run each, six at a time), its records within
4.8e-6 dB and 6.5e-5 deg. The transient decks' single operating point took 3.0 to 6.1 CPU-s
against 3.3 to 9.5 in ngspice's default order (means over 13 netlists).

Tried and not kept:

- gmin stepping's own settings (``itl2``, ``gminfactor``; 8 states at typ and slow): from 224 to
  457 iterations an operating point at typ and 317 to 653 at slow over ``itl2`` 15 to 50 and
  ``gminfactor`` 10 to 100, with no setting best at both (``itl2=20``: 224 and 387; ``itl2=25``:
  374 and 318; ``itl2=15``: 343 and 627; the default 457 and 439); ``itl2=6`` took 53,222
  iterations for 4 states. A step in it moves the count by a factor of two either way, so no
  setting is kept for speed (``itl2=100`` is kept for convergence, above).
- every node set to a solved operating point (``.nodeset``, the 467 values ``wrnodev`` writes after
  an ``op``): the plain start failed even in the state they came from, its devices unconverged with
  every node at its value, and gmin stepping then ran with the nodesets held: 40.3 CPU-s for 4
  states against 7.1 (the deck before) and 5.2 (noopiter).
- source stepping in place of gmin stepping: 177,760 iterations and 325 CPU-s for 4 states.

The extracted core
------------------

signoff's extraction of the drawn core gives each finger of a multi-finger transistor as its own
device: 666 MOS devices against the schematic's 148 (a DAC unit's 20-finger cascode becomes 20
devices), and the macro's transients cost 2.3 times as much a time point with it (a 3 ns slice
of func at typ: 203 s against 87 s). layout/lean.tcl merges the fingers back (same model, gate,
bulk, length and source/drain pair; widths, junction areas and perimeters summed) and leaves out
the 120 shorted dummies, as LVS does: 98 MOS devices, the 84 HBTs, 4 MIM capacitors and every
extracted capacitor unchanged. signoff/rovingbeam.toml gave that netlist as the core's
`extracted`; signoff/core.toml judged the drawn core on signoff's own extraction.

Since 2026-12-22 both configurations simulate the core's resistive extraction reduced by
layout/reduce.tcl, which merges the fingers the same way, keeps every capacitor (those on one
pair of nodes summed into one line: 2,531 lines to 860) and 322 of the 8,409 resistors. The
32-state sweep at typ costs on it 0.98 to 1.20 times what it costs on the capacitance-only
netlist with merged fingers, median 1.08 over five pairs of runs side by side; signoff's full
resistive extraction cost 609.5 CPU-s (doc/rc_check.rst). A 28 ns func slice at typ, the same
17,122 time points and 49,700 Newton iterations on both, took 126 s on the capacitance-only
netlist and 165 s on the reduced one before its capacitors were summed (matrix load 95 against
117 s, factor 18 against 29 s; 2026-12-22, beside other runs), so the resistive core costs the
long transients about a quarter more a simulated ns; not measured again after the summing.

The clean-clone CI run on the resistive core
--------------------------------------------

``bash .ci/run`` on a clean clone of commit 26effa5 ("reduce.tcl: summed capacitors keep each
one's value ..."), 2026-12-22, started 03:54 UTC, 8 cores, empty HOME, beside one ``make
rc-check`` (one to two ngspice runs): **25.9 minutes of wall time and 123 CPU-minutes**
(``/usr/bin/time``: 7,255 s user, 117 s system), both configurations SIGNOFF PASS. Inside the
budget (200 CPU-minutes, 40 minutes) and its goals (150, 30). The spec group of ``signoff/rovingbeam.toml`` took 1,406 s, its faults
120 s; signoff/core.toml's spec (core_rms_phase at three corners) 281 s. Runs, from their run
folders' times (wall, one thread each, the machine loaded): func 18.5 typ, 19.0 slow, 18.7 fast
minutes; wake 12.4, 12.7, 12.5; p1db 6.0; powerdown 8.0, 6.8, 8.2; sweep 2.1 to 2.5; stability
0.8 to 1.1. Not split here: how much of the rise over the run below is the resistive core and
how much the load beside it.

The clean-clone CI run
----------------------

``bash .ci/run`` on a clean clone of commit edf95a7 ("Datasheet tests: start from an empty scratch
folder ..."), 2026-12-21, started 23:20 UTC, 8 cores, empty HOME, nothing else running: **17.1
minutes of wall time and 107 CPU-minutes** (``/usr/bin/time``: 6,305 s user, 115 s system), both
configurations SIGNOFF PASS. The spec group of ``signoff/rovingbeam.toml`` took 912 s and its
faults 104 s; signoff/core.toml ran beside it on two cores (DRC 141 s, its spec 293 s). Against
the budget of revision 3 (200 CPU-minutes, 40 minutes) and its goals (150, 30): all met, on this
machine on that day. The same commit's clean-clone CI pinned to 2 cores (``taskset -c 0,1 bash
.ci/run``, started 23:45 UTC, the other cores idle but for light work) passed in 56.6 minutes and
106 CPU-minutes (6,265 s user, 91 s system), both configurations SIGNOFF PASS, 63 minutes under
CI's 120. Runs of the spec group (from their run folders' times, one thread each):

==========================  =============================================
bench                       minutes a run
==========================  =============================================
func (161.5 ns), 3 corners  12.5 typ, 12.8 slow, 13.0 fast
wake (88.6 ns), 3 corners   7.4 each
p1db (64 ns), typ           5.1
powerdown (194.5 ns, KLU)   4.9 typ, 4.7 slow, 4.9 fast
sweep, 13 runs              about 1 each
==========================  =============================================

``make rates`` on that run's folder (doc/rates.txt, 2026-12-21 23:40 UTC, one slice at a time,
nothing else running): func 4.59 CPU-s a simulated ns, wake 4.44, p1db 2.75, powerdown 1.61; a
whole func about 12.4 CPU-minutes. The earlier ``make rates`` on the clean-clone CI run of 16:10
UTC (commit 7405fa1, the design before this revision, one slice at a time beside one other run)
gave wake 13.78, func 13.11, p1db 11.73 and powerdown 5.78 CPU-s a simulated ns: about three
times today's for the same decks and settings. The benches' ``minutes`` keys are sized from
those slower rates, scaled to the new lengths, with half again (signoff/rovingbeam.toml), so that
a machine of this kind running as slowly as it did then still finishes every run: func 55, wake
31, p1db 22, powerdown 23 minutes, against 13, 7.4, 5.1 and 4.9 in the run above.

Earlier clean-clone CI runs
---------------------------

``bash .ci/run`` on a clean clone of commit 7405fa1 ("wake_held: its run limit (outside CI)"),
2026-12-21, started 16:10 UTC, 8 cores, nothing else running: 53.5 minutes of wall time, 280
CPU-minutes (``/usr/bin/time``: 16,633 s user, 194 s system), both configurations SIGNOFF PASS;
func (162 ns) 34.2 to 36.8 minutes a corner, p1db (106 ns) 24.0, wake (92.6 ns) 20.0 to 21.7,
powerdown (182.5 ns) 9.2 to 12.0, the sweeps about 2 each. The same CI pinned to 2 cores of that
machine (taskset) took 104 minutes and 192 CPU-minutes. The clean-clone CI run of commit aa20090
(wake and wake_held at reltol 1e-3, 11:13 UTC the same day) took 72.9 minutes and 374
CPU-minutes, the three cold wakes about 48 CPU-minutes each and its first 16 minutes shared with
other runs.
