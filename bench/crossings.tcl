# The crossings run (specification, "The check": each block's shortest bench once, outside CI, at
# the crossings that the specification's ranges allow). Runs each case's benches with
# `signoff sim` (one thread a run, two runs at a time unless told), each in its own folder under
# build/crossings/, reads every figure that the run printed ('name = number' in its deck's and
# its post script's logs, which signoff sim's summary line shortens), and writes the table
# doc/crossings.rst. A run that prints no figure, a figure that is no number, or a missing
# figure that a target needs, is written as a failure of that run, never as met.
#   tclsh bench/crossings.tcl ?JOBS?     (from the project's root; `make crossings`; JOBS runs at
#                                         a time, 2 unless given)
#   tclsh bench/crossings.tcl table      the table again from the logs of the last run
#
# Transistor cases: the corners of signoff/rovingbeam.limits.toml crossed with the other end of
# a range (supply or temperature). Passive cases: the lumped passives (hybrid, baluns, load
# inductors) with every inductance and Q at one end of a stated spread (L +-10 %, Q at 0.7x and
# 1.3x of its stated value), against the slow and the fast transistors: a copy of the project
# under build/crossings/ whose passives' instance values are scaled, simulated from that copy.

set root [pwd]
set out build/crossings
set table_only [expr {[llength $argv] == 1 && [lindex $argv 0] eq "table"}]
if {!$table_only} { file delete -force $out }
file mkdir $out

# case: name, words, corner, --at arguments, passive scale {L Q} or {}
set cases {
    slow_cold_hi  "ss, -40 C, VDDA 2.625 V, VDDL 1.32 V (slow and cold at high supply)"  slow {vdd=2.625 vddl=1.32} {}
    fast_hot_lo   "ff, 85 C, VDDA 2.375 V, VDDL 1.08 V (fast and hot at low supply)"     fast {vdd=2.375 vddl=1.08} {}
    fast_cold     "ff, -40 C, VDDA 2.625 V (the highest-gain point of the ranges)"       fast {temp=-40} {}
    slow_hot      "ss, 85 C, VDDA 2.375 V, VDDL 1.08 V (the lowest-gain point of the ranges; the slowest bias lines and the latest release of the codes)" slow {temp=85} {}
    pass_lo_slow  "passives L +10 %, Q 0.7x, against ss, -40 C, 2.375 V"                  slow {} {1.1 0.7}
    pass_lo_fast  "passives L +10 %, Q 0.7x, against ff, 85 C, 2.625 V"                   fast {} {1.1 0.7}
    pass_hi_slow  "passives L -10 %, Q 1.3x, against ss, -40 C, 2.375 V"                  slow {} {0.9 1.3}
    pass_hi_fast  "passives L -10 %, Q 1.3x, against ff, 85 C, 2.625 V"                   fast {} {0.9 1.3}
}
set tbenches {bias lshift outstage sweep headroom}
set pbenches {sweep stability}
# the cold wake with the controller as its gate netlist (bench/wake_gates.sp, 30 to 36 minutes
# on one thread) at the crossing where the bias lines are slowest and the synthesized controller
# releases the codes latest
set extra {slow_hot wake_gates}

# targets: figure -> {op bound source}
array set target {
    rms_phase_deg      {<= 6.0  "row rms_phase"}
    rms_gain_db        {<= 1.5  "row rms_gain"}
    gain_avg_db        {>= -9.0 "row gain_avg"}
    s11_max_db         {<= -10.0 "row input_match"}
    s22_max_db         {<= -10.0 "output match (plan, no row)"}
    mu_min             {>= 1.0  "row stability"}
    vce20_max_v        {<= 1.5  "row hbt_vce (static, -20 dBm)"}
    settle_ns          {<= 5.0  "bias lines from 0 V, the word's disturbance included (plan, revision 2)"}
    settle_pre_ns      {<= 5.0  "bias lines from 0 V to the word (plan, revision 2)"}
    pda_delay_rise_ns  {<= 2.0  "level shifter (design review R6)"}
    pda_delay_fall_ns  {<= 2.0  "level shifter (design review R6)"}
    code_delay_rise_ns {<= 2.0  "level shifter (design review R6)"}
    code_delay_fall_ns {<= 2.0  "level shifter (design review R6)"}
    wake_ns            {<= 15.0 "stretch row wake_stretch"}
}

