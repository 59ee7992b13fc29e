* GENERATED FILE: written by bench/model.tcl (signoff bench 'model') at corner fast:
* the Verilog-A model's parameters fitted to that corner's transistor runs (bench/model_xtor.sp,
* bench/bias.sp). Copy as model/params/fast.inc.
.model rbcore rovingbeam_core
+ g_re=0.85592386
+ g_im=1.42749213
+ iq_db=0.0846158834
+ iq_deg=-0.0360636041
+ ri0_re=-3.99505682e-06
+ ri0_im=1.75039851e-05
+ ri1_re=0.159883008
+ ri1_im=0.0259247397
+ ri2_re=0.314619257
+ ri2_im=0.0417514346
+ ri3_re=0.463573638
+ ri3_im=0.0482407182
+ ri4_re=0.607027547
+ ri4_im=0.0468478468
+ ri5_re=0.743920953
+ ri5_im=0.0373714032
+ ri6_re=0.87525957
+ ri6_im=0.0216925377
+ rq0_re=1.7385033e-05
+ rq0_im=4.11420394e-06
+ rq1_re=0.158572133
+ rq1_im=0.0259958258
+ rq2_re=0.312574541
+ rq2_im=0.0419503868
+ rq3_re=0.461200541
+ rq3_im=0.0486165654
+ rq4_re=0.604829602
+ rq4_im=0.0472897482
+ rq5_re=0.742157538
+ rq5_im=0.0378409508
+ rq6_re=0.874299161
+ rq6_im=0.0219773265
+ tau=1.39804e-09
+ vb1=1.496153
