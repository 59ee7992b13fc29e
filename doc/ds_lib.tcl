# rovingbeam datasheet: the readers and reductions behind doc/datasheet.tcl, kept apart from the
# drawing so that bench/meas/tests/ds.test can hold them to records with known answers. They read
# a signoff run folder (signoff run, or signoff sim ... --out DIR): DIR/spec/BENCH/CORNER/ holds
# each run's files, DIR/spec/values.csv the rows' values. Every procedure fails (error) on a
# missing, short or garbled input; nothing is read as zero and no corner is skipped.
source [file join [file dirname [info script]] .. bench meas rf.tcl]
source [file join [file dirname [info script]] .. bench meas p1db_steps.tcl]

namespace eval ds {
    variable corners {typ slow fast}
}

# ---- run folder --------------------------------------------------------------------------------

# The folder of one bench's run at one corner; fails when it is not there.
proc ds::rundir {run bench corner} {
    set d [file join $run spec $bench $corner]
    if {![file isdirectory $d]} { error "ds: no run of bench $bench at $corner in '$run' (no $d)" }
    return $d
}

# What a run simulated, from its cells.spice (signoff's header: "* The cells of bench NAME", then
# a line "* CELL, extracted by the project" for each cell taken from its extracted layout):
# "schematic" or "schematic, core extracted".
proc ds::netlist_words {dir} {
    set p [file join $dir cells.spice]
    if {![file readable $p]} { error "ds: cannot read '$p' (which netlists the run simulated)" }
    set f [open $p]; set head {}
    while {[gets $f line] >= 0 && [string index $line 0] eq "*"} { lappend head $line }
    close $f
    if {![string match "\\* The cells of bench *" [lindex $head 0]]} {
        error "ds: '$p' does not open with signoff's header"
    }
    set ext {}
    foreach l [lrange $head 1 end] {
        if {[regexp {^\* (\S+), extracted} $l -> c]} { lappend ext $c }
    }
    if {[llength $ext] == 0} { return "schematic" }
    return "schematic, [join $ext {, }] extracted"
}

# The short title line of a plot: what was simulated, the corners, the bench, the run folder's name.
proc ds::source_words {run bench corners} {
    set nl {}
    foreach c $corners {
        set w [ds::netlist_words [ds::rundir $run $bench $c]]
        if {$w ni $nl} { lappend nl $w }
    }
    return "[join $nl { / }]; [join $corners {, }]; bench $bench; run [file tail [file normalize $run]]"
}

# ---- sweep -----------------------------------------------------------------------------------

# sweep.txt of one corner (bench/sweep.sp: 32 blocks, one a state, columns f, re/im S21, re/im
# S11, re/im S22): returns {freqs blocks}, the frequency list (Hz) checked the same in every block.
proc ds::read_sweep {path} {
    set blocks [rf::read_blocks $path 7]
    if {[llength $blocks] != 32} { error "ds: '$path': expected 32 states, found [llength $blocks]" }
    set freqs {}
    foreach r [lindex $blocks 0] { lappend freqs [lindex $r 0] }
    if {[llength $freqs] < 2} { error "ds: '$path': fewer than 2 frequency points" }
    foreach b $blocks {
        if {[llength $b] != [llength $freqs]} { error "ds: '$path': a state has [llength $b] points, not [llength $freqs]" }
        foreach r $b f $freqs {
            if {abs([lindex $r 0] - $f) > 1.0} { error "ds: '$path': frequencies differ between states" }
        }
    }
    list $freqs $blocks
}

# Each frequency of a sweep: {f_ghz {phase_0 .. phase_31} {gain_0 .. gain_31}}, the phase of S21
# relative to state 0's, unwrapped to the nearest turn about 11.25 k deg, and the gain in dB.
proc ds::states_curves {freqs blocks} {
    set out {}
    for {set i 0} {$i < [llength $freqs]} {incr i} {
        set ref [lrange [lindex $blocks 0 $i] 1 2]
        set ph {}; set gn {}
        for {set k 0} {$k < 32} {incr k} {
            set v [lrange [lindex $blocks $k $i] 1 2]
            set d [rf::wrap [expr {[rf::carg $v] - [rf::carg $ref] - 11.25*$k}]]
            lappend ph [expr {$d + 11.25*$k}]
            lappend gn [rf::db20 $v]
        }
        lappend out [list [expr {[lindex $freqs $i]/1e9}] $ph $gn]
    }
    return $out
}

