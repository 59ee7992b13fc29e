rovingbeam headroom: largest biased HBT VCE at -20 dBm in (57, 61, 64 GHz) and gain compression at -17 dBm
* Design bench (no row): architecture revision 2, "Gain at 61 GHz"; design review R10, R19.
* The analog part (afe) as transistors with the lumped passives; the controller's outputs held
* static (bench/lib/logic_static.inc) in phase word kst (parameter, default 0). One transient
* of a tone from a 50 ohm source (available power P, open-circuit amplitude 2 sqrt(2 x 50 x P))
* into a 50 ohm load, in segments of 1 ns:
*   0-1 ns   61 GHz, -30 dBm   small-signal gain g30_db over 0.6 to 1.0 ns
*   1-2 ns   57 GHz, -20 dBm
*   2-3 ns   61 GHz, -20 dBm   g20_db over 2.6 to 3.0 ns
*   3-4 ns   64 GHz, -20 dBm
*   4-5 ns   61 GHz, -17 dBm   g17_db over 4.6 to 5.0 ns
* Figures: vce20_max_v, the largest VCE of any biased HBT (collector current over 1 uA, the HBT
* probe build/bench/hbt_afe.inc) from 1.2 to 4.0 ns (the -20 dBm segments, after 0.2 ns of each
* first segment's settling); comp17_db = g17_db - g30_db, the gain change at -17 dBm (over
* -1 dB: the input 1 dB compression point is above -17 dBm); power_mw, VDDA and VDDL power
* (bench supplies) over 0.5 to 1.0 ns. Gains are peak-to-peak of v(rfout)
* against the incident wave v(rf_s)/2, so harmonics enter them: an estimate of the fundamental.
* The AC operating point holds self-heating at its DC value; the tone's extra dissipation is
* small against the 5 ns thermal constant.
.include bench/lib/includes.inc
.include bench/lib/supplies.inc
.include bench/lib/logic_static.inc
.include $ROOT/build/bench/states.inc
.param kst=0
Vkst kst_n 0 dc {kst}

* the tone: amplitude and frequency by segment (bench source behind 50 ohm)
.param a30={2*sqrt(100*1e-6)} a20={2*sqrt(100*1e-5)} a17={2*sqrt(100*2e-5)}
Brf rf_s 0 v = (time < 1n ? a30*sin(2*pi*61g*time) :
+              time < 2n ? a20*sin(2*pi*57g*time) :
+              time < 3n ? a20*sin(2*pi*61g*time) :
+              time < 4n ? a20*sin(2*pi*64g*time) : a17*sin(2*pi*61g*time))
Rrf   rf_s  rfin 50
Rout  rfout 0 50
Xdut rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe

.include $ROOT/build/bench/hbt_afe_save.inc
.control
save v(rf_s) v(rfout) v(vl_ref) v(kst_n) v(vdda) v(vddl) i(vdda) i(vddl)
op
let vlv = v(vl_ref)
let k = v(kst_n)
let x = st_si[k] * vlv
alter vsi dc = $&x
let x = st_sq[k] * vlv
alter vsq dc = $&x
let x = st_ci0[k] * vlv
alter vci0 dc = $&x
let x = st_ci1[k] * vlv
alter vci1 dc = $&x
let x = st_ci2[k] * vlv
alter vci2 dc = $&x
let x = st_cq0[k] * vlv
alter vcq0 dc = $&x
let x = st_cq1[k] * vlv
alter vcq1 dc = $&x
let x = st_cq2[k] * vlv
alter vcq2 dc = $&x
* trapezoidal at reltol 1e-2, maximum step T/10, as func (the reason is there)
option method=trap reltol=1e-2
tran 0.41p 5n 0 1.64p
meas tran so30 pp v(rfout) from=0.6n to=1.0n
meas tran si30 pp v(rf_s) from=0.6n to=1.0n
meas tran so20 pp v(rfout) from=2.6n to=3.0n
meas tran si20 pp v(rf_s) from=2.6n to=3.0n
meas tran so17 pp v(rfout) from=4.6n to=5.0n
meas tran si17 pp v(rf_s) from=4.6n to=5.0n
let g30_db = db(2*so30/si30)
let g20_db = db(2*so20/si20)
let g17_db = db(2*so17/si17)
let comp17_db = g17_db - g30_db
let pwr = v(vdda)*(-i(vdda)) + v(vddl)*(-i(vddl))
meas tran pwr_avg avg pwr from=0.5n to=1.0n
let power_mw = 1000*pwr_avg
print g30_db g20_db g17_db comp17_db power_mw
let hbt_mask = (time ge 1.2n) * (time le 4.0n)
.endc
.include $ROOT/build/bench/hbt_afe.inc
.control
echo "vce20_max_v = $&hbt_vce_max"
echo "vce20 worst device: $hbt_vce_worst"
rusage all
.endc
.end
