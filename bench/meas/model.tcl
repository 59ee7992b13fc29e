# rovingbeam model measurements: the fit of the Verilog-A model's parameters (model/rovingbeam.va)
# from the transistor runs at one corner, and the agreement figure. Product code: bench/model.tcl
# calls these procedures and bench/meas/tests/model.test tests them. Complex numbers are lists
# {re im} (bench/meas/rf.tcl). Every procedure fails (error) on missing or garbled input.
source [file join [file dirname [info script]] rf.tcl]

namespace eval model {}

proc model::cscale {a s} { list [expr {[lindex $a 0]*$s}] [expr {[lindex $a 1]*$s}] }

# The complex S21 values of a wrdata file written by bench/lib/model_ac.inc: one block a run, one
# 61 GHz row a block ('frequency re im'). n: the number of blocks expected (47).
proc model::read_s21 {path n} {
    set blocks [rf::read_blocks $path 3]
    if {[llength $blocks] != $n} { error "model: '$path' holds [llength $blocks] runs, expected $n" }
    set out {}
    foreach b $blocks {
        if {[llength $b] != 1} { error "model: '$path': a run with [llength $b] rows, expected one (61 GHz)" }
        lassign [lindex $b 0] f re im
        if {abs($f - 61e9) > 1e6} { error "model: '$path': a run at [expr {$f/1e9}] GHz, expected 61" }
        lappend out [list $re $im]
    }
    return $out
}

# The fit. xw: the transistors' weights run at 61 GHz, 15 complex S21 (cell I at n = 0..7 with Q
# at 0, then cell Q at n = 1..7 with I at 0). cal: the same 15 states of the model with its
# default parameters (g = 1, iq = 1, r(n) = n/7), which gives the passives' and output stage's
# transfer of each cell: T_I = cal(I at 7), T_Q = cal(Q at 7). The model is linear in the
# weights, so with S0 = xw(0) (both cells at code 0) split equally between the cells:
#   W_I(0) = S0/(2 T_I), W_Q(0) = S0/(2 T_Q), W_c(n) = (xw_c(n) - S0/2)/T_c   (n = 1..7)
#   g = W_I(7), iq = W_Q(7)/W_I(7), r_c(n) = W_c(n)/W_c(7)
# Returns a dict: g {re im}, iq_db, iq_deg, ri {r_I(0..6)}, rq {r_Q(0..6)}.
proc model::fit {xw cal} {
    if {[llength $xw] != 15 || [llength $cal] != 15} { error "model: fit needs 15 states of each run" }
    set ti [lindex $cal 7]; set tq [lindex $cal 14]
    if {[rf::cabs $ti] < 1e-9 || [rf::cabs $tq] < 1e-9} { error "model: the calibration run has no gain" }
    set half [model::cscale [lindex $xw 0] 0.5]
    set wi [list [rf::cdiv $half $ti]]
    for {set n 1} {$n < 8} {incr n} { lappend wi [rf::cdiv [rf::csub [lindex $xw $n] $half] $ti] }
    set wq [list [rf::cdiv $half $tq]]
    for {set n 1} {$n < 8} {incr n} { lappend wq [rf::cdiv [rf::csub [lindex $xw [expr {7 + $n}]] $half] $tq] }
    set g [lindex $wi 7]
    set iq [rf::cdiv [lindex $wq 7] $g]
    set ri {}; set rq {}
    for {set n 0} {$n < 7} {incr n} {
        lappend ri [rf::cdiv [lindex $wi $n] $g]
        lappend rq [rf::cdiv [lindex $wq $n] [lindex $wq 7]]
    }
    dict create g $g iq_db [rf::db20 $iq] iq_deg [rf::carg $iq] ri $ri rq $rq
}

