# Tests of bench/meas/model.tcl: the model's fit and the figures of the model bench and the
# mixed run, on signals with known answers, tight enough to catch a factor of 2 or a swapped
# sign; missing and garbled input must fail.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. model.tcl]

proc polar {mag deg} { set r [expr {$deg*acos(-1)/180.0}]; list [expr {$mag*cos($r)}] [expr {$mag*sin($r)}] }
proc near {a b tol} { expr {abs($a-$b) <= $tol} }
proc cnear {a b tol} { expr {[rf::cabs [rf::csub $a $b]] <= $tol} }
proc cadd {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
set tmpdir [makeDirectory modeltmp]

# A synthetic weights run: transfers T_I, T_Q and cell weights W_I(n), W_Q(n), with the code-0
# leakage S0 split equally between the cells as the fit assumes; the calibration run gives T_I
# (state 7) and T_Q (state 14).
set TI [polar 2.0 -40.0]; set TQ [polar 1.6 50.0]
set S0 [polar 0.002 10.0]
set half [model::cscale $S0 0.5]
set WI {}; set WQ {}
for {set n 0} {$n < 8} {incr n} {
    lappend WI [polar [expr {0.5*$n*(1.0 + 0.01*$n)}] [expr {30.0 + 0.4*$n}]]
    lappend WQ [polar [expr {0.6*$n}] [expr {27.0 - 0.3*$n}]]
}
set xw [list $S0]
for {set n 1} {$n < 8} {incr n} { lappend xw [cadd [rf::cmul [lindex $WI $n] $TI] $half] }
for {set n 1} {$n < 8} {incr n} { lappend xw [cadd [rf::cmul [lindex $WQ $n] $TQ] $half] }
set cal {}
for {set i 0} {$i < 15} {incr i} { lappend cal [polar 9.0 [expr {3.0*$i}]] }
lset cal 7 $TI
lset cal 14 $TQ

# ---- fit
test fit-gain {g is the I cell's weight at code 7, not the macro's S21} -body {
    set f [model::fit $xw $cal]
    cnear [dict get $f g] [lindex $WI 7] 1e-9
} -result 1
test fit-iq {iq: 0.6 x 7 against 0.5 x 7 x 1.07, at 27 - 2.1 against 30 + 2.8 deg} -body {
    set f [model::fit $xw $cal]
    list [near [dict get $f iq_db] [expr {20*log10(4.2/(3.5*1.07))}] 1e-9] \
         [near [dict get $f iq_deg] [expr {(27.0 - 2.1) - (30.0 + 2.8)}] 1e-9]
} -result {1 1}
test fit-codes {r(3) of each cell relative to its code 7; r(0) the half leakage} -body {
    set f [model::fit $xw $cal]
    set ri3 [lindex [dict get $f ri] 3]; set rq3 [lindex [dict get $f rq] 3]
    set ri0 [lindex [dict get $f ri] 0]
    list [cnear $ri3 [rf::cdiv [lindex $WI 3] [lindex $WI 7]] 1e-9] \
         [cnear $rq3 [rf::cdiv [lindex $WQ 3] [lindex $WQ 7]] 1e-9] \
         [cnear $ri0 [rf::cdiv [rf::cdiv $half $TI] [lindex $WI 7]] 1e-12] \
         [llength [dict get $f ri]] [llength [dict get $f rq]]
} -result {1 1 1 7 7}
test fit-swapped-cal {I and Q transfers swapped give another gain} -body {
    set c2 $cal; lset c2 7 $TQ; lset c2 14 $TI
    cnear [dict get [model::fit $xw $c2] g] [lindex $WI 7] 1e-3
} -result 0
test fit-count {14 states fail} -body {
    model::fit [lrange $xw 0 13] $cal
} -returnCodes error -match glob -result {*15 states*}
test fit-zero-cal {a calibration run with no gain fails} -body {
    set c2 $cal; lset c2 7 {0 0}
    model::fit $xw $c2
} -returnCodes error -match glob -result {*no gain*}

# ---- tau, figures, card
test tau-known {9.2103 ns to 1 % is tau 2 ns} -body {
    near [model::tau_ns [expr {2.0*log(100.0)}]] 2.0 1e-12
} -result 1
test tau-negative {a negative settle time fails} -body { model::tau_ns -3 } -returnCodes error -match glob -result {*positive*}
test tau-garbled {a garbled settle time fails} -body { model::tau_ns abc } -returnCodes error -match glob -result {*not a number*}
test figure-echo {an echoed figure, the last one printed} -body {
    model::figure "ts_vb1 = 3\nsettle_ns = 7.5\nsettle_ns = 8.25\n" settle_ns
} -result 8.25
test figure-meas {a .meas line with its window} -body {
    model::figure "vb1_v               =  1.516862e+00 from=  3.9e-07 to=  4.0e-07\n" vb1_v
} -result 1.516862
test figure-prefix {another name that ends the same is not taken} -body {
    model::figure "xsettle_ns = 1\n" settle_ns
} -returnCodes error -match glob -result {*no 'settle_ns'*}
test figure-missing {a missing figure fails} -body {
    model::figure "nothing here\n" settle_ns
} -returnCodes error -match glob -result {*no 'settle_ns'*}
test figure-nan {a figure that is not a number fails} -body {
    model::figure "settle_ns = nan\n" settle_ns
} -returnCodes error -match glob -result {*not a number*}
test card-values {the card holds the fitted gain, tau in seconds and VB1} -body {
    set c [model::card [model::fit $xw $cal] 2.0 1.5 {itail 0.0072}]
    list [string match ".model rbcore rovingbeam_core*" $c] [regexp {\+ tau=2e-09\M} $c] \
         [regexp {\+ vb1=1.5\M} $c] [regexp {\+ itail=0.0072\M} $c] \
         [regexp [format {\+ g_re=%.9g\M} [lindex $WI 7 0]] $c] [regexp {\+ rq6_im=} $c]
} -result {1 1 1 1 1 1}

# ---- agreement
test agreement-known {+-2 deg alternating against ideal: 2 deg apart; gains 1 dB apart} -body {
    set x {}; set m {}
    for {set k 0} {$k < 32} {incr k} {
        lappend x [polar 1.0 [expr {11.25*$k + 5}]]
        lappend m [polar [expr {$k%2 ? pow(10,-0.05) : pow(10,0.05)}] [expr {11.25*$k + ($k%2 ? -2.0 : 2.0) + 60}]]
    }
    lassign [model::agreement $x $m] xp mp dp xg mg dg
    list [near $xp 0 1e-9] [near $mp 2.0 1e-6] [near $dp 2.0 1e-6] [near $dg 1.0 1e-6]
} -result {1 1 1 1}
test agreement-order {the delta is absolute in both orders} -body {
    set x {}; set m {}
    for {set k 0} {$k < 32} {incr k} {
        lappend x [polar 1.0 [expr {11.25*$k}]]
        lappend m [polar 1.0 [expr {11.25*$k + ($k%2 ? -3.0 : 3.0)}]]
    }
    list [near [lindex [model::agreement $x $m] 2] 3.0 1e-6] [near [lindex [model::agreement $m $x] 2] 3.0 1e-6]
} -result {1 1}
test rel-diff {largest difference over the largest reference} -body {
    near [model::max_rel_diff_pct {{1 0} {0 2.1}} {{1 0} {0 2}}] 5.0 1e-9
} -result 1

# ---- reading the AC runs
test read-s21 {two 61 GHz runs} -body {
    set p [file join $tmpdir ok.txt]
    set f [open $p w]
    puts $f " frequency s_2_1 s_2_1\n 6.1e10 0.5 -0.25\n frequency s_2_1 s_2_1\n 6.1e10 -1 2"
    close $f
    model::read_s21 $p 2
} -result {{0.5 -0.25} {-1.0 2.0}}
test read-s21-count {a run missing fails} -body {
    set p [file join $tmpdir one.txt]
    set f [open $p w]; puts $f " frequency s_2_1 s_2_1\n 6.1e10 0.5 -0.25"; close $f
    model::read_s21 $p 2
} -returnCodes error -match glob -result {*expected 2*}
test read-s21-freq {a run at another frequency fails} -body {
    set p [file join $tmpdir f.txt]
    set f [open $p w]; puts $f " frequency s_2_1 s_2_1\n 6.0e10 0.5 -0.25"; close $f
    model::read_s21 $p 1
} -returnCodes error -match glob -result {*expected 61*}
test read-s21-missing {a missing file fails} -body {
    model::read_s21 [file join $tmpdir none.txt] 47
} -returnCodes error -match glob -result {*cannot read*}
test read-s21-garbled {a garbled value fails} -body {
    set p [file join $tmpdir g.txt]
    set f [open $p w]; puts $f " frequency s_2_1 s_2_1\n 6.1e10 0.5 x"; close $f
    model::read_s21 $p 1
} -returnCodes error -match glob -result {*not a number*}

# ---- frames and the mixed run
test edges-known {a falling edge at 2.5 and 7.25, no rising one} -body {
    set e [model::falling_edges {0 2 3 5 7 7.5 9} {1 1 0 1 1 0 0} 0.5]
    list [near [lindex $e 0] 2.5 1e-12] [near [lindex $e 1] 7.25 1e-12] [llength $e]
} -result {1 1 2}
test edges-lengths {lists of two lengths fail} -body {
    model::falling_edges {0 1 2} {1 0} 0.5
} -returnCodes error -match glob -result {*one length*}
test word-phases {circular mean across the wrap, per window} -body {
    set c {{1e-9 0 179} {2e-9 0 -179} {3e-9 0 10} {4e-9 0 20}}
    set p [model::word_phases $c {{0.5e-9 2e-9} {2.5e-9 4e-9}}]
    list [near [expr {abs([lindex $p 0])}] 180.0 1e-9] [near [lindex $p 1] 15.0 1e-9]
} -result {1 1}
test word-phases-empty {a window with no cycle fails} -body {
    model::word_phases {{1e-9 0 5}} {{2e-9 3e-9}}
} -returnCodes error -match glob -result {*no whole cycle*}
proc words {off errs} {
    set p {}
    for {set k 0} {$k < 32} {incr k} { lappend p [rf::wrap [expr {$off + 11.25*$k + [lindex $errs $k]}]] }
    return $p
}
set zero [lrepeat 32 0.0]
test words-ideal {ideal words with an offset across the wrap: none outside} -body {
    lrange [model::word_failures [words 170.0 $zero] 9.0] 0 1
} -result {0 0.0}
test words-one {one word 10 deg off (outside), one 8 deg (inside)} -body {
    set e $zero; lset e 5 10.0; lset e 9 -8.0
    lassign [model::word_failures [words -30.0 $e] 9.0] n w
    list $n [near $w 10.0 1e-9]
} -result {1 1}
test words-sign {a quadrant with its sign swapped: 8 words outside} -body {
    set e $zero
    for {set k 8} {$k < 16} {incr k} { lset e $k 180.0 }
    lindex [model::word_failures [words 0.0 $e] 9.0] 0
} -result 8
test words-reversed {words stepped backwards (-11.25 k): 30 outside} -body {
    set p {}
    for {set k 0} {$k < 32} {incr k} { lappend p [rf::wrap [expr {-11.25*$k}]] }
    lindex [model::word_failures $p 9.0] 0
} -result 30
test words-count {31 phases fail} -body {
    model::word_failures [lrange [words 0 $zero] 0 30] 9.0
} -returnCodes error -match glob -result {*32 phases*}
test words-garbled {a garbled phase fails} -body {
    set p [words 0 $zero]; lset p 4 abc
    model::word_failures $p 9.0
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
