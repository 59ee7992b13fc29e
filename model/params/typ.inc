* GENERATED FILE: written by bench/model.tcl (signoff bench 'model') at corner typ:
* the Verilog-A model's parameters fitted to that corner's transistor runs (bench/model_xtor.sp,
* bench/bias.sp). Copy as model/params/typ.inc.
.model rbcore rovingbeam_core
+ g_re=1.33063726
+ g_im=0.921404176
+ iq_db=-0.14474093
+ iq_deg=0.365370491
+ ri0_re=-5.61788472e-06
+ ri0_im=2.22482821e-05
+ ri1_re=0.164393153
+ ri1_im=0.0278516451
+ ri2_re=0.321952838
+ ri2_im=0.044516415
+ ri3_re=0.472116012
+ ri3_im=0.0510903495
+ ri4_re=0.615314166
+ ri4_im=0.0492407542
+ ri5_re=0.750601934
+ ri5_im=0.0390592038
+ ri6_re=0.879146731
+ ri6_im=0.0225157892
+ rq0_re=2.21123375e-05
+ rq0_im=5.60130525e-06
+ rq1_re=0.163176822
+ rq1_im=0.027461062
+ rq2_re=0.320035715
+ rq2_im=0.0439812386
+ rq3_re=0.469865026
+ rq3_im=0.0506232302
+ rq4_re=0.613211357
+ rq4_im=0.0488703787
+ rq5_re=0.748899502
+ rq5_im=0.0388827514
+ rq6_re=0.878209648
+ rq6_im=0.0224191687
+ tau=1.20823e-09
+ vb1=1.518393
