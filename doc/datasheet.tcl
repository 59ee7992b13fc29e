# rovingbeam datasheet: the plots and the electrical table, from one signoff run folder (signoff
# run, or signoff sim ... --out DIR), with gnuplot (pngcairo, 900 x 420, font 9). make
# datasheet-plots RUN=DIR runs every mode. Each plot's title names its source: the netlists
# simulated (from the run's cells.spice), the corners, the bench and the run folder's name.
#   tclsh doc/datasheet.tcl states RUN OUT.png   phase (from state 0) and gain of the 32 states,
#                                                typ, slow, fast (spec/sweep/CORNER/sweep.txt)
#   tclsh doc/datasheet.tcl rms RUN OUT.png      RMS phase and gain error against frequency
#                                                (rf::rms_errors), with the rows' limits
#   tclsh doc/datasheet.tcl match RUN OUT.png    S11 and S22, worst of the 32 states, with the
#                                                input_match row's limit
#   tclsh doc/datasheet.tcl wake RUN OUT.png     per-cycle gain and phase from the final state
#                                                after the PD edge (spec/wake/CORNER/), 0.5 dB
#                                                and 3 deg bands
#   tclsh doc/datasheet.tcl p1db RUN OUT.png     compression at typ, states 0 and 4
#                                                (spec/p1db/typ/p1db.txt)
#   tclsh doc/datasheet.tcl ctrl OUT.png         the controller's timing: Icarus runs
#                                                doc/ctrl_timing_tb.sv on rtl/ctrl.sv
#   tclsh doc/datasheet.tcl table RUN OUT.rst ?-caption TEXT? ?-partial?
#                                                the electrical table (every row of the limits:
#                                                min, typ, max over the corners, the margin);
#                                                -partial lists a row without a value as "not
#                                                in this run" instead of failing
# Options of every mode: -limits FILE (default signoff/rovingbeam.limits.toml), the corners and
# the limits drawn or tabled. Fails (message, exit 1) on a missing or garbled input, and never
# draws a plot with a corner missing.
source [file join [file dirname [info script]] ds_lib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]

set colours {typ black slow blue fast red}

proc usage {} {
    puts stderr "usage: tclsh doc/datasheet.tcl states|rms|match|wake|p1db RUN OUT.png ?-limits FILE?"
    puts stderr "       tclsh doc/datasheet.tcl ctrl OUT.png"
    puts stderr "       tclsh doc/datasheet.tcl table RUN OUT.rst ?-caption TEXT? ?-partial? ?-limits FILE?"
    exit 2
}

# the limit of a row from the limits file: the row's max or min
proc limit_of {specs name key} {
    foreach s $specs {
        if {[dict get $s name] eq $name} {
            if {![dict exists $s $key]} { error "datasheet: row $name has no $key limit" }
            return [dict get $s $key]
        }
    }
    error "datasheet: the limits have no row $name"
}

proc colour {c} { global colours; expr {[dict exists $colours $c] ? [dict get $colours $c] : "dark-green"} }

# ---- sweep: states, rms, match ---------------------------------------------------------------

proc read_sweeps {run corners} {
    set d [dict create]
    foreach c $corners {
        dict set d $c [ds::read_sweep [file join [ds::rundir $run sweep $c] sweep.txt]]
    }
    return $d
}

