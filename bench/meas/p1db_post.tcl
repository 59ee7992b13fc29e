# Post script of the p1db bench: p1db.txt holds one run (columns time, v(rf_s), v(rfout)) whose
# available input power steps as bench/meas/p1db_steps.tcl lists (state 0, then state 4). Each
# step's gain is the mean of the per-cycle gains over its last 2 ns against the incident wave
# v(rf_s)/2, and must lie within 0.05 dB of its gain over the 2 ns before (the step has settled);
# rf::op1db interpolates the output power at 1 dB compression between the two steps that bracket
# it (it fails when none do). p1db_heat_db is the gain of state 4's held step over its last 2 ns
# less its gain over 8 to 10 ns into the step.
source [file join [file dirname [info script]] rf.tcl]
source [file join [file dirname [info script]] p1db_steps.tcl]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
set rows [rf::read_table [file join $dir p1db.txt] 3]
if {[lindex $rows end 0] < $p1db::tend*1e-9 - 1e-12} { error "p1db: the run ends at [expr {[lindex $rows end 0]*1e9}] ns, before $p1db::tend ns" }
set T [expr {1.0/61e9}]
# mean per-cycle gain over [a, b] (seconds)
proc gain {rows a b} {
    global T
    set t {}; set vi {}; set vo {}
    foreach r $rows { lassign $r x s o; if {$x >= $a - 1e-13 && $x <= $b + 1e-13} { lappend t $x; lappend vi [expr {$s/2.0}]; lappend vo $o } }
    set cyc [rf::cycle_gain_phase [rf::demod $t $vo $T] [rf::demod $t $vi $T]]
    if {[llength $cyc] < 100} { error "p1db: only [llength $cyc] cycles in [expr {$a*1e9}] to [expr {$b*1e9}] ns" }
    set g 0.0; foreach c $cyc { set g [expr {$g + [lindex $c 1]}] }
    expr {$g/[llength $cyc]}
}
set res {}
# state: the end of each step (ns)
foreach {state ends} $p1db::ends {
    set gains {}
    foreach e $ends {
        set g [gain $rows [expr {($e - 2.0)*1e-9}] [expr {$e*1e-9}]]
        set g2 [gain $rows [expr {($e - 4.0)*1e-9}] [expr {($e - 2.0)*1e-9}]]
        if {abs($g - $g2) > 0.05} {
            error [format "p1db: state %d, the step ending at %g ns: gain %.3f dB over its last 2 ns, %.3f dB over the 2 ns before (not settled)" $state $e $g $g2]
        }
        lappend gains $g
    }
    lassign [rf::op1db $p1db::pins $gains] op pin
    puts [format "p1db: state %d: step gains %s dB; input P1dB %.2f dBm, OP1dB %.2f dBm" $state [join [lmap g $gains {format %.2f $g}] " "] $pin $op]
    lappend res $op
}
lassign $p1db::held ha hb
set heat [expr {[gain $rows [expr {($hb - 2.0)*1e-9}] [expr {$hb*1e-9}]] - [gain $rows [expr {($ha + 8.0)*1e-9}] [expr {($ha + 10.0)*1e-9}]]}]
puts [format "p1db: state 4 held from %g to %g ns: gain %+.3f dB from 8 to %g ns (self-heating)" $ha $hb $heat [expr {$hb - $ha}]]
puts "op1db_dbm = [format %.3f [rf::worst_min $res]]"
puts "p1db_heat_db = [format %.3f $heat]"
