# Post script of the wake bench: per-cycle gain and phase of v(rfout) against the incident wave
# v(rf_s)/2 at 61 GHz; wake_ns for the cold release (first PD edge) and wake_held_ns for the
# release after a 20 ns power-down (second edge), each over the 100 ns that follow its edge.
source [file join [file dirname [info script]] rf.tcl]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
set f [open [file join $dir wake_edges.txt] r]; set edges [string trim [read $f]]; close $f
if {[llength $edges] != 2} { error "wake: expected two PD edges, got '$edges'" }
lassign $edges t1 t2
set t1 [rf::num $t1 "first PD edge"]; set t2 [rf::num $t2 "second PD edge"]
set rows [rf::read_table [file join $dir wake.txt] 3]
set T [expr {1.0/61e9}]
proc window {rows a b} {
    set t {}; set vo {}; set vr {}
    foreach r $rows {
        lassign $r x o s
        if {$x >= $a && $x <= $b} { lappend t $x; lappend vo $o; lappend vr [expr {$s/2.0}] }
    }
    list $t $vo $vr
}
set res {}
foreach {name tpd tend} [list wake_ns $t1 [expr {$t1 + 100e-9}] wake_held_ns $t2 [expr {$t2 + 100e-9}]] {
    if {[lindex $rows end 0] < $tend - 0.5e-9} { error "wake: the run ends before [expr {$tend*1e9}] ns" }
    lassign [window $rows [expr {$tpd - 2e-9}] $tend] t vo vr
    set cyc [rf::cycle_gain_phase [rf::demod $t $vo $T] [rf::demod $t $vr $T]]
    lassign [rf::wake $cyc $tpd] w g p
    rf::wake_check $w $tpd [lindex $cyc end 0]
    puts [format "wake: %s from the PD edge at %.2f ns: %.2f ns; final gain %.2f dB, phase %.2f deg" $name [expr {$tpd*1e9}] $w $g $p]
    lappend res $name $w
}
foreach {n v} $res { puts "$n = [format %.3f $v]" }
