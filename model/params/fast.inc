* GENERATED FILE: written by bench/model.tcl (signoff bench 'model') at corner fast:
* the Verilog-A model's parameters fitted to that corner's transistor runs (bench/model_xtor.sp,
* bench/bias.sp). Copy as model/params/fast.inc.
.model rbcore rovingbeam_core
+ g_re=1.24564793
+ g_im=1.04055448
+ iq_db=0.0828313255
+ iq_deg=0.0251702854
+ ri0_re=-1.16347708e-05
+ ri0_im=2.29647049e-05
+ ri1_re=0.160058797
+ ri1_im=0.0269352561
+ ri2_re=0.31794599
+ ri2_im=0.0427674585
+ ri3_re=0.466171382
+ ri3_im=0.0496701316
+ ri4_re=0.610784916
+ ri4_im=0.0478849648
+ ri5_re=0.745985465
+ ri5_im=0.0384322018
+ ri6_re=0.877903047
+ ri6_im=0.0217601688
+ rq0_re=2.27750871e-05
+ rq0_im=1.17373152e-05
+ rq1_re=0.158659927
+ rq1_im=0.0270224651
+ rq2_re=0.316072172
+ rq2_im=0.0427723992
+ rq3_re=0.463813419
+ rq3_im=0.0498516457
+ rq4_re=0.60884227
+ rq4_im=0.0481922408
+ rq5_re=0.74425366
+ rq5_im=0.0389420578
+ rq6_re=0.877256884
+ rq6_im=0.0218149197
+ tau=2.79382e-09
+ vb1=1.526942
