# Tests of bench/meas/rc_check.tcl: sweep records with known S21 at 61 GHz (a factor of 2 in
# magnitude, a swapped sign, a phase across the +-180 wrap), the worst difference picked in both
# orders with its sign and state, the limits at their edges, the CPU of /usr/bin/time files, and
# missing or garbled records, which must fail.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. rc_check.tcl]
set script [file join $here .. rc_check.tcl]

proc near {a b tol} { expr {abs($a-$b) <= $tol} }
removeDirectory rcctmp
set tmp [makeDirectory rcctmp]

# a sweep.txt of 32 states, 15 points from 57 to 64 GHz: state k has |S21| = mag(k), phase ph(k)
# at every point (a different value off 61 GHz where off is given)
proc sweep {path mags phs {off 0}} {
    set f [open $path w]
    for {set k 0} {$k < 32} {incr k} {
        puts $f "frequency s_2_1 s_1_1 s_2_2"
        for {set i 0} {$i < 15} {incr i} {
            set fr [expr {57e9 + $i*0.5e9}]
            set m [lindex $mags $k]; set p [expr {[lindex $phs $k]*acos(-1)/180.0}]
            if {$off && abs($fr - 61e9) > 1e6} { set m [expr {$m*3}] }
            puts $f [format "%.6e %.9g %.9g 0.1 0.0 0.2 0.0" $fr [expr {$m*cos($p)}] [expr {$m*sin($p)}]]
        }
    }
    close $f
    return $path
}
proc rep {n v} { lrepeat $n $v }
set ones [rep 32 1.0]
set ph0 {}; for {set k 0} {$k < 32} {incr k} { lappend ph0 [expr {11.25*$k - 170.0}] }

# ---- s21_61, diffs
test s21-known {the 61 GHz point of each state, not its neighbours} -body {
    set m {}; for {set k 0} {$k < 32} {incr k} { lappend m [expr {0.5 + 0.01*$k}] }
    set s [rcc::s21_61 [sweep $tmp/a.txt $m $ph0 1]]
    list [llength $s] [near [rf::cabs [lindex $s 7]] 0.57 1e-6] [near [rf::carg [lindex $s 7]] [expr {11.25*7-170}] 1e-6]
} -result {32 1 1}
test diffs-factor2 {twice the magnitude is +6.02 dB, half is -6.02 dB} -body {
    set ref [rcc::s21_61 [sweep $tmp/r.txt $ones $ph0]]
    set t [rcc::s21_61 [sweep $tmp/t.txt [lreplace $ones 3 4 2.0 0.5] $ph0]]
    set d [rcc::diffs $ref $t]
    list [near [lindex $d 3 3] 6.0206 1e-3] [near [lindex $d 4 3] -6.0206 1e-3] [near [lindex $d 5 3] 0.0 1e-9]
} -result {1 1 1}
test diffs-sign {a swapped sign is 180 deg; test minus reference, wrapped across +-180} -body {
    set p [lreplace $ph0 0 0 [expr {[lindex $ph0 0] + 180.0}]]
    set ref [rcc::s21_61 [sweep $tmp/r2.txt $ones [lreplace $ph0 1 1 179.0]]]
    set t [rcc::s21_61 [sweep $tmp/t2.txt $ones [lreplace $p 1 1 -179.0]]]
    set d [rcc::diffs $ref $t]
    list [near [expr {abs([lindex $d 0 4])}] 180.0 1e-6] [near [lindex $d 1 4] 2.0 1e-6]
} -result {1 1}
test s21-31-states {31 states fail} -body {
    set f [open $tmp/s31.txt w]
    for {set k 0} {$k < 31} {incr k} { puts $f "frequency a b c"; puts $f "6.1e10 1 0 0 0 0 0" }
    close $f
    rcc::s21_61 $tmp/s31.txt
} -returnCodes error -match glob -result {*31 states*}
test s21-no-61 {a state without a 61 GHz point fails} -body {
    set f [open $tmp/n61.txt w]
    for {set k 0} {$k < 32} {incr k} { puts $f "frequency a b c"; puts $f "6.0e10 1 0 0 0 0 0" }
    close $f
    rcc::s21_61 $tmp/n61.txt
} -returnCodes error -match glob -result {*0 points at 61 GHz*}
test s21-garbled {a nan fails} -body {
    set f [open $tmp/nan.txt w]
    for {set k 0} {$k < 32} {incr k} { puts $f "frequency a b c"; puts $f "6.1e10 nan 0 0 0 0 0" }
    close $f
    rcc::s21_61 $tmp/nan.txt
} -returnCodes error -match glob -result {*not a number*}
test s21-missing {a missing record fails} -body {
    rcc::s21_61 $tmp/none.txt
} -returnCodes error -match glob -result {*cannot read*}

