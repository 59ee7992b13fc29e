# Post script of the p1db bench: p1db.txt holds 2 x 21 runs (states 0 and 4; available input
# power -40 to 0 dBm in 2 dB steps), columns time, v(rf_s), v(rfout). For each run the gain over
# the last 0.5 ns (mean of the per-cycle gains against the incident wave v(rf_s)/2); the output
# power at 1 dB compression is interpolated between the two runs that straddle it.
source [file join [file dirname [info script]] rf.tcl]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
set blocks [rf::read_blocks [file join $dir p1db.txt] 3]
set npow 21
if {[llength $blocks] != 2*$npow} { error "p1db: expected [expr {2*$npow}] runs, found [llength $blocks]" }
set T [expr {1.0/61e9}]
set res {}
foreach {si state} {0 0 1 4} {
    set gains {}
    for {set i 0} {$i < $npow} {incr i} {
        set b [lindex $blocks [expr {$si*$npow + $i}]]
        set t {}; set vi {}; set vo {}
        foreach r $b { lassign $r x a o; if {$x >= 1.0e-9} { lappend t $x; lappend vi [expr {$a/2.0}]; lappend vo $o } }
        set cyc [rf::cycle_gain_phase [rf::demod $t $vo $T] [rf::demod $t $vi $T]]
        set g 0.0; foreach c $cyc { set g [expr {$g + [lindex $c 1]}] }
        lappend gains [expr {$g/[llength $cyc]}]
    }
    set g0 [lindex $gains 0]
    set op ""
    for {set i 1} {$i < $npow} {incr i} {
        set c1 [expr {$g0 - [lindex $gains [expr {$i-1}]]}]
        set c2 [expr {$g0 - [lindex $gains $i]}]
        if {$c1 < 1.0 && $c2 >= 1.0} {
            set p1 [expr {-40.0 + 2*($i-1)}]
            set f [expr {(1.0 - $c1)/($c2 - $c1)}]
            set pin [expr {$p1 + 2.0*$f}]
            set op [expr {$pin + $g0 - 1.0}]
            break
        }
    }
    if {$op eq ""} {
        puts [format "p1db: state %d does not compress by 1 dB up to 0 dBm in (gain %.2f to %.2f dB)" $state $g0 [lindex $gains end]]
        set op [expr {0.0 + [lindex $gains end]}]
        puts [format "p1db: state %d: output at 0 dBm in, %.2f dBm, stands as a lower bound" $state $op]
    } else {
        puts [format "p1db: state %d: small-signal gain %.2f dB, OP1dB %.2f dBm" $state $g0 $op]
    }
    lappend res $op
}
puts "op1db_dbm = [format %.3f [rf::worst_min $res]]"
