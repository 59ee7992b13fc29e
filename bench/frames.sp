* rovingbeam frames: a train of three chirp frames through the Verilog-A model (make frames,
* doc/frames.png), the radar's duty cycle that is too long a record for the transistors. The
* macro's analog part is the model (build/model/afe_model.spice: the lumped passives as SPICE
* around rovingbeam_core, parameters model/params/typ.inc from the model bench at typ); the
* controller is its RTL through d_cosim (bench/lib/ctrl_cosim.inc), clocked at 250 MHz.
* Timeline: PD falls at 8.5, 68.5 and 128.5 ns (CLK high) and rises again 40 ns later (48.5,
* 108.5, 168.5 ns): each frame is a wake from power-down, the codes released by the controller at
* the second rising edge (7.5 ns after PD falls), then eight clocks; 20 ns of power-down between
* frames. The phase word counts up one step each clock (bit b a square wave of period 8 x 2^b ns,
* changed at CLK's falling edges), so it changes at every clock of a frame, and the frames start
* at the words 3, 18 and 1.
* 61 GHz tone at -20 dBm available from 50 ohm (incident wave v(rf_s)/2), 50 ohm load.
* doc/plot_frames.tcl reads frames.txt (time, v(rfout), v(rf_s), v(pd)).
.include build/model/afe_model.spice
.include model/params/typ.inc
.include bench/lib/iref_src.spice
.include bench/lib/supplies.inc
.include bench/lib/clocking.inc
.include bench/lib/ctrl_cosim.inc

Vpd   pd_s  0 pwl(0 {vddl} 8.5n {vddl} 8.55n 0 48.5n 0 48.55n {vddl} 68.5n {vddl} 68.55n 0
+ 108.5n 0 108.55n {vddl} 128.5n {vddl} 128.55n 0 168.5n 0 168.55n {vddl})
Rpd   pd_s  pd 200
* phase word: bit b high from 2 + 4 x 2^b ns for 4 x 2^b ns, period 8 x 2^b ns (50 ps edges)
Vph0  ph0_s 0 pulse(0 {vddl} 6n 50p 50p 3.95n 8n)
Rph0  ph0_s ph0 200
Vph1  ph1_s 0 pulse(0 {vddl} 10n 50p 50p 7.95n 16n)
Rph1  ph1_s ph1 200
Vph2  ph2_s 0 pulse(0 {vddl} 18n 50p 50p 15.95n 32n)
Rph2  ph2_s ph2 200
Vph3  ph3_s 0 pulse(0 {vddl} 34n 50p 50p 31.95n 64n)
Rph3  ph3_s ph3 200
Vph4  ph4_s 0 pulse(0 {vddl} 66n 50p 50p 63.95n 128n)
Rph4  ph4_s ph4 200

Vrf   rf_s  0 sin(0 63.25m 61g)
Rrf   rf_s  rfin 50
Rout  rfout 0 50
Xdut rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe_model

.control
pre_osdi $ROOT/build/model/rovingbeam.osdi
shell rm -f frames.txt
set wr_singlescale
set wr_vecnames
save v(rfout) v(rf_s) v(pd)
option method=trap reltol=1e-3
tran 0.41p 172n 0 0.82p
wrdata frames.txt v(rfout) v(rf_s) v(pd)
rusage all
.endc
.end
