* rovingbeam bench fragment: every cell of the macro below the top level. signoff replaces the
* leaf cells' files by its own copies and keeps the levels above them (top, afe, core).
.include cells/top.spice
.include cells/afe.spice
.include cells/core.spice
.include cells/gilbert.spice
.include cells/dac.spice
.include cells/bias.spice
.include cells/lshift.spice
.include cells/outstage.spice
.include passives/hybrid.spice
.include passives/balun.spice
.include passives/lload.spice
.include build/ctrl/ctrl.spice
.include bench/lib/iref_src.spice
