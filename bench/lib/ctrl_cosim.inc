* rovingbeam bench fragment: the controller's RTL (rtl/ctrl.sv through rtl/ctrl_cosim.sv,
* compiled by Icarus into build/ctrl/ctrl_cosim.vvp) co-simulated by ngspice's d_cosim, for the
* long RF transients (func, wake), where the standard cells at transistor level would cost about
* 20 ms a time point (design review R8; measured, doc/rates.txt). Its outputs drive the macro
* through the kit's standard-cell buffers at transistor level (sg13g2_buf_1 on VDDL), as the
* flip-flops' output stages would; the bridges switch at VDDL/2 with 10 ps of delay and 50 ps
* edges; an unknown output reads VDDL/2, a level that no valid state has (design review R27). Nets in: clk rst_n pd ph0..ph4; nets out: ben rfen si sq ci0..ci2 cq0..cq2.
aadc [clk rst_n pd ph0 ph1 ph2 ph3 ph4] [d_clk d_rst d_pd d_p0 d_p1 d_p2 d_p3 d_p4] ctl_in
.model ctl_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
actl [d_clk d_rst d_pd d_p0 d_p1 d_p2 d_p3 d_p4]
+    [d_ben d_rf d_si d_sq d_ci0 d_ci1 d_ci2 d_cq0 d_cq1 d_cq2] null ctl_rtl
.model ctl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_cosim.vvp"] delay=10p
adac [d_ben d_rf d_si d_sq d_ci0 d_ci1 d_ci2 d_cq0 d_cq1 d_cq2]
+    [q_ben q_rf q_si q_sq q_ci0 q_ci1 q_ci2 q_cq0 q_cq1 q_cq2] ctl_out
.model ctl_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=50p t_fall=50p
Xb_ben ben q_ben vddl 0 sg13g2_buf_1
Xb_rf rfen q_rf vddl 0 sg13g2_buf_1
Xb_si si q_si vddl 0 sg13g2_buf_1
Xb_sq sq q_sq vddl 0 sg13g2_buf_1
Xb_ci0 ci0 q_ci0 vddl 0 sg13g2_buf_1
Xb_ci1 ci1 q_ci1 vddl 0 sg13g2_buf_1
Xb_ci2 ci2 q_ci2 vddl 0 sg13g2_buf_1
Xb_cq0 cq0 q_cq0 vddl 0 sg13g2_buf_1
Xb_cq1 cq1 q_cq1 vddl 0 sg13g2_buf_1
Xb_cq2 cq2 q_cq2 vddl 0 sg13g2_buf_1
