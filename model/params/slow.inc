* GENERATED FILE: written by bench/model.tcl (signoff bench 'model') at corner slow:
* the Verilog-A model's parameters fitted to that corner's transistor runs (bench/model_xtor.sp,
* bench/bias.sp). Copy as model/params/slow.inc.
.model rbcore rovingbeam_core
+ g_re=1.48444467
+ g_im=0.413481789
+ iq_db=-0.409232345
+ iq_deg=0.998540992
+ ri0_re=-6.0277344e-06
+ ri0_im=2.92515972e-05
+ ri1_re=0.167970756
+ ri1_im=0.0273471639
+ ri2_re=0.327615383
+ ri2_im=0.0435103899
+ ri3_re=0.478563881
+ ri3_im=0.0497636783
+ ri4_re=0.62139606
+ ri4_im=0.0477131469
+ ri5_re=0.755416597
+ ri5_im=0.0377374444
+ ri6_re=0.881884565
+ ri6_im=0.0216523182
+ rq0_re=2.91913905e-05
+ rq0_im=5.79162992e-06
+ rq1_re=0.166792112
+ rq1_im=0.0264313358
+ rq2_re=0.325723231
+ rq2_im=0.0421472194
+ rq3_re=0.476309536
+ rq3_im=0.048353054
+ rq4_re=0.619256944
+ rq4_im=0.0464453526
+ rq5_re=0.753666368
+ rq5_im=0.0368523168
+ rq6_re=0.880901856
+ rq6_im=0.0211447378
+ tau=1.15604e-09
+ vb1=1.544397
