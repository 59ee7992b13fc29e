# Plots the 32 states of a sweep run: phase of S21 (relative to state 0, unwrapped to 11.25 deg
# steps) and gain against frequency, with gnuplot, into a small PNG.
#   tclsh doc/plot_states.tcl SWEEP.txt OUT.png [TITLE]
source [file join [file dirname [info script]] .. bench meas rf.tcl]
lassign $argv in out title
if {$title eq ""} { set title "rovingbeam, 32 states, schematic, typ" }
set blocks [rf::read_blocks $in 7]
if {[llength $blocks] != 32} { error "plot: expected 32 states" }
set dat [file rootname $out].dat
set f [open $dat w]
set nf [llength [lindex $blocks 0]]
for {set i 0} {$i < $nf} {incr i} {
    set fr [lindex $blocks 0 $i 0]
    set ref [list [lindex $blocks 0 $i 1] [lindex $blocks 0 $i 2]]
    set line [format %.3f [expr {$fr/1e9}]]
    for {set k 0} {$k < 32} {incr k} {
        set v [list [lindex $blocks $k $i 1] [lindex $blocks $k $i 2]]
        set d [rf::wrap [expr {[rf::carg $v] - [rf::carg $ref] - 11.25*$k}]]
        append line [format " %.3f %.3f" [expr {$d + 11.25*$k}] [rf::db20 $v]]
    }
    puts $f $line
}
close $f
set g [open "|gnuplot" w]
puts $g "set terminal pngcairo size 900,380 font ',9'"
puts $g "set output '$out'"
puts $g "set multiplot layout 1,2 title '$title'"
puts $g "set xlabel 'frequency (GHz)'; set ylabel 'phase of S21 from state 0 (deg)'; set ytics 45; set grid"
puts $g "plot for \[k=0:31\] '$dat' using 1:(column(2+2*k)) with lines lc k notitle"
puts $g "set ylabel 'S21 (dB)'; set ytics auto"
puts $g "plot for \[k=0:31\] '$dat' using 1:(column(3+2*k)) with lines lc k notitle"
puts $g "unset multiplot"
close $g
file delete $dat
puts "plot: $out"
