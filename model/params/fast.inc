* GENERATED FILE: written by bench/model.tcl (signoff bench 'model') at corner fast:
* the Verilog-A model's parameters fitted to that corner's transistor runs (bench/model_xtor.sp,
* bench/bias.sp). Copy as model/params/fast.inc.
.model rbcore rovingbeam_core
+ g_re=0.855912043
+ g_im=1.4275602
+ iq_db=0.0846161632
+ iq_deg=-0.0360594835
+ ri0_re=-3.99468756e-06
+ ri0_im=1.75037385e-05
+ ri1_re=0.159882745
+ ri1_im=0.025924785
+ ri2_re=0.314618835
+ ri2_im=0.0417515297
+ ri3_re=0.463573154
+ ri3_im=0.0482408475
+ ri4_re=0.607027081
+ ri4_im=0.0468479916
+ ri5_re=0.743920583
+ ri5_im=0.0373715333
+ ri6_re=0.875259361
+ ri6_im=0.0216926254
+ rq0_re=1.73847903e-05
+ rq0_im=4.11383318e-06
+ rq1_re=0.15857187
+ rq1_im=0.0259958603
+ rq2_re=0.312574117
+ rq2_im=0.0419504663
+ rq3_re=0.461200052
+ rq3_im=0.0486166769
+ rq4_re=0.60482913
+ rq4_im=0.0472898787
+ rq5_re=0.742157162
+ rq5_im=0.0378410693
+ rq6_re=0.874298948
+ rq6_im=0.0219774112
+ tau=1.23117e-09
+ vb1=1.496153
