# Tests of bench/meas/kick.tcl and bench/meas/kick_post.tcl: the linear algebra against known
# answers, ring-downs of known resonances (frequency, decay per cycle, amplitude) found by the
# pencil, records read and resampled; missing and garbled input must fail.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. kick.tcl]
set post [file normalize [file join [file dirname [info script]] .. kick_post.tcl]]
proc near {a b tol} { expr {abs($a-$b) <= $tol} }
set tmpdir [makeDirectory kicktmp]

# ---- linear algebra
test lsq-known {an overdetermined consistent system} -body {
    # columns {1 1 1 1} and {0 1 2 3}; b = 2 + 3 n
    set x [kick::lsq {{1 1 1 1} {0 1 2 3}} {2 5 8 11}]
    list [near [lindex $x 0] 2 1e-12] [near [lindex $x 1] 3 1e-12]
} -result {1 1}
test lsq-rank {two equal columns fail} -body {
    kick::lsq {{1 2 3} {1 2 3}} {1 1 1}
} -returnCodes error -match glob -result {*rank deficient*}
test svd-known {singular values of a diagonal matrix, in order, and a rotation's} -body {
    lassign [kick::svd {{3 0 0} {0 5 0} {0 0 1}}] s V
    lassign [kick::svd {{0.6 0.8} {-1.6 1.2}}] s2
    list [lmap x $s { format %.12f $x }] [lmap x $s2 { format %.12f $x }]
} -result {{5.000000000000 3.000000000000 1.000000000000} {2.000000000000 1.000000000000}}
test eig-known {a rotation-and-scale block and a real root: 0.5 +- 0.5j and 2} -body {
    set e [lsort -real -index 1 [kick::eig {{0.5 -0.5 0} {0.5 0.5 0} {1 3 2}}]]
    lmap p $e { lmap x $p { format %.12f $x } }
} -result {{0.500000000000 -0.500000000000} {2.000000000000 0.000000000000} {0.500000000000 0.500000000000}}
test eig-companion {the roots of (z - 0.9)(z + 0.3)(z^2 - z + 0.5) from its companion matrix} -body {
    # z^4 - 1.6 z^3 + 0.83 z^2 - 0.03 z - 0.135
    set e [kick::eig {{1.6 -0.83 0.03 0.135} {1 0 0 0} {0 1 0 0} {0 0 1 0}}]
    lmap p [lsort -real -index 0 [lsort -real -index 1 $e]] { lmap x $p { format %.9f $x } }
} -result {{-0.300000000 0.000000000} {0.500000000 -0.500000000} {0.500000000 0.500000000} {0.900000000 0.000000000}}
test eig-square {a matrix that is not square fails} -body {
    kick::eig {{1 2} {3}}
} -returnCodes error -match glob -result {*not a square*}

