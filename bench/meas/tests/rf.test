# Tests of bench/meas/rf.tcl: signals with known answers, tight enough to catch a factor of 2, a
# swapped sign or edge; worst-of picks in both orders; missing and garbled input must fail.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. rf.tcl]

proc polar {mag deg} { set r [expr {$deg*acos(-1)/180.0}]; list [expr {$mag*cos($r)}] [expr {$mag*sin($r)}] }
proc near {a b tol} { expr {abs($a-$b) <= $tol} }
set tmpdir [makeDirectory rftmp]

# ---- rms_errors
test rms-ideal {ideal 32 states give zero error and the mean gain} -body {
    set s {}
    for {set k 0} {$k < 32} {incr k} { lappend s [polar 0.5 [expr {11.25*$k + 37.0}]] }
    lassign [rf::rms_errors $s] p g m
    list [near $p 0 1e-9] [near $g 0 1e-9] [near $m [expr {20*log10(0.5)}] 1e-9]
} -result {1 1 1}
test rms-known {+-2 deg and +-1 dB alternating give 2 deg and 1 dB} -body {
    set s {}
    for {set k 0} {$k < 32} {incr k} {
        set e [expr {$k%2 ? -2.0 : 2.0}]; set gd [expr {$k%2 ? -1.0 : 1.0}]
        lappend s [polar [expr {pow(10,$gd/20.0)}] [expr {11.25*$k + $e - 170.0}]]
    }
    lassign [rf::rms_errors $s] p g m
    list [near $p 2.0 1e-6] [near $g 1.0 1e-6] [near $m 0.0 1e-9]
} -result {1 1 1}
test rms-offset-free {a common offset across the +-180 wrap changes nothing} -body {
    set s {}
    for {set k 0} {$k < 32} {incr k} { lappend s [polar 1.0 [expr {11.25*$k + 179.0 + ($k==5 ? 3.0 : 0.0)}]] }
    lassign [rf::rms_errors $s] p g m
    near $p [expr {sqrt((3.0-3.0/32)**2/32 + 31*(3.0/32)**2/32)}] 1e-6
} -result 1
test rms-quadrant-sign {one quadrant with its sign swapped: 8 states at 180 deg give 90 deg} -body {
    set s {}
    for {set k 0} {$k < 32} {incr k} { lappend s [polar 1.0 [expr {11.25*$k + ($k/8 == 1 ? 180.0 : 0.0)}]] }
    near [lindex [rf::rms_errors $s] 0] 90.0 1e-6
} -result 1
test rms-count {31 states fail} -body {
    set s {}
    for {set k 0} {$k < 31} {incr k} { lappend s [polar 1.0 0] }
    rf::rms_errors $s
} -returnCodes error -match glob -result {*32 states*}
test rms-zero {a zero S21 fails} -body {
    set s {}
    for {set k 0} {$k < 32} {incr k} { lappend s [polar [expr {$k==3 ? 0.0 : 1.0}] [expr {11.25*$k}]] }
    rf::rms_errors $s
} -returnCodes error -match glob -result {*zero*}

# ---- mu
test mu-known {a hand-computed active two-port} -body {
    near [rf::mu {0.5 0} {0.1 0} {2 0} {0.3 0}] [expr {0.75/0.525}] 1e-9
} -result 1
test mu-attenuator {a matched 6 dB attenuator has mu 4} -body {
    near [rf::mu {0 0} {0.5 0} {0.5 0} {0 0}] 4.0 1e-9
} -result 1
test mu-potential {|S11| > 1 gives mu < 1} -body {
    expr {[rf::mu {1.2 0} {0.1 0} {2 0} {0.3 0}] < 1.0}
} -result 1
test mu-undefined {a zero denominator fails} -body {
    rf::mu {0.5 0} {0 0} {2 0} {0 0}
} -returnCodes error -match glob -result {*undefined*}

