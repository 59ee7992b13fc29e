# The reduced resistive netlist of the core against signoff's full resistive extraction (make
# rc-check, outside CI; architecture revision 3, "Layout and extraction"): two records of the
# sweep bench (sweep.txt, 32 states of 15 points each) compared state by state at 61 GHz, S21 in
# dB and in degrees, each worst difference with its state, against 0.1 dB and 0.5 deg.
#   tclsh bench/meas/rc_check.tcl compare FULL/sweep.txt REDUCED/sweep.txt
#       prints the worst differences; exits 1 above a limit
#   tclsh bench/meas/rc_check.tcl report OUT.rst KEY=VALUE ...
#       writes the record (doc/rc_check.rst; keys at rcc::report); exits 1 above a limit, after
#       writing it
# Every procedure fails on missing, short or garbled input. Tests: bench/meas/tests/rc_check.test.
source [file join [file dirname [info script]] rf.tcl]
namespace eval rcc {
    variable max_db 0.1
    variable max_deg 0.5
}

# S21 of the 32 states at 61 GHz from a sweep record: a list of 32 {re im}
proc rcc::s21_61 {path} {
    set blocks [rf::read_blocks $path 7]
    if {[llength $blocks] != 32} { error "rc_check: '$path' holds [llength $blocks] states, not 32" }
    set out {}
    foreach b $blocks {
        set hit {}
        foreach row $b { if {abs([lindex $row 0] - 61e9) < 1e6} { lappend hit $row } }
        if {[llength $hit] != 1} { error "rc_check: '$path': a state has [llength $hit] points at 61 GHz, not 1" }
        lappend out [lrange [lindex $hit 0] 1 2]
    }
    return $out
}

# state by state: {k db_ref deg_ref ddb ddeg}, the differences taken as test minus reference
proc rcc::diffs {ref test} {
    if {[llength $ref] != 32 || [llength $test] != 32} { error "rc_check: 32 states are needed on each side" }
    set out {}
    for {set k 0} {$k < 32} {incr k} {
        set a [lindex $ref $k]; set b [lindex $test $k]
        set da [rf::db20 $a]
        lappend out [list $k $da [rf::carg $a] [expr {[rf::db20 $b] - $da}] [rf::wrap [expr {[rf::carg $b] - [rf::carg $a]}]]]
    }
    return $out
}

# the largest magnitude of column col (3 dB, 4 deg) of diffs: {value state}, the value signed
proc rcc::worst {diffs col} {
    if {[llength $diffs] == 0} { error "rc_check: no differences" }
    set w ""; set ws ""
    foreach d $diffs {
        set v [rf::num [lindex $d $col] "a difference"]
        if {$w eq "" || abs($v) > abs($w)} { set w $v; set ws [lindex $d 0] }
    }
    list $w $ws
}

# CPU seconds (user plus system) from a /usr/bin/time -f "%U %S" file: its last line
proc rcc::cpu {path} {
    if {![file readable $path]} { error "rc_check: cannot read the time file '$path'" }
    set f [open $path r]; set lines [split [string trim [read $f]] "\n"]; close $f
    set l [lindex $lines end]
    if {[llength $l] != 2 || ![string is double -strict [lindex $l 0]] || ![string is double -strict [lindex $l 1]]} {
        error "rc_check: '$path' ends with no 'user system' line: '$l'"
    }
    expr {double([lindex $l 0]) + [lindex $l 1]}
}

# the least and the median CPU of several time files (repeated runs of one deck): {least median all}
proc rcc::cpu_least {paths} {
    if {[llength $paths] == 0} { error "rc_check: no time file" }
    set all [lmap p $paths { rcc::cpu $p }]
    list [tcl::mathfunc::min {*}$all] [rcc::median $all] $all
}
proc rcc::median {l} {
    if {[llength $l] == 0} { error "rc_check: the median of nothing" }
    set s [lsort -real $l]; set n [llength $s]
    expr {$n % 2 ? double([lindex $s [expr {$n/2}]]) : ([lindex $s [expr {$n/2-1}]] + [lindex $s [expr {$n/2}]])/2.0}
}

# an RST simple table: a header row and rows of cells, each column as wide as its widest cell
proc rcc::table {head rows} {
    set w {}
    foreach h $head { lappend w [string length $h] }
    foreach r $rows {
        if {[llength $r] != [llength $head]} { error "rc_check: a table row of [llength $r] cells under [llength $head] heads" }
        set i 0
        foreach c $r { lset w $i [expr {max([lindex $w $i], [string length $c])}]; incr i }
    }
    set rule [join [lmap x $w { string repeat = $x }] "  "]
    set line {apply {{w r} { set o {}; foreach x $w c $r { lappend o [format "%-${x}s" $c] }; string trimright [join $o "  "] }}}
    set out [list $rule [{*}$line $w $head] $rule]
    foreach r $rows { lappend out [{*}$line $w $r] }
    lappend out $rule
    join $out "\n"
}

