# Plots the per-cycle gain and phase (61 GHz demodulation against the incident wave) at the start
# of each chirp frame of the frames run (bench/frames.sp, make frames), one curve a frame, against
# the time since that frame's power-down release, with gnuplot, into a small PNG.
#   tclsh doc/plot_frames.tcl frames.txt OUT.png TITLE
# frames.txt: time, v(rfout), v(rf_s), v(pd) (wrdata). The phase is relative to the circular mean
# of the last ns of the first frame, so that the three frames share one axis; cycles under
# -30 dB of gain (power-down, codes not yet released) have no phase to plot and are left out.
source [file join [file dirname [info script]] .. bench meas model.tcl]
lassign $argv in out title
if {$out eq "" || $title eq ""} { puts stderr "usage: plot_frames.tcl frames.txt OUT.png TITLE"; exit 2 }
set rows [rf::read_table $in 4]
set t {}; set vo {}; set vr {}; set vp {}
foreach r $rows {
    lappend t [lindex $r 0]; lappend vo [lindex $r 1]
    lappend vr [expr {[lindex $r 2]/2.0}]; lappend vp [lindex $r 3]
}
set vmax [rf::worst_max $vp]
set edges [model::falling_edges $t $vp [expr {$vmax/2.0}]]
if {[llength $edges] < 2} { error "plot_frames: found [llength $edges] power-down releases in '$in', expected the frames' (3)" }
set T [expr {1.0/61e9}]
set cyc [rf::cycle_gain_phase [rf::demod $t $vo $T] [rf::demod $t $vr $T]]
# the reference phase: the first frame's last ns before its power-down (20 ns before the next release)
set ref {}
foreach c $cyc {
    lassign $c te g p
    if {$te > [lindex $edges 1] - 21e-9 && $te < [lindex $edges 1] - 20e-9} { lappend ref $p }
}
set p0 [rf::circmean $ref]
set dat [file rootname $out].dat
set f [open $dat w]
set i 0
foreach e $edges {
    incr i
    puts $f "# frame $i, released at [format %.2f [expr {$e*1e9}]] ns"
    foreach c $cyc {
        lassign $c te g p
        set dt [expr {($te - $e)*1e9}]
        if {$dt < -2.0 || $dt > 40.0} continue
        if {$g < -30.0} { set ph NaN } else { set ph [format %.2f [rf::wrap [expr {$p - $p0}]]] }
        puts $f [format "%.4f %.3f %s" $dt $g $ph]
    }
    puts $f "\n"
}
close $f
set g [open "|gnuplot" w]
puts $g "set terminal pngcairo size 900,480 font ',9'"
puts $g "set output '$out'"
puts $g "set multiplot layout 2,1 title '$title'"
puts $g "set grid; set key top left"
puts $g "set ylabel 'gain (dB)'; set yrange \[-30:*\]"
puts $g "plot for \[i=0:[expr {[llength $edges]-1}]\] '$dat' index i using 1:2 with lines lw 1 title sprintf('frame %d', i+1)"
puts $g "set xlabel 'time since the power-down release of each frame (ns)'; set ylabel 'phase (deg)'; set yrange \[-180:180\]; set ytics 90; unset key"
puts $g "plot for \[i=0:[expr {[llength $edges]-1}]\] '$dat' index i using 1:3 with points pt 7 ps 0.2"
puts $g "unset multiplot"
close $g
file delete $dat
puts "plot: $out ([llength $edges] frames)"
