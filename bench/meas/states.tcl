# Writes the 32 states of the code table as ngspice vectors, for the decks that hold the logic
# static (sweep, stability, weights, p1db) and set each state's sign and code lines themselves.
#   tclsh bench/meas/states.tcl rtl/code_table.svh build/bench/states.inc
# The file is a .control block of 'compose' lines: st_si, st_sq (1 = positive weight) and
# st_ci0..2, st_cq0..2 (code bits), one value a phase word k = 0..31.
source [file join [file dirname [info script]] rf.tcl]
if {[llength $argv] != 2} { puts stderr "usage: tclsh bench/meas/states.tcl CODE_TABLE.svh OUT.inc"; exit 2 }
lassign $argv tpath out
set table [rf::read_code_table $tpath]
foreach v {si sq ci0 ci1 ci2 cq0 cq1 cq2} { set vec($v) {} }
for {set k 0} {$k < 32} {incr k} {
    lassign [rf::state_codes $table $k] si ni sq nq
    lappend vec(si) $si; lappend vec(sq) $sq
    for {set b 0} {$b < 3} {incr b} {
        lappend vec(ci$b) [expr {($ni >> $b) & 1}]
        lappend vec(cq$b) [expr {($nq >> $b) & 1}]
    }
}
file mkdir [file dirname $out]
set f [open $out w]
puts $f "* GENERATED FILE: written by bench/meas/states.tcl from $tpath; do not edit."
puts $f "* The 32 phase words' sign and code bits, as the controller maps them."
puts $f ".control"
foreach v {si sq ci0 ci1 ci2 cq0 cq1 cq2} { puts $f "compose st_$v values $vec($v)" }
puts $f ".endc"
close $f