# the figures "name = number" of a post script's log, as a dict of the names asked for
proc rcc::figures {path names} {
    if {![file readable $path]} { error "rc_check: cannot read '$path'" }
    set f [open $path r]; set text [read $f]; close $f
    set d {}
    foreach n $names {
        set hits [regexp -all -inline -line "^$n = (\\S+)\$" $text]
        if {[llength $hits] != 2} { error "rc_check: no single '$n = ...' in '$path'" }
        dict set d $n [rf::num [lindex $hits 1] $n]
    }
    return $d
}

# resistors, capacitors and nodes of a netlist: {nr nc nnodes}
proc rcc::netcount {path} {
    if {![file readable $path]} { error "rc_check: cannot read '$path'" }
    set f [open $path r]; set text [read $f]; close $f
    set nr 0; set nc 0; set nodes [dict create]
    foreach line [split $text "\n"] {
        set t [regexp -all -inline {\S+} $line]
        if {[llength $t] == 0} continue
        switch -glob -- [string tolower [lindex $t 0]] {
            r* { incr nr; dict set nodes [lindex $t 1] 1; dict set nodes [lindex $t 2] 1 }
            c* { incr nc; dict set nodes [lindex $t 1] 1; dict set nodes [lindex $t 2] 1 }
            x* {
                set nl {}
                foreach n [lrange $t 1 end] { if {[string first = $n] >= 0} break; lappend nl $n }
                foreach n [lrange $nl 0 end-1] { dict set nodes $n 1 }
            }
        }
    }
    if {$nc == 0} { error "rc_check: '$path' holds no capacitor" }
    list $nr $nc [dict size $nodes]
}

# the verdict: 1 when both worst differences are within the limits
proc rcc::pass {wdb wdeg} {
    variable max_db; variable max_deg
    expr {abs($wdb) <= $max_db && abs($wdeg) <= $max_deg}
}

proc rcc::compare {full red} {
    set d [rcc::diffs [rcc::s21_61 $full] [rcc::s21_61 $red]]
    lassign [rcc::worst $d 3] wdb sdb
    lassign [rcc::worst $d 4] wdeg sdeg
    puts [format "rc_gain_diff_db = %.4f" $wdb]
    puts [format "rc_gain_diff_state = %d" $sdb]
    puts [format "rc_phase_diff_deg = %.4f" $wdeg]
    puts [format "rc_phase_diff_state = %d" $sdeg]
    return [rcc::pass $wdb $wdeg]
}