# ---- the pencil on known ring-downs
# modes: list of {f_hz decay amp phase_deg}, f 0 for a real decay (decay then the time constant)
proc ring {modes dt n {noise 0}} {
    set pi [expr {acos(-1)}]
    expr {srand(11)}
    set y {}
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {$k*$dt}]; set s 0.0
        foreach m $modes {
            lassign $m f d a ph
            if {$f == 0} { set s [expr {$s + $a*exp(-$t/$d)}]; continue }
            set sig [expr {log($d)*$f}]
            set s [expr {$s + $a*exp($sig*$t)*cos(2*$pi*$f*$t + $ph*$pi/180)}]
        }
        lappend y [expr {$s + $noise*(rand()-0.5)}]
    }
    return $y
}
test pencil-known {60 GHz at 0.3 a cycle, 118 GHz at 0.62, a 200 ps decay: each found} -body {
    set y [ring {{60e9 0.3 1e-3 20} {118e9 0.62 2e-4 -70} {0 200e-12 5e-3 0}} 2e-12 300]
    set r [kick::pencil $y 2e-12 40 1e-6]
    set res [kick::resonances [dict get $r modes] 1e9 250e9 1e-3 [dict get $r peak]]
    set out [list [dict get $r order] [expr {[dict get $r resid] < 1e-9}]]
    foreach m $res {
        lassign $m f d a
        lappend out [format "%.6f GHz %.6f %.6e" [expr {$f/1e9}] $d $a]
    }
    set out
} -result {5 1 {60.000000 GHz 0.300000 1.000000e-03} {118.000000 GHz 0.620000 2.000000e-04}}
test pencil-growing {a growing resonance reads a decay over 1} -body {
    set y [ring {{25e9 1.1 1e-3 0} {0 50e-12 1e-3 0}} 2e-12 300]
    set r [kick::pencil $y 2e-12 40 1e-6]
    set res [kick::resonances [dict get $r modes] 1e9 250e9 1e-3 [dict get $r peak]]
    format %.6f [lindex $res 0 1]
} -result 1.100000
test pencil-noise {the modes read within 0.01 under noise of 1e-6 of the peak} -body {
    set y [ring {{60e9 0.5 1e-3 0} {9e9 0.4 3e-4 30} {0 300e-12 2e-3 0}} 2e-12 600 3e-9]
    set r [kick::pencil $y 2e-12 40 1e-4]
    set res [kick::resonances [dict get $r modes] 1e9 250e9 1e-2 [dict get $r peak]]
    list [llength $res] [near [lindex $res 0 0] 9e9 0.05e9] [near [lindex $res 0 1] 0.4 0.01] \
        [near [lindex $res 1 0] 60e9 0.05e9] [near [lindex $res 1 1] 0.5 0.01]
} -result {2 1 1 1 1}
test pencil-small {a mode under amin of the peak is left out} -body {
    set y [ring {{60e9 0.3 1e-3 0} {100e9 0.5 1e-7 0} {0 200e-12 5e-3 0}} 2e-12 300]
    set r [kick::pencil $y 2e-12 40 1e-7]
    llength [kick::resonances [dict get $r modes] 1e9 250e9 1e-3 [dict get $r peak]]
} -result 1
test pencil-flat {a record that does not move fails} -body {
    kick::pencil [lrepeat 200 0.0] 2e-12 40
} -returnCodes error -match glob -result {*does not move*}
test pencil-short {too few samples for the pencil fail} -body {
    kick::pencil [ring {{60e9 0.3 1e-3 0}} 2e-12 100] 2e-12 40
} -returnCodes error -match glob -result {*at least 3 L*}

# ---- grouping readings of one resonance
test group-strongest {a resonance read where it rings largest; a close split pole joins it} -body {
    set g [kick::group {{118.45e9 0.4967 1.85 oc} {117.55e9 0.5212 0.026 cb} {118.3e9 0.4943 0.3 sum} {61.6e9 0.442 1.25 sum}} 0.02]
    lmap c $g { lreplace $c 0 0 [format %.2f [expr {[lindex $c 0]/1e9}]] }
} -result {{61.60 0.442 1.25 sum 1 0.442 0.442} {118.45 0.4967 1.85 oc 3 0.4943 0.4967}}
test group-apart {readings 3 % apart are two resonances} -body {
    llength [kick::group {{100e9 0.3 1 a} {103e9 0.6 0.5 b}} 0.02]
} -result 2

# ---- records
test resample-lines {even samples on the straight lines between uneven ones} -body {
    kick::resample {0 1 3 4} {0 2 6 0} 0.5 1.0 4
} -result {1.0 3.0 5.0 3.0}
test resample-outside {a window past the record fails} -body {
    kick::resample {0 1 3 4} {0 2 6 0} 0.5 1.0 5
} -returnCodes error -match glob -result {*outside the record*}
test read-records {two blocks, one record a column, with state, kick and node seen} -body {
    set f [makeFile " time kick_0_cb_cb kick_0_cb_oc\n 0 1 5\n 1e-12 2 6\n time kick_8_sum_tail\n 0 3\n 1e-12 4\n" k1.txt $tmpdir]
    lmap r [kick::read_records $f] { list {*}[lrange $r 0 2] [lindex $r 4] }
} -result {{0 cb cb {1.0 2.0}} {0 cb oc {5.0 6.0}} {8 sum tail {3.0 4.0}}}
test read-garbled {a value that is no number fails} -body {
    set f [makeFile " time kick_0_cb_cb\n 0 1\n 1e-12 nan\n" k2.txt $tmpdir]
    kick::read_records $f
} -returnCodes error -match glob -result {*not a number*}
test read-names {a names line of another vector fails} -body {
    set f [makeFile " time v(out)\n 0 1\n" k3.txt $tmpdir]
    kick::read_records $f
} -returnCodes error -match glob -result {*names line*}
test read-time {time that does not rise fails} -body {
    set f [makeFile " time kick_0_cb_cb\n 0 1\n 0 2\n" k4.txt $tmpdir]
    kick::read_records $f
} -returnCodes error -match glob -result {*does not rise*}
test read-columns {a row short of a column fails} -body {
    set f [makeFile " time kick_0_cb_cb kick_0_cb_oc\n 0 1 2\n 1e-12 2\n" k5.txt $tmpdir]
    kick::read_records $f
} -returnCodes error -match glob -result {*expected 3 columns*}

