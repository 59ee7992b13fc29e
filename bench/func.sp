* rovingbeam func: the whole macro doing its job. The controller (its RTL through d_cosim, driving
* the macro through the kit's standard-cell buffers at transistor level) wakes the macro from the
* cold case, steps the phase word k = 1..31 and back to 0, one word a clock (4 ns a state), with
* a 61 GHz tone at -20 dBm on RFIN, and ends with a power-down entry from the biased state.
* Timeline (bench/meas/func_post.tcl holds the same times): power-down until 8.5 ns (CLK high);
* codes and RF enable released by the controller at the second rising edge after that (16 ns),
* word 0 held, unread, through the wake; word k loaded at 20 + 4k ns (k = 1..31), word 0 again at
* 148 ns, so every step k -> k+1 and 31 -> 0 is made; each state read over the last 1 ns of its
* dwell (a code change settles in 2.1 to 2.9 ns over the corners); PD rises at 152.5 ns; the run
* ends at 161.5 ns, after the last HBT has fallen under 1 uA (the output cascodes, whose emitters
* drift up to their base through the long ties: 7.4, 6.6 and 7.9 ns after PD at typ, slow and
* fast, pdentry). The wake's slow tail (state 0 held: +0.05 dB and +0.2 deg at 28 ns against
* 60 ns, typ) stays in the first states read.
* Figures (bench/meas/func_post.tcl from func.txt): states_in_order (the phase over each state's
* read; a step k -> k+1, 31 -> 0 included, counts when it advances by 0 to 22.5 deg) and
* power_mw (largest mean VDDA.I + VDDL.I over a state's dwell). vce_max_v (largest V_CE of any
* biased HBT, collector current over 1 uA, over the whole run: power-down, wake, all 32 states and
* the power-down entry) comes from the probe build/bench/hbt_afe.inc (made by 'make build' from
* the netlists); it is printed only if no HBT carries over 1 uA at more than 0.1 V V_CE in the
* run's last 0.5 ns (in power-down the Gilbert pairs carry the tone's displacement current at
* V_CE near 0).
* Maximum time step T/10 = 1.64 ps (trapezoidal, reltol 1e-2: see the control block).
* operating point: straight to gmin stepping, 100 iterations a step (plain Newton ends at NaN
* at 85 C; doc/failures.rst)
.option noopiter itl2=100
.include bench/lib/includes.inc
.include bench/lib/supplies.inc
.include bench/lib/clocking.inc
.include bench/lib/ctrl_cosim.inc

