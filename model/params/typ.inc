* GENERATED FILE: written by bench/model.tcl (signoff bench 'model') at corner typ:
* the Verilog-A model's parameters fitted to that corner's transistor runs (bench/model_xtor.sp,
* bench/bias.sp). Copy as model/params/typ.inc.
.model rbcore rovingbeam_core
+ g_re=1.33061589
+ g_im=0.921329997
+ iq_db=-0.144740861
+ iq_deg=0.365367328
+ ri0_re=-5.61836882e-06
+ ri0_im=2.22485088e-05
+ ri1_re=0.164393633
+ ri1_im=0.0278516296
+ ri2_re=0.321953604
+ ri2_im=0.044516345
+ ri3_re=0.472116892
+ ri3_im=0.0510902305
+ ri4_re=0.615315007
+ ri4_im=0.0492405942
+ ri5_re=0.7506026
+ ri5_im=0.0390590472
+ ri6_re=0.879147107
+ ri6_im=0.0225156763
+ rq0_re=2.21125621e-05
+ rq0_im=5.60178783e-06
+ rq1_re=0.163177292
+ rq1_im=0.0274610572
+ rq2_re=0.320036469
+ rq2_im=0.0439811842
+ rq3_re=0.469865894
+ rq3_im=0.0506231325
+ rq4_re=0.613212189
+ rq4_im=0.0488702356
+ rq5_re=0.748900164
+ rq5_im=0.0388826094
+ rq6_re=0.878210021
+ rq6_im=0.0224190609
+ tau=1.49074e-09
+ vb1=1.518393
