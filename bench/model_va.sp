* rovingbeam model bench, model side: the macro's analog part as the Verilog-A model
* (build/model/afe_model.spice: the lumped passives as SPICE around rovingbeam_core) at 61 GHz,
* in the same states as bench/model_xtor.sp (bench/lib/model_ac.inc). The model card rbcore
* comes from model_params.inc in the run's folder (written by bench/model.tcl: the module's
* defaults for the calibration run, then the parameters fitted at the corner).
.include build/model/afe_model.spice
.include model_params.inc
.include bench/lib/iref_src.spice
.include bench/lib/supplies.inc
.include bench/lib/logic_static.inc
.include build/bench/states.inc
Xdut rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe_model
.include bench/lib/model_ac.inc
.end