* PD: high from the start (cold case), released at 8.5 ns while CLK is high (the reset
* synchroniser has released at the 8 ns edge), and raised again at 152.5 ns (CLK high) for the
* power-down entry from the biased state (design review R17)
Vpd   pd_s  0 pwl(0 {vddl} 8.5n {vddl} 8.55n 0 152.5n 0 152.55n {vddl})
Rpd   pd_s  pd 200
* the phase word k, changed at CLK's falling edges (18 + 4k ns, k = 1..31, then 0 again at
* 146 ns), loaded at the next rising edge (20 + 4k ns)
Vph0  ph0_s 0 pwl(0 0 22n 0 22.05n {vddl} 26n {vddl} 26.05n 0 30n 0 30.05n {vddl} 34n {vddl}
+ 34.05n 0 38n 0 38.05n {vddl} 42n {vddl} 42.05n 0 46n 0 46.05n {vddl} 50n {vddl} 50.05n 0 54n 0
+ 54.05n {vddl} 58n {vddl} 58.05n 0 62n 0 62.05n {vddl} 66n {vddl} 66.05n 0 70n 0 70.05n {vddl}
+ 74n {vddl} 74.05n 0 78n 0 78.05n {vddl} 82n {vddl} 82.05n 0 86n 0 86.05n {vddl} 90n {vddl}
+ 90.05n 0 94n 0 94.05n {vddl} 98n {vddl} 98.05n 0 102n 0 102.05n {vddl} 106n {vddl} 106.05n 0
+ 110n 0 110.05n {vddl} 114n {vddl} 114.05n 0 118n 0 118.05n {vddl} 122n {vddl} 122.05n 0 126n 0
+ 126.05n {vddl} 130n {vddl} 130.05n 0 134n 0 134.05n {vddl} 138n {vddl} 138.05n 0 142n 0
+ 142.05n {vddl} 146n {vddl} 146.05n 0)
Rph0  ph0_s ph0 200
Vph1  ph1_s 0 pwl(0 0 26n 0 26.05n {vddl} 34n {vddl} 34.05n 0 42n 0 42.05n {vddl} 50n {vddl}
+ 50.05n 0 58n 0 58.05n {vddl} 66n {vddl} 66.05n 0 74n 0 74.05n {vddl} 82n {vddl} 82.05n 0 90n 0
+ 90.05n {vddl} 98n {vddl} 98.05n 0 106n 0 106.05n {vddl} 114n {vddl} 114.05n 0 122n 0
+ 122.05n {vddl} 130n {vddl} 130.05n 0 138n 0 138.05n {vddl} 146n {vddl} 146.05n 0)
Rph1  ph1_s ph1 200
Vph2  ph2_s 0 pwl(0 0 34n 0 34.05n {vddl} 50n {vddl} 50.05n 0 66n 0 66.05n {vddl} 82n {vddl}
+ 82.05n 0 98n 0 98.05n {vddl} 114n {vddl} 114.05n 0 130n 0 130.05n {vddl} 146n {vddl} 146.05n 0)
Rph2  ph2_s ph2 200
Vph3  ph3_s 0 pwl(0 0 50n 0 50.05n {vddl} 82n {vddl} 82.05n 0 114n 0 114.05n {vddl} 146n {vddl}
+ 146.05n 0)
Rph3  ph3_s ph3 200
Vph4  ph4_s 0 pwl(0 0 82n 0 82.05n {vddl} 146n {vddl} 146.05n 0)
Rph4  ph4_s ph4 200

* RF: -20 dBm available from a 50 ohm source (incident wave v(rf_s)/2), 50 ohm load
Vrf   rf_s  0 sin(0 63.25m 61g)
Rrf   rf_s  rfin 50
Rout  rfout 0 50

* the macro's analog part; the controller is the RTL through d_cosim (bench/lib/ctrl_cosim.inc)
Xdut rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe

.include $ROOT/build/bench/hbt_afe_save.inc
.control
shell rm -f func.txt
set wr_singlescale
set wr_vecnames
* keep only what the figures need (the HBT nodes are saved by the include above)
save v(rfout) v(rf_s) v(vdda) v(vddl) i(vdda) i(vddl)
* trapezoidal integration at reltol 1e-2, maximum step T/10 = 1.64 ps, which then binds (about
* 610 points a ns). At reltol 1e-3 the truncation error held the step at 0.74 ps (1,345 points a
* ns, whatever the maximum step or trtol). On 40 ns of func at typ (the wake and states 0 to 3)
* the two agreed within 0.4 deg on every state step and within 0.01 dB and 0.05 deg on the
* wake's gain and phase trend; the absolute phase moved by 23 deg and the gain by 0.19 dB (low),
* which no figure reads alone (each is a difference within one run, a power, or a voltage); CPU
* 570 s against 1,286 s (doc/cpu.rst)
option method=trap reltol=1e-2
tran 0.41p 161.5n 0 1.64p
let pa = v(vdda) * (-i(vdda))
let pl = v(vddl) * (-i(vddl))
wrdata func.txt v(rfout) v(rf_s) pa pl
let hbt_mask = time ge 0
.endc
.include $ROOT/build/bench/hbt_afe.inc
.control
let vce_run = hbt_vce_max
* the entry's end: the same probe over the run's last 0.5 ns
let t_last = vecmax(time)
let hbt_mask = time ge (t_last - 0.5n)
.endc
.include $ROOT/build/bench/hbt_afe.inc
.control
if hbt_vce_max > 0.1
  echo "func: $hbt_vce_worst carries over 1 uA at $&hbt_vce_max V V_CE in the run's last 0.5 ns: the run ends inside the power-down entry"
else
  echo "vce_max_v = $&vce_run"
end
.endc
.end