# The record of make rc-check. Keys: full, red, cap (each a run folder holding sweep.txt and
# post.log), full_time, red_time, cap_time (comma-separated /usr/bin/time files, red's and cap's
# in pairs run one after the other: the median of the pairs' ratios is the figure), full_net, red_net, cap_net (the core netlists the runs simulated), gds, commit.
proc rcc::report {out args} {
    variable max_db; variable max_deg
    set need {full full_time red red_time cap cap_time gds commit full_net red_net cap_net}
    set a [dict create]
    foreach kv $args {
        if {![regexp {^([a-z_]+)=(.*)$} $kv -> k v]} { error "rc_check: not KEY=VALUE: '$kv'" }
        if {$k ni $need} { error "rc_check: unknown key '$k'" }
        dict set a $k $v
    }
    foreach k $need { if {![dict exists $a $k] || [dict get $a $k] eq ""} { error "rc_check: report needs $k=..." } }
    set gds [dict get $a gds]
    if {![file readable $gds]} { error "rc_check: cannot read the layout '$gds'" }
    set sha [lindex [exec sha256sum $gds] 0]
    set names {rms_phase_deg rms_gain_db gain_avg_db}
    foreach r {full red cap} {
        set s($r) [rcc::s21_61 [file join [dict get $a $r] sweep.txt]]
        set fig($r) [rcc::figures [file join [dict get $a $r] post.log] $names]
        lassign [rcc::cpu_least [split [dict get $a ${r}_time] ,]] cpu($r) cpum($r) cpus($r)
        set net($r) [rcc::netcount [dict get $a ${r}_net]]
    }
    if {[llength $cpus(red)] != [llength $cpus(cap)]} { error "rc_check: [llength $cpus(red)] reduced runs against [llength $cpus(cap)] capacitance-only ones" }
    set ratios [lmap r $cpus(red) c $cpus(cap) { expr {$r/$c} }]
    set rmed [rcc::median $ratios]
    set dr [rcc::diffs $s(full) $s(red)]
    set dc [rcc::diffs $s(full) $s(cap)]
    lassign [rcc::worst $dr 3] wdb sdb
    lassign [rcc::worst $dr 4] wdeg sdeg
    lassign [rcc::worst $dc 3] cdb csdb
    lassign [rcc::worst $dc 4] cdeg csdeg
    set ok [rcc::pass $wdb $wdeg]
    set runs {}
    foreach r {full red cap} t {"full resistive (signoff/core_rc.toml)" "reduced (signoff/core.toml)" "capacitance only (signoff/core_cap.toml)"} {
        lassign $net($r) nr nc nn
        lappend runs [list $t $nr $nc $nn [format %.3f [dict get $fig($r) rms_phase_deg]] \
            [format %.3f [dict get $fig($r) rms_gain_db]] [format %.3f [dict get $fig($r) gain_avg_db]] \
            [format %.1f $cpu($r)] [join [lmap x $cpus($r) { format %.1f $x }] ", "]]
    }
    set states {}
    foreach x $dr y $dc {
        lassign $x k db deg ddb ddeg
        lappend states [list $k [format %.3f $db] [format %.2f $deg] [format %+.4f $ddb] [format %+.4f $ddeg] \
            [format %+.3f [lindex $y 3]] [format %+.2f [lindex $y 4]]]
    }
    set o [open $out w]
    puts $o ".. GENERATED FILE: written by 'make rc-check' (bench/meas/rc_check.tcl); do not edit."
    puts $o ""
    puts $o "The core's reduced resistive netlist against its full resistive extraction"
    puts $o "==========================================================================="
    puts $o ""
    puts $o "The sweep bench at typ (32 states, 57 to 64 GHz) through ``signoff sim`` with the core as"
    puts $o "signoff's full resistive extraction, as the reduced netlist of ``layout/reduce.tcl``, and as the"
    puts $o "capacitance-only extraction with its fingers merged by the same script (the netlist the benches"
    puts $o "simulated before, for reference). Differences are the reduced or capacitance-only run minus"
    puts $o "the full one at 61 GHz; the limits are [format %.1f $max_db] dB and [format %.1f $max_deg] deg in every state."
    puts $o "CPU is user plus system time of ``signoff sim`` (/usr/bin/time). The reduced and"
    puts $o "capacitance-only runs go one after the other, in turn first, five times; the same deck's CPU"
    puts $o "varies by tens of per cent from run to run on this shared machine, so the figure is the median"
    puts $o "of the five ratios of runs made side by side in time. The full run goes once, beside them."
    puts $o ""
    puts $o "- Layout: ``$gds``, sha256 ``$sha``, commit ``[dict get $a commit]``."
    puts $o [format "- Verdict: **%s**. Worst gain difference %+.4f dB (state %d), worst phase difference %+.4f deg (state %d)." \
        [expr {$ok ? "within the limits" : "over a limit"}] $wdb $sdb $wdeg $sdeg]
    puts $o [format "- Capacitance only, for reference: %+.3f dB (state %d), %+.2f deg (state %d)." $cdb $csdb $cdeg $csdeg]
    puts $o [format "- CPU of the 32-state sweep: full %.1f s; reduced %.1f s least, %.1f s median; capacitance only %.1f s least, %.1f s median. Reduced over capacitance only, run beside run: %s; median **%.3f** (least over least %.3f)." \
        $cpu(full) $cpu(red) $cpum(red) $cpu(cap) $cpum(cap) [join [lmap x $ratios { format %.3f $x }] ", "] $rmed [expr {$cpu(red)/$cpu(cap)}]]
    puts $o ""
    puts $o [rcc::table {core resistors capacitors nodes "rms_phase deg" "rms_gain dB" "gain_avg dB" "CPU s" "CPU s, each run"} $runs]
    puts $o ""
    puts $o "S21 of each state at 61 GHz on the full extraction, and the differences from it:"
    puts $o ""
    puts $o [rcc::table {state "full dB" "full deg" "reduced dB" "reduced deg" "cap. only dB" "cap. only deg"} $states]
    close $o
    return $ok
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cmd [lindex $argv 0]
    if {$cmd eq "compare" && [llength $argv] == 3} {
        exit [expr {![rcc::compare [lindex $argv 1] [lindex $argv 2]]}]
    } elseif {$cmd eq "report" && [llength $argv] >= 2} {
        set ok [rcc::report {*}[lrange $argv 1 end]]
        puts "rc_check: wrote [lindex $argv 1]"
        exit [expr {!$ok}]
    }
    puts stderr "usage: tclsh bench/meas/rc_check.tcl compare FULL.txt REDUCED.txt | report OUT.rst KEY=VALUE ..."
    exit 2
}
