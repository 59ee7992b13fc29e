* GENERATED FILE: written by bench/model.tcl (signoff bench 'model') at corner typ:
* the Verilog-A model's parameters fitted to that corner's transistor runs (bench/model_xtor.sp,
* bench/bias.sp). Copy as model/params/typ.inc.
.model rbcore rovingbeam_core
+ g_re=0.92306197
+ g_im=1.49263315
+ iq_db=-0.106448362
+ iq_deg=0.375369743
+ ri0_re=-2.77920243e-06
+ ri0_im=3.44402359e-05
+ ri1_re=0.162526594
+ ri1_im=0.0319935125
+ ri2_re=0.319278462
+ ri2_im=0.0510198015
+ ri3_re=0.469589971
+ ri3_im=0.0585767972
+ ri4_re=0.613000826
+ ri4_im=0.0560023941
+ ri5_re=0.749269927
+ ri5_im=0.0446321138
+ ri6_re=0.878262164
+ ri6_im=0.0255970779
+ rq0_re=3.4084123e-05
+ rq0_im=2.77035852e-06
+ rq1_re=0.161325549
+ rq1_im=0.0311890264
+ rq2_re=0.317269412
+ rq2_im=0.0498931192
+ rq3_re=0.467208673
+ rq3_im=0.057444433
+ rq4_re=0.610669164
+ rq4_im=0.0550674981
+ rq5_re=0.747378105
+ rq5_im=0.0439999701
+ rq6_re=0.877162761
+ rq6_im=0.0252971069
+ tau=1.79327e-09
+ vb1=1.516862
