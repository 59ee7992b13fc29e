# Tests of bench/meas/stability_post.tcl on stability.txt files with known answers: S11 = S12 = 0
# at every point, so mu = 1/|S22|; mu_min over 1 to 200 GHz and mu_min_10_200 over 10 to 200 GHz,
# each with its state and frequency; a missing state must fail.
package require tcltest
namespace import ::tcltest::*
set post [file normalize [file join [file dirname [info script]] .. stability_post.tcl]]
set tmpdir [makeDirectory stabtmp]

# 32 blocks as the deck's wrdata writes them (a names line, then frequency and re/im of S11 S12
# S21 S22), 20 points a decade from 1 to 199.5 GHz; S22 = g(k, f) given as a script
proc stab_file {name nstates g} {
    set t ""
    for {set k 0} {$k < $nstates} {incr k} {
        append t "frequency s_1_1 s_1_1 s_1_2 s_1_2 s_2_1 s_2_1 s_2_2 s_2_2\n"
        for {set i 0} {$i <= 46} {incr i} {
            set f [expr {1e9 * pow(10.0, $i / 20.0)}]
            append t [format "%.10e 0 0 0 0 2 0 %.10e 0\n" $f [apply $g $k $f]]
        }
    }
    set d [file join $::tmpdir $name]
    file mkdir $d
    set fh [open [file join $d stability.txt] w]; puts -nonewline $fh $t; close $fh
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
# S22 0.94 at 1 GHz in every state (the balun's loss resistor); state 13 peaks to 0.5 at 56.2 GHz
set g {{k f} {
    if {$f < 1.01e9} { return 0.94 }
    if {$k == 13 && abs($f - 56.234e9) < 0.1e9} { return 0.5 }
    return 0.2
}}

test stab-figures {mu_min at 1 GHz as before, mu_min_10_200 in state 13 at 56.23 GHz} -body {
    set out [run_post [stab_file a 32 $g]]
    list [fig $out mu_min] [fig $out mu_min_10_200] \
        [regexp {from 10 to 200 GHz 2\.0000 in state 13 at 56\.23 GHz} $out]
} -result {1.06383 2.00000 1}
test stab-low-band {a point under 10 GHz is left out of mu_min_10_200, not of mu_min} -body {
    set out [run_post [stab_file b 32 {{k f} {
        if {$k == 3 && abs($f - 8.9125e9) < 0.01e9} { return 0.96 }
        return 0.25
    }}]]
    list [fig $out mu_min] [fig $out mu_min_10_200]
} -result {1.04167 4.00000}
test stab-states {31 states fail} -body {
    run_post [stab_file c 31 $g]
} -returnCodes error -match glob -result {*expected 32 states*}

cleanupTests