# ---- mu over a band: S11 = S12 = 0, so mu = 1/|S22| at each point
proc mu_block {pts} {
    set b {}
    foreach {f g} $pts { lappend b [list $f 0 0 0 0 2 0 0 $g] }
    return $b
}
test mu-band-known {the smallest in 10 to 200 GHz, not the one at 1 GHz, with its state and frequency} -body {
    set b0 [mu_block {1e9 0.94 9.99999e9 0.5 50e9 0.2 199.5e9 0.1}]
    set b1 [mu_block {1e9 0.90 10e9 0.3 50e9 0.8 199.5e9 0.4}]
    lassign [rf::mu_min_band [list $b0 $b1] 10e9 200e9] mu k f
    list [near $mu [expr {1/0.8}] 1e-9] $k [near $f 50e9 1]
} -result {1 1 1}
test mu-band-order {the same states in the other order} -body {
    set b0 [mu_block {1e9 0.94 10e9 0.5 50e9 0.2 199.5e9 0.1}]
    set b1 [mu_block {1e9 0.90 10e9 0.3 50e9 0.8 199.5e9 0.4}]
    lassign [rf::mu_min_band [list $b1 $b0] 10e9 200e9] mu k f
    list [near $mu 1.25 1e-9] $k
} -result {1 0}
test mu-band-edges {a point at the lower end counts, one under it does not} -body {
    set b0 [mu_block {9.9e9 0.95 9.99999e9 0.9 50e9 0.2 199.5e9 0.1}]
    lassign [rf::mu_min_band [list $b0] 10e9 200e9] mu k f
    list [near $mu [expr {1/0.9}] 1e-9] [near $f 9.99999e9 1]
} -result {1 1}
test mu-band-short {a state that stops short of the upper end fails} -body {
    rf::mu_min_band [list [mu_block {1e9 0.9 10e9 0.5 150e9 0.2 160e9 0.1}]] 10e9 200e9
} -returnCodes error -match glob -result {*does not span*}
test mu-band-late {a state that starts over the lower end fails} -body {
    rf::mu_min_band [list [mu_block {12e9 0.9 50e9 0.5 199.5e9 0.2}]] 10e9 200e9
} -returnCodes error -match glob -result {*does not span*}
test mu-band-empty {an empty band fails} -body {
    rf::mu_min_band [list [mu_block {1e9 0.9 10e9 0.5 199.5e9 0.2}]] 200e9 10e9
} -returnCodes error -match glob -result {*empty band*}

# ---- demod
proc sine {A phi T n tstop {jitter 0}} {
    set t {}; set v {}
    set w [expr {2*acos(-1)/$T}]
    expr {srand(7)}
    for {set i 0} {$i <= $n} {incr i} {
        set x [expr {$tstop*$i/$n}]
        if {$jitter && $i > 0 && $i < $n} { set x [expr {$x + $jitter*(rand()-0.5)*$tstop/$n}] }
        lappend t $x; lappend v [expr {$A*cos($w*$x + $phi*acos(-1)/180.0) + 0.2}]
    }
    list $t $v
}
test demod-known {A = 0.3, phase 40 deg on uneven samples} -body {
    set T [expr {1/61e9}]
    lassign [sine 0.3 40.0 $T 2000 [expr {10*$T}] 0.8] t v
    set c [rf::demod $t $v $T]
    set ok [expr {[llength $c] == 10}]
    foreach x $c {
        lassign $x te re im
        if {![near [expr {hypot($re,$im)}] 0.3 1e-3] || ![near [rf::deg [expr {atan2($im,$re)}]] 40.0 0.2]} { set ok 0 }
    }
    set ok
} -result 1
test demod-sign {a phase of -40 deg reads -40, not +40} -body {
    set T [expr {1/61e9}]
    lassign [sine 0.3 -40.0 $T 800 [expr {4*$T}]] t v
    set x [lindex [rf::demod $t $v $T] 2]
    near [rf::deg [expr {atan2([lindex $x 2],[lindex $x 1])}]] -40.0 0.2
} -result 1
test demod-ratio {gain and phase of one sine against another} -body {
    set T [expr {1/61e9}]
    lassign [sine 0.1 10.0 $T 800 [expr {4*$T}]] t v1
    lassign [sine 0.2 55.0 $T 800 [expr {4*$T}]] t v2
    set gp [lindex [rf::cycle_gain_phase [rf::demod $t $v2 $T] [rf::demod $t $v1 $T]] 1]
    list [near [lindex $gp 1] [expr {20*log10(2.0)}] 0.01] [near [lindex $gp 2] 45.0 0.2]
} -result {1 1}
test demod-sliding {a steady sine with a 2nd harmonic on the long transients' even 1.64 ps step
(10 samples a period, sliding through its ends every 4.1 ns): every cycle of 5 ns reads within
0.002 dB and 0.01 deg of the sine} -body {
    set T [expr {1/61e9}]
    set w [expr {2*acos(-1)/$T}]
    set t {}; set v {}
    for {set i 0} {$i <= 3050} {incr i} {
        set x [expr {$i*1.64e-12}]
        lappend t $x; lappend v [expr {0.3*cos($w*$x + 0.5) + 0.05*cos(2*$w*$x + 1.0) + 0.2}]
    }
    set worst_db 0.0; set worst_deg 0.0
    foreach c [rf::demod $t $v $T] {
        lassign $c te re im
        set worst_db [expr {max($worst_db, abs(20*log10(hypot($re,$im)/0.3)))}]
        set e [rf::wrap [expr {[rf::deg [expr {atan2($im,$re)}]] - [rf::deg 0.5]}]]
        set worst_deg [expr {max($worst_deg, abs($e))}]
    }
    list [expr {$worst_db < 0.002}] [expr {$worst_deg < 0.01}]
} -result {1 1}
test demod-short {a record shorter than a period fails} -body {
    rf::demod {0 1e-12 2e-12 3e-12} {0 1 0 -1} [expr {1/61e9}]
} -returnCodes error -match glob -result {*whole period*}
test demod-length {unequal lists fail} -body {
    rf::demod {0 1 2 3 4} {0 1 2 3} 1.0
} -returnCodes error -match glob -result {*differ*}

