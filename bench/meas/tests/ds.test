# Tests of the datasheet's generators (doc/ds_lib.tcl, doc/datasheet.tcl) on records with known
# answers (bench/meas/tests/ds_records.tcl): the unwrapped phases, the RMS errors and worst match
# per frequency, the wake curve and figure, the compression points, the electrical table's
# min/typ/max, worst sample and margin, the controller's timing events; every plot drawn on a
# hand-written run folder; missing and garbled inputs fail.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. doc ds_lib.tcl]
source [file join $here ds_records.tcl]
set gen [file join $here .. .. .. doc datasheet.tcl]
set lim [file join $here .. .. .. signoff rovingbeam.limits.toml]

proc near {a b tol} { expr {abs($a-$b) <= $tol} }
# a folder left by an interrupted run would make file copies fail: start empty
removeDirectory dstmp
set tmp [makeDirectory dstmp]
# runs doc/datasheet.tcl; returns {status output}
proc gen {args} {
    global gen
    set st [catch {exec [info nameofexecutable] $gen {*}$args 2>@1} out]
    list $st $out
}

# ---- a run folder of the three sweeps, wakes and the p1db run
set run [file join $tmp run]
foreach c {typ slow fast} {
    rec::sweep $run/spec/sweep/$c/sweep.txt; rec::cells $run/spec/sweep/$c sweep
}
rec::wake $run/spec/wake/typ; rec::cells $run/spec/wake/typ wake
foreach c {slow fast} { file copy $run/spec/wake/typ $run/spec/wake/$c }
rec::p1db $run/spec/p1db/typ {5.0 4.2 3.5 2.4} {4.6 4.0 3.0 2.0}; rec::cells $run/spec/p1db/typ p1db
rec::values $run/spec/values.csv

# ---- sweep
test sweep-read {32 states of 15 points} -body {
    lassign [ds::read_sweep $run/spec/sweep/typ/sweep.txt] f b
    list [llength $f] [llength $b] [near [lindex $f end] 64e9 1]
} -result {15 32 1}
test sweep-unwrap {phase from state 0 unwrapped about 11.25 k; gain in dB} -body {
    lassign [ds::read_sweep $run/spec/sweep/typ/sweep.txt] f b
    lassign [lindex [ds::states_curves $f $b] 0] fg ph gn
    # state k: 11.25 k +- 2 deg less state 0's +2 deg; state 31 stays near 348.75, not -11.25
    list [near $fg 57.0 1e-6] [near [lindex $ph 0] 0 1e-6] [near [lindex $ph 1] 7.25 1e-6] \
        [near [lindex $ph 16] 180.0 1e-6] [near [lindex $ph 31] 344.75 1e-6] \
        [near [lindex $gn 0] 3.0 1e-6] [near [lindex $gn 1] 1.0 1e-6]
} -result {1 1 1 1 1 1 1}
test sweep-figures {RMS 2 deg and 1 dB; worst S11 -12 dB at the 4th point only; S22 -15 dB} -body {
    lassign [ds::read_sweep $run/spec/sweep/typ/sweep.txt] f b
    set r [ds::sweep_figures $f $b]
    list [llength $r] [near [lindex $r 0 1] 2.0 1e-6] [near [lindex $r 0 2] 1.0 1e-6] \
        [near [lindex $r 3 3] -12.0 1e-6] [near [lindex $r 2 3] -20.0 1e-6] [near [lindex $r 5 4] -15.0 1e-6]
} -result {15 1 1 1 1 1}
test sweep-31 {31 states fail} -body {
    rec::sweep $tmp/s31/sweep.txt 31
    ds::read_sweep $tmp/s31/sweep.txt
} -returnCodes error -match glob -result {*expected 32 states*}
test sweep-garbled {a garbled number fails} -body {
    file mkdir $tmp/sg
    set f [open $run/spec/sweep/typ/sweep.txt]; set t [read $f]; close $f
    set f [open $tmp/sg/sweep.txt w]; puts -nonewline $f [regsub {e-01} $t {e-0l}]; close $f
    ds::read_sweep $tmp/sg/sweep.txt
} -returnCodes error -match glob -result {*not a number*}
test sweep-missing {a missing sweep fails} -body {
    ds::read_sweep $tmp/none/sweep.txt
} -returnCodes error -match glob -result {*cannot read*}

