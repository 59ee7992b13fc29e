# Post script of the func bench: per-cycle phase of v(rfout) against the incident wave at 61 GHz,
# averaged (circular mean) over each state's last 1 ns, gives states_in_order; the largest mean
# supply power over a state's dwell gives power_mw. The state times are those of bench/func.sp:
# codes released at 16 ns, word k = 1..31 loaded at 24 + 4k ns, k = 0 held until 28 ns and
# loaded again at 152 ns, PD raised at 156.5 ns, the run ends at 162 ns.
source [file join [file dirname [info script]] rf.tcl]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
set rows [rf::read_table [file join $dir func.txt] 5]
if {[lindex $rows end 0] < 162e-9 - 1e-12} { error "func: the run ends at [expr {[lindex $rows end 0]*1e9}] ns, before 162 ns" }
set T [expr {1.0/61e9}]
set t {}; set vo {}; set vr {}
foreach r $rows {
    lassign $r x o s pa pl
    if {$x >= 14e-9} { lappend t $x; lappend vo $o; lappend vr [expr {$s/2.0}] }
}
set cyc [rf::cycle_gain_phase [rf::demod $t $vo $T] [rf::demod $t $vr $T]]
# dwell of state k: [start, end) in seconds
proc dwell {k} {
    if {$k == 0} { return [list 16e-9 28e-9] }
    list [expr {(24.0 + 4*$k)*1e-9}] [expr {(28.0 + 4*$k)*1e-9}]
}
set phases {}; set gains {}
for {set k 0} {$k < 32} {incr k} {
    lassign [dwell $k] a b
    set ps {}; set gs {}
    foreach c $cyc {
        lassign $c te g p
        if {$te > $b - 1e-9 && $te <= $b + 1e-13} { lappend ps $p; lappend gs $g }
    }
    if {[llength $ps] < 30} { error "func: state $k has only [llength $ps] cycles in its last 1 ns" }
    set p [rf::circmean $ps]
    set g 0.0; foreach x $gs { set g [expr {$g + $x}] }; set g [expr {$g/[llength $gs]}]
    lappend phases $p; lappend gains $g
    puts [format "func state %2d: phase %8.2f deg, gain %6.2f dB" $k $p $g]
}
# k = 0 again at the end (152 to 156 ns), printed beside the first
set ps {}
foreach c $cyc { lassign $c te g p; if {$te > 155e-9 && $te <= 156e-9 + 1e-13} { lappend ps $p } }
if {[llength $ps] < 30} { error "func: the final state 0 has too few cycles" }
puts [format "func state  0 again at 156 ns: phase %8.2f deg" [rf::circmean $ps]]
# power: mean over each state's dwell, the largest
set pw {}
for {set k 0} {$k < 32} {incr k} {
    lassign [dwell $k] a b
    # trapezoid mean on the samples inside the dwell
    set s 0.0; set tt 0.0; set prev ""
    foreach r $rows {
        lassign $r x o sr pa pl
        if {$x < $a || $x > $b} continue
        set p [expr {$pa + $pl}]
        if {$prev ne ""} {
            lassign $prev x0 p0
            set s [expr {$s + 0.5*($p + $p0)*($x - $x0)}]
            set tt [expr {$tt + $x - $x0}]
        }
        set prev [list $x $p]
    }
    if {$tt < 0.9*($b - $a)} { error "func: too few samples in the dwell of state $k" }
    lappend pw [expr {1e3*$s/$tt}]
}
puts "states_in_order = [rf::states_in_order $phases]"
puts "power_mw = [format %.3f [rf::worst_max $pw]]"