# The bias state's time constant (ns) from the bias run's settle_ns (the slowest line's last
# time outside 1 % of its final value, from 0 V): a first-order state that reaches 1 % at the
# same time, tau = settle_ns / ln(100).
proc model::tau_ns {settle_ns} {
    set s [rf::num $settle_ns settle_ns]
    if {$s <= 0} { error "model: settle_ns must be positive, got $s" }
    expr {$s / log(100.0)}
}

# A figure 'name = number' printed by a run (its log's text: an echo, or a .meas line with its
# from/to/at after the number); the last one printed counts.
proc model::figure {text name} {
    set v ""
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)(\\s|$)" $line -> x]} { set v $x }
    }
    if {$v eq ""} { error "model: the run printed no '$name'" }
    rf::num $v $name
}

# The model card: the fitted weights, the bias state's tau (ns) and VB1 (V), and any further
# parameters as a dict name -> value.
proc model::card {fit tau_ns vb1 {more {}}} {
    set p [list g_re [lindex [dict get $fit g] 0] g_im [lindex [dict get $fit g] 1] \
        iq_db [dict get $fit iq_db] iq_deg [dict get $fit iq_deg]]
    foreach c {i q} {
        set n 0
        foreach r [dict get $fit r$c] {
            lappend p r$c${n}_re [lindex $r 0] r$c${n}_im [lindex $r 1]
            incr n
        }
    }
    lappend p tau [format %.6g [expr {$tau_ns*1e-9}]] vb1 $vb1
    foreach {k v} $more { lappend p $k $v }
    set s ".model rbcore rovingbeam_core"
    foreach {k v} $p { append s "\n+ $k=[format %.9g $v]" }
    return $s
}

# The agreement at 61 GHz: x32, m32 the transistors' and the model's S21 in the 32 phase words.
# Returns {xtor_rms_phase model_rms_phase delta_phase xtor_rms_gain model_rms_gain delta_gain}
# (deg, dB), each delta the absolute difference.
proc model::agreement {x32 m32} {
    lassign [rf::rms_errors $x32] xp xg
    lassign [rf::rms_errors $m32] mp mg
    list $xp $mp [expr {abs($mp - $xp)}] $xg $mg [expr {abs($mg - $xg)}]
}

# The largest difference between two lists of complex values, relative to the largest of ref (%).
proc model::max_rel_diff_pct {vals ref} {
    if {[llength $vals] != [llength $ref] || [llength $ref] == 0} { error "model: lists differ in length" }
    set big 0.0
    foreach r $ref { set big [expr {max($big, [rf::cabs $r])}] }
    if {$big <= 0} { error "model: reference values are all zero" }
    set d 0.0
    foreach v $vals r $ref { set d [expr {max($d, [rf::cabs [rf::csub $v $r]])}] }
    expr {100.0 * $d / $big}
}

# The times at which v falls through level (linear interpolation between samples), for the
# frames' power-down releases. t, v: sample lists of one length.
proc model::falling_edges {t v level} {
    if {[llength $t] != [llength $v] || [llength $t] < 2} { error "model: falling_edges needs two lists of one length" }
    set out {}
    set t0 [lindex $t 0]; set v0 [rf::num [lindex $v 0] "a sample"]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        set v1 [rf::num $v1 "a sample"]
        if {$v0 >= $level && $v1 < $level} {
            lappend out [expr {$t0 + ($t1 - $t0)*($v0 - $level)/($v0 - $v1)}]
        }
        set t0 $t1; set v0 $v1
    }
    return $out
}

# ---- the model's ngspice runs (bench/model.tcl, bench/meas/ctrl_model.tcl) ------------------------

