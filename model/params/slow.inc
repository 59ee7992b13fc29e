* GENERATED FILE: written by bench/model.tcl (signoff bench 'model') at corner slow:
* the Verilog-A model's parameters fitted to that corner's transistor runs (bench/model_xtor.sp,
* bench/bias.sp). Copy as model/params/slow.inc.
.model rbcore rovingbeam_core
+ g_re=1.48438723
+ g_im=0.413413599
+ iq_db=-0.409231666
+ iq_deg=0.998540422
+ ri0_re=-6.02841634e-06
+ ri0_im=2.92518977e-05
+ ri1_re=0.167971543
+ ri1_im=0.027347127
+ ri2_re=0.327616628
+ ri2_im=0.0435102606
+ ri3_re=0.478565298
+ ri3_im=0.0497634632
+ ri4_re=0.621397395
+ ri4_im=0.0477128592
+ ri5_re=0.755417649
+ ri5_im=0.0377371709
+ ri6_re=0.881885152
+ ri6_im=0.0216521243
+ rq0_re=2.91916926e-05
+ rq0_im=5.79230706e-06
+ rq1_re=0.166792873
+ rq1_im=0.0264313048
+ rq2_re=0.325724439
+ rq2_im=0.042147103
+ rq3_re=0.476310918
+ rq3_im=0.0483528609
+ rq4_re=0.619258247
+ rq4_im=0.0464450835
+ rq5_re=0.753667395
+ rq5_im=0.0368520565
+ rq6_re=0.880902429
+ rq6_im=0.0211445514
+ tau=1.39346e-09
+ vb1=1.544397
