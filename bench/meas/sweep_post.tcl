# Post script of the sweep bench: reads sweep.txt (32 blocks, one a state k = 0..31, columns
# frequency re/im S21 re/im S11 re/im S22) from the run folder and prints the figures of the rows
# rms_phase, rms_gain, gain_avg and input_match, and s22_max_db (output match, a datasheet figure
# with no row); gain_57_db, gain_61_db and gain_64_db, the mean gain over the 32 states at the band
# edges and centre (the load's tuning, design review R25; no row). Fails on missing or short data.
source [file join [file dirname [info script]] rf.tcl]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
set blocks [rf::read_blocks [file join $dir sweep.txt] 7]
if {[llength $blocks] != 32} { error "sweep: expected 32 states, found [llength $blocks]" }
set nf [llength [lindex $blocks 0]]
if {$nf != 15} { error "sweep: expected 15 frequency points, found $nf" }
set ph {}; set gn {}; set s11 {}; set s22 {}; set g61 ""
array set gband {}
for {set i 0} {$i < $nf} {incr i} {
    set s21 {}
    set f [lindex $blocks 0 $i 0]
    foreach b $blocks {
        if {[llength $b] != $nf} { error "sweep: a state has [llength $b] points, not $nf" }
        lassign [lindex $b $i] fb r21 i21 r11 i11 r22 i22
        if {abs($fb - $f) > 1.0} { error "sweep: frequencies differ between states" }
        lappend s21 [list $r21 $i21]
        lappend s11 [rf::db20 [list $r11 $i11]]
        lappend s22 [rf::db20 [list $r22 $i22]]
    }
    lassign [rf::rms_errors $s21] p g m
    lappend ph $p; lappend gn $g
    if {abs($f - 61e9) < 1e6} { set g61 $m }
    foreach fb {57 61 64} { if {abs($f - $fb*1e9) < 1e6} { set gband($fb) $m } }
    puts [format "sweep point %.2f GHz: rms phase %.3f deg, rms gain %.3f dB, mean gain %.3f dB" [expr {$f/1e9}] $p $g $m]
}
if {$g61 eq ""} { error "sweep: no 61 GHz point" }
foreach fb {57 64} { if {![info exists gband($fb)]} { error "sweep: no $fb GHz point" } }
puts "rms_phase_deg = [format %.4f [rf::worst_max $ph]]"
puts "rms_gain_db = [format %.4f [rf::worst_max $gn]]"
puts "gain_avg_db = [format %.4f $g61]"
puts "s11_max_db = [format %.4f [rf::worst_max $s11]]"
puts "s22_max_db = [format %.4f [rf::worst_max $s22]]"
foreach fb {57 61 64} { puts "gain_${fb}_db = [format %.4f $gband($fb)]" }
