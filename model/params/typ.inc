* GENERATED FILE: written by bench/model.tcl (signoff bench 'model') at corner typ:
* the Verilog-A model's parameters fitted to that corner's transistor runs (bench/model_xtor.sp,
* bench/bias.sp). Copy as model/params/typ.inc.
.model rbcore rovingbeam_core
+ g_re=1.43005653
+ g_im=0.416711671
+ iq_db=-0.148167832
+ iq_deg=0.448506192
+ ri0_re=-1.39387509e-05
+ ri0_im=2.7862832e-05
+ ri1_re=0.165297302
+ ri1_im=0.0282730655
+ ri2_re=0.326371236
+ ri2_im=0.0445307159
+ ri3_re=0.475945406
+ ri3_im=0.0512350405
+ ri4_re=0.620144864
+ ri4_im=0.0489774901
+ ri5_re=0.753499921
+ ri5_im=0.0389791466
+ ri6_re=0.882197224
+ ri6_im=0.0219357034
+ rq0_re=2.77184442e-05
+ rq0_im=1.38423855e-05
+ rq1_re=0.163937415
+ rq1_im=0.0278866914
+ rq2_re=0.32454916
+ rq2_im=0.0437875422
+ rq3_re=0.473603976
+ rq3_im=0.0505661981
+ rq4_re=0.618230557
+ rq4_im=0.0484292607
+ rq5_re=0.751782089
+ rq5_im=0.0388173423
+ rq6_re=0.881509071
+ rq6_im=0.0215602351
+ tau=2.25609e-09
+ vb1=1.549946