# ---- wake (R7)
proc expcycles {tau_ns tpd_ns tend_ns {a_db -3.0} {a_deg 0.0}} {
    set T [expr {1/61e9}]
    set c {}
    for {set t [expr {$T}]} {$t <= $tend_ns*1e-9} {set t [expr {$t + $T}]} {
        set x [expr {$t*1e9 - $tpd_ns}]
        if {$x < 0} { lappend c [list $t -40.0 90.0]; continue }
        lappend c [list $t [expr {$a_db*exp(-$x/$tau_ns)}] [expr {20.0 + $a_deg*exp(-$x/$tau_ns)}]]
    }
    return $c
}
test wake-exp {exponential, tau 30 ns, 3 dB: 30 ln 6 = 53.75 ns} -body {
    set r [rf::wake [expcycles 30.0 10.0 260.0] 10e-9]
    near [lindex $r 0] [expr {30*log(6.0)}] 0.05
} -result 1
test wake-exp-phase {exponential in phase, tau 30 ns, 9 deg: 30 ln 3 = 32.96 ns} -body {
    set r [rf::wake [expcycles 30.0 10.0 260.0 0.0 9.0] 10e-9]
    near [lindex $r 0] [expr {30*log(3.0)}] 0.05
} -result 1
test wake-cutoff {the same exponential cut off at 85 ns must fail: still settling} -body {
    rf::wake [expcycles 30.0 0.0 85.0] 0.0
} -returnCodes error -match glob -result {*still settling*}
test wake-short {a run under 80 ns after PD fails} -body {
    rf::wake [expcycles 3.0 10.0 80.0] 10e-9
} -returnCodes error -match glob -result {*under 80 ns*}
test wake-3x {a run under 3 times the figure fails the check} -body {
    set c [expcycles 30.0 0.0 100.0]
    rf::wake_check [lindex [rf::wake $c 0.0] 0] 0.0 [lindex $c end 0]
} -returnCodes error -match glob -result {*3 x*}
test wake-glitch {a late excursion moves the figure past it} -body {
    set c [expcycles 3.0 0.0 120.0]
    set c2 {}
    foreach x $c {
        lassign $x t g p
        if {abs($t - 40e-9) < 0.2e-9} { set g -1.0 }
        lappend c2 [list $t $g $p]
    }
    expr {[lindex [rf::wake $c2 0.0] 0] > 40.0}
} -result 1
test wake-few {too few cycles fail} -body {
    rf::wake {{1 0 0} {2 0 0}} 0.0
} -returnCodes error -match glob -result {*too few*}