# ---- wake
test wake-curve {final 2 dB and 40 deg; 6 ns after the edge: -0.996 dB and +1.49 deg; wake 7.38 ns} -body {
    set w [ds::wake_curve $run/spec/wake/typ]
    lassign [dict get $w final] gf pf
    set at {}
    foreach c [dict get $w curve] { if {[lindex $c 0] >= 6.0} { set at $c; break } }
    lassign $at t g p
    # the cycle's middle lies 8 ps before its end: the expected values there
    set x [expr {exp(-($t - 0.0082)/2.0)}]
    list [near $gf 2.0 0.01] [near $pf 40.0 0.05] [near $t 6.0 0.02] [near $g [expr {-20.0*$x}] 0.02] \
        [near $p [expr {30.0*$x}] 0.05] [near [dict get $w wake_ns] 7.38 0.03] [near [lindex [dict get $w curve] 0 0] -2.0 0.02]
} -result {1 1 1 1 1 1 1}
test wake-no-edge {a missing PD edge fails} -body {
    file copy $run/spec/wake/typ $tmp/w1
    file delete $tmp/w1/wake_edges.txt
    ds::wake_curve $tmp/w1
} -returnCodes error -match glob -result {*cannot read*wake_edges.txt*}
test wake-two-edges {two PD edges fail} -body {
    file copy $run/spec/wake/typ $tmp/w2
    set f [open $tmp/w2/wake_edges.txt w]; puts $f "1e-8 2e-8"; close $f
    ds::wake_curve $tmp/w2
} -returnCodes error -match glob -result {*one PD edge*}
test wake-columns {a record of 2 columns fails} -body {
    file mkdir $tmp/w3
    file copy $run/spec/wake/typ/wake_edges.txt $tmp/w3
    set f [open $tmp/w3/wake.txt w]; puts $f " time v(rfout)\n0 0\n1e-12 0"; close $f
    ds::wake_curve $tmp/w3
} -returnCodes error -match glob -result {*expected 3 columns*}

# ---- p1db
test p1db-points {each step's available power and output power; OP1dB of state 0 -7.43 dBm} -body {
    set cv [ds::p1db_curves $run/spec/p1db/typ/p1db.txt]
    set p0 [dict get $cv 0 points]; set p4 [dict get $cv 4 points]
    # state 0: 0.8 dB down at -12, 1.5 at -10: input P1dB -12 + 2 x 0.2/0.7, output 4 dB above it
    set pin [expr {-12 + 2*0.2/0.7}]
    list [near [lindex $p0 0 1] -25.0 0.01] [near [lindex $p0 2 1] -6.5 0.01] [near [lindex $p4 3 2] 2.0 0.01] \
        [near [lindex [dict get $cv 0 op1db] 0] [expr {$pin + 4.0}] 0.02] [near [lindex [dict get $cv 0 op1db] 1] $pin 0.02]
} -result {1 1 1 1 1}
test p1db-changed-deck {input powers 1 dB off the deck's fail} -body {
    rec::p1db $tmp/p1 {5 5 5 5} {5 5 5 5} 1.0
    ds::p1db_curves $tmp/p1/p1db.txt
} -returnCodes error -match glob -result {*dBm available, not -30*}
test p1db-short {a run that ends before 64 ns fails} -body {
    file mkdir $tmp/p2
    set f [open $tmp/p2/p1db.txt w]; puts $f " time v(rf_s) v(rfout)\n0 0 0\n50e-9 0 0"; close $f
    ds::p1db_curves $tmp/p2/p1db.txt
} -returnCodes error -match glob -result {*before 64 ns*}

