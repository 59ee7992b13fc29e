# Plots the weights file of the weights bench: for each cell and frequency, |w(n)| / (n |w(1)|)
# and arg w(n) - arg w(7), n = 1..7, with gnuplot, into a small PNG.
#   tclsh doc/plot_weights.tcl WEIGHTS.txt OUT.png [TITLE]
source [file join [file dirname [info script]] .. bench meas rf.tcl]
lassign $argv in out title
if {$title eq ""} { set title "rovingbeam weights in place, schematic, typ" }
set w [rf::read_weights $in]
set dat [file rootname $out].dat
set f [open $dat w]
set cols {}
for {set n 1} {$n < 8} {incr n} {
    set line $n
    foreach fg [lsort -real [dict keys $w]] {
        foreach cell {I Q} {
            set l [dict get $w $fg $cell]
            set w1 [lindex $l 1]; set w7 [lindex $l 7]; set wn [lindex $l $n]
            append line [format " %.4f %.3f" [expr {[rf::cabs $wn]/($n*[rf::cabs $w1])}] [rf::wrap [expr {[rf::carg $wn]-[rf::carg $w7]}]]]
            if {$n == 1} { lappend cols "$cell $fg GHz" }
        }
    }
    puts $f $line
}
close $f
set g [open "|gnuplot" w]
puts $g "set terminal pngcairo size 900,360 font ',9'"
puts $g "set output '$out'"
puts $g "set multiplot layout 1,2 title '$title'"
puts $g "set xlabel 'code n'; set grid; set key bottom left"
puts $g "set ylabel '|w(n)| / (n |w(1)|)'"
set p {}
set i 0
foreach c $cols { lappend p "'$dat' using 1:[expr {2+2*$i}] with linespoints title '$c'"; incr i }
puts $g "plot [join $p {, }]"
puts $g "set ylabel 'arg w(n) - arg w(7) (deg)'"
set p {}
set i 0
foreach c $cols { lappend p "'$dat' using 1:[expr {3+2*$i}] with linespoints title '$c'"; incr i }
puts $g "plot [join $p {, }]"
puts $g "unset multiplot"
close $g
file delete $dat
puts "plot: $out"