# Each frequency: {f_ghz rms_phase_deg rms_gain_db s11_worst_db s22_worst_db}: the figures of
# architecture "Figures" (rf::rms_errors over the 32 states) and the worst (largest) S11 and S22
# over the 32 states.
proc ds::sweep_figures {freqs blocks} {
    set out {}
    for {set i 0} {$i < [llength $freqs]} {incr i} {
        set s21 {}; set s11 {}; set s22 {}
        foreach b $blocks {
            lassign [lindex $b $i] - r21 i21 r11 i11 r22 i22
            lappend s21 [list $r21 $i21]
            lappend s11 [rf::db20 [list $r11 $i11]]
            lappend s22 [rf::db20 [list $r22 $i22]]
        }
        lassign [rf::rms_errors $s21] p g
        lappend out [list [expr {[lindex $freqs $i]/1e9}] $p $g [rf::worst_max $s11] [rf::worst_max $s22]]
    }
    return $out
}

# ---- wake ------------------------------------------------------------------------------------

# One corner's wake run (bench/wake.sp; read as bench/meas/wake_post.tcl reads it): wake.txt
# (time, v(rfout), v(rf_s)) and wake_edges.txt (the PD edge). Per-cycle gain and phase of v(rfout)
# against the incident wave v(rf_s)/2 at 61 GHz from 2 ns before the edge, relative to the final
# state (the mean of the last 5 ns, the phase a circular mean). Returns a dict: tpd (s), final
# {gain_db phase_deg}, curve {{t_ns_after_edge dgain_db dphase_deg} ...}, wake_ns (rf::wake's
# figure, or the empty string when rf::wake refuses the run, with its reason in wake_error).
proc ds::wake_curve {dir} {
    set p [file join $dir wake_edges.txt]
    if {![file readable $p]} { error "ds: cannot read '$p'" }
    set f [open $p]; set edges [string trim [read $f]]; close $f
    if {[llength $edges] != 1} { error "ds: '$p': expected one PD edge, got '$edges'" }
    set tpd [rf::num [lindex $edges 0] "the PD edge in '$p'"]
    set rows [rf::read_table [file join $dir wake.txt] 3]
    set t {}; set vo {}; set vr {}
    foreach r $rows {
        lassign $r x o s
        if {$x >= $tpd - 2e-9} { lappend t $x; lappend vo $o; lappend vr [expr {$s/2.0}] }
    }
    if {[llength $t] < 4} { error "ds: '$dir': the wake record ends before the PD edge" }
    set T [expr {1.0/61e9}]
    set cyc [rf::cycle_gain_phase [rf::demod $t $vo $T] [rf::demod $t $vr $T]]
    set tend [lindex $cyc end 0]
    if {$tend - $tpd < 10e-9} { error "ds: '$dir': the record ends [format %.1f [expr {($tend-$tpd)*1e9}]] ns after the PD edge" }
    set gs {}; set ps {}
    foreach c $cyc {
        lassign $c tc g ph
        if {$tc > $tend - 5e-9} { lappend gs $g; lappend ps $ph }
    }
    set gf [expr {[tcl::mathop::+ {*}$gs] / [llength $gs]}]
    set pf [rf::circmean $ps]
    set curve {}
    foreach c $cyc {
        lassign $c tc g ph
        lappend curve [list [expr {($tc - $tpd)*1e9}] [expr {$g - $gf}] [rf::wrap [expr {$ph - $pf}]]]
    }
    set d [dict create tpd $tpd final [list $gf $pf] curve $curve wake_ns "" wake_error ""]
    if {[catch {lindex [rf::wake $cyc $tpd] 0} w]} { dict set d wake_error $w } else { dict set d wake_ns $w }
    return $d
}

# ---- p1db ------------------------------------------------------------------------------------