proc plot_states {run out corners specs} {
    set sw [read_sweeps $run $corners]
    set pmin 1e9; set pmax -1e9; set gmin 1e9; set gmax -1e9
    set dats {}
    foreach c $corners {
        lassign [dict get $sw $c] freqs blocks
        set rows {}
        foreach fr [ds::states_curves $freqs $blocks] {
            lassign $fr f ph gn
            set r [list [format %.4f $f]]
            foreach p $ph g $gn {
                lappend r [format %.3f $p] [format %.3f $g]
                set pmin [expr {min($pmin,$p)}]; set pmax [expr {max($pmax,$p)}]
                set gmin [expr {min($gmin,$g)}]; set gmax [expr {max($gmax,$g)}]
            }
            lappend rows $r
        }
        set dat [file rootname $out]_$c.dat
        lappend ::tmp $dat
        ds::write_dat $dat [list $rows]
        lappend dats $dat
    }
    set g {}
    lappend g "set multiplot layout 2,[llength $corners] title [ds::q "rovingbeam: the 32 states, phase of S21 from state 0 and gain (colour: state 0 blue to 31 red)\n[ds::source_words $run sweep $corners]"]"
    lappend g "set palette defined (0 'blue', 15 'green', 31 'red'); set cbrange \[0:31\]; unset colorbox"
    lappend g "set grid; unset key; set lmargin 8"
    set pr [expr {floor($pmin/45.0)*45}]; set pR [expr {ceil($pmax/45.0)*45}]
    set gr [expr {floor($gmin)}]; set gR [expr {ceil($gmax)}]
    foreach c $corners dat $dats {
        lappend g "set title '$c'; set xlabel ''; set ylabel 'phase (deg)'; set ytics 45; set yrange \[$pr:$pR\]"
        lappend g "plot for \[k=0:31\] '$dat' using 1:(column(2+2*k)) with lines lc palette cb k"
    }
    foreach c $corners dat $dats {
        lappend g "set title ''; set xlabel 'frequency (GHz)'; set ylabel 'S21 (dB)'; set ytics auto; set yrange \[$gr:$gR\]"
        lappend g "plot for \[k=0:31\] '$dat' using 1:(column(3+2*k)) with lines lc palette cb k"
    }
    lappend g "unset multiplot"
    ds::gnuplot $out $g
    foreach d $dats { file delete $d }
}

# rms and match: the figures of each frequency, one data file a corner (f p g s11 s22)
proc sweep_dats {run out corners} {
    set sw [read_sweeps $run $corners]
    set dats {}; set all {}
    foreach c $corners {
        lassign [dict get $sw $c] freqs blocks
        set rows [ds::sweep_figures $freqs $blocks]
        set dat [file rootname $out]_$c.dat
        lappend ::tmp $dat
        ds::write_dat $dat [list $rows]
        lappend dats $dat
        lappend all {*}$rows
    }
    list $dats $all
}

proc plot_rms {run out corners specs} {
    set lp [limit_of $specs rms_phase max]; set lg [limit_of $specs rms_gain max]
    lassign [sweep_dats $run $out $corners] dats rows
    set pm $lp; set gm $lg
    foreach r $rows { set pm [expr {max($pm,[lindex $r 1])}]; set gm [expr {max($gm,[lindex $r 2])}] }
    set g {}
    lappend g "set multiplot layout 1,2 title [ds::q "rovingbeam: RMS phase and gain error over the 32 states (architecture, Figures)\n[ds::source_words $run sweep $corners]"]"
    lappend g "set grid; set key top left; set xlabel 'frequency (GHz)'"
    foreach {col lim top name unit} [list 2 $lp $pm "RMS phase error" deg 3 $lg $gm "RMS gain error" dB] {
        set p {}
        foreach c $corners dat $dats { lappend p "'$dat' using 1:$col with linespoints pt 7 ps 0.4 lc rgb '[colour $c]' title '$c'" }
        lappend p "$lim with lines dt 2 lw 1.5 lc rgb 'dark-orange' title 'limit [ds::fmt $lim] $unit'"
        lappend g "set ylabel '$name ($unit)'; set yrange \[0:[expr {$top*1.15}]\]"
        lappend g "plot [join $p {, }]"
    }
    lappend g "unset multiplot"
    ds::gnuplot $out $g
    foreach d $dats { file delete $d }
}

