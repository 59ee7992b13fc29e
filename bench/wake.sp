* rovingbeam wake (design reviews R5, R7, R11, R18): a 61 GHz tone at -20 dBm, power-down
* released from the cold case at 8.5 ns (CLK high), the first edge after the reset synchroniser
* releases (8 ns); the run ends 80 ns after it, enough for a wake up to 26.7 ns (the measurement
* refuses a run under 3 times the figure).
* Cold case: the run starts in power-down, its operating point is every line's power-down
* leakage balance (the drivers off, VBN isolated, every other line pulled to 0 V).
* The controller is its RTL co-simulated through d_cosim (Icarus), driving the macro through the
* kit's standard-cell buffers at transistor level (design review R8); phase word k = 5.
* Figure (bench/meas/wake_post.tcl, from wake.txt and wake_edges.txt): wake_ns, from the PD edge
* to the end of the first 61 GHz cycle after which every cycle stays within 0.5 dB and 3 deg of
* the final state (mean of the last 5 ns); the measurement fails if the last 10 ns drift by more
* than 0.05 dB or 0.3 deg. The held case (power-down for 20 ns, then release) is
* bench/wake_held.sp, outside CI (make wake-held).
* Maximum time step T/10 = 1.64 ps (trapezoidal, reltol 1e-2: see the control block).
* operating point: straight to gmin stepping, 100 iterations a step (plain Newton ends at NaN
* at 85 C; doc/failures.rst)
.option noopiter itl2=100
.include bench/lib/includes.inc
.include bench/lib/supplies.inc
.include bench/lib/clocking.inc
.include bench/lib/ctrl_cosim.inc

* PD: high from the start, released at 8.5 ns (CLK high); 50 ps edge
Vpd   pd_s  0 pwl(0 {vddl} 8.5n {vddl} 8.55n 0)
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
* trapezoidal integration at reltol 1e-2 with a maximum step of T/10 = 1.64 ps, which then binds,
* as in func and p1db (doc/cpu.rst): the figure is a difference within the run. The per-cycle
* demodulation reads a steady sine alike wherever the even step's samples fall (bench/meas/rf.tcl);
* the trapezoid rule that it replaced had single cycles spread by 0.59 deg at fast on this step,
* which the drift check refused (doc/failures.rst)
option method=trap reltol=1e-2
tran 0.41p 88.6n 0 1.64p
meas tran tpd1 when v(pd)=0.5 fall=1
echo "$&tpd1" > wake_edges.txt
wrdata wake.txt v(rfout) v(rf_s)
.endc
.end
