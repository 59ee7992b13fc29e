* rovingbeam held wake (design reviews R5, R12): the wake bench's macro and tone, with power-down
* released first from the cold case at 12.5 ns, set again at 52.5 ns (CLK high) once the macro has
* settled, and released after 20 ns of power-down at 72.5 ns; the run ends 80 ns after that edge.
* Figure (bench/meas/wake_post.tcl held): wake_held_ns, from the second PD release, by the wake
* bench's definition. Outside CI (make wake-held, typ); it records the held case beside the
* cold one.
* Maximum time step T/10 = 1.64 ps (trapezoidal, reltol 1e-2: see the control block).
.include bench/lib/includes.inc
.include bench/lib/supplies.inc
.include bench/lib/clocking.inc
.include bench/lib/ctrl_cosim.inc

* PD: high from the start, released at 12.5 ns, high again at 52.5 ns, released at 72.5 ns (each
* edge while CLK is high); 50 ps edges
Vpd   pd_s  0 pwl(0 {vddl} 12.5n {vddl} 12.55n 0 52.5n 0 52.55n {vddl} 72.5n {vddl} 72.55n 0)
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

* RF: -20 dBm available from a 50 ohm source (incident wave v(rf_s)/2, 31.6 mV peak), 50 ohm load
Vrf   rf_s  0 sin(0 63.25m 61g)
Rrf   rf_s  rfin 50
Rout  rfout 0 50

* the macro's analog part; the controller is the RTL through d_cosim (bench/lib/ctrl_cosim.inc)
Xdut rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe

.control
shell rm -f wake.txt wake_edges.txt
set wr_singlescale
set wr_vecnames
save v(rfout) v(rf_s) v(pd)
* trapezoidal integration at reltol 1e-2 with a maximum step of T/10 = 1.64 ps, as the wake bench
* (its control block gives the reason)
option method=trap reltol=1e-2
tran 0.41p 152.6n 0 1.64p
meas tran tpd2 when v(pd)=0.5 fall=2
echo "$&tpd2" > wake_edges.txt
wrdata wake.txt v(rfout) v(rf_s)
.endc
.end
