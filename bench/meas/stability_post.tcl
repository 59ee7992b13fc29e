# Post script of the stability bench: reads stability.txt (32 blocks, columns frequency and
# re/im of S11 S12 S21 S22) and prints mu_min, the smallest Edwards-Sinsky mu over every state
# and point, with the state and frequency where it falls (the row's figure, 1 to 200 GHz), and
# mu_min_10_200, the same from 10 to 200 GHz: at 1 GHz S21 S12 is about 0 and mu is 1/|S22| of
# the output balun's loss resistor, which says nothing of the transistors (design review R26).
source [file join [file dirname [info script]] rf.tcl]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
set blocks [rf::read_blocks [file join $dir stability.txt] 9]
if {[llength $blocks] != 32} { error "stability: expected 32 states, found [llength $blocks]" }
set mus {}; set where ""
set k 0
foreach b $blocks {
    if {[llength $b] < 40} { error "stability: state $k has only [llength $b] points" }
    if {[lindex $b 0 0] > 1.01e9 || [lindex $b end 0] < 199e9} { error "stability: state $k does not span 1 to 200 GHz" }
    foreach row $b {
        lassign $row f a b2 c d e g h i
        set mu [rf::mu [list $a $b2] [list $c $d] [list $e $g] [list $h $i]]
        if {$where eq "" || $mu < [lindex $where 0]} { set where [list $mu $k $f] }
        lappend mus $mu
    }
    incr k
}
puts [format "stability: smallest mu %.4f in state %d at %.2f GHz" {*}[lrange $where 0 1] [expr {[lindex $where 2]/1e9}]]
puts "mu_min = [format %.5f [rf::worst_min $mus]]"
lassign [rf::mu_min_band $blocks 10e9 200e9] mu10 k10 f10
puts [format "stability: smallest mu from 10 to 200 GHz %.4f in state %d at %.2f GHz" $mu10 $k10 [expr {$f10/1e9}]]
puts "mu_min_10_200 = [format %.5f $mu10]"
