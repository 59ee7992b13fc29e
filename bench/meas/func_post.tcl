# Post script of the func bench: per-cycle phase of v(rfout) against the incident wave at 61 GHz,
# averaged (circular mean) over each state's last cycles before the next word is loaded, gives
# states_in_order; the largest mean supply power over a state's dwell gives power_mw.
source [file join [file dirname [info script]] rf.tcl]

# ---- the timeline of bench/func.sp (s), its one place here -----------------------------------
# codes released with word 0 at the 16 ns edge, word 0 held unread while the macro settles; word
# k = 1..31 loaded at tw1 + (k - 1) tclk, word 0 again at tw1 + 31 tclk (each at CLK's rising
# edge, 25 ps after); the run ends at tend (PD rises at 152.5 ns). A state is read over its last
# nread cycles before the next word's edge: 61 cycles, 1 ns, from 2.96 ns after the edge; a code
# change settles to within 0.05 dB and 0.3 deg of that read in 2.1 to 2.7 ns at typ, 2.2 to 2.8
# at fast and 2.5 to 2.9 at slow (func), which leaves no room for a longer read.
set tclk  4e-9
set tw1   24e-9
set tend  161.5e-9
set nread 61
# dwell of state k: [start, end) in seconds; state 0 is read after word 31
proc dwell {k} {
    global tclk tw1
    set i [expr {$k == 0 ? 31 : $k - 1}]
    list [expr {$tw1 + $i*$tclk}] [expr {$tw1 + ($i + 1)*$tclk}]
}

set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
set rows [rf::read_table [file join $dir func.txt] 5]
if {[lindex $rows end 0] < $tend - 1e-12} {
    error "func: the run ends at [expr {[lindex $rows end 0]*1e9}] ns, before [expr {$tend*1e9}] ns"
}
set T [expr {1.0/61e9}]
set t {}; set vo {}; set vr {}
foreach r $rows {
    lassign $r x o s pa pl
    if {$x >= 14e-9} { lappend t $x; lappend vo $o; lappend vr [expr {$s/2.0}] }
}
set cyc [rf::cycle_gain_phase [rf::demod $t $vo $T] [rf::demod $t $vr $T]]
set phases {}; set gains {}
for {set k 0} {$k < 32} {incr k} {
    lassign [dwell $k] a b
    set ps {}; set gs {}
    foreach c $cyc {
        lassign $c te g p
        if {$te > $a && $te <= $b + 1e-13} { lappend ps $p; lappend gs $g }
    }
    if {[llength $ps] < $nread} { error "func: state $k has only [llength $ps] cycles in its dwell" }
    set ps [lrange $ps end-[expr {$nread - 1}] end]; set gs [lrange $gs end-[expr {$nread - 1}] end]
    set p [rf::circmean $ps]
    set g 0.0; foreach x $gs { set g [expr {$g + $x}] }; set g [expr {$g/[llength $gs]}]
    lappend phases $p; lappend gains $g
    puts [format "func state %2d: phase %8.2f deg, gain %6.2f dB" $k $p $g]
}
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