proc plot_match {run out corners specs} {
    set lm [limit_of $specs input_match max]
    lassign [sweep_dats $run $out $corners] dats rows
    set lo $lm; set hi $lm
    foreach r $rows { foreach x [lrange $r 3 4] { set lo [expr {min($lo,$x)}]; set hi [expr {max($hi,$x)}] } }
    set g {}
    lappend g "set multiplot layout 1,2 title [ds::q "rovingbeam: input and output match, worst of the 32 states\n[ds::source_words $run sweep $corners]"]"
    lappend g "set grid; set key bottom left; set xlabel 'frequency (GHz)'"
    foreach {col name lt} [list 4 "S11, worst state (dB)" "limit [ds::fmt $lm] dB (input_match)" \
                               5 "S22, worst state (dB)" "[ds::fmt $lm] dB (no row)"] {
        set p {}
        foreach c $corners dat $dats { lappend p "'$dat' using 1:$col with linespoints pt 7 ps 0.4 lc rgb '[colour $c]' title '$c'" }
        lappend p "$lm with lines dt 2 lw 1.5 lc rgb 'dark-orange' title [ds::q $lt]"
        lappend g "set ylabel '$name'; set yrange \[[expr {floor($lo) - 3}]:[expr {ceil($hi) + 2}]\]"
        lappend g "plot [join $p {, }]"
    }
    lappend g "unset multiplot"
    ds::gnuplot $out $g
    foreach d $dats { file delete $d }
}

# ---- wake ------------------------------------------------------------------------------------

proc plot_wake {run out corners specs} {
    set dats {}; set keys {}; set wakes {}; set tmax 0
    foreach c $corners {
        set w [ds::wake_curve [ds::rundir $run wake $c]]
        set rows {}; set i 0
        # every second cycle keeps the picture small
        foreach r [dict get $w curve] {
            if {[incr i] % 2} continue
            lappend rows [list [format %.4f [lindex $r 0]] [format %.4f [lindex $r 1]] [format %.3f [lindex $r 2]]]
        }
        set tmax [expr {max($tmax, [lindex $rows end 0])}]
        set dat [file rootname $out]_$c.dat
        lappend ::tmp $dat
        ds::write_dat $dat [list $rows]
        lappend dats $dat
        lappend wakes [dict get $w wake_ns]
        lassign [dict get $w final] gf pf
        if {[dict get $w wake_ns] ne ""} {
            lappend keys [format "%s: wake %.2f ns (final %.2f dB, %.1f deg)" $c [dict get $w wake_ns] $gf $pf]
        } else {
            lappend keys [format "%s: no wake figure (final %.2f dB, %.1f deg)" $c $gf $pf]
        }
    }
    set g {}
    lappend g "set multiplot layout 2,1 title [ds::q "rovingbeam: wake, per-cycle gain and phase from the final state (mean of the last 5 ns)\n[ds::source_words $run wake $corners]"]"
    lappend g "set grid; set key bottom right; set xrange \[-2:[expr {ceil($tmax)}]\]; set lmargin 10"
    # each corner's wake figure, a dotted line in its colour
    foreach c $corners w $wakes {
        if {$w ne ""} { lappend g "set arrow from $w, graph 0 to $w, graph 1 nohead dt 3 lc rgb '[colour $c]'" }
    }
    lappend g "set object 1 rect from graph 0, first -0.5 to graph 1, first 0.5 fc rgb '#dddddd' fs solid noborder behind"
    lappend g "set ylabel 'gain from final (dB)'; set yrange \[-6:2\]; set format x ''"
    set p {}
    foreach c $corners dat $dats k $keys { lappend p "'$dat' using 1:2 with lines lw 1 lc rgb '[colour $c]' title [ds::q $k]" }
    lappend g "plot [join $p {, }]"
    lappend g "unset object 1; set object 2 rect from graph 0, first -3 to graph 1, first 3 fc rgb '#dddddd' fs solid noborder behind"
    lappend g "set ylabel 'phase from final (deg)'; set yrange \[-30:30\]; set ytics 10; set format x '%g'; set xlabel 'time after the PD edge (ns); grey bands: 0.5 dB and 3 deg; dotted: the wake figure of each corner'"
    set p {}
    foreach c $corners dat $dats { lappend p "'$dat' using 1:3 with lines lw 1 lc rgb '[colour $c]' notitle" }
    lappend g "plot [join $p {, }]"
    lappend g "unset multiplot"
    ds::gnuplot $out $g
    foreach d $dats { file delete $d }
}

