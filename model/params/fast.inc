* GENERATED FILE: written by bench/model.tcl (signoff bench 'model') at corner fast:
* the Verilog-A model's parameters fitted to that corner's transistor runs (bench/model_xtor.sp,
* bench/bias.sp). Copy as model/params/fast.inc.
.model rbcore rovingbeam_core
+ g_re=0.233460219
+ g_im=1.72629333
+ iq_db=0.0999506802
+ iq_deg=0.0985859905
+ ri0_re=-6.23056767e-07
+ ri0_im=2.82876536e-05
+ ri1_re=0.158386237
+ ri1_im=0.029726779
+ ri2_re=0.312507424
+ ri2_im=0.0477526144
+ ri3_re=0.461651549
+ ri3_im=0.0551993878
+ ri4_re=0.605285241
+ ri4_im=0.0531406258
+ ri5_re=0.743031256
+ ri5_im=0.0426120399
+ ri6_re=0.874646249
+ ri6_im=0.0245929298
+ rq0_re=2.80940223e-05
+ rq0_im=7.77160461e-07
+ rq1_re=0.156959947
+ rq1_im=0.0294024548
+ rq2_re=0.310174536
+ rq2_im=0.0473992594
+ rq3_re=0.458933671
+ rq3_im=0.0549653683
+ rq4_re=0.602662251
+ rq4_im=0.0530743215
+ rq5_re=0.74093115
+ rq5_im=0.0426801632
+ rq6_re=0.87344015
+ rq6_im=0.0246989704
+ tau=1.64145e-09
+ vb1=1.494708
