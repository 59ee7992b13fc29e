# Readers of the controller's tool logs, for bench/logic/run.tcl (Icarus) and flow/run.tcl
# (OpenROAD-flow-scripts, OpenSTA). Each takes a log's text and returns a number or a dict, or
# fails (Tcl error) when the line it reads is missing, repeated or garbled: a figure is never
# made up from a log that does not hold it. Tests: bench/meas/tests/logparse.test.
namespace eval lp {}

# The one line "RESULT name = N ..." of a bench's log, as a dict of the given names. A line
# "BENCH ERROR ..." fails, as does a missing or repeated RESULT line or a missing name.
proc lp::result {text names} {
    if {[regexp -line {^BENCH ERROR.*$} $text line]} { error $line }
    set lines [regexp -all -inline -line {^RESULT .*$} $text]
    if {[llength $lines] != 1} { error "[llength $lines] RESULT lines, expected one" }
    set line [lindex $lines 0]
    set d {}
    foreach n $names {
        set hits [regexp -all -inline "(?:^| )$n = (\\S+)" $line]
        if {[llength $hits] != 2} { error "no single '$n = N' in: $line" }
        set v [lindex $hits 1]
        if {![string is digit -strict $v]} { error "'$n = $v' is not a count" }
        dict set d $n $v
    }
    return $d
}

# One integer metric "key": N of a flow stage's metrics file (JSON, one key a line).
proc lp::metric {text key} {
    set hits [regexp -all -inline -line "^\\s*\"$key\": (\[^,\\s\]+),?\$" $text]
    if {[llength $hits] != 2} { error "metric $key found [expr {[llength $hits] / 2}] times" }
    set v [lindex $hits 1]
    if {![string is integer -strict $v]} { error "metric $key = $v is not an integer" }
    return $v
}

# The last "Found N <what>." line of a log (the final one of a repeated check).
proc lp::last_found {text what} {
    set hits [regexp -all -inline -line "^(?:\\\[INFO \[A-Z\]+-\\d+\\\] )?Found (\\d+) $what\\.\$" $text]
    if {[llength $hits] == 0} { error "no 'Found N $what.' line" }
    return [lindex $hits end]
}

# The violations listed in a detailed router's DRC report ("violation type:" lines).
proc lp::drc_count {text} {
    regexp -all -line {^\s*violation type:} $text
}

# OpenSTA's "worst slack max|min X" (report_worst_slack), in the log's time unit (ns).
proc lp::worst_slack {text kind} {
    set hits [regexp -all -inline -line "^worst slack $kind (\\S+)\$" $text]
    if {[llength $hits] != 2} { error "no single 'worst slack $kind' line" }
    set v [lindex $hits 1]
    if {![regexp {^-?\d+(\.\d+)?$} $v]} { error "worst slack $kind = $v is not a number" }
    return $v
}

# Drivers left without parasitics (report_parasitic_annotation -report_unannotated) other than
# the clock tree's dummy loads (clkload*, cells with no output net).
proc lp::unannotated_others {text} {
    if {![regexp {(?:^|\n)Found (\d+) unannotated drivers\.\n(.*?)\nFound \d+ partially unannotated} $text -> n list]} {
        error "no parasitic annotation report"
    }
    set dummies [regexp -all -line {^ clkload\d+/\w+$} $list]
    expr {$n - $dummies}
}

# Max slew, capacitance and fanout violators (report_check_types -violators) after a marker line.
proc lp::drv_violators {text marker} {
    set at [string first $marker $text]
    if {$at < 0} { error "no '$marker' line" }
    regexp -all {\(VIOLATED\)} [string range $text $at end]
}
