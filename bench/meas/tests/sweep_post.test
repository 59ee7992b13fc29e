# Tests of bench/meas/sweep_post.tcl on a made sweep.txt: 32 ideal states whose mean gain differs
# at each frequency, so that each band figure must come from its own point; a missing band
# point must fail.
package require tcltest
namespace import ::tcltest::*
set post [file normalize [file join [file dirname [info script]] .. sweep_post.tcl]]
set tmpdir [makeDirectory sweeptmp]

# gain in dB at f GHz: 2 - 0.3 (f - 60)^2, so 57 -> -0.7, 61 -> 1.7, 64 -> -2.8
proc gdb {f} { expr {2.0 - 0.3*($f - 60.0)*($f - 60.0)} }
proc write_sweep {path freqs} {
    set o [open $path w]
    for {set k 0} {$k < 32} {incr k} {
        puts $o " frequency s_2_1 s_2_1 s_1_1 s_1_1 s_2_2 s_2_2"
        foreach f $freqs {
            set m [expr {pow(10, [gdb $f]/20.0)}]
            set r [expr {(11.25*$k + 20.0)*acos(-1)/180.0}]
            puts $o [format "%.10e %.10e %.10e 0.1 0.0 0.2 0.0" [expr {$f*1e9}] [expr {$m*cos($r)}] [expr {$m*sin($r)}]]
        }
    }
    close $o
}
proc run_post {dir} {
    set ::env(SIGNOFF_DIR) $dir
    exec [info nameofexecutable] $::post
}
proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> v]} { error "no $name" }
    return $v
}
set band {}
for {set i 0} {$i < 15} {incr i} { lappend band [expr {57.0 + 0.5*$i}] }

test band-gains {gain_57/61/64 are the mean gains at their points; the old figures are unchanged} -body {
    write_sweep [file join $tmpdir sweep.txt] $band
    set out [run_post $tmpdir]
    list [figure $out gain_57_db] [figure $out gain_61_db] [figure $out gain_64_db] \
         [figure $out gain_avg_db] [figure $out rms_phase_deg] [figure $out s11_max_db] [figure $out s22_max_db]
} -result {-0.7000 1.7000 -2.8000 1.7000 0.0000 -20.0000 -13.9794}

test band-missing {a sweep without a 64 GHz point fails} -body {
    set f {}
    for {set i 0} {$i < 15} {incr i} { lappend f [expr {56.5 + 0.5*$i}] }
    write_sweep [file join $tmpdir sweep.txt] $f
    run_post $tmpdir
} -returnCodes error -match glob -result {*no 64 GHz point*}

cleanupTests