# the figures with a target that each bench must print
set expect {
    bias       {settle_ns settle_pre_ns}
    lshift     {pda_delay_rise_ns pda_delay_fall_ns code_delay_rise_ns code_delay_fall_ns}
    outstage   {}
    sweep      {rms_phase_deg rms_gain_db gain_avg_db s11_max_db s22_max_db}
    headroom   {vce20_max_v}
    stability  {mu_min}
    wake_gates {wake_ns}
}

# a copy of the project with the passives' values scaled (L by lk, Q by qk): the instance
# values in cells/afe.spice and the Q default of passives/hybrid.spice and lload
proc passive_copy {dir lk qk} {
    global root
    file delete -force $dir
    file mkdir $dir
    foreach d {cells passives bench signoff rtl} { file copy $root/$d $dir/$d }
    file mkdir $dir/build
    foreach d {ctrl bench core extracted layout} { if {[file exists $root/build/$d]} { file copy $root/build/$d $dir/build/$d } }
    set f [open $dir/cells/afe.spice r]; set t [read $f]; close $f
    set n 0
    # balun and load instances: every lp=, ls=, l= value, and q=
    set lines {}
    foreach line [split $t "\n"] {
        if {[regexp {^X\S+\s.*\s(balun|lload)\s} $line]} {
            foreach key {lp ls l} {
                if {[regexp "\\s$key=(\[0-9.\]+)p" $line -> v]} {
                    regsub "\\s$key=\[0-9.\]+p" $line " $key=[format %.4g [expr {$v*$lk}]]p" line; incr n
                }
            }
            if {[regexp {\sq=([0-9.]+)} $line -> v]} { regsub {\sq=[0-9.]+} $line " q=[format %.4g [expr {$v*$qk}]]" line }
        }
        lappend lines $line
    }
    if {$n < 4} { error "crossings: found only $n inductance values to scale in cells/afe.spice" }
    set f [open $dir/cells/afe.spice w]; puts -nonewline $f [join $lines "\n"]; close $f
    # the hybrid: every inductor's value by lk, its series R (w0 L / Q) by lk / qk
    set f [open $dir/passives/hybrid.spice r]; set t [read $f]; close $f
    set lines {}; set n 0
    foreach line [split $t "\n"] {
        if {[regexp {^(L\S+\s+\S+\s+\S+\s+)([0-9.]+)p\s*$} $line -> head v]} {
            set line "$head[format %.5g [expr {$v*$lk}]]p"; incr n
        } elseif {[regexp {^(R\S+\s+\S+\s+\S+\s+)([0-9.]+)\s*$} $line -> head v]} {
            set line "$head[format %.5g [expr {$v*$lk/$qk}]]"
        }
        lappend lines $line
    }
    if {$n < 7} { error "crossings: found only $n inductors in passives/hybrid.spice" }
    set f [open $dir/passives/hybrid.spice w]; puts -nonewline $f [join $lines "\n"]; close $f
    # the load: Q 10 at 61 GHz in its series R (w0 l / 10)
    set f [open $dir/passives/lload.spice r]; set t [read $f]; close $f
    if {[regsub -all {\{w0\*l/10\}} $t "{w0*l/[format %.4g [expr {10.0*$qk}]]}" t] != 2} { error "crossings: passives/lload.spice has not the two series R of Q 10" }
    set f [open $dir/passives/lload.spice w]; puts -nonewline $f $t; close $f
}

