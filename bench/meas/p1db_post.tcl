# Post script of the p1db bench: p1db.txt holds 2 runs (states 0 and 4), columns time, v(rf_s),
# v(rfout); in each, the available input power steps from -30 to 0 dBm by 3 dB every 0.6 ns. The
# gain of each step is the mean of the per-cycle gains over its last 0.2 ns against the incident
# wave v(rf_s)/2; the output power at 1 dB compression is interpolated between the two steps
# that straddle it.
source [file join [file dirname [info script]] rf.tcl]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
set blocks [rf::read_blocks [file join $dir p1db.txt] 3]
set npow 11
set p0 -30.0; set dp 3.0; set tstep 0.6e-9
if {[llength $blocks] != 2} { error "p1db: expected 2 runs, found [llength $blocks]" }
set T [expr {1.0/61e9}]
set res {}
foreach {si state} {0 0 1 4} {
    set gains {}
    set b [lindex $blocks $si]
    if {[lindex $b end 0] < $npow*$tstep} { error "p1db: state $state's run ends before [expr {$npow*$tstep*1e9}] ns" }
    for {set i 0} {$i < $npow} {incr i} {
        set a0 [expr {($i+1)*$tstep - 0.2e-9}]; set a1 [expr {($i+1)*$tstep}]
        set t {}; set vi {}; set vo {}
        foreach r $b { lassign $r x a o; if {$x >= $a0 - 1e-13 && $x <= $a1 + 1e-13} { lappend t $x; lappend vi [expr {$a/2.0}]; lappend vo $o } }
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
            set p1 [expr {$p0 + $dp*($i-1)}]
            set f [expr {(1.0 - $c1)/($c2 - $c1)}]
            set pin [expr {$p1 + $dp*$f}]
            set op [expr {$pin + $g0 - 1.0}]
            break
        }
    }
    if {$op eq ""} {
        puts [format "p1db: state %d does not compress by 1 dB up to 0 dBm in (gain %.2f to %.2f dB)" $state $g0 [lindex $gains end]]
        set op [expr {$p0 + $dp*($npow-1) + [lindex $gains end]}]
        puts [format "p1db: state %d: output at 0 dBm in, %.2f dBm, stands as a lower bound" $state $op]
    } else {
        puts [format "p1db: state %d: small-signal gain %.2f dB, OP1dB %.2f dBm" $state $g0 $op]
    }
    lappend res $op
}
puts "op1db_dbm = [format %.3f [rf::worst_min $res]]"
