* rovingbeam p1db: output 1 dB compression at 61 GHz in states 0 and 4 (stretch row op1db).
* The controller holds still (bench/lib/logic_static.inc). For each state one transient of the
* 61 GHz tone from a 50 ohm source, its available power stepped from -30 to 0 dBm in 3 dB steps
* every 0.6 ns (11 steps), into the macro with a 50 ohm load. bench/meas/p1db_post.tcl takes the
* gain of each step over its last 0.2 ns against the incident wave and interpolates the output
* power at which the gain is 1 dB below the small-signal gain (the -30 dBm step): op1db_dbm,
* the lower of the two states.
.include bench/lib/includes.inc
.include bench/lib/supplies.inc
.include bench/lib/logic_static.inc
.include $ROOT/build/bench/states.inc

* the bench's RF source: open-circuit amplitude 2 sqrt(2 x 50 ohm x P), P stepped every 0.6 ns
* (a 20 ps ramp between steps)
.param ps0=-30
Brf   rf_s 0 v = 2*sqrt(0.1*pwr(10, (ps0 + 3*min(floor(max(time - 0.02n, 0)/0.6n), 10))/10)) * sin(2*pi*61g*time)
Rrf   rf_s  rfin 50
Rout  rfout 0 50
Xdut rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe

.control
shell rm -f p1db.txt
save v(rf_s) v(rfout) v(vl_ref)
set wr_singlescale
set wr_vecnames
set appendwrite
op
setplot const
let vlv = op1.v(vl_ref)
option method=trap reltol=1e-3
foreach k 0 4
  let x = st_si[$k] * vlv
  alter vsi dc = $&x
  let x = st_sq[$k] * vlv
  alter vsq dc = $&x
  let x = st_ci0[$k] * vlv
  alter vci0 dc = $&x
  let x = st_ci1[$k] * vlv
  alter vci1 dc = $&x
  let x = st_ci2[$k] * vlv
  alter vci2 dc = $&x
  let x = st_cq0[$k] * vlv
  alter vcq0 dc = $&x
  let x = st_cq1[$k] * vlv
  alter vcq1 dc = $&x
  let x = st_cq2[$k] * vlv
  alter vcq2 dc = $&x
  tran 0.41p 6.6n 0 0.82p
  wrdata p1db.txt v(rf_s) v(rfout)
end
.endc
.end
