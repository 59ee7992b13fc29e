# Post script of the p1db bench: p1db.txt holds one run (columns time, v(rf_s), v(rfout)) whose
# available input power steps as bench/p1db.sp states: state 0 from 0 to 45 ns, state 4 from 45
# to 106 ns. Each step's gain is the mean of the per-cycle gains over its last 2 ns against the
# incident wave v(rf_s)/2; rf::op1db interpolates the output power at 1 dB compression between
# the two steps that bracket it (it fails when none do). p1db_heat_db is the gain of state 4's
# held -10 dBm step over its last 2 ns less its gain over 8 to 10 ns into the step.
source [file join [file dirname [info script]] rf.tcl]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
set rows [rf::read_table [file join $dir p1db.txt] 3]
if {[lindex $rows end 0] < 106e-9 - 1e-12} { error "p1db: the run ends at [expr {[lindex $rows end 0]*1e9}] ns, before 106 ns" }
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
set pins {-30 -14 -12 -10 -8}
set res {}
# state: the end of each step (ns)
foreach {state ends} {0 {9 18 27 36 45} 4 {54 63 72 97 106}} {
    set gains {}
    foreach e $ends { lappend gains [gain $rows [expr {($e - 2.0)*1e-9}] [expr {$e*1e-9}]] }
    lassign [rf::op1db $pins $gains] op pin
    puts [format "p1db: state %d: step gains %s dB; input P1dB %.2f dBm, OP1dB %.2f dBm" $state [join [lmap g $gains {format %.2f $g}] " "] $pin $op]
    lappend res $op
}
set heat [expr {[gain $rows 95e-9 97e-9] - [gain $rows 80e-9 82e-9]}]
puts [format "p1db: state 4 held at -10 dBm from 72 to 97 ns: gain %+.3f dB from 8 to 25 ns (self-heating)" $heat]
puts "op1db_dbm = [format %.3f [rf::worst_min $res]]"
puts "p1db_heat_db = [format %.3f $heat]"
