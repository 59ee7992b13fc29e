# Post script of the kick bench (bench/kick.sp): reads kick.txt (one block a run: a node kicked
# by a 2 ps current pulse from 10 ps; columns the nodes seen, cb, tail, sum and oc) and fits each
# record's free response, from 13 ps (0.5 ps after the pulse) on a 2 ps step, by the matrix
# pencil (bench/meas/kick.tcl: a pencil of 40, singular values kept down to 1e-6 of the
# largest). Prints each record's fit and every resonance from 1 to 200 GHz whose amplitude is at
# least 1 % of the record's peak (a smaller one's decay is not read reliably: 0.513 at 0.1 % of
# the cascode base's own record where those that hold it at 1 to 200 % read 0.497: kick, typ,
# 2026-12-22) and whose decay per cycle is at least 0.01. Each resonance is then read in the record
# where it rings largest against the record's peak (kick::group: readings within 2 % in frequency
# are one resonance), over all records and over each kick's: kick_decay_NODE is the largest
# decay per cycle after that kick, and kick_decay_max the largest of those, with its kick, node,
# state and frequency. The plan's bound: at most 0.5 at every resonance (architecture revision 3).
source [file join [file dirname [info script]] kick.tcl]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
set tk 10e-12; set t1 13e-12; set dt 2e-12; set amin 0.01
set kicks {cb tail sum}; set seen {cb tail sum oc}
set recs [kick::read_records [file join $dir kick.txt]]
foreach st [lsort -integer -unique [lmap r $recs { lindex $r 0 }]] {
    foreach kd $kicks {
        foreach sn $seen {
            set n 0
            foreach r $recs { if {[lrange $r 0 2] eq [list $st $kd $sn]} { incr n } }
            if {$n != 1} { error "kick: [expr {$n ? "$n records" : "no record"}] of $sn after the $kd kick in state $st" }
        }
    }
}
set all {}
foreach r $recs {
    lassign $r st kd sn t v
    if {[lsearch -exact $kicks $kd] < 0 || [lsearch -exact $seen $sn] < 0} { error "kick: a record of an unknown node: $kd kick, $sn seen" }
    set pre {}
    foreach x $t y $v { if {$x >= 5e-12 && $x < $tk} { lappend pre $y } }
    if {[llength $pre] < 5} { error "kick: state $st, $kd kick, $sn: [llength $pre] points before the kick" }
    set v0 [expr {[tcl::mathop::+ {*}$pre] / [llength $pre]}]
    if {[lindex $t end] < 500e-12} { error "kick: state $st, $kd kick, $sn: the record ends at [lindex $t end] s" }
    set n [expr {int(floor(([lindex $t end] - $t1)/$dt)) + 1}]
    set y [lmap x [kick::resample $t $v $t1 $dt $n] { expr {$x - $v0} }]
    set fit [kick::pencil $y $dt 40 1e-6]
    set peak [dict get $fit peak]
    set tag "kick state $st, $kd kicked, $sn seen"
    puts [format "%s: %d points from %.0f ps, %.0f ps apart; order %d, misfit %.2g of the peak (%.4g mV)" \
        $tag $n [expr {$t1*1e12}] [expr {$dt*1e12}] [dict get $fit order] [dict get $fit resid] [expr {$peak*1e3}]]
    # a pair that falls under 1 % within its first cycle is a fast settling in the fit, no ring
    set res [lmap m [kick::resonances [dict get $fit modes] 1e9 200e9 $amin $peak] { expr {[lindex $m 1] >= 0.01 ? $m : [continue]} }]
    if {[llength $res] == 0} { puts "$tag: no resonance from 1 to 200 GHz" }
    foreach m $res {
        lassign $m f d a
        puts [format "%s: resonance %.2f GHz, decay per cycle %.4f, amplitude %.4g mV" $tag [expr {$f/1e9}] $d [expr {$a*1e3}]]
        set rd [list $f $d [expr {$a/$peak}] [list $kd $sn $st]]
        lappend all $rd
        lappend byk($kd) $rd
    }
}
# each resonance read in the record where it rings largest against the record's peak
proc say {label c} {
    lassign $c f d rel where count dlo dhi
    lassign $where kd sn st
    puts [format "kick: %s: resonance %.1f GHz, decay per cycle %.3f, read after the %s kick at %s, state %s (%.0f %% of its peak); records that hold it: %d, %.3f to %.3f in those at 10 %% or more" \
        $label [expr {$f/1e9}] $d $kd $sn $st [expr {$rel*100}] $count $dlo $dhi]
}
if {[llength $all] == 0} { error "kick: no resonance from 1 to 200 GHz in any record" }
foreach c [kick::group $all 0.02] { say all $c }
set worst ""
foreach kd $kicks {
    if {![info exists byk($kd)]} { puts "kick: no resonance after the $kd kick"; continue }
    set w ""
    foreach c [kick::group $byk($kd) 0.02] { if {$w eq "" || [lindex $c 1] > [lindex $w 1]} { set w $c } }
    say "$kd kick, largest" $w
    puts "kick_decay_$kd = [format %.4f [lindex $w 1]]"
    if {$worst eq "" || [lindex $w 1] > [lindex $worst 1]} { set worst $w }
}
lassign $worst f d rel where
lassign $where kd sn st
puts [format "kick: largest decay per cycle %.3f at %.1f GHz, read after the %s kick at %s, state %s (bound 0.5)" $d [expr {$f/1e9}] $kd $sn $st]
puts "kick_decay_max = [format %.4f $d]"
