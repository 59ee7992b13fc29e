* rovingbeam p1db: output 1 dB compression at 61 GHz in states 0 and 4 (stretch row op1db).
* The controller holds still (bench/lib/logic_static.inc). For each state and available input
* power from -40 to 0 dBm in 2 dB steps, a 1.5 ns transient of the 61 GHz tone from a 50 ohm
* source into the macro with a 50 ohm load; bench/meas/p1db_post.tcl demodulates the last
* 0.5 ns of each run (gain against the incident wave) and interpolates the output power at
* which the gain is 1 dB below the small-signal gain (the -40 dBm run): op1db_dbm, the lower of
* the two states.
.include bench/lib/includes.inc
.include bench/lib/supplies.inc
.include bench/lib/logic_static.inc
.include $ROOT/build/bench/states.inc

Vrf   rf_s  0 sin(0 6.325m 61g)
Rrf   rf_s  rfin 50
Rout  rfout 0 50
Xdut rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe

.control
shell rm -f p1db.txt
set wr_singlescale
set wr_vecnames
set appendwrite
op
* loop vectors live in the const plot, which every later analysis still sees
setplot const
let vlv = op1.v(vl_ref)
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
  let pin = -40
  while pin < 1
    * available power pin dBm: open-circuit amplitude 2 sqrt(2 * 50 * 1e-3 * 10^(pin/10))
    let amp = 2 * sqrt(0.1 * 10^(pin/10))
    alter @vrf[sin] = [ 0 $&amp 61g ]
    tran 0.41p 1.5n 0 0.82p
    wrdata p1db.txt v(rf_s) v(rfout)
    let pin = pin + 2
  end
end
.endc
.end