# ---- p1db ------------------------------------------------------------------------------------

proc plot_p1db {run out corners specs} {
    set c [lindex $corners 0]
    set cv [ds::p1db_curves [file join [ds::rundir $run p1db $c] p1db.txt]]
    set dat [file rootname $out].dat
    lappend ::tmp $dat
    set blocks {}; set st {}
    set scol {0 blue 4 red}
    foreach state [dict keys $cv] {
        lappend blocks [dict get $cv $state points]
        lappend st $state
    }
    ds::write_dat $dat $blocks
    set g {}
    lappend g "set multiplot layout 1,2 title [ds::q "rovingbeam: compression at 61 GHz, each step's last 2 ns\n[ds::source_words $run p1db [list $c]]"]"
    lappend g "set grid; set key top left; set xlabel 'available input power (dBm)'; set xrange \[-32:-6\]"
    set p {}; set q {}; set i 0
    foreach state $st {
        set pts [dict get $cv $state points]
        set g0 [lindex $pts 0 2]
        set col [dict get $scol $state]
        set op [dict get $cv $state op1db]
        set opt [expr {$op eq "" ? "no 1 dB point" : [format "OP1dB %.2f dBm" [lindex $op 0]]}]
        lappend p "'$dat' index $i using 1:2 with linespoints pt 7 ps 0.6 lc rgb '$col' title [ds::q "state $state ($opt)"]"
        lappend p "x + $g0 with lines dt 2 lc rgb '$col' title 'small signal'"
        lappend p "x + $g0 - 1 with lines dt 3 lc rgb '$col' title '1 dB down'"
        lappend q "'$dat' index $i using 1:3 with linespoints pt 7 ps 0.6 lc rgb '$col' title 'state $state'"
        lappend q "$g0 - 1 with lines dt 3 lc rgb '$col' title '1 dB down'"
        if {$op ne ""} {
            lassign $op o pin
            lappend g "set label [expr {$i+1}] '' at $pin,$o point pt 6 ps 1.8 lc rgb '$col' front"
        }
        incr i
    }
    lappend g "set ylabel 'output power (dBm)'"
    lappend g "plot [join $p {, }]"
    lappend g "unset label; set ylabel 'gain (dB)'; set key bottom left"
    lappend g "plot [join $q {, }]"
    lappend g "unset multiplot"
    ds::gnuplot $out $g
    file delete $dat
}

# ---- controller timing -------------------------------------------------------------------------

