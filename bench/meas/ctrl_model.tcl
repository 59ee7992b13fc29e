# The mixed run (bench/ctrl_model.sp): the controller's RTL (d_cosim) drives the Verilog-A model
# through the 32 phase words; each word's output phase at 61 GHz, over the last ns of its dwell,
# is checked against 11.25 k deg relative to word 0.
#   tclsh bench/meas/ctrl_model.tcl DIR
# From the project's root, with SIGNOFF_HEADER and SIGNOFF_NETLIST (a signoff command bench's:
# the corner's models and cells; the netlist must hold hybrid and balun, and sg13g2_buf_1 or the
# kit's standard-cell library is included) and SIGNOFF_CORNER (the parameter file
# model/params/CORNER.inc). Writes ctrl_model.sp, .spiceinit and ctrl_model_params.inc in DIR,
# runs ngspice there, prints each word's error and 'model_failures = N' (words outside the
# tolerance) and model_word_err_max_deg. Exits non-zero when it can't run.
#
# Tolerance: 9 deg. At 61 GHz the code table's words lie up to 7.7 deg from 11.25 k deg relative
# to word 0 in the model's own AC runs (the model bench at typ, slow and fast: words 1, 9, 17 and
# 25, the table entry (7,1)); 9 deg leaves 1.3 deg for the per-cycle measurement in the
# transient. It catches a wrong sign or quadrant (90 or 180 deg), an I/Q swap and a word mapped
# two or more steps away; a word given its neighbour's codes is off by 11.25 deg plus the
# difference of the two words' table errors (up to 7 deg either way), so it is not always caught
# here: the controller's own bench compares the codes themselves.
source [file join [file dirname [info script]] model.tcl]

set tol 9.0
proc die {msg} { puts stderr "ctrl_model: $msg"; exit 1 }
lassign $argv dir
if {$dir eq "" || ![file isdirectory $dir]} { die "usage: tclsh bench/meas/ctrl_model.tcl DIR (an existing folder)" }
set dir [file normalize $dir]
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { die "$v is not set (run it from a signoff command bench)" }
}
set root [pwd]
set corner $::env(SIGNOFF_CORNER)
foreach f [list build/model/rovingbeam.osdi build/model/afe_model.spice build/ctrl/ctrl_cosim.vvp \
           bench/ctrl_model.sp model/params/$corner.inc] {
    if {![file readable [file join $root $f]]} { die "$f is missing ('make build'; parameters exist for typ, slow, fast)" }
}
set f [open $::env(SIGNOFF_NETLIST) r]; set nl [read $f]; close $f
foreach c {hybrid balun} {
    if {![regexp -line "^\\.subckt\\s+$c\\s" $nl]} { die "the netlist holds no '$c' (list it in the bench's cell)" }
}
# the controller's output buffers: the kit's standard cell, unless the netlist holds it
set extra {}
if {![regexp -line {^\.subckt\s+sg13g2_buf_1\s} $nl]} {
    set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $lib]} { die "no sg13g2_buf_1: '$lib' is missing" }
    lappend extra ".include $lib"
}
file copy -force [file join $root model params $corner.inc] [file join $dir ctrl_model_params.inc]
if {[catch {
    model::spiceinit $dir $root
    model::deck $dir ctrl_model "rovingbeam ctrl_model: controller RTL driving the Verilog-A model (corner $corner)" \
        [file join $root bench ctrl_model.sp] $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root {} $extra
    model::spice $dir ctrl_model
} msg]} { die $msg }

set rows [rf::read_table [file join $dir ctrl_model.txt] 3]
set t {}; set vo {}; set vr {}
foreach r $rows { lappend t [lindex $r 0]; lappend vo [lindex $r 1]; lappend vr [expr {[lindex $r 2]/2.0}] }
set T [expr {1.0/61e9}]
set cyc [rf::cycle_gain_phase [rf::demod $t $vo $T] [rf::demod $t $vr $T]]
# word k's dwell ends at 28 + 4k ns (word k+1 loaded at 24 + 4(k+1) ns): its last ns
set win {}
for {set k 0} {$k < 32} {incr k} { lappend win [list [expr {(27.0 + 4*$k)*1e-9}] [expr {(28.0 + 4*$k)*1e-9}]] }
lassign [model::word_failures [model::word_phases $cyc $win] $tol] n worst errs
set k 0
foreach e $errs {
    puts [format "ctrl_model word %2d: %+.2f deg from 11.25 k (relative to word 0)%s" $k $e [expr {abs($e) > $tol ? "  OUTSIDE" : ""}]]
    incr k
}
puts "ctrl_model: corner $corner, the model (model/params/$corner.inc) driven by the controller's RTL, tolerance $tol deg"
puts [format "model_word_err_max_deg = %.3f" $worst]
puts "model_failures = $n"