# One window [a, b] (s) of the p1db record (rows {t v(rf_s) v(rfout)}): {pin_dbm gain_db}, the
# mean over its cycles of the available input power (v(rf_s) is the open-circuit source, 50 ohm:
# P = (|V|/2)^2 / (2 x 50)) and of the gain of v(rfout) against the incident wave v(rf_s)/2.
proc ds::p1db_window {rows a b} {
    set t {}; set vi {}; set vo {}
    foreach r $rows {
        lassign $r x s o
        if {$x >= $a - 1e-13 && $x <= $b + 1e-13} { lappend t $x; lappend vi [expr {$s/2.0}]; lappend vo $o }
    }
    if {[llength $t] < 4} { error "ds: p1db: no samples in [expr {$a*1e9}] to [expr {$b*1e9}] ns" }
    set T [expr {1.0/61e9}]
    set din [rf::demod $t $vi $T]
    set cyc [rf::cycle_gain_phase [rf::demod $t $vo $T] $din]
    if {[llength $cyc] < 100} { error "ds: p1db: only [llength $cyc] cycles in [expr {$a*1e9}] to [expr {$b*1e9}] ns" }
    set g 0.0; foreach c $cyc { set g [expr {$g + [lindex $c 1]}] }
    set p 0.0
    foreach c $din {
        set a2 [expr {[lindex $c 1]**2 + [lindex $c 2]**2}]
        if {$a2 <= 0.0} { error "ds: p1db: no input in a cycle near [expr {[lindex $c 0]*1e9}] ns" }
        set p [expr {$p + 10.0*log10($a2/100.0) + 30.0}]
    }
    list [expr {$p/[llength $din]}] [expr {$g/[llength $cyc]}]
}

# The p1db record (bench/p1db.sp, p1db.txt): each step's last 2 ns, as bench/meas/p1db_post.tcl
# takes them. Returns dict state -> {{pin_dbm pout_dbm gain_db} ...} and, per state, op1db: {op
# pin} from rf::op1db. Each step's measured available power must be the deck's within 0.1 dB.
proc ds::p1db_curves {path} {
    set p1db_pins $p1db::pins; set p1db_ends $p1db::ends
    set rows [rf::read_table $path 3]
    if {[lindex $rows end 0] < $p1db::tend*1e-9 - 1e-12} { error "ds: '$path' ends at [expr {[lindex $rows end 0]*1e9}] ns, before $p1db::tend ns" }
    set out [dict create]
    foreach {state ends} $p1db_ends {
        set pts {}; set gains {}
        foreach e $ends pin $p1db_pins {
            lassign [ds::p1db_window $rows [expr {($e - 2.0)*1e-9}] [expr {$e*1e-9}]] pm g
            if {abs($pm - $pin) > 0.1} {
                error "ds: '$path': state $state, the step ending at $e ns has [format %.2f $pm] dBm available, not $pin (bench/p1db.sp changed?)"
            }
            lappend pts [list $pin [expr {$pin + $g}] $g]
            lappend gains $g
        }
        dict set out $state points $pts
        if {[catch {rf::op1db $p1db_pins $gains} op]} { set op {} }
        dict set out $state op1db $op
    }
    return $out
}

# ---- controller timing -------------------------------------------------------------------------

# The table that doc/ctrl_timing_tb.sv prints: a header line "T CLK RST_N PD BIAS_EN RF_EN SI SQ
# CI CQ", then "ROW t_ns v ..." lines (single bits 0/1, buses in decimal), one at each time step
# at which something changed (the last line of a time step wins); other lines are ignored, and an
# unknown (x, z) value fails. Returns {names rows}, each row {t_ns v ...}.
proc ds::read_ctrl_table {text} {
    set names {}; set rows {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[lindex $line 0] eq "T"} { set names [lrange $line 1 end]; continue }
        if {[lindex $line 0] ne "ROW"} continue
        if {$names eq ""} { error "ds: controller table: a row before the header" }
        set vals [lrange $line 1 end]
        if {[llength $vals] != [llength $names] + 1} { error "ds: controller table: bad row '$line'" }
        foreach v $vals {
            if {![string is double -strict $v]} { error "ds: controller table: unknown value in '$line'" }
        }
        if {[llength $rows] && [lindex $rows end 0] == [lindex $vals 0]} { lset rows end $vals } else { lappend rows $vals }
    }
    if {[llength $rows] < 2} { error "ds: controller table holds no rows" }
    list $names $rows
}

# The times (ns) at which signal NAME of the table goes to the value (rising: 1, falling: 0 for a
# bit; any change for a bus: "change").
proc ds::edges {names rows name to} {
    set c [lsearch -exact $names $name]
    if {$c < 0} { error "ds: controller table has no signal $name" }
    incr c
    set out {}; set prev [lindex $rows 0 $c]
    foreach r [lrange $rows 1 end] {
        set v [lindex $r $c]
        if {$v != $prev && ($to eq "change" || $v == $to)} { lappend out [lindex $r 0] }
        set prev $v
    }
    return $out
}

