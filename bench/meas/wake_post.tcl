# Post script of the wake benches: per-cycle gain and phase of v(rfout) against the incident
# wave v(rf_s)/2 at 61 GHz, from the PD release edge in wake_edges.txt to the end of the run
# (at least 80 ns after the edge). Prints wake_ns (bench/wake.sp, the cold case), or wake_held_ns when called with the
# argument "held" (bench/wake_held.sp, the release after 20 ns of power-down).
source [file join [file dirname [info script]] rf.tcl]
set name wake_ns
if {[llength $argv] == 1 && [lindex $argv 0] eq "held"} { set name wake_held_ns } \
elseif {[llength $argv] != 0} { error "usage: wake_post.tcl ?held?" }
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
set f [open [file join $dir wake_edges.txt] r]; set edges [string trim [read $f]]; close $f
if {[llength $edges] != 1} { error "wake: expected one PD edge, got '$edges'" }
set tpd [rf::num [lindex $edges 0] "PD edge"]
set rows [rf::read_table [file join $dir wake.txt] 3]
set T [expr {1.0/61e9}]
# every cycle from 2 ns before the edge to the end of the run (rf::wake refuses a run whose last
# cycle ends under 80 ns after the edge)
set t {}; set vo {}; set vr {}
foreach r $rows {
    lassign $r x o s
    if {$x >= $tpd - 2e-9} { lappend t $x; lappend vo $o; lappend vr [expr {$s/2.0}] }
}
set cyc [rf::cycle_gain_phase [rf::demod $t $vo $T] [rf::demod $t $vr $T]]
lassign [rf::wake $cyc $tpd] w g p
rf::wake_check $w $tpd [lindex $cyc end 0]
puts [format "wake: %s from the PD edge at %.2f ns: %.2f ns; final gain %.2f dB, phase %.2f deg" $name [expr {$tpd*1e9}] $w $g $p]
puts "$name = [format %.3f $w]"
