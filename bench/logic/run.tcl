# rovingbeam controller: the command bench `logic` (signoff/rovingbeam.toml; make logic).
#   signoff sim signoff/rovingbeam.toml logic --corner typ     (what make logic runs)
# It needs signoff's command-bench environment (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER)
# for its mixed ngspice run, and stops at once without it.
# Compiles and runs, from source, the controller's self-checking bench (bench/logic/ctrl_tb.sv)
# and its reset test (bench/logic/ctrl_reset_tb.sv) with Icarus, each on the RTL (rtl/ctrl.sv)
# and on the gate netlist that Yosys makes of it (build/ctrl/ctrl.v, brought up to date here by
# make) over the kit's standard-cell Verilog models. Prints
#   failures = N         the sum of every part's failures (the mixed run with the Verilog-A model
#                        in ngspice, bench/meas/ctrl_model.tcl, is one part)
#   reset_unknowns = N   the sum of every part's unknown outputs after reset
# Each part is a proc in the list PARTS that returns a dict of counts by figure; the figures add
# up over the parts, so a further run (a mixed ngspice run, say) joins by adding a proc that
# returns {failures N}. A part that can't compile, can't run or prints no result line stops the
# script with a message and exit status 1, and no figure is printed.
# Works in $SIGNOFF_DIR, else in build/logic.

set root [pwd]
if {![file exists [file join $root rtl ctrl.sv]]} {
    puts stderr "logic: run from the project's root (no rtl/ctrl.sv here)"; exit 1
}
source [file join $root bench meas logparse.tcl]
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($v)] || $env($v) eq ""} {
        puts stderr "logic: $v is not set: run it through signoff (make logic)"; exit 1
    }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out [file normalize $env(SIGNOFF_DIR)]
} else {
    set out [file join $root build logic]
}
file mkdir $out
if {![info exists env(PDK_ROOT)]} { puts stderr "logic: PDK_ROOT is not set"; exit 1 }
set cellv [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set CELL_MODELS [list [file join $cellv sg13g2_stdcell.v] [file join $cellv sg13g2_udp.v]]
set RTL [list rtl/ctrl.sv]
set GATE build/ctrl/ctrl.v

# Runs a command with its output (stdout and stderr) into a log; fails on a non-zero status.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} msg opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "[lindex $args 0] exited with status [lindex $code 2] (log: $log)"
        }
        error "[lindex $args 0] could not run: $msg"
    }
}

# The one line "RESULT name = N ..." of a simulation log (bench/meas/logparse.tcl)
proc result {log names} {
    set f [open $log]; set text [read $f]; close $f
    if {[catch {lp::result $text $names} d]} { error "$log: $d" }
    return $d
}

# Lists every flip-flop and latch instance of the gate netlist as flop_clk and flop_q for
# bench/logic/ctrl_dut.sv (GENERATED into the run folder).
proc flops_gate {netlist svh} {
    set f [open $netlist]; set text [read $f]; close $f
    set clks {}; set qs {}
    foreach {- cell inst} [regexp -all -inline {\m(sg13g2_(?:df|dl|sdf)\w*)\s+(\\\S+|\w+)\s*\(} $text] {
        set ref [expr {[string index $inst 0] eq "\\" ? "u.$inst " : "u.$inst"}]
        set clkpin [expr {[string match sg13g2_dl* $cell] ? "GATE" : "CLK"}]
        lappend clks "$ref.$clkpin"
        lappend qs "$ref.Q"
    }
    if {[llength $qs] == 0} { error "$netlist: no flip-flop found" }
    set f [open $svh w]
    puts $f "// GENERATED FILE: written by bench/logic/run.tcl from $netlist; do not edit."
    puts $f "// Every register instance of the gate netlist: [llength $qs]."
    puts $f "    wire \[[expr {[llength $clks] - 1}]:0\] flop_clk = {[join $clks {, }]};"
    puts $f "    wire \[[expr {[llength $qs] - 1}]:0\] flop_q = {[join $qs {, }]};"
    close $f
    return [llength $qs]
}

# One Icarus simulation: compile TB with the design's sources (RTL or gate), run it, read it.
proc icarus {name tb view names} {
    global out RTL GATE CELL_MODELS
    set vvp [file join $out $name.vvp]
    set clog [file join $out $name.compile.log]
    set slog [file join $out $name.log]
    file delete -force $vvp
    set cmd [list iverilog -g2012 -I rtl -I bench/logic -o $vvp -s $tb bench/logic/$tb.sv bench/logic/ctrl_dut.sv]
    if {$view eq "rtl"} {
        lappend cmd {*}$RTL
    } else {
        lappend cmd -DGATE -I $out $GATE {*}$CELL_MODELS
    }
    run $clog {*}$cmd
    run $slog vvp -n $vvp
    set d [result $slog $names]
    set s {}
    foreach n $names { lappend s "$n [dict get $d $n]" }
    puts "  $name: [join $s {, }] (log: $slog)"
    return $d
}

# ---- the parts ------------------------------------------------------------------------------
proc part_bench_rtl {} {
    set d [icarus bench_rtl ctrl_tb rtl {failures checks}]
    return [dict create failures [dict get $d failures]]
}
proc part_bench_gate {} {
    set d [icarus bench_gate ctrl_tb gate {failures checks}]
    return [dict create failures [dict get $d failures]]
}
proc part_reset_rtl {} {
    set d [icarus reset_rtl ctrl_reset_tb rtl {reset_unknowns checks}]
    return [dict create reset_unknowns [dict get $d reset_unknowns]]
}
proc part_reset_gate {} {
    set d [icarus reset_gate ctrl_reset_tb gate {reset_unknowns checks}]
    return [dict create reset_unknowns [dict get $d reset_unknowns]]
}
# the mixed run: the controller's RTL (d_cosim) drives the Verilog-A model through the 32 words in
# ngspice, and each word's output phase at 61 GHz is checked against 11.25 k deg (its tolerance and
# what it can't catch: bench/meas/ctrl_model.tcl); it needs the corner's header and netlist
proc part_mixed_model {} {
    global out
    set dir [file join $out mixed]
    file mkdir $dir
    set log [file join $out mixed.log]
    if {[catch {exec tclsh bench/meas/ctrl_model.tcl $dir >& $log} err]} {
        error "mixed run failed (log: $log): $err"
    }
    set f [open $log r]; set text [read $f]; close $f
    set n [regexp -all -line {^model_failures = (\d+)$} $text]
    if {$n != 1 || ![regexp -line {^model_failures = (\d+)$} $text -> k]} {
        error "mixed run: no single 'model_failures = N' line (log: $log)"
    }
    puts "  mixed_model: failures $k (log: $log)"
    return [dict create failures $k]
}
set PARTS {part_bench_rtl part_bench_gate part_reset_rtl part_reset_gate part_mixed_model}
set FIGURES {failures reset_unknowns}

if {[catch {
    # the gate netlist from the current RTL (Makefile: yosys -c rtl/ctrl_spice.tcl)
    run [file join $out make_ctrl.log] make --no-print-directory build/ctrl/ctrl.v
    puts "  gate netlist $GATE: [flops_gate $GATE [file join $out flops_gate.svh]] registers"
    set sum {}
    foreach f $FIGURES { dict set sum $f 0 }
    foreach p $PARTS {
        dict for {f n} [$p] {
            if {![dict exists $sum $f]} { error "part $p returned an unknown figure $f" }
            dict incr sum $f $n
        }
    }
} msg]} {
    puts stderr "logic: $msg"
    exit 1
}
foreach f $FIGURES { puts "$f = [dict get $sum $f]" }