# ---- limits and values (the electrical table) --------------------------------------------------

# A TOML value of the kinds the limits files use: a string, a number, true or false, a one-line
# array of strings or numbers, an inline table (kept as its text). Returns {value rest-of-line}.
proc ds::toml_value {s where} {
    set s [string trimleft $s]
    if {[string index $s 0] eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $s -> v rest]} { error "ds: $where: unterminated string" }
        return [list [subst -nocommands -novariables $v] $rest]
    }
    if {[string index $s 0] eq "\["} {
        set vals {}; set s [string range $s 1 end]
        while 1 {
            set s [string trimleft $s]
            if {[string index $s 0] eq "\]"} { return [list $vals [string range $s 1 end]] }
            lassign [ds::toml_value $s $where] v s
            lappend vals $v
            set s [string trimleft $s]
            if {[string index $s 0] eq ","} { set s [string range $s 1 end] } \
            elseif {[string index $s 0] ne "\]"} { error "ds: $where: bad array" }
        }
    }
    if {[string index $s 0] eq "\{"} {
        if {![regexp {^(\{[^\}]*\})(.*)$} $s -> v rest]} { error "ds: $where: bad inline table" }
        return [list $v $rest]
    }
    if {[regexp {^(true|false)(.*)$} $s -> v rest]} { return [list [expr {$v eq "true"}] $rest] }
    if {[regexp {^([-+]?[0-9][0-9_.eE+-]*)(.*)$} $s -> v rest] && [string is double -strict [string map {_ {}} $v]]} {
        return [list [expr {double([string map {_ {}} $v])}] $rest]
    }
    error "ds: $where: cannot read the value '$s'"
}

# A limits file: returns {corners specs}, corners the [[corner]] names in order, specs a list of
# dicts (the keys of each [[spec]]). Fails on a line it cannot read.
proc ds::read_limits {path} {
    if {![file readable $path]} { error "ds: cannot read the limits '$path'" }
    set f [open $path]; set lines [split [read $f] "\n"]; close $f
    set corners {}; set specs {}; set cur ""; set kind ""; set n 0
    foreach line $lines {
        incr n
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {[regexp {^\[\[(\w+)\]\]$} $l -> t] || [regexp {^\[(\w+)\]$} $l -> t]} {
            if {$kind eq "spec"} { lappend specs $cur }
            if {$kind eq "corner"} { lappend corners [dict get $cur name] }
            set kind $t; set cur [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $l -> k rest]} { error "ds: '$path' line $n: cannot read '$l'" }
        lassign [ds::toml_value $rest "'$path' line $n"] v rest
        set rest [string trim $rest]
        if {$rest ne "" && [string index $rest 0] ne "#"} { error "ds: '$path' line $n: text after the value: '$rest'" }
        if {$kind in {spec corner}} { dict set cur $k $v }
    }
    if {$kind eq "spec"} { lappend specs $cur }
    if {$kind eq "corner"} { lappend corners [dict get $cur name] }
    if {[llength $corners] == 0} { error "ds: '$path' names no corner" }
    if {[llength $specs] == 0} { error "ds: '$path' holds no [[spec]] row" }
    foreach s $specs {
        foreach k {name figure} { if {![dict exists $s $k]} { error "ds: '$path': a [[spec]] row without $k" } }
        if {![dict exists $s min] && ![dict exists $s max]} { error "ds: '$path': row [dict get $s name] has no limit" }
    }
    list $corners $specs
}