proc plot_ctrl {out} {
    global root
    set work [file rootname $out]_ctrl
    file delete -force $work
    lappend ::tmp $work
    file mkdir $work
    set vvp [file join $work ctrl_timing.vvp]
    if {[catch {exec -ignorestderr iverilog -g2012 -I [file join $root rtl] -s ctrl_timing_tb -o $vvp \
            [file join $root doc ctrl_timing_tb.sv] [file join $root rtl ctrl.sv] 2>@1} msg]} {
        error "datasheet: iverilog failed: $msg"
    }
    if {[catch {exec -ignorestderr vvp -n $vvp} text]} { error "datasheet: vvp failed: $text" }
    if {![string match "*\$finish called*" $text]} { error "datasheet: the timing run did not reach its end" }
    lassign [ds::read_ctrl_table $text] names rows
    set tend 40.0
    if {[lindex $rows end 0] > $tend} { error "datasheet: the timing run goes past $tend ns" }
    # the events the plot points at, from the table
    set tpf [lindex [ds::edges $names $rows PD 0] 0]
    set tpr [lindex [ds::edges $names $rows PD 1] end]
    set tb [lindex [ds::edges $names $rows BIAS_EN 1] 0]
    set tr [lindex [ds::edges $names $rows RF_EN 1] 0]
    set tf [lindex [ds::edges $names $rows RF_EN 0] end]
    foreach {v what} {tpf "PD falling" tpr "PD rising" tb "BIAS_EN rising" tr "RF_EN rising" tf "RF_EN falling"} {
        if {[set $v] eq ""} { error "datasheet: the timing run shows no $what" }
    }
    set clk [ds::edges $names $rows CLK 1]
    set n 0; set nth ""
    foreach e $clk { if {$e > $tpf} { incr n; if {abs($e - $tr) < 1e-6} { set nth $n; break } } }
    set events [list $tpf $tr $tpr]
    set lanes {CLK RST_N PD PHASE BIAS_EN RF_EN SI SQ CI CQ}
    set label {PHASE PHASE[4:0] CI CI[2:0] CQ CQ[2:0]}
    set buses {PHASE CI CQ}
    set nl [llength $lanes]
    set bits {}; set busl {}; set ytics {}; set labels {}
    set L 0
    foreach s $lanes {
        set c [lsearch -exact $names $s]
        if {$c < 0} { error "datasheet: the timing table has no $s" }
        incr c
        set base [expr {($nl - 1 - $L)*1.25}]
        lappend ytics "\"[expr {[dict exists $label $s] ? [dict get $label $s] : $s}]\" [expr {$base + 0.4}]"
        # segments of constant value: {t0 t1 v}
        set seg {}; set t0 [lindex $rows 0 0]; set v [lindex $rows 0 $c]
        foreach r [lrange $rows 1 end] {
            if {[lindex $r $c] != $v} { lappend seg [list $t0 [lindex $r 0] $v]; set t0 [lindex $r 0]; set v [lindex $r $c] }
        }
        lappend seg [list $t0 $tend $v]
        if {$s in $buses} {
            set d 0.15
            set b {}
            foreach sg $seg {
                lassign $sg a z v
                set m [expr {$base + 0.4}]; set h [expr {$base + 0.8}]
                lappend b [list $a $m] [list [expr {$a+$d}] $h] [list [expr {$z-$d}] $h] [list $z $m] \
                    [list [expr {$z-$d}] $base] [list [expr {$a+$d}] $base] [list $a $m] {}
                # the value at the segment's middle, or beside a marked event that falls there
                set mid [expr {($a+$z)/2.0}]
                foreach ev $events {
                    if {abs($mid - $ev) < 1.0 && $ev > $a && $ev < $z} {
                        set mid [expr {$ev - $a > $z - $ev ? ($a+$ev)/2.0 : ($ev+$z)/2.0}]
                    }
                }
                if {$z - $a > 0.8} { lappend labels "set label '$v' at $mid,[expr {$base+0.4}] center" }
            }
            lappend busl [lrange $b 0 end-1]
        } else {
            set b {}
            foreach sg $seg { lassign $sg a z v; lappend b [list $a [expr {$base + 0.8*$v}]] }
            lappend b [list $tend [expr {$base + 0.8*[lindex $seg end 2]}]]
            lappend bits $b
        }
        incr L
    }
    set lane_y {}
    set L 0; foreach s $lanes { dict set lane_y $s [expr {($nl - 1 - $L)*1.25}]; incr L }
    set nthw [expr {$nth eq "" ? [format "at %.1f ns" $tr] : "rising edge $nth after PD falls"}]
    lappend labels "set label [ds::q [format "at once (+%.2f ns)" [expr {$tb - $tpf}]]] at [expr {$tpf + 0.3}],[expr {[dict get $lane_y BIAS_EN] + 0.4}] left front"
    lappend labels "set label [ds::q $nthw] at [expr {$tr + 0.3}],[expr {[dict get $lane_y RF_EN] + 0.4}] left front"
    lappend labels "set label [ds::q [format "cleared (+%.2f ns)" [expr {$tf - $tpr}]]] at [expr {$tpr + 0.3}],[expr {[dict get $lane_y RF_EN] + 0.4}] left front"
    set datb [file join $work bits.dat]; set datu [file join $work bus.dat]
    ds::write_dat $datb $bits
    # bus outlines: one block a segment (blank lines between)
    set f [open $datu w]
    foreach b $busl { foreach r $b { puts $f [join $r " "] } ; puts $f "" }
    close $f
    set g {}
    lappend g "set title [ds::q "rovingbeam controller: power-down release, word change, power-down (Icarus: doc/ctrl_timing_tb.sv on rtl/ctrl.sv; 250 MHz CLK)"]"
    lappend g "unset key; set xrange \[0:$tend\]; set yrange \[-0.3:[expr {$nl*1.25}]\]; set xtics 4; set mxtics 2"
    lappend g "set grid xtics lc rgb '#cccccc'; set ytics ([join $ytics {, }]) scale 0; set xlabel 'time (ns)'; set lmargin 12"
    foreach t $events { lappend g "set arrow from $t, graph 0 to $t, graph 1 nohead dt 3 lc rgb 'dark-orange'" }
    lappend g {*}$labels
    lappend g "plot '$datb' using 1:2 with steps lw 1.5 lc rgb 'black', '$datu' using 1:2 with lines lw 1.2 lc rgb 'dark-blue'"
    ds::gnuplot $out $g
    file delete -force $work
    puts [format "datasheet: PD falls %.1f ns, BIAS_EN rises %.1f ns, RF_EN rises %.1f ns (%s), PD rises %.1f ns, RF_EN falls %.1f ns" \
        $tpf $tb $tr $nthw $tpr $tf]
}

