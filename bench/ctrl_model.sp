* rovingbeam ctrl_model: the mixed run. The controller's RTL (d_cosim, bench/lib/ctrl_cosim.inc,
* through the kit's standard-cell buffers) drives the Verilog-A model of the macro's analog part
* (build/model/afe_model.spice, parameters model/params/CORNER.inc through ctrl_model_params.inc,
* which bench/meas/ctrl_model.tcl writes in the run's folder), stepping the 32 phase words with a
* 61 GHz tone at -20 dBm on RFIN. Same timeline and sources as bench/func.sp: power-down until
* 8.5 ns, codes released at the second rising edge (16 ns), word k loaded at 24 + 4k ns
* (k = 1..31); the run ends with word 31's dwell at 152 ns. bench/meas/ctrl_model.tcl writes
* the deck (with the corner's header and cells), runs it and judges ctrl_model.txt (time,
* v(rfout), v(rf_s)): each word's phase over its dwell's last ns against 11.25 k deg from word 0.
.include build/model/afe_model.spice
.include ctrl_model_params.inc
.include bench/lib/iref_src.spice
.include bench/lib/supplies.inc
.include bench/lib/clocking.inc
.include bench/lib/ctrl_cosim.inc

* PD: high from the start, released at 8.5 ns while CLK is high
Vpd   pd_s  0 pwl(0 {vddl} 8.5n {vddl} 8.55n 0)
Rpd   pd_s  pd 200
* the phase word k, changed at CLK's falling edges (22 + 4k ns, k = 1..31), loaded at the next
* rising edge (24 + 4k ns), as in bench/func.sp
Vph0  ph0_s 0 pwl(0 0 26n 0 26.05n {vddl} 30n {vddl} 30.05n 0 34n 0 34.05n {vddl} 38n {vddl}
+ 38.05n 0 42n 0 42.05n {vddl} 46n {vddl} 46.05n 0 50n 0 50.05n {vddl} 54n {vddl} 54.05n 0 58n 0
+ 58.05n {vddl} 62n {vddl} 62.05n 0 66n 0 66.05n {vddl} 70n {vddl} 70.05n 0 74n 0 74.05n {vddl}
+ 78n {vddl} 78.05n 0 82n 0 82.05n {vddl} 86n {vddl} 86.05n 0 90n 0 90.05n {vddl} 94n {vddl}
+ 94.05n 0 98n 0 98.05n {vddl} 102n {vddl} 102.05n 0 106n 0 106.05n {vddl} 110n {vddl} 110.05n 0
+ 114n 0 114.05n {vddl} 118n {vddl} 118.05n 0 122n 0 122.05n {vddl} 126n {vddl} 126.05n 0 130n 0
+ 130.05n {vddl} 134n {vddl} 134.05n 0 138n 0 138.05n {vddl} 142n {vddl} 142.05n 0 146n 0
+ 146.05n {vddl} 150n {vddl} 150.05n 0)
Rph0  ph0_s ph0 200
Vph1  ph1_s 0 pwl(0 0 30n 0 30.05n {vddl} 38n {vddl} 38.05n 0 46n 0 46.05n {vddl} 54n {vddl}
+ 54.05n 0 62n 0 62.05n {vddl} 70n {vddl} 70.05n 0 78n 0 78.05n {vddl} 86n {vddl} 86.05n 0 94n 0
+ 94.05n {vddl} 102n {vddl} 102.05n 0 110n 0 110.05n {vddl} 118n {vddl} 118.05n 0 126n 0
+ 126.05n {vddl} 134n {vddl} 134.05n 0 142n 0 142.05n {vddl} 150n {vddl} 150.05n 0)
Rph1  ph1_s ph1 200
Vph2  ph2_s 0 pwl(0 0 38n 0 38.05n {vddl} 54n {vddl} 54.05n 0 70n 0 70.05n {vddl} 86n {vddl}
+ 86.05n 0 102n 0 102.05n {vddl} 118n {vddl} 118.05n 0 134n 0 134.05n {vddl} 150n {vddl}
+ 150.05n 0)
Rph2  ph2_s ph2 200
Vph3  ph3_s 0 pwl(0 0 54n 0 54.05n {vddl} 86n {vddl} 86.05n 0 118n 0 118.05n {vddl} 150n {vddl}
+ 150.05n 0)
Rph3  ph3_s ph3 200
Vph4  ph4_s 0 pwl(0 0 86n 0 86.05n {vddl} 150n {vddl} 150.05n 0)
Rph4  ph4_s ph4 200

* RF: -20 dBm available from a 50 ohm source (incident wave v(rf_s)/2), 50 ohm load
Vrf   rf_s  0 sin(0 63.25m 61g)
Rrf   rf_s  rfin 50
Rout  rfout 0 50
Xdut rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe_model

.control
shell rm -f ctrl_model.txt
set wr_singlescale
set wr_vecnames
save v(rfout) v(rf_s)
option method=trap reltol=1e-3
tran 0.41p 152n 0 0.82p
wrdata ctrl_model.txt v(rfout) v(rf_s)
rusage all
.endc
.end