# values.csv of a run folder: rows "row,where,value,unit,netlist". Returns a list of dicts {row
# corner sample value unit netlist}, sample the empty string for a nominal run. where must be a
# corner of CORNERS, or "CORNER sample N".
proc ds::read_values {path corners} {
    if {![file readable $path]} { error "ds: cannot read '$path'" }
    set f [open $path]; set lines [split [string trim [read $f]] "\n"]; close $f
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "ds: '$path' does not open with the line 'row,where,value,unit,netlist'"
    }
    set out {}
    foreach line [lrange $lines 1 end] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fs [split $line ,]
        if {[llength $fs] != 5} { error "ds: '$path': not 5 fields: '$line'" }
        lassign $fs row where value unit netlist
        set value [rf::num $value "the value of row $row ($where) in '$path'"]
        if {[regexp {^(\S+) sample (\d+)$} $where -> c s]} { } elseif {[regexp {^(\S+)$} $where -> c]} { set s "" } \
        else { error "ds: '$path': cannot read where '$where' of row $row" }
        if {$c ni $corners} { error "ds: '$path': row $row at '$c', not a corner of the limits ($corners)" }
        lappend out [dict create row $row corner $c sample $s value $value unit $unit netlist $netlist]
    }
    return $out
}

# A number as the table prints it: an integer as it is, else three significant digits.
proc ds::fmt {x} {
    if {$x == round($x) && abs($x) < 1e6} { return [format %d [expr {round($x)}]] }
    if {abs($x) >= 1000} { return [format %.0f $x] }
    set s [format %.3g $x]
    if {[string match *e* $s]} { set s [format %.3e $x] }
    return $s
}

# The table's rows: one dict for each [[spec]] row of the limits, in their order, with the keys
# name about limit unit stretch min max typ worst margin source where_note. min, typ, max: {value
# where} or {}. worst: the value the margin is taken from, {value where}. margin: to the limit, in
# the row's unit, positive when met. A row without a value fails unless partial is set, when it
# is returned with missing 1.
proc ds::table_rows {corners specs values {partial 0}} {
    set names {}
    foreach s $specs { lappend names [dict get $s name] }
    foreach v $values {
        if {[dict get $v row] ni $names} { error "ds: values.csv holds row '[dict get $v row]', which the limits do not" }
    }
    set out {}
    foreach s $specs {
        set name [dict get $s name]
        set vs {}
        foreach v $values { if {[dict get $v row] eq $name} { lappend vs $v } }
        set r [dict create name $name about [expr {[dict exists $s about] ? [dict get $s about] : ""}] \
            unit [expr {[dict exists $s unit] ? [dict get $s unit] : ""}] \
            stretch [expr {[dict exists $s stretch] && [dict get $s stretch]}] \
            lo [expr {[dict exists $s min] ? [dict get $s min] : ""}] \
            hi [expr {[dict exists $s max] ? [dict get $s max] : ""}] \
            min {} typ {} max {} worst {} margin "" source "" nval [llength $vs] samples 0 missing 0]
        if {[llength $vs] == 0} {
            if {!$partial} { error "ds: row $name has no value in values.csv" }
            dict set r missing 1
            lappend out $r
            continue
        }
        set sources {}
        set mn {}; set mx {}; set ns 0
        foreach v $vs {
            if {[dict get $r unit] ne "" && [dict get $v unit] ne [dict get $r unit]} {
                error "ds: row $name: unit '[dict get $v unit]' in values.csv, '[dict get $r unit]' in the limits"
            }
            set w [dict get $v corner]
            if {[dict get $v sample] ne ""} { append w " sample [dict get $v sample]"; incr ns }
            set x [dict get $v value]
            if {$mn eq "" || $x < [lindex $mn 0]} { set mn [list $x $w] }
            if {$mx eq "" || $x > [lindex $mx 0]} { set mx [list $x $w] }
            if {[dict get $v sample] eq "" && [dict get $v corner] eq [lindex $corners 0]} { dict set r typ [list $x $w] }
            if {[dict get $v netlist] ni $sources} { lappend sources [dict get $v netlist] }
        }
        dict set r min $mn; dict set r max $mx; dict set r samples $ns
        dict set r source [join $sources ", "]
        # margin: the smaller of the distances to each limit, positive inside
        set m ""; set worst {}
        if {[dict get $r hi] ne ""} { set m [expr {[dict get $r hi] - [lindex $mx 0]}]; set worst $mx }
        if {[dict get $r lo] ne ""} {
            set m2 [expr {[lindex $mn 0] - [dict get $r lo]}]
            if {$m eq "" || $m2 < $m} { set m $m2; set worst $mn }
        }
        dict set r margin $m; dict set r worst $worst
        lappend out $r
    }
    return $out
}

