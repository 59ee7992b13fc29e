# The model bench (signoff command bench 'model'): at one corner, the Verilog-A model's parameters
# from block runs, and its agreement with the transistors on RMS phase error at 61 GHz.
#   tclsh bench/model.tcl       (from the project's root, with signoff's SIGNOFF_* variables)
# Runs, each an ngspice run in $SIGNOFF_DIR through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the
# corner's models and the listed cells as transistors; nothing is cached between benches):
#   1. bias settle: bench/bias.sp (the bias block from 0 V); settle_ns of its slowest line gives
#      the bias state's tau = settle_ns/ln(100), and vb1_v the VB1 line;
#   2. transistors: bench/model_xtor.sp, the macro at 61 GHz in the weights run's 15 states and
#      the 32 phase words (bench/lib/model_ac.inc);
#   3. model calibration: bench/model_va.sp with the module's default parameters: the passives'
#      and output stage's transfer of each cell;
#   4. model: bench/model_va.sp with the fitted parameters (bench/meas/model.tcl, model::fit),
#      written to model_params.inc in $SIGNOFF_DIR (model/params/CORNER.inc are copies of it).
# Prints rms_phase_delta_deg (|model - transistors|, RMS phase error over the 32 words at 61 GHz,
# as sweep defines it), both RMS figures, the RMS gain figures, the fitted parameters
# (iq_gain_ratio_db, iq_phase_deg, gain_i7_db, settle_ns, tau_ns) and model_weights_err_pct (the
# model against the weights run, which the fit should give back). Exits non-zero when a run fails.
source [file join [file dirname [info script]] meas model.tcl]

proc die {msg} { puts stderr "model bench: $msg"; exit 1 }

foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { die "$v is not set (run it through signoff)" }
}
set root [pwd]
set dir $::env(SIGNOFF_DIR)
foreach f {build/model/rovingbeam.osdi build/model/afe_model.spice build/bench/states.inc
           bench/bias.sp bench/model_xtor.sp bench/model_va.sp bench/lib/model_ac.inc} {
    if {![file readable [file join $root $f]]} { die "$f is missing (run 'make build')" }
}
if {[catch {model::spiceinit $dir $root} msg]} { die $msg }
set H $::env(SIGNOFF_HEADER); set N $::env(SIGNOFF_NETLIST); set C $::env(SIGNOFF_CORNER)
proc deck {name title src {drop {}}} {
    global dir H N C root
    if {[catch {model::deck $dir $name "$title (corner $C)" $src $H $N $root $drop} msg]} { die $msg }
}
proc spice {name} {
    global dir
    if {[catch {model::spice $dir $name} text]} { die $text }
    return $text
}

# 1. bias settle
deck settle "rovingbeam model bench: bias block from 0 V" [file join $root bench bias.sp] \
    {^\.include\s+cells/bias\.spice}
set log [spice settle]
set settle [model::figure $log settle_ns]
set vb1 [model::figure $log vb1_v]
set tau [model::tau_ns $settle]

# 2. transistors
deck xtor "rovingbeam model bench: transistors at 61 GHz" [file join $root bench model_xtor.sp]
spice xtor
file rename -force [file join $dir model_ac.txt] [file join $dir xtor_ac.txt]
set xs [model::read_s21 [file join $dir xtor_ac.txt] 47]

# 3. model calibration (the module's defaults)
set f [open [file join $dir model_params.inc] w]
puts $f "* the model bench's calibration card: the module's default parameters\n.model rbcore rovingbeam_core"
close $f
deck va "rovingbeam model bench: Verilog-A model at 61 GHz" [file join $root bench model_va.sp]
spice va
file rename -force [file join $dir model_ac.txt] [file join $dir cal_ac.txt]
set cs [model::read_s21 [file join $dir cal_ac.txt] 47]

# 4. the fitted model
set fit [model::fit [lrange $xs 0 14] [lrange $cs 0 14]]
set f [open [file join $dir model_params.inc] w]
puts $f "* GENERATED FILE: written by bench/model.tcl (signoff bench 'model') at corner $::env(SIGNOFF_CORNER):"
puts $f "* the Verilog-A model's parameters fitted to that corner's transistor runs (bench/model_xtor.sp,"
puts $f "* bench/bias.sp). Copy as model/params/$::env(SIGNOFF_CORNER).inc."
puts $f [model::card $fit $tau $vb1]
close $f
spice va
file rename -force [file join $dir model_ac.txt] [file join $dir va_ac.txt]
set ms [model::read_s21 [file join $dir va_ac.txt] 47]

lassign [model::agreement [lrange $xs 15 46] [lrange $ms 15 46]] xp mp dp xg mg dg
set werr [model::max_rel_diff_pct [lrange $ms 0 14] [lrange $xs 0 14]]
puts "model: corner $::env(SIGNOFF_CORNER), figures from the model and from the schematic (transistors)"
puts [format "xtor_rms_phase_deg = %.4f" $xp]
puts [format "model_rms_phase_deg = %.4f" $mp]
puts [format "rms_phase_delta_deg = %.4f" $dp]
puts [format "xtor_rms_gain_db = %.4f" $xg]
puts [format "model_rms_gain_db = %.4f" $mg]
puts [format "rms_gain_delta_db = %.4f" $dg]
puts [format "iq_gain_ratio_db = %.4f" [dict get $fit iq_db]]
puts [format "iq_phase_deg = %.4f" [dict get $fit iq_deg]]
puts [format "gain_i7_db = %.4f" [rf::db20 [dict get $fit g]]]
puts [format "settle_ns = %.4f" $settle]
puts [format "tau_ns = %.4f" $tau]
puts [format "model_weights_err_pct = %.4g" $werr]
