* rovingbeam p1db: output 1 dB compression at 61 GHz in states 0 and 4 (stretch row op1db, typ).
* One transient (repeated transients in one session stopped on 'timestep too small' at the first
* point of the second: doc/failures.rst). The controller holds still; its lines are bench sources
* behind 200 ohm that switch from state 0 to state 4 at 20 ns (values from the code table through
* build/bench/states.inc). The available power of the 61 GHz tone from a 50 ohm source steps as
* bench/meas/p1db_steps.tcl lists (the post script reads the same times):
*   state 0:  0 to  5 ns -30 dBm (small signal),  5 -12, 10 -10, 15 to 20 ns -8 dBm
*   state 4: 20 to 29 ns -30 dBm, 29 -12, 34 to 59 ns -10 dBm (held 25 ns, five thermal time
*            constants of the HBTs' self-heating), 59 to 64 ns -8 dBm
* A power step settles within 0.5 ns (0.003 dB, typ: the output stage's base feed moves little),
* so 5 ns holds a step's last 2 ns and the 2 ns before them, which the post script compares; the
* code change at 20 ns drifts for about 9 ns (0.03 dB over the step's last 4 ns, typ), so state
* 4's small-signal step stays 9 ns. Only the small-signal step and steps around compression are
* run (input P1dB -9.9 dBm in state 0 and -10.4 dBm in state 4 at typ, each at least 1.5 dB
* inside -12 to -8 dBm); the measurement fails unless two steps bracket it.
* bench/meas/p1db_post.tcl takes each step's gain over its last 2 ns against the incident wave,
* op1db_dbm (the lower of the two states) and p1db_heat_db (the gain's drift from 8 to 25 ns of
* the held step: self-heating, which the plan bounds at 0.3 dB).
* operating point: straight to gmin stepping, 100 iterations a step (plain Newton ends at NaN
* at 85 C; doc/failures.rst)
.option noopiter itl2=100
.include bench/lib/includes.inc
.include bench/lib/supplies.inc
.include $ROOT/build/bench/states.inc

* ---- the controller's lines: state 0 until tsw, then state 4 (set by the control block)
.param tsw=20n
.param s0_si=0 s0_sq=0 s0_ci0=0 s0_ci1=0 s0_ci2=0 s0_cq0=0 s0_cq1=0 s0_cq2=0
.param s4_si=0 s4_sq=0 s4_ci0=0 s4_ci1=0 s4_ci2=0 s4_cq0=0 s4_cq1=0 s4_cq2=0
Vben  ben_s  0 dc {vddl}
Rben  ben_s  ben  200
Vrfen rfen_s 0 dc {vddl}
Rrfen rfen_s rfen 200
Vsi   si_s   0 pwl(0 {s0_si*vddl}  {tsw} {s0_si*vddl}  {tsw+50p} {s4_si*vddl})
Rsi   si_s   si   200
Vsq   sq_s   0 pwl(0 {s0_sq*vddl}  {tsw} {s0_sq*vddl}  {tsw+50p} {s4_sq*vddl})
Rsq   sq_s   sq   200
Vci0  ci0_s  0 pwl(0 {s0_ci0*vddl} {tsw} {s0_ci0*vddl} {tsw+50p} {s4_ci0*vddl})
Rci0  ci0_s  ci0  200
Vci1  ci1_s  0 pwl(0 {s0_ci1*vddl} {tsw} {s0_ci1*vddl} {tsw+50p} {s4_ci1*vddl})
Rci1  ci1_s  ci1  200
Vci2  ci2_s  0 pwl(0 {s0_ci2*vddl} {tsw} {s0_ci2*vddl} {tsw+50p} {s4_ci2*vddl})
Rci2  ci2_s  ci2  200
Vcq0  cq0_s  0 pwl(0 {s0_cq0*vddl} {tsw} {s0_cq0*vddl} {tsw+50p} {s4_cq0*vddl})
Rcq0  cq0_s  cq0  200
Vcq1  cq1_s  0 pwl(0 {s0_cq1*vddl} {tsw} {s0_cq1*vddl} {tsw+50p} {s4_cq1*vddl})
Rcq1  cq1_s  cq1  200
Vcq2  cq2_s  0 pwl(0 {s0_cq2*vddl} {tsw} {s0_cq2*vddl} {tsw+50p} {s4_cq2*vddl})
Rcq2  cq2_s  cq2  200

* ---- the bench's RF source: available power (dBm) on node pdbm, 20 ps between steps; open-circuit
* amplitude 2 sqrt(2 x 50 ohm x P)
Vpw   pdbm 0 pwl(0 -30 5n -30 5.02n -12 10n -12 10.02n -10 15n -10 15.02n -8 20n -8 20.02n -30
+ 29n -30 29.02n -12 34n -12 34.02n -10 59n -10 59.02n -8)
Brf   rf_s 0 v = 2*sqrt(0.1*pwr(10, v(pdbm)/10)) * sin(2*pi*61g*time)
Rrf   rf_s  rfin 50
Rout  rfout 0 50
Xdut rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe

.control
shell rm -f p1db.txt
* states 0 and 4 from the code table (the vectors st_* of states.inc)
foreach b si sq ci0 ci1 ci2 cq0 cq1 cq2
  let x = st_{$b}[0]
  alterparam s0_{$b} = $&x
  let x = st_{$b}[4]
  alterparam s4_{$b} = $&x
end
reset
save v(rf_s) v(rfout)
set wr_singlescale
set wr_vecnames
* trapezoidal integration at reltol 1e-2, maximum step T/10 (as func and wake, where the reason
* is given); the gain reads 0.19 dB low against reltol 1e-3, so op1db_dbm reads up to 0.2 dB low
option method=trap reltol=1e-2
tran 0.41p 64n 0 1.64p
wrdata p1db.txt v(rf_s) v(rfout)
rusage all
.endc
.end
