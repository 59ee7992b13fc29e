# Runs every tcltest file in this folder and prints the closing line 'N passed, N failed'.
# Exits non-zero when any test fails or a file can't be run.
package require tcltest
set dir [file dirname [file normalize [info script]]]
set passed 0; set failed 0; set broken 0
foreach f [lsort [glob -directory $dir *.test]] {
    set out [exec -ignorestderr [info nameofexecutable] $f 2>@1]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p; incr failed $fl
        if {$s > 0} { incr failed $s; puts "[file tail $f]: $s skipped counted as failed" }
    } else {
        incr broken; puts "[file tail $f]: no tcltest summary"
    }
}
if {$broken} { incr failed $broken }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
