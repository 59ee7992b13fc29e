# rovingbeam controller: the command bench `flow` (signoff/rovingbeam.toml; make flow).
#   tclsh flow/run.tcl
# Runs rtl/ctrl.sv through the kit's stock OpenROAD-flow-scripts from scratch
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow
# (synthesis to routed, filled layout), then times the routed design with OpenSTA at the slow
# and at the fast Liberty corner, one corner a run (flow/sta.tcl, flow/constraint.sdc with its
# 5 % derate), and prints
#   violations = N       detailed-routing DRC errors, antenna violations (nets and pins) after
#                        routing, the flow's final max slew / capacitance / fanout and setup /
#                        hold violation counts, and the max slew / capacitance / fanout violators
#                        that OpenSTA finds at either corner
#   setup_slack_ns = X   worst setup (max-delay) slack of the two corners, every path group
#   hold_slack_ns = X    worst hold (min-delay) slack of the two corners, every path group
# Every report is read strictly: a missing file, a missing or repeated line, a failed tool
# stops the script with exit status 1 and no figure printed.
# Not counted: the kit's KLayout deck (the flow's `make drc`, not part of its stock run) on the
# bare block reports only its global density rules (Activ, GatPoly, metal fill), which the
# chip's fill settles.

set root [pwd]
if {![file exists [file join $root flow config.mk]]} {
    puts stderr "flow: run from the project's root (no flow/config.mk here)"; exit 1
}
source [file join $root bench meas logparse.tcl]
foreach v {FLOW_HOME PDK_ROOT} {
    if {![info exists env($v)]} { puts stderr "flow: $v is not set"; exit 1 }
}
set work [file join $root build flow]
set sub  [file join ihp-sg13g2 ctrl base]
set logs    [file join $work logs $sub]
set reports [file join $work reports $sub]
set results [file join $work results $sub]
set libdir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set CORNERS [list slow [file join $libdir sg13g2_stdcell_slow_1p08V_125C.lib] \
                  fast [file join $libdir sg13g2_stdcell_fast_1p32V_m40C.lib]]

proc slurp {path} {
    if {![file exists $path]} { error "missing report $path" }
    set f [open $path]; set t [read $f]; close $f
    return $t
}

# Runs a command with its output into a log; fails on a non-zero status.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} msg opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "[lindex $args 0] exited with status [lindex $code 2] (log: $log)"
        }
        error "[lindex $args 0] could not run: $msg"
    }
}

# The log readers (bench/meas/logparse.tcl), with the file's name in their errors
proc from {file cmd args} {
    if {[catch {lp::$cmd [slurp $file] {*}$args} v]} { error "$file: $v" }
    return $v
}

proc min2 {a b} { expr {$a < $b ? $a : $b} }

if {[catch {
    # from scratch: the previous run's stages are not reused
    foreach d {logs objects reports results} { file delete -force [file join $work $d ihp-sg13g2 ctrl] }
    file mkdir $work
    set t0 [clock seconds]
    run [file join $work flow.log] make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=flow/config.mk WORK_HOME=$work PROJECT_ROOT=$root
    puts "  stock flow: [expr {[clock seconds] - $t0}] s (log: [file join $work flow.log])"

    # the flow's own violation counts
    set n_drc [from [file join $logs 5_2_route.json] metric detailedroute__route__drc_errors]
    set n_drc_rpt [from [file join $reports 5_route_drc.rpt] drc_count]
    if {$n_drc_rpt != $n_drc} { error "5_route_drc.rpt lists $n_drc_rpt violations, the metric says $n_drc" }
    set route_log [file join $logs 5_2_route.log]
    set n_ant [expr {[from $route_log last_found {net violations}] + [from $route_log last_found {pin violations}]}]
    set n_flow 0
    foreach k {max_slew max_cap max_fanout setup_violation_count hold_violation_count} {
        incr n_flow [from [file join $logs 6_report.json] metric finish__timing__drv__$k]
    }
    puts "  routing DRC $n_drc, antenna $n_ant, flow's final timing and DRV counts $n_flow"
    set violations [expr {$n_drc + $n_ant + $n_flow}]

    # OpenSTA on the routed design, one corner a run
    set setup ""; set hold ""
    foreach {corner lib} $CORNERS {
        set log [file join $work sta_$corner.log]
        set env(FLOW_CORNER) $corner; set env(FLOW_LIB) $lib; set env(FLOW_RESULTS) $results
        run $log sta -no_init -exit flow/sta.tcl
        if {![regexp -line {^sta: end$} [slurp $log]]} { error "$log: OpenSTA stopped before the end of flow/sta.tcl" }
        set s [from $log worst_slack max]
        set h [from $log worst_slack min]
        set others [from $log unannotated_others]
        if {$others != 0} { error "$log: $others drivers without parasitics besides the clock tree's dummy loads" }
        set n_drv [from $log drv_violators "sta: drv violators"]
        puts "  $corner: setup $s ns, hold $h ns, DRV violators $n_drv (log: $log)"
        incr violations $n_drv
        set setup [expr {$setup eq "" ? $s : [min2 $setup $s]}]
        set hold  [expr {$hold eq "" ? $h : [min2 $hold $h]}]
    }
} msg]} {
    puts stderr "flow: $msg"
    exit 1
}
puts "violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
