* rovingbeam wake and power-down entry under the HBT probe (design review R16, R17): a 61 GHz
* tone at -20 dBm; power-down released from the cold case at 12.5 ns (CLK high), the codes and
* ENA released by the controller at the second edge (20 ns), and power-down set again at 40.5 ns
* (CLK high) from the biased state; the run ends at 50 ns.
* Figures: vce_wake_v, the largest V_CE of any biased HBT (collector current over 1 uA, the
* probe build/bench/hbt_afe.inc) from the release to the entry (12.5 to 40.5 ns); vce_entry_v,
* the same from the entry to the end (40.5 to 50 ns); each with the device. A design bench, no
* row: hbt_vce (func) is the row.
* The controller is its RTL co-simulated through d_cosim (Icarus); phase word k = 5.
* Maximum time step T/10 = 1.64 ps, trapezoidal at reltol 1e-2, as func (the reason is there).
.include bench/lib/includes.inc
.include bench/lib/supplies.inc
.include bench/lib/clocking.inc
.include bench/lib/ctrl_cosim.inc

* PD: high from the start, released at 12.5 ns, set again at 40.5 ns (each while CLK is high)
Vpd   pd_s  0 pwl(0 {vddl} 12.5n {vddl} 12.55n 0 40.5n 0 40.55n {vddl})
Rpd   pd_s  pd 200
* phase word k = 5 (binary 00101)
Vph0  ph0_s 0 dc {vddl}
Rph0  ph0_s ph0 200
Vph1  ph1_s 0 dc 0
Rph1  ph1_s ph1 200
Vph2  ph2_s 0 dc {vddl}
Rph2  ph2_s ph2 200
Vph3  ph3_s 0 dc 0
Rph3  ph3_s ph3 200
Vph4  ph4_s 0 dc 0
Rph4  ph4_s ph4 200

* RF: -20 dBm available from a 50 ohm source, 50 ohm load
Vrf   rf_s  0 sin(0 63.25m 61g)
Rrf   rf_s  rfin 50
Rout  rfout 0 50

Xdut rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe

.include $ROOT/build/bench/hbt_afe_save.inc
.control
shell rm -f pdentry.txt
set wr_singlescale
set wr_vecnames
save v(rfout) v(rf_s) v(pd) v(xdut.pda) v(xdut.ena) v(xdut.vbn) v(xdut.vcn) v(xdut.vb1)
+ v(xdut.vqh) v(xdut.vql) v(xdut.vbo) v(xdut.xout.cb) v(xdut.xout.tail)
option method=trap reltol=1e-2
tran 0.41p 50n 0 1.64p
wrdata pdentry.txt v(rfout) v(rf_s) v(xdut.pda) v(xdut.ena) v(xdut.vbn) v(xdut.vcn) v(xdut.vb1)
+ v(xdut.vqh) v(xdut.vql) v(xdut.vbo) v(xdut.xout.cb) v(xdut.xout.tail)
let hbt_mask = (time ge 12.5n) * (time lt 40.5n)
.endc
.include $ROOT/build/bench/hbt_afe.inc
.control
echo "vce_wake_v = $&hbt_vce_max"
echo "pdentry: wake window worst $hbt_vce_worst"
let hbt_mask = time ge 40.5n
.endc
.include $ROOT/build/bench/hbt_afe.inc
.control
echo "vce_entry_v = $&hbt_vce_max"
echo "pdentry: entry window worst $hbt_vce_worst"
rusage all
.endc
.end