# run list: {case bench workdir args}
set runs {}
# signoff refuses a setting that a deck never uses: the logic supply goes only to the benches
# whose deck, or a file of bench/lib that it includes, reads {vddl}
proc uses {bench par} {
    set f [open bench/$bench.sp r]; set t [read $f]; close $f
    foreach inc [regexp -all -inline {\n\.include\s+(bench/lib/\S+)} $t] {
        if {[string match bench/lib/* $inc] && [file readable $inc]} { set g [open $inc r]; append t [read $g]; close $g }
    }
    expr {[string first "{$par}" $t] >= 0}
}
foreach {name words corner at scale} $cases {
    set bl [expr {[llength $scale] ? $pbenches : $tbenches}]
    if {[dict exists $extra $name]} { lappend bl {*}[dict get $extra $name] }
    set wd $root
    if {[llength $scale]} {
        set wd [file normalize $out/tree_$name]
        if {!$table_only} { passive_copy $wd {*}$scale }
    }
    foreach b $bl {
        set args [list --corner $corner --samples 0]
        foreach a $at {
            if {[regexp {^(\w+)=} $a -> par] && $par ni {vdd temp} && ![uses $b $par]} continue
            lappend args --at $a
        }
        lappend runs [list $name $b $wd $args]
    }
}

# JOBS at a time
set jobs [expr {[llength $argv] && !$table_only ? [lindex $argv 0] : 2}]
if {![string is integer -strict $jobs] || $jobs < 1} { error "crossings: JOBS must be a whole number" }
set pending [expr {$table_only ? {} : $runs}]
set active {}
set results {}
if {$table_only} {
    foreach r $runs {
        set log [file normalize $out/[lindex $r 0].[lindex $r 1].log]
        if {![file exists $log.rc]} { error "crossings: no finished run $log" }
        lappend results [list $r $log]
    }
}
proc start {r} {
    global out
    lassign $r name b wd args
    set log [file normalize $out/$name.$b.log]
    set o [file normalize $out/$name.$b]
    set pid [exec sh -c "cd $wd && signoff sim signoff/rovingbeam.toml $b $args --out $o > $log 2>&1; echo \$? > $log.rc" &]
    return [list $r $log]
}
while {[llength $pending] || [llength $active]} {
    while {[llength $active] < $jobs && [llength $pending]} {
        lappend active [start [lindex $pending 0]]
        set pending [lrange $pending 1 end]
    }
    after 5000
    set still {}
    foreach a $active {
        lassign $a r log
        if {[file exists $log.rc]} { lappend results $a } else { lappend still $a }
    }
    set active $still
}

# table
set rows {}
foreach a $results {
    lassign $a r log
    lassign $r name b
    set f [open $log.rc r]; set rc [string trim [read $f]]; close $f
    # the run's own logs: the deck's (run.log) and the post script's (post.log), in its one
    # corner folder; a name printed twice keeps its last value
    set figs [dict create]
    set dirs [glob -nocomplain -type d [file rootname $log]/spec/$b/*]
    if {[llength $dirs] == 1} {
        foreach lf {run.log post.log} {
            set p [file join [lindex $dirs 0] $lf]
            if {![file readable $p]} continue
            set g [open $p r]; set lt [read $g]; close $g
            foreach line [split $lt "\n"] {
                if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s|$)} $line -> k v]} {
                    # a real value that ngspice printed as complex: re,0
                    if {[regexp {^([^,]+),([^,]+)$} $v -> re im] && [string is double -strict $im] && $im == 0} { set v $re }
                    dict set figs $k $v
                }
            }
        }
    }
    if {$rc ne "0" || [dict size $figs] == 0} {
        lappend rows [list $name $b "(run)" "failed: exit $rc, no figures; see $log" "" "not met"]
        continue
    }
    foreach k [dict get $expect $b] {
        if {![dict exists $figs $k]} { lappend rows [list $name $b $k "missing" "" "not met"] }
    }
    foreach {k v} $figs {
        set verdict ""; set src ""
        if {![string is double -strict $v]} {
            set verdict "not met"; set src "not a number"
        } elseif {[info exists target($k)]} {
            lassign $target($k) op bound src
            set ok [expr "$v $op $bound"]
            set verdict [expr {$ok ? "met" : "not met"}]
            set src "$op $bound, $src"
        }
        lappend rows [list $name $b $k $v $src $verdict]
    }
}
set f [open doc/crossings.rst w]
puts $f "Crossings"
puts $f "========="
puts $f ""
puts $f "GENERATED FILE: written by bench/crossings.tcl (\`make crossings\`); do not edit by hand."
puts $f ""
puts $f "Each block's shortest bench, run once outside CI with \`signoff sim\` at the crossings that the"
puts $f "specification's ranges allow, on the netlists of this commit (the core as its extracted layout,"
puts $f "every other block as its schematic). A figure with a target is marked met or not met; the"
puts $f "others are recorded. Run on [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]."
puts $f ""
puts $f "Cases:"
puts $f ""
foreach {name words corner at scale} $cases { puts $f "- ``$name``: $words" }
puts $f ""
puts $f ".. list-table::"
puts $f "   :header-rows: 1"
puts $f ""
puts $f "   * - case"
puts $f "     - bench"
puts $f "     - figure"
puts $f "     - value"
puts $f "     - target"
puts $f "     - verdict"
foreach r $rows {
    lassign $r a b c d e g
    puts $f "   * - $a"
    puts $f "     - $b"
    puts $f "     - $c"
    puts $f "     - $d"
    puts $f "     - $e"
    puts $f "     - $g"
}
close $f
set miss 0
foreach r $rows { if {[lindex $r 5] eq "not met"} { incr miss } }
puts "crossings: [llength $results] runs, [llength $rows] figures, $miss not met; doc/crossings.rst"