# ---- the post script on a kick.txt of known ring-downs: the kick at 10 ps, 2.5 ps long; a run
# a block, its four nodes seen as columns (each given its modes)
proc ring_at {modes t} {
    set pi [expr {acos(-1)}]; set s 0.0
    foreach m $modes {
        lassign $m f d a ph
        if {$f == 0} { set s [expr {$s + $a*exp(-$t/$d)}]; continue }
        set s [expr {$s + $a*exp(log($d)*$f*$t)*cos(2*$pi*$f*$t + $ph*$pi/180)}]
    }
    return $s
}
# seen: list of {node modes}
proc block_text {state kicked seen {pre 2.4}} {
    set s " time"
    foreach sm $seen { append s " kick_${state}_${kicked}_[lindex $sm 0]" }
    append s "\n"
    set t 0.0
    while {$t < 0.6e-9} {
        append s [format " %.8e" $t]
        foreach sm $seen {
            set v $pre
            if {$t >= 12.5e-12} { set v [expr {$pre + [ring_at [lindex $sm 1] [expr {$t - 12.5e-12}]]}] }
            append s [format " %.12e" $v]
        }
        append s "\n"
        set t [expr {$t + ($t < 20e-12 ? 0.05e-12 : 0.1e-12)}]
    }
    return $s
}
proc kick_dir {name blocks} {
    set d [file join $::tmpdir $name]
    file mkdir $d
    set fh [open [file join $d kick.txt] w]
    foreach b $blocks { puts -nonewline $fh [block_text {*}$b] }
    close $fh
    return $d
}
proc run_post {d} {
    set ::env(SIGNOFF_DIR) $d
    try { exec [info nameofexecutable] $::post 2>@1 } finally { unset ::env(SIGNOFF_DIR) }
}
proc fig {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> v]} { error "no figure $name" }
    return $v
}
set calm {{0 200e-12 1e-3 0} {62e9 0.2 1e-4 10}}
set quiet {{0 100e-12 1e-3 0}}
test post-figures {the largest decay, its kick, node, state and frequency; each kick's largest; a ring under 1 % left out} -body {
    set blocks [list \
        [list 8 cb   [list [list cb $::calm] [list tail $::quiet] [list sum $::quiet] [list oc {{0 100e-12 1e-3 0} {118e9 0.9 5e-6 0}}]]] \
        [list 8 tail [list [list cb $::quiet] [list tail $::calm] [list sum $::quiet] [list oc $::quiet]]] \
        [list 8 sum  [list [list cb $::quiet] [list tail $::quiet] [list sum $::calm] \
                        [list oc {{0 150e-12 2e-3 0} {57e9 0.45 1e-3 0} {118e9 0.62 2e-4 40}}]]]]
    set out [run_post [kick_dir p1 $blocks]]
    list [fig $out kick_decay_max] [fig $out kick_decay_sum] [fig $out kick_decay_cb] [fig $out kick_decay_tail] \
        [regexp {largest decay per cycle 0\.620 at 118\.0 GHz, read after the sum kick at oc, state 8} $out]
} -result {0.6200 0.6200 0.2000 0.2000 1}
test post-missing {a run without its oc column fails} -body {
    set four [list [list cb $::calm] [list tail $::calm] [list sum $::calm] [list oc $::calm]]
    set blocks [list [list 8 cb $four] [list 8 tail [lrange $four 0 2]] [list 8 sum $four]]
    run_post [kick_dir p2 $blocks]
} -returnCodes error -match glob -result {*no record of oc after the tail kick in state 8*}

cleanupTests