# The electrical table as reStructuredText (a list-table), from the rows of ds::table_rows.
proc ds::table_rst {rows caption generator} {
    set o {}
    lappend o ".. GENERATED FILE: written by $generator; do not edit."
    lappend o ".. Every row of the locked limits with its values in one signoff run folder."
    lappend o ""
    lappend o ".. list-table:: $caption"
    lappend o "   :header-rows: 1"
    lappend o ""
    foreach h {Row What Limit Min Typ Max Margin Source} { lappend o [expr {$h eq "Row" ? "   * - $h" : "     - $h"}] }
    foreach r $rows {
        set u [dict get $r unit]
        set us [expr {$u eq "" ? "" : " $u"}]
        set name "``[dict get $r name]``"
        if {[dict get $r stretch]} { append name " (stretch)" }
        set lim {}
        if {[dict get $r lo] ne ""} { lappend lim "\u2265 [ds::fmt [dict get $r lo]]" }
        if {[dict get $r hi] ne ""} { lappend lim "\u2264 [ds::fmt [dict get $r hi]]" }
        set lim "[join $lim {, }]$us"
        set what [dict get $r about]
        if {[dict get $r missing]} {
            set cells [list $name $what $lim "not in this run" "" "" "" ""]
        } else {
            set one [expr {[dict get $r nval] == 1}]
            set cell {{v} { if {$v eq ""} { return "\u2014" }; return "[ds::fmt [lindex $v 0]] ([lindex $v 1])" }}
            if {[dict get $r samples] > 0} {
                append what " (worst of [dict get $r samples] mismatch samples: [lindex [dict get $r worst] 1])"
            }
            set typ [dict get $r typ]
            set typs [expr {$typ eq "" ? "\u2014" : [ds::fmt [lindex $typ 0]]}]
            if {$one} {
                set mins "\u2014"; set maxs "\u2014"
                if {$typ eq ""} { set typs "[ds::fmt [lindex [dict get $r min] 0]] ([lindex [dict get $r min] 1])" }
            } else {
                set mins [apply $cell [dict get $r min]]; set maxs [apply $cell [dict get $r max]]
            }
            set m [dict get $r margin]
            set ms "[ds::fmt $m]$us"
            if {$m < 0} { append ms " (not met)" }
            set cells [list $name $what $lim $mins $typs $maxs $ms [dict get $r source]]
        }
        set first 1
        foreach c $cells {
            set c [string map {"\n" " "} $c]
            lappend o [expr {$first ? "   * - $c" : "     - $c"}]
            set first 0
        }
    }
    return "[join $o \n]\n"
}

# ---- drawing -----------------------------------------------------------------------------------

# Writes a data file for gnuplot: one line a row, a blank line between blocks (a list of lists of
# rows), numbers as they are.
proc ds::write_dat {path blocks} {
    set f [open $path w]
    set first 1
    foreach b $blocks {
        if {!$first} { puts $f "\n" }
        set first 0
        foreach r $b { puts $f [join $r " "] }
    }
    close $f
}

# Runs a gnuplot script (its lines) that draws OUT; fails on any message gnuplot prints or a
# missing or near-empty PNG. A PNG over 80 kB (many antialiased curves) is reduced to 128 colours
# with ImageMagick's convert; one still over 80 kB fails.
proc ds::gnuplot {out lines} {
    set gp [file rootname $out].gp
    set f [open $gp w]
    puts $f "set terminal pngcairo noenhanced size 900,420 font ',9'"
    puts $f "set output '$out'"
    foreach l $lines { puts $f $l }
    puts $f "unset output"
    close $f
    file delete $out
    if {[catch {exec gnuplot $gp 2>@1} msg] || $msg ne ""} {
        file delete $gp
        error "ds: gnuplot failed on $out: $msg"
    }
    file delete $gp
    if {![file exists $out] || [file size $out] < 2000} { error "ds: gnuplot wrote no picture to $out" }
    if {[file size $out] > 80000} {
        set big [file size $out]
        if {[catch {exec convert $out -colors 128 +dither PNG8:$out 2>@1} msg]} { error "ds: $out is $big bytes and convert failed: $msg" }
        if {[file size $out] > 80000} { error "ds: $out is [file size $out] bytes (128 colours), over 80 kB" }
        puts "datasheet: $out reduced to 128 colours, $big to [file size $out] bytes"
    }
    return $out
}

# gnuplot's quoting of a text (the terminal is noenhanced: no markup in texts)
proc ds::q {s} { return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $s]\"" }
