* GENERATED FILE: written by bench/model.tcl (signoff bench 'model') at corner slow:
* the Verilog-A model's parameters fitted to that corner's transistor runs (bench/model_xtor.sp,
* bench/bias.sp). Copy as model/params/slow.inc.
.model rbcore rovingbeam_core
+ g_re=1.34864292
+ g_im=1.07957729
+ iq_db=-0.352532902
+ iq_deg=0.860229722
+ ri0_re=-3.10634217e-06
+ ri0_im=4.32829908e-05
+ ri1_re=0.165757199
+ ri1_im=0.0320888194
+ ri2_re=0.324386696
+ ri2_im=0.0509661796
+ ri3_re=0.475419191
+ ri3_im=0.0583367406
+ ri4_re=0.618489661
+ ri4_im=0.0555264864
+ ri5_re=0.75362057
+ ri5_im=0.0441435089
+ ri6_re=0.880719388
+ ri6_im=0.02522388
+ rq0_re=4.28637118e-05
+ rq0_im=2.86314158e-06
+ rq1_re=0.16474436
+ rq1_im=0.0307092803
+ rq2_re=0.322627775
+ rq2_im=0.0489215577
+ rq3_re=0.473273643
+ rq3_im=0.0561456173
+ rq4_re=0.616338958
+ rq4_im=0.0535797829
+ rq5_re=0.751837789
+ rq5_im=0.042702867
+ rq6_re=0.879664202
+ rq6_im=0.0244610542
+ tau=1.88573e-09
+ vb1=1.542803