# ---- states_in_order
test states-ideal {32 steps of 11.25 deg} -body {
    set p {}; for {set k 0} {$k < 32} {incr k} { lappend p [rf::wrap [expr {11.25*$k + 100}]] }
    rf::states_in_order $p
} -result 32
test states-reversed {32 steps of -11.25 deg count none} -body {
    set p {}; for {set k 0} {$k < 32} {incr k} { lappend p [rf::wrap [expr {-11.25*$k}]] }
    rf::states_in_order $p
} -result 0
test states-one-bad {one step of 25 deg and the next of -2.5 count 30} -body {
    set p {}; for {set k 0} {$k < 32} {incr k} { lappend p [expr {11.25*$k}] }
    lset p 10 [expr {11.25*9 + 25.0}]
    rf::states_in_order $p
} -result 30
test states-garbled {a garbled phase fails} -body {
    set p {}; for {set k 0} {$k < 32} {incr k} { lappend p [expr {11.25*$k}] }
    lset p 4 nan
    rf::states_in_order $p
} -returnCodes error -match glob -result {*not a number*}

# ---- worst of
test worst-both-orders {the largest is picked whichever order it comes in} -body {
    list [rf::worst_max {1.5 -2 3.25 0}] [rf::worst_max {3.25 0 1.5 -2}] [rf::worst_min {1.5 -2 3.25}] [rf::worst_min {-2 3.25 1.5}]
} -result {3.25 3.25 -2.0 -2.0}
test worst-empty {nothing to pick fails} -body { rf::worst_max {} } -returnCodes error -match glob -result {*no values*}

# ---- read_table
test table-missing {a missing file fails} -body {
    rf::read_table [file join $tmpdir none.txt] 3
} -returnCodes error -match glob -result {*cannot read*}
test table-garbled {a short row fails} -body {
    set f [makeFile "x y z\n1 2 3\n4 5\n" t1.txt $tmpdir]
    rf::read_table $f 3
} -returnCodes error -match glob -result {*expected 3 columns*}
test table-nan {a nan fails} -body {
    set f [makeFile "1 2 3\n4 nan 6\n" t2.txt $tmpdir]
    rf::read_table $f 3
} -returnCodes error -match glob -result {*not a number*}
test table-ok {a names line and rows} -body {
    set f [makeFile "frequency s21\n1 2 3\n4 5 6\n" t3.txt $tmpdir]
    rf::read_table $f 3
} -result {{1.0 2.0 3.0} {4.0 5.0 6.0}}
test table-empty {an empty file fails} -body {
    set f [makeFile "" t4.txt $tmpdir]
    rf::read_table $f 3
} -returnCodes error -match glob -result {*no data*}

# ---- op1db
test op1db-known {1 dB falls halfway between -12 and -10 dBm: -11 dBm in, gain - 1 dB out} -body {
    lassign [rf::op1db {-30 -14 -12 -10 -8} {6.0 5.8 5.4 4.6 3.5}] op pin
    list [near $pin -11.0 1e-9] [near $op [expr {-11.0 + 6.0 - 1.0}] 1e-9]
} -result {1 1}
test op1db-not-bracketed {compression under 1 dB at the last step fails} -body {
    rf::op1db {-30 -14 -12 -10} {6.0 5.9 5.7 5.2}
} -returnCodes error -match glob -result {*no pair of steps brackets*}
test op1db-too-late {compressed past 1 dB at the first large-signal step fails} -body {
    rf::op1db {-30 -14 -12} {6.0 4.0 3.0}
} -returnCodes error -match glob -result {*already compressed*}
test op1db-order {powers that do not rise fail} -body {
    rf::op1db {-30 -10 -12 -14} {6.0 5.8 5.4 4.6}
} -returnCodes error -match glob -result {*do not rise*}
test op1db-garbled {a gain that is no number fails} -body {
    rf::op1db {-30 -14 -12} {6.0 x 4.6}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
