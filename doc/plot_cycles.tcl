# Plots per-cycle gain and phase (61 GHz demodulation) of a transient bench's record against
# time, with gnuplot, into a small PNG: wake.txt or func.txt (time, v(rfout), v(rf_s), ...).
#   tclsh doc/plot_cycles.tcl RECORD.txt NCOLUMNS OUT.png [TITLE]
source [file join [file dirname [info script]] .. bench meas rf.tcl]
lassign $argv in ncol out title
set rows [rf::read_table $in $ncol]
set t {}; set vo {}; set vr {}
foreach r $rows { lappend t [lindex $r 0]; lappend vo [lindex $r 1]; lappend vr [expr {[lindex $r 2]/2.0}] }
set T [expr {1.0/61e9}]
set cyc [rf::cycle_gain_phase [rf::demod $t $vo $T] [rf::demod $t $vr $T]]
set dat [file rootname $out].dat
set f [open $dat w]
set i 0
foreach c $cyc {
    # every 4th cycle keeps the plot small
    if {[incr i] % 4} continue
    lassign $c te g p
    puts $f [format "%.4f %.3f %.2f" [expr {$te*1e9}] $g $p]
}
close $f
set g [open "|gnuplot" w]
puts $g "set terminal pngcairo size 900,420 font ',9'"
puts $g "set output '$out'"
puts $g "set multiplot layout 2,1 title '$title'"
puts $g "set grid; unset key"
puts $g "set ylabel 'gain (dB)'; set yrange \[-30:*\]"
puts $g "plot '$dat' using 1:2 with lines lw 1"
puts $g "set xlabel 'time (ns)'; set ylabel 'phase (deg)'; set yrange \[-180:180\]; set ytics 90"
puts $g "plot '$dat' using 1:3 with points pt 7 ps 0.2"
puts $g "unset multiplot"
close $g
file delete $dat
puts "plot: $out"
