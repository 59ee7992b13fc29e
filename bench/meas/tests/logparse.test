# Tests of bench/meas/logparse.tcl: logs with known answers (counts, slack signs, the last of a
# repeated check), and missing, repeated or garbled lines, which must fail.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. logparse.tcl]

# ---- lp::result (Icarus benches)
test result-known {the counts of the RESULT line} -body {
    lp::result "FAIL t=1 x\npd_toggles = 0\nRESULT failures = 12 checks = 4804\n" {failures checks}
} -result {failures 12 checks 4804}
test result-name-exact {reset_unknowns is not read as unknowns} -body {
    lp::result "RESULT reset_unknowns = 3 checks = 240\n" {reset_unknowns}
} -result {reset_unknowns 3}
test result-missing {no RESULT line fails} -body {
    lp::result "FAIL t=1 x\n" {failures}
} -returnCodes error -match glob -result {0 RESULT lines*}
test result-twice {two RESULT lines fail} -body {
    lp::result "RESULT failures = 0 checks = 1\nRESULT failures = 0 checks = 1\n" {failures}
} -returnCodes error -match glob -result {2 RESULT lines*}
test result-bench-error {a BENCH ERROR line fails even with a result} -body {
    lp::result "BENCH ERROR: probe broken\nRESULT failures = 0 checks = 1\n" {failures}
} -returnCodes error -match glob -result {BENCH ERROR*}
test result-garbled {a count that is not a number fails} -body {
    lp::result "RESULT failures = x checks = 1\n" {failures}
} -returnCodes error -match glob -result {*not a count*}
test result-negative {a negative count fails} -body {
    lp::result "RESULT failures = -2 checks = 1\n" {failures}
} -returnCodes error -match glob -result {*not a count*}
test result-name-missing {a missing name fails} -body {
    lp::result "RESULT checks = 1\n" {failures}
} -returnCodes error -match glob -result {no single 'failures = N'*}

# ---- lp::metric (flow metrics, JSON)
set json "\{\n\t\"detailedroute__route__drc_errors__iter:0\": 18,\n\t\"detailedroute__route__drc_errors\": 7,\n\t\"x__slack\": 0.5\n\}\n"
test metric-known {the key itself, not its per-iteration keys} -body {
    lp::metric $json detailedroute__route__drc_errors
} -result 7
test metric-last-key {the last key of the file (no comma)} -body {
    lp::metric "\{\n\t\"a__count\": 3\n\}\n" a__count
} -result 3
test metric-missing {a missing key fails} -body {
    lp::metric $json finish__timing__drv__max_slew
} -returnCodes error -match glob -result {*found 0 times}
test metric-not-integer {a fraction is not a count} -body {
    lp::metric $json x__slack
} -returnCodes error -match glob -result {*not an integer}

# ---- lp::last_found, lp::drc_count (route log and DRC report)
test found-last {the last of a repeated check} -body {
    lp::last_found "\[INFO ANT-0002\] Found 4 net violations.\nrepair\n\[INFO ANT-0002\] Found 1 net violations.\n" {net violations}
} -result 1
test found-missing {no such line fails} -body {
    lp::last_found "\[INFO ANT-0001\] Found 0 pin violations.\n" {net violations}
} -returnCodes error -match glob -result {no 'Found N net violations.'*}
test drc-count {two violations listed} -body {
    lp::drc_count "violation type: Short\n  srcs: net1 net2\nviolation type: Metal2 spacing\n  srcs: net3\n"
} -result 2
test drc-empty {an empty report lists none} -body { lp::drc_count "" } -result 0

# ---- lp::worst_slack (OpenSTA)
set sta "worst slack max 0.9719\nworst slack min -0.0676\n"
test slack-setup {setup slack as printed} -body { lp::worst_slack $sta max } -result 0.9719
test slack-hold-sign {a negative hold slack keeps its sign} -body {
    expr {[lp::worst_slack $sta min] < 0}
} -result 1
test slack-missing {no line fails} -body {
    lp::worst_slack "worst slack max 1.0\n" min
} -returnCodes error -match glob -result {no single*}
test slack-inf {no paths (INF) is not a slack} -body {
    lp::worst_slack "worst slack max INF\n" max
} -returnCodes error -match glob -result {*not a number}

# ---- lp::unannotated_others, lp::drv_violators
test unannotated-dummies {the clock tree's dummy loads alone leave none} -body {
    lp::unannotated_others "Found 2 unannotated drivers.\n clkload0/X\n clkload1/Y\nFound 0 partially unannotated drivers.\n"
} -result 0
test unannotated-other {a logic driver without parasitics counts} -body {
    lp::unannotated_others "Found 2 unannotated drivers.\n clkload0/X\n _47_/X\nFound 0 partially unannotated drivers.\n"
} -result 1
test unannotated-missing {no report fails} -body {
    lp::unannotated_others "worst slack max 1.0\n"
} -returnCodes error -result {no parasitic annotation report}
test drv-count {violators after the marker only} -body {
    lp::drv_violators "x (VIOLATED)\nsta: drv violators\nmax slew\n_1_/A 0.5 0.9 -0.4 (VIOLATED)\n_2_/A 0.5 0.6 -0.1 (VIOLATED)\n" "sta: drv violators"
} -result 2
test drv-marker-missing {no marker fails} -body {
    lp::drv_violators "max slew\n" "sta: drv violators"
} -returnCodes error -match glob -result {no 'sta: drv violators' line}

cleanupTests
