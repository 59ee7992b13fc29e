CPU of the long transients
==========================

The plan's budget (architecture, "CPU", revision 2): CI at most 60 minutes of wall time on 8
cores, no run over 60 minutes, the whole CI with the extracted core at most 300 CPU-minutes
(goal 200). A 61 GHz transient of the whole macro is paid per time point and per evaluated
device. Two measures were taken in this revision; each is recorded here with the runs that
decided it.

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

The extracted core
------------------

signoff's extraction of the drawn core gives each finger of a multi-finger transistor as its own
device: 666 MOS devices against the schematic's 148 (a DAC unit's 20-finger cascode becomes 20
devices), and the macro's transients cost 2.3 times as much a time point with it (a 3 ns slice
of func at typ: 203 s against 87 s). layout/lean.tcl merges the fingers back (same model, gate,
bulk, length and source/drain pair; widths, junction areas and perimeters summed) and leaves out
the 120 shorted dummies, as LVS does: 98 MOS devices, the 84 HBTs, 4 MIM capacitors and every
extracted capacitor unchanged. signoff/rovingbeam.toml gives that netlist as the core's
`extracted`; signoff/core.toml judges the drawn core on signoff's own extraction.

The clean-clone CI run
----------------------

``bash .ci/run`` on a clean clone of commit 7405fa1 ("wake_held: its run limit (outside CI)"),
2026-12-21, started 16:10 UTC, 8 cores, nothing else running: 53.5 minutes of wall time, 280
CPU-minutes (``/usr/bin/time``: 16,633 s user, 194 s system), both configurations SIGNOFF PASS.
The spec group of ``signoff/rovingbeam.toml`` took 2,880 s and its faults 291 s; signoff/core.toml
ran beside it on two cores (DRC 285 s, its spec 610 s) and ended long before it. Runs of the
spec group (from their run folders' times, one thread each):

==========================  =============================================
bench                       minutes a run
==========================  =============================================
func (162 ns), 3 corners    34.2 slow, 34.3 typ, 36.8 fast
p1db (106 ns), typ          24.0
wake (92.6 ns), 3 corners   20.0 slow, 20.5 typ, 21.7 fast
powerdown, 3 corners        9.2 slow, 11.2 typ, 12.0 fast
sweep, 13 runs              about 2 each (10 of them the mismatch samples)
model, 3 corners            2.3 to 2.5
logic                       4.2
==========================  =============================================

signoff starts the runs in the order of the locked rows (sweep, wake, powerdown, func, ...,
p1db last), so the three func runs, started about 4 minutes in, set the spec group's wall time.
The plan's budget (60 minutes, 300 CPU-minutes) is met; its goals (30 minutes, 200 CPU-minutes)
are not (signoff/pending, cpu_goal): func alone is about 105 CPU-minutes, and a run of it cannot
be shorter than the reset, the wake, 33 dwells of 4 ns and the power-down entry (148 ns against
162). The profile above says where the rest would come from: the devices evaluated at every
time point.

``make rates`` on that run's folder (doc/rates.txt, 2026-12-21, one slice at a time beside one
other run) predicts 21.3 CPU-minutes for a wake, 35.4 for func, 20.7 for p1db and 17.8 for
powerdown (whose 2 to 4 ns are biased and clocked, dearer than its power-down stretch: the CI
run's took 9 to 12); each bench's ``minutes`` key is half again over the larger of that and the
CI run's time.

The earlier clean-clone CI run (commit aa20090, wake and wake_held at reltol 1e-3, 11:13 UTC the
same day) took 72.9 minutes and 374 CPU-minutes, the three cold wakes about 48 CPU-minutes each
and its first 16 minutes shared with other runs.
