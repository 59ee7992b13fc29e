* GENERATED FILE: written by bench/model.tcl (signoff bench 'model') at corner slow:
* the Verilog-A model's parameters fitted to that corner's transistor runs (bench/model_xtor.sp,
* bench/bias.sp). Copy as model/params/slow.inc.
.model rbcore rovingbeam_core
+ g_re=1.36070085
+ g_im=-0.0306265641
+ iq_db=-0.41381017
+ iq_deg=1.09979508
+ ri0_re=-1.44007305e-05
+ ri0_im=3.52447232e-05
+ ri1_re=0.169164589
+ ri1_im=0.0269070722
+ ri2_re=0.332329281
+ ri2_im=0.0421356617
+ ri3_re=0.482679636
+ ri3_im=0.04823959
+ ri4_re=0.626352807
+ ri4_im=0.0458461916
+ ri5_re=0.758374475
+ ri5_im=0.036325409
+ ri6_re=0.884879667
+ ri6_im=0.0203467248
+ rq0_re=3.52679742e-05
+ rq0_im=1.40358946e-05
+ rq1_re=0.167791931
+ rq1_im=0.0260040538
+ rq2_re=0.330450105
+ rq2_im=0.0405874046
+ rq3_re=0.480239614
+ rq3_im=0.0466637035
+ rq4_re=0.624316075
+ rq4_im=0.0444090475
+ rq5_re=0.756557065
+ rq5_im=0.0354627198
+ rq6_re=0.884067958
+ rq6_im=0.0195587913
+ tau=2.26543e-09
+ vb1=1.580242