# ---- worst, pass
set dd [list {0 0 0 0.02 0.1} {5 0 0 -0.3 0.2} {9 0 0 0.2 -0.45} {12 0 0 0.0 0.0}]
test worst-order {the largest magnitude with its sign and state, in both orders} -body {
    list [rcc::worst $dd 3] [rcc::worst [lreverse $dd] 3] [rcc::worst $dd 4] [rcc::worst [lreverse $dd] 4]
} -result {{-0.3 5} {-0.3 5} {-0.45 9} {-0.45 9}}
test worst-empty {no differences fail} -body { rcc::worst {} 3 } -returnCodes error -match glob -result {*no differences*}
test pass-edges {0.1 dB and 0.5 deg pass, just over fails, either sign} -body {
    list [rcc::pass 0.1 -0.5] [rcc::pass 0.1001 0.0] [rcc::pass 0.0 -0.5001] [rcc::pass -0.2 0.1]
} -result {1 0 0 0}

# ---- cpu, figures, netcount
test cpu-known {user plus system from the last line, after a non-zero status line} -body {
    set f [makeFile "Command exited with non-zero status 1\n12.25 0.75" t1.time $tmp]
    rcc::cpu $f
} -result 13.0
test cpu-least {the least and the median of three in both orders, and all three; the median of four} -body {
    set a [makeFile "30 1" a.time $tmp]; set b [makeFile "20 0.5" b.time $tmp]; set c [makeFile "25 0" c.time $tmp]
    set d [makeFile "40 0" d.time $tmp]
    list [rcc::cpu_least [list $a $b $c]] [lrange [rcc::cpu_least [list $c $b $a]] 0 1] [lindex [rcc::cpu_least [list $a $b $c $d]] 1]
} -result {{20.5 25.0 {31.0 20.5 25.0}} {20.5 25.0} 28.0}
test cpu-garbled {a time file without the two numbers fails} -body {
    rcc::cpu [makeFile "Command terminated by signal 9" t2.time $tmp]
} -returnCodes error -match glob -result {*no 'user system' line*}
test cpu-missing {a missing time file fails} -body { rcc::cpu $tmp/none.time } -returnCodes error -match glob -result {*cannot read*}
test figures-known {the names asked for, exactly} -body {
    set f [makeFile "sweep point 61 GHz: x\nrms_phase_deg = 2.5\nrms_phase_deg_x = 9\nrms_gain_db = 0.25\n" p.log $tmp]
    rcc::figures $f {rms_phase_deg rms_gain_db}
} -result {rms_phase_deg 2.5 rms_gain_db 0.25}
test figures-missing {a missing name fails} -body {
    rcc::figures [makeFile "rms_gain_db = 0.25\n" p2.log $tmp] {rms_phase_deg}
} -returnCodes error -match glob -result {*no single 'rms_phase_deg*}
test netcount-known {resistors, capacitors and distinct nodes} -body {
    set f [makeFile "* c\n.subckt core A B VSS\nX1 A B__1 VSS sg13_hv_nmos w=1u l=1u\nR1 B B__1 3\nC1 A VSS 1f\nC2 B__1 VSS 2f\n.ends core\n" n.spice $tmp]
    rcc::netcount $f
} -result {1 2 4}

# ---- report and the command
proc run {dir mags phs cpu} {
    file mkdir $dir
    sweep $dir/sweep.txt $mags $phs
    set f [open $dir/post.log w]; puts $f "rms_phase_deg = 2.0\nrms_gain_db = 0.3\ngain_avg_db = 3.9"; close $f
    set f [open $dir.time w]; puts $f "$cpu 1"; close $f
}
set net [makeFile ".subckt core A VSS\nR1 A A__1 2\nC1 A VSS 1f\n.ends core\n" net.spice $tmp]
set gds [makeFile "not a layout but bytes" core.gds $tmp]
run $tmp/full $ones $ph0 700
run $tmp/red1 $ones [lreplace $ph0 6 6 [expr {[lindex $ph0 6] + 0.3}]] 45
run $tmp/red2 $ones $ph0 43
run $tmp/cap1 [lreplace $ones 8 8 0.5] $ph0 44
set f [open $tmp/cap2.time w]; puts $f "43 1"; close $f
proc keys {red} {
    global tmp net gds
    list full=$tmp/full full_time=$tmp/full.time full_net=$net red=$tmp/$red red_time=$tmp/red1.time,$tmp/red2.time \
        red_net=$net cap=$tmp/cap1 cap_time=$tmp/cap1.time,$tmp/cap2.time cap_net=$net gds=$gds commit=abc1234
}
test report-pass {within the limits: written, with the worst state, the layout's sha256 and the CPU ratio of the pairs} -body {
    set ok [rcc::report $tmp/r.rst {*}[keys red1]]
    set f [open $tmp/r.rst]; set t [read $f]; close $f
    list $ok [string match "*GENERATED FILE*rc_check.tcl*" $t] [string match "*+0.3000 deg (state 6)*" $t] \
        [string match "*[lindex [exec sha256sum $gds] 0]*abc1234*" $t] [string match "*reduced 44.0 s least, 45.0 s median; capacitance only 44.0 s least, 44.5 s median*run beside run: 1.022, 1.000; median \\*\\*1.011\\*\\**" $t] \
        [string match "*-6.021 dB (state 8)*" $t]
} -result {1 1 1 1 1 1}
test report-fail {over a limit: written, and 0} -body {
    run $tmp/red3 $ones [lreplace $ph0 2 2 [expr {[lindex $ph0 2] - 0.6}]] 45
    set ok [rcc::report $tmp/r3.rst {*}[keys red3]]
    list $ok [file exists $tmp/r3.rst]
} -result {0 1}
test report-unpaired {unpaired time files fail} -body {
    rcc::report $tmp/r6.rst {*}[lreplace [keys red1] 7 7 cap_time=$tmp/cap1.time]
} -returnCodes error -match glob -result {*2 reduced runs against 1*}
test median-known {odd and even counts, in any order} -body {
    list [rcc::median {3 1 2}] [rcc::median {4 1 3 2}] [rcc::median {5}]
} -result {2.0 2.5 5.0}
test report-missing-key {a missing key fails} -body {
    rcc::report $tmp/r4.rst {*}[lrange [keys red1] 0 end-1]
} -returnCodes error -match glob -result {*needs commit=*}
test report-missing-log {a run without its post.log fails} -body {
    file delete $tmp/red2/post.log
    rcc::report $tmp/r5.rst {*}[keys red2]
} -returnCodes error -match glob -result {*cannot read*post.log*}
test compare-exit {the command: 0 within the limits, 1 over} -body {
    set a [catch {exec [info nameofexecutable] $script compare $tmp/full/sweep.txt $tmp/red1/sweep.txt} o1]
    set b [catch {exec [info nameofexecutable] $script compare $tmp/full/sweep.txt $tmp/red3/sweep.txt} o2]
    list $a $b [string match "*rc_phase_diff_deg = -0.6000*rc_phase_diff_state = 2*" $o2]
} -result {0 1 1}

cleanupTests