# ---- limits and the table
test limits-real {the locked limits: three corners, 22 rows, rms_phase at most 6 deg} -body {
    lassign [ds::read_limits $lim] cs sp
    set r [lindex $sp 0]
    list $cs [llength $sp] [dict get $r name] [dict get $r max] [dict get [lindex $sp end] stretch]
} -result {{typ slow fast} 22 rms_phase 6.0 1}
test limits-garbled {a line the reader cannot read fails} -body {
    set f [open $tmp/bad.toml w]; puts $f "\[\[corner\]\]\nname = \"typ\"\n\[\[spec\]\]\nname = \"a\"\nmax = 6 deg"; close $f
    ds::read_limits $tmp/bad.toml
} -returnCodes error -match glob -result {*line 5*}
rec::limits $tmp/lim.toml
test table-rows {min, typ, max with corners; worst sample; margins both ways; one-corner rows} -body {
    lassign [ds::read_limits $tmp/lim.toml] cs sp
    set rows [ds::table_rows $cs $sp [ds::read_values $run/spec/values.csv $cs]]
    set out {}
    foreach r $rows { dict set out [dict get $r name] $r }
    set a [dict get $out rms_phase]; set m [dict get $out rms_phase_mismatch]; set g [dict get $out gain_avg]
    set p [dict get $out pd_current]; set o [dict get $out op1db]
    list [dict get $a min] [dict get $a typ] [dict get $a max] [near [dict get $a margin] 3.5 1e-9] \
        [dict get $m worst] [near [dict get $m margin] -0.4 1e-9] [dict get $m samples] [dict get $m typ] \
        [dict get $g worst] [near [dict get $g margin] 12.5 1e-9] \
        [dict get $p typ] [near [dict get $p margin] 3.75 1e-9] [dict get $o stretch] [near [dict get $o margin] -1.5 1e-9]
} -result {{2.0 fast} {2.2 typ} {2.5 slow} 1 {6.4 {typ sample 2}} 1 3 {} {3.5 slow} 1 {} 1 1 1}
test table-rst {the generated table: its first line, the caption, a stretch row, an unmet margin} -body {
    set r [gen table $run $tmp/t.rst -limits $tmp/lim.toml -caption "Test run"]
    set f [open $tmp/t.rst]; fconfigure $f -encoding utf-8; set t [read $f]; close $f
    list [lindex $r 0] [string match ".. GENERATED FILE: written by doc/datasheet.tcl*" $t] \
        [string match "*.. list-table:: Test run (signoff run folder $run, 2*" $t] \
        [string match "*``op1db`` (stretch)*" $t] [string match "*-0.4 deg (not met)*" $t] \
        [string match "*worst of 3 mismatch samples: typ sample 2*" $t] [string match "*1.25 (fast)*" $t] \
        [string match "*not met: rms_phase_mismatch op1db*" [lindex $r 1]]
} -result {0 1 1 1 1 1 1 1}
test table-missing-row {a row of the limits with no value fails, unless -partial} -body {
    set r1 [gen table $run $tmp/t2.rst]
    set r2 [gen table $run $tmp/t2.rst -partial]
    list [lindex $r1 0] [string match "*has no value*" [lindex $r1 1]] [lindex $r2 0] [string match "*not in this run*" [lindex $r2 1]]
} -result {1 1 0 1}
test table-unknown-row {a value of a row the limits lack fails} -body {
    rec::values $tmp/v1.csv {nosuch,typ,1,dB,schematic}
    lassign [ds::read_limits $tmp/lim.toml] cs sp
    ds::table_rows $cs $sp [ds::read_values $tmp/v1.csv $cs]
} -returnCodes error -match glob -result {*nosuch*}
test table-bad-corner {a value at a corner the limits lack fails} -body {
    rec::values $tmp/v2.csv {gain_avg,nokit,1,dB,schematic}
    ds::read_values $tmp/v2.csv {typ slow fast}
} -returnCodes error -match glob -result {*nokit*}
test table-garbled {a value that is not a number fails} -body {
    rec::values $tmp/v3.csv {gain_avg,typ,nan,dB,schematic}
    ds::read_values $tmp/v3.csv {typ slow fast}
} -returnCodes error -match glob -result {*not a number*}
test table-unit {a unit other than the row's fails} -body {
    rec::values $tmp/v4.csv [list {gain_avg,typ sample 1,1,mV,schematic}]
    lassign [ds::read_limits $tmp/lim.toml] cs sp
    ds::table_rows $cs $sp [ds::read_values $tmp/v4.csv $cs]
} -returnCodes error -match glob -result {*unit 'mV'*}
test table-no-csv {a run folder without values.csv fails} -body {
    file mkdir $tmp/empty/spec
    gen table $tmp/empty $tmp/t3.rst -limits $tmp/lim.toml
} -match glob -result {1 {*cannot read*values.csv*}}

