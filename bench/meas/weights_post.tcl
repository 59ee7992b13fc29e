# Post script of the weights bench: reads weights.txt (15 blocks: cell I at n = 0..7, then cell Q
# at n = 1..7; columns frequency, re/im S21) and zload.txt (frequency, re/im of the differential
# voltage for 1 A), prints at 61 GHz the worst magnitude error |w(n)|/(n |w(1)|) - 1 and phase
# error arg w(n) - arg w(7) of each cell over n = 1..7 (design target +-5 % and 3 deg), the peak
# of |Z_load| and its value at 61 GHz, and writes weights_data.txt ('cell f_ghz n re im' at 57,
# 61 and 64 GHz) for bench/codegen.tcl.
source [file join [file dirname [info script]] rf.tcl]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
set blocks [rf::read_blocks [file join $dir weights.txt] 3]
if {[llength $blocks] != 15} { error "weights: expected 15 runs, found [llength $blocks]" }
# w(cell, n) rows
set runs {}
for {set n 0} {$n < 8} {incr n} { lappend runs [list I $n [lindex $blocks $n]] }
lappend runs [list Q 0 [lindex $blocks 0]]
for {set n 1} {$n < 8} {incr n} { lappend runs [list Q $n [lindex $blocks [expr {7 + $n}]]] }
set out [open [file join $dir weights_data.txt] w]
puts $out "# GENERATED FILE: written by bench/meas/weights_post.tcl from the weights bench"
puts $out "# (corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]); columns: cell f_ghz n re im of the macro's S21."
set w61 [dict create]
foreach r $runs {
    lassign $r cell n rows
    foreach row $rows {
        lassign $row f re im
        foreach fg {57 61 64} {
            if {abs($f - $fg*1e9) < 1e6} {
                puts $out "$cell $fg $n $re $im"
                if {$fg == 61} { dict set w61 $cell $n [list $re $im] }
            }
        }
    }
}
close $out
foreach cell {I Q} {
    foreach n {1 7} { if {![dict exists $w61 $cell $n]} { error "weights: no 61 GHz point for $cell n = $n" } }
    set w1 [dict get $w61 $cell 1]; set w7 [dict get $w61 $cell 7]
    set me {}; set pe {}
    for {set n 1} {$n < 8} {incr n} {
        set w [dict get $w61 $cell $n]
        set m [expr {100.0*([rf::cabs $w]/($n*[rf::cabs $w1]) - 1.0)}]
        set p [rf::wrap [expr {[rf::carg $w] - [rf::carg $w7]}]]
        lappend me [expr {abs($m)}]; lappend pe [expr {abs($p)}]
        puts [format "weights %s n=%d: |w| %.4f (%.2f %% from n|w(1)|), arg %.2f deg (%.2f from w(7))" $cell $n [rf::cabs $w] $m [rf::carg $w] $p]
    }
    set c [string tolower $cell]
    puts "w${c}_mag_err_pct = [format %.3f [rf::worst_max $me]]"
    puts "w${c}_phase_err_deg = [format %.3f [rf::worst_max $pe]]"
}
set zr [rf::read_blocks [file join $dir zload.txt] 3]
set best ""; set z61 ""
foreach row [lindex $zr 0] {
    lassign $row f re im
    set z [expr {hypot($re, $im)}]
    if {$best eq "" || $z > [lindex $best 0]} { set best [list $z $f] }
    if {abs($f - 61e9) < 1e6} { set z61 $z }
}
if {$z61 eq ""} { error "weights: no 61 GHz point in zload.txt" }
puts "zload_61_ohm = [format %.2f $z61]"
puts "zload_peak_ohm = [format %.2f [lindex $best 0]]"
puts "zload_peak_ghz = [format %.2f [expr {[lindex $best 1]/1e9}]]"
