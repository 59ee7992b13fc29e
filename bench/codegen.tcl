# rovingbeam code-table generator (design review R1).
#
#   tclsh bench/codegen.tcl OUT.svh --ideal
#   tclsh bench/codegen.tcl OUT.svh WEIGHTS.txt [WEIGHTS.txt ...]
#
# Picks the table (nI, nQ) for m = 0..7 that minimises the worst RMS phase and gain error over
# the files (one file a corner) and their frequencies, with at most 10 DAC units on (power
# budget). A weights file is written by the `weights` bench's post script: lines
# 'cell f_ghz n re im' (cell I or Q, n = 0..7, w(n) the cell's complex weight). --ideal takes
# w(n) = n for both cells and quadrature between them. The sign bits are taken to negate a
# weight exactly. Writes OUT.svh, the one file that the controller and the benches read.
source [file join [file dirname [info script]] meas rf.tcl]

proc usage {} { puts stderr "usage: tclsh bench/codegen.tcl OUT.svh (--ideal | WEIGHTS.txt ...)"; exit 2 }
if {[llength $argv] < 2} usage
set out [lindex $argv 0]
set inputs [lrange $argv 1 end]

# sets: list of {name {f {I {w0..w7} Q {w0..w7}}} ...}
set sets {}
if {$inputs eq "--ideal"} {
    set wi {}; set wq {}
    for {set n 0} {$n < 8} {incr n} { lappend wi [list $n 0.0]; lappend wq [list 0.0 $n] }
    lappend sets [list ideal [dict create 61 [dict create I $wi Q $wq]]]
} else {
    foreach path $inputs {
        set rows [rf::read_weights $path]
        lappend sets [list $path $rows]
    }
}

# the 32 output vectors of a table for one frequency's weights
proc vectors {table wd} {
    set wi [dict get $wd I]; set wq [dict get $wd Q]
    set v {}
    for {set k 0} {$k < 32} {incr k} {
        set q [expr {$k / 8}]; set m [expr {$k % 8}]
        lassign [lindex $table $m] ni nq
        switch $q {
            0 { set a $ni; set sa 1;  set b $nq; set sb 1 }
            1 { set a $nq; set sa -1; set b $ni; set sb 1 }
            2 { set a $ni; set sa -1; set b $nq; set sb -1 }
            3 { set a $nq; set sa 1;  set b $ni; set sb -1 }
        }
        lassign [lindex $wi $a] ir ii
        lassign [lindex $wq $b] qr qi
        lappend v [list [expr {$sa*$ir + $sb*$qr}] [expr {$sa*$ii + $sb*$qi}]]
    }
    return $v
}

# worst (over sets and frequencies) of phase/6 deg and gain/1.5 dB, as a cost; and the figures
proc evaluate {table} {
    global sets
    set cost 0.0; set wp 0.0; set wg 0.0
    foreach s $sets {
        lassign $s name fd
        dict for {f wd} $fd {
            if {[catch {rf::rms_errors [vectors $table $wd]} r]} { return [list 1e9 999 999] }
            lassign $r p g
            set c [expr {($p/6.0)**2 + ($g/1.5)**2}]
            if {$c > $cost} { set cost $c }
            if {$p > $wp} { set wp $p }
            if {$g > $wg} { set wg $g }
        }
    }
    list $cost $wp $wg
}

set table {{7 0} {7 1} {7 3} {6 4} {5 5} {4 6} {3 7} {1 7}}
set best [evaluate $table]
set improved 1
while {$improved} {
    set improved 0
    for {set m 0} {$m < 8} {incr m} {
        for {set a 0} {$a < 8} {incr a} {
            for {set b 0} {$b < 8} {incr b} {
                if {$a + $b > 10 || $a + $b == 0} continue
                set t [lreplace $table $m $m [list $a $b]]
                set e [evaluate $t]
                if {[lindex $e 0] < [lindex $best 0] - 1e-12} {
                    set table $t; set best $e; set improved 1
                }
            }
        }
    }
}

set f [open $out w]
puts $f "// GENERATED FILE: written by bench/codegen.tcl from [join $inputs {, }]; do not edit by hand."
puts $f "// The code table of rovingbeam (design review R1): (nI, nQ) DAC codes for m = 0..7 of the phase"
puts $f "// word k = 8q + m; the controller rotates by q x 90 deg. Read by rtl/ctrl.sv and by the benches."
puts $f [format "// Predicted from those weights: worst RMS phase error %.2f deg, worst RMS gain error %.2f dB." \
    [lindex $best 1] [lindex $best 2]]
puts $f "function automatic logic \[5:0\] code_table(input logic \[2:0\] m);"
puts $f "    unique case (m)"
for {set m 0} {$m < 8} {incr m} {
    lassign [lindex $table $m] a b
    puts $f "        3'd$m: code_table = {3'd$a, 3'd$b};"
}
puts $f "        default: code_table = 6'd0;"
puts $f "    endcase"
puts $f "endfunction"
close $f
puts [format "code table %s: %s (worst %.2f deg, %.2f dB)" $out $table [lindex $best 1] [lindex $best 2]]