# ---- table -----------------------------------------------------------------------------------

proc write_table {run out corners specs caption partial limits} {
    global root
    set csv [file join $run spec values.csv]
    set values [ds::read_values $csv $corners]
    set rows [ds::table_rows $corners $specs $values $partial]
    set date [clock format [file mtime $csv] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    if {$caption eq ""} { set caption "rovingbeam electrical characteristics" }
    append caption " (signoff run folder $run, $date)"
    # the limits file named as the project names it when it is the project's
    set ln [file normalize $limits]
    if {[string first "$root/" $ln] == 0} { set ln [string range $ln [string length "$root/"] end] }
    set text [ds::table_rst $rows $caption "doc/datasheet.tcl (make datasheet-plots) from $csv and $ln"]
    set f [open $out w]
    fconfigure $f -encoding utf-8
    puts -nonewline $f $text
    close $f
    set miss 0; set unmet {}
    foreach r $rows {
        if {[dict get $r missing]} { incr miss } elseif {[dict get $r margin] < 0} { lappend unmet [dict get $r name] }
    }
    puts "datasheet: [llength $rows] rows, $miss not in this run, not met: [expr {$unmet eq "" ? "none" : $unmet}]"
}

# ---- main ------------------------------------------------------------------------------------

proc main {argv} {
    global root
    set mode [lindex $argv 0]
    set pos {}; set limits [file join $root signoff rovingbeam.limits.toml]; set caption ""; set partial 0
    for {set i 1} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -limits { set limits [lindex $argv [incr i]] }
            -caption { set caption [lindex $argv [incr i]] }
            -partial { set partial 1 }
            default { if {[string index $a 0] eq "-" && $a ne "-"} { usage }; lappend pos $a }
        }
    }
    if {$mode eq "ctrl"} {
        if {[llength $pos] != 1} usage
        plot_ctrl [lindex $pos 0]
        puts "datasheet: [lindex $pos 0]"
        return
    }
    if {[llength $pos] != 2} usage
    lassign $pos run out
    if {![file isdirectory [file join $run spec]]} { error "datasheet: '$run' is not a signoff run folder (no spec/)" }
    lassign [ds::read_limits $limits] corners specs
    switch -- $mode {
        states { plot_states $run $out $corners $specs }
        rms    { plot_rms $run $out $corners $specs }
        match  { plot_match $run $out $corners $specs }
        wake   { plot_wake $run $out $corners $specs }
        p1db   { plot_p1db $run $out $corners $specs }
        table  { write_table $run $out $corners $specs $caption $partial $limits }
        default usage
    }
    puts "datasheet: $out"
}

# the work files of a mode (data files, the Icarus folder), deleted whatever the outcome
set tmp {}
set failed [catch {main $argv} msg]
foreach f $tmp { file delete -force $f }
if {$failed} {
    puts stderr $msg
    exit 1
}