# ---- controller timing
test ctrl-table {rows: the last of a time step wins; unknown values fail} -body {
    lassign [ds::read_ctrl_table "T A B\nROW 0.1 0 0\nROW 1.0 1 0\nROW 1.0 1 1\nROW 2.0 0 1"] n r
    list $n $r [ds::edges $n $r A 1] [ds::edges $n $r B 1] [ds::edges $n $r A 0]
} -result {{A B} {{0.1 0 0} {1.0 1 1} {2.0 0 1}} 1.0 1.0 2.0}
test ctrl-x {an unknown value fails} -body {
    ds::read_ctrl_table "T A\nROW 0.1 0\nROW 1.0 x"
} -returnCodes error -match glob -result {*unknown value*}
test ctrl-run {Icarus on rtl/ctrl.sv: BIAS_EN with PD, release at the 2nd edge, clear with PD} -body {
    lassign [gen ctrl $tmp/ctrl.png] st out
    list $st [string match "*PD falls 17.0 ns, BIAS_EN rises 17.0 ns, RF_EN rises 24.0 ns (rising edge 2 after PD falls), PD rises 33.0 ns, RF_EN falls 33.0 ns*" $out] \
        [expr {[file size $tmp/ctrl.png] < 80000}] [file exists $tmp/ctrl_ctrl]
} -result {0 1 1 0}

# ---- every plot on the run folder; a missing corner fails and draws nothing
foreach m {states rms match wake p1db} {
    test plot-$m "the $m plot is drawn, under 80 kB, its work files gone" -body {
        lassign [gen $m $run $tmp/$m.png] st out
        list $st [file exists $tmp/$m.png] [expr {[file size $tmp/$m.png] < 80000}] [glob -nocomplain $tmp/$m*.dat $tmp/$m.gp]
    } -result {0 1 1 {}}
}
test plot-missing-corner {a sweep missing at slow fails with a message, no picture} -body {
    file mkdir $tmp/run2/spec/sweep
    file copy $run/spec/sweep/typ $run/spec/sweep/fast $tmp/run2/spec/sweep
    lassign [gen rms $tmp/run2 $tmp/r2.png] st out
    list $st [string match "*no run of bench sweep at slow*" $out] [file exists $tmp/r2.png] [glob -nocomplain $tmp/r2*]
} -result {1 1 0 {}}
test plot-no-header {a run without signoff's cells.spice header fails} -body {
    file mkdir $tmp/run3/spec/sweep
    foreach c {typ slow fast} { file copy $run/spec/sweep/$c $tmp/run3/spec/sweep }
    file delete $tmp/run3/spec/sweep/slow/cells.spice
    lindex [gen states $tmp/run3 $tmp/r3.png] 0
} -result 1

cleanupTests
