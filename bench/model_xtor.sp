* rovingbeam model bench, transistor side: the macro's analog part (every block as transistors,
* lumped passives) at 61 GHz, in the weights run's 15 states and the 32 phase words
* (bench/lib/model_ac.inc). Run by bench/model.tcl with the corner's header and cells; the
* controller holds still in AC, so its outputs are bench sources (bench/lib/logic_static.inc).
.include cells/afe.spice
.include cells/core.spice
.include bench/lib/iref_src.spice
.include bench/lib/supplies.inc
.include bench/lib/logic_static.inc
.include build/bench/states.inc
Xdut rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe
.include bench/lib/model_ac.inc
.end