# ngspice's start-up file in a run's folder: one thread, the kit's OSDI devices (PDK_ROOT), the
# model (build/model/rovingbeam.osdi under root), and root on the source path (the decks'
# relative includes).
proc model::spiceinit {dir root} {
    if {![info exists ::env(PDK_ROOT)]} { error "model: PDK_ROOT is not set" }
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set va [file join $root build model rovingbeam.osdi]
    foreach o [list {*}[lmap o {mosvar psp103 psp103_nqs r3_cmc} {file join $osdi $o.osdi}] $va] {
        if {![file readable $o]} { error "model: '$o' is missing" }
    }
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach o {mosvar psp103 psp103_nqs r3_cmc} { puts $f "osdi [file join $osdi $o.osdi]" }
    puts $f "osdi $va"
    puts $f "setcs sourcepath = ( \$sourcepath '$root' )"
    close $f
}

# Writes deck NAME.sp in dir: a title, the corner's header and cells (files), then the bench's
# text from src, its own title line made a comment, include lines matching drop left out (cells
# that the netlist holds), and includes of files that name $ROOT written in place with root.
proc model::deck {dir name title src header netlist root {drop {}} {extra {}}} {
    set f [open $src r]; set body [read $f]; close $f
    set o [open [file join $dir $name.sp] w]
    puts $o $title
    puts $o ".include $header"
    puts $o ".include $netlist"
    foreach l $extra { puts $o $l }
    set first 1
    foreach line [split $body "\n"] {
        if {$first} { set first 0; puts $o "* $line"; continue }
        if {$drop ne "" && [regexp $drop $line]} { puts $o "* (in the netlist) $line"; continue }
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> inc] && ![string match /* $inc]
                && [file readable [file join $root $inc]]} {
            set g [open [file join $root $inc] r]; set text [read $g]; close $g
            if {[string first {$ROOT} $text] >= 0} {
                puts $o "* $line (written in place, \$ROOT = $root)"
                puts $o [string map [list {$ROOT} $root] $text]
                continue
            }
        }
        puts $o [string map [list {$ROOT} $root] $line]
    }
    close $o
}

# Runs ngspice on NAME.sp in dir; fails on a non-zero exit or an error line. Returns the log.
proc model::spice {dir name} {
    set log [file join $dir $name.log]
    set rc [catch {exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"} msg]
    if {![file readable $log]} { error "model: ngspice left no log for $name.sp" }
    set f [open $log r]; set text [read $f]; close $f
    if {$rc} { error "model: ngspice failed on $name.sp (see $log): $msg" }
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR)\b} $line] || [regexp -nocase {fatal|singular matrix|timestep too small} $line]} {
            error "model: ngspice reported in $log: $line"
        }
    }
    return $text
}

# ---- the mixed run's check (bench/meas/ctrl_model.tcl) ------------------------------------------

# Each word's output phase: the circular mean of the per-cycle phases (cycles: {t_end gain phase})
# whose cycle ends inside the word's window {from to} (s). Fails on a window with no cycle.
proc model::word_phases {cycles windows} {
    set out {}
    foreach w $windows {
        lassign $w a b
        set ps {}
        foreach c $cycles {
            lassign $c te g p
            if {$te > $a && $te <= $b} { lappend ps $p }
        }
        if {[llength $ps] == 0} { error "model: no whole cycle in the window [expr {$a*1e9}] to [expr {$b*1e9}] ns" }
        lappend out [rf::circmean $ps]
    }
    return $out
}

# The words whose phase is off 11.25 k deg (relative to word 0) by more than tol (deg).
# phases: word k = 0..31. Returns {count worst_abs_error errors} (errors: per word, deg).
proc model::word_failures {phases tol} {
    if {[llength $phases] != 32} { error "model: word_failures needs 32 phases, got [llength $phases]" }
    set p0 [rf::num [lindex $phases 0] "phase of word 0"]
    set n 0; set worst 0.0; set errs {}
    for {set k 0} {$k < 32} {incr k} {
        set e [rf::wrap [expr {[rf::num [lindex $phases $k] "phase of word $k"] - $p0 - 11.25*$k}]]
        lappend errs $e
        if {abs($e) > $tol} { incr n }
        set worst [expr {max($worst, abs($e))}]
    }
    list $n $worst $errs
}
