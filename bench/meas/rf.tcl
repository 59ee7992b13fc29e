# rovingbeam measurements: the figures of the architecture's "Figures" section, computed from the
# data that the decks write with ngspice's wrdata. Product code: every bench's post script calls
# these procedures, and bench/meas/tests holds their tests. Complex numbers are lists {re im}.
# Every procedure fails (error) on missing, short or garbled input; nothing is ever read as zero.

namespace eval rf {
    variable pi [expr {acos(-1.0)}]
}

# ---- small helpers ----------------------------------------------------------------------------

proc rf::num {x what} {
    if {![string is double -strict $x] || [string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
        error "rf: $what is not a number: '$x'"
    }
    return [expr {double($x)}]
}

proc rf::deg {rad} { variable pi; expr {$rad * 180.0 / $pi} }

# wrap an angle in degrees to (-180, 180]
proc rf::wrap {d} {
    set w [expr {fmod($d, 360.0)}]
    if {$w > 180.0} { set w [expr {$w - 360.0}] }
    if {$w <= -180.0} { set w [expr {$w + 360.0}] }
    return $w
}

proc rf::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc rf::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} { error "rf: division by a zero complex number" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc rf::csub {a b} { list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}] }
proc rf::cabs {a} { lassign $a r i; expr {hypot($r, $i)} }
proc rf::carg {a} { lassign $a r i; rf::deg [expr {atan2($i, $r)}] }
proc rf::db20 {a} {
    set m [rf::cabs $a]
    if {$m <= 0.0} { error "rf: magnitude is zero, no dB value" }
    expr {20.0 * log10($m)}
}

# Read a wrdata file: one row a line of numbers; '#'-lines and a header line of names are
# skipped only when a names line is expected (ngspice 'set wr_vecnames'). Returns a list of rows.
# ncol: the number of columns every row must have.
proc rf::read_table {path ncol {header 1}} {
    if {![file readable $path]} { error "rf: cannot read '$path'" }
    set f [open $path r]
    set lines [split [read $f] "\n"]
    close $f
    set rows {}
    set first 1
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$first && $header} {
            set first 0
            # the vector names line of wrdata
            if {![string is double -strict [lindex $line 0]]} continue
        }
        set first 0
        if {[llength $line] != $ncol} { error "rf: '$path': expected $ncol columns, got [llength $line]: '$line'" }
        set row {}
        foreach x $line { lappend row [rf::num $x "a value in '$path'"] }
        lappend rows $row
    }
    if {[llength $rows] == 0} { error "rf: '$path' holds no data" }
    return $rows
}

# ---- RMS phase and gain error (architecture, Figures) -----------------------------------------

# s21: list of 32 complex S21 values, state k = 0..31 at one frequency.
# Returns {rms_phase_deg rms_gain_db mean_gain_db}.
proc rf::rms_errors {s21} {
    set n [llength $s21]
    if {$n != 32} { error "rf: rms_errors needs 32 states, got $n" }
    # offset: circular mean of (arg S21_k - 11.25 k)
    set sx 0.0; set sy 0.0
    set d {}
    set g {}
    variable pi
    for {set k 0} {$k < 32} {incr k} {
        set v [lindex $s21 $k]
        set a [rf::wrap [expr {[rf::carg $v] - 11.25*$k}]]
        lappend d $a
        lappend g [rf::db20 $v]
        set sx [expr {$sx + cos($a*$pi/180.0)}]
        set sy [expr {$sy + sin($a*$pi/180.0)}]
    }
    if {hypot($sx, $sy) < 1e-9} { error "rf: phases have no circular mean" }
    set off [rf::deg [expr {atan2($sy, $sx)}]]
    set se 0.0; set gm 0.0
    foreach a $d x $g {
        set e [rf::wrap [expr {$a - $off}]]
        set se [expr {$se + $e*$e}]
        set gm [expr {$gm + $x}]
    }
    set gm [expr {$gm / 32.0}]
    set sg 0.0
    foreach x $g { set sg [expr {$sg + ($x-$gm)*($x-$gm)}] }
    list [expr {sqrt($se/32.0)}] [expr {sqrt($sg/32.0)}] $gm
}

# ---- Edwards-Sinsky mu ------------------------------------------------------------------------

# mu = (1 - |S11|^2) / (|S22 - conj(S11) D| + |S12 S21|), D = S11 S22 - S12 S21
proc rf::mu {s11 s12 s21 s22} {
    set D [rf::csub [rf::cmul $s11 $s22] [rf::cmul $s12 $s21]]
    set c11 [list [lindex $s11 0] [expr {-[lindex $s11 1]}]]
    set den [expr {[rf::cabs [rf::csub $s22 [rf::cmul $c11 $D]]] + [rf::cabs [rf::cmul $s12 $s21]]}]
    if {$den <= 0.0} { error "rf: mu undefined (zero denominator)" }
    set m11 [rf::cabs $s11]
    expr {(1.0 - $m11*$m11) / $den}
}

# blocks: one list of rows {f re11 im11 re12 im12 re21 im21 re22 im22} a state (rf::read_blocks).
# Returns {mu state f}: the smallest mu over the states' points from fmin to fmax (inclusive,
# to 1 ppm), with the state (its block's index) and frequency where it falls. Every state must
# start at or under fmin and end at fmax or within its last step under it (a log sweep's last
# point: 199.5 GHz at 20 a decade); fails otherwise, or on a state with no point in the band.
proc rf::mu_min_band {blocks fmin fmax} {
    set fmin [rf::num $fmin "the band's lower end"]; set fmax [rf::num $fmax "the band's upper end"]
    if {$fmax <= $fmin} { error "rf: mu_min_band: empty band $fmin to $fmax" }
    if {[llength $blocks] == 0} { error "rf: mu_min_band: no states" }
    set lo [expr {$fmin * (1.0 - 1e-6)}]; set hi [expr {$fmax * (1.0 + 1e-6)}]
    set where ""
    set k 0
    foreach b $blocks {
        set n 0
        if {[llength $b] < 2} { error "rf: mu_min_band: state $k has [llength $b] points" }
        set fe [lindex $b end 0]; set fp [lindex $b end-1 0]
        if {[lindex $b 0 0] > $fmin * (1.0 + 1e-6) || ($fe < $fmax && ($fp <= 0.0 || $fe * $fe / $fp <= $fmax))} {
            error "rf: mu_min_band: state $k does not span [expr {$fmin/1e9}] to [expr {$fmax/1e9}] GHz"
        }
        foreach row $b {
            if {[llength $row] != 9} { error "rf: mu_min_band: state $k has a row of [llength $row] columns" }
            set f [lindex $row 0]
            if {$f < $lo || $f > $hi} continue
            lassign $row f a b2 c d e g h i
            set mu [rf::mu [list $a $b2] [list $c $d] [list $e $g] [list $h $i]]
            if {$where eq "" || $mu < [lindex $where 0]} { set where [list $mu $k $f] }
            incr n
        }
        if {$n == 0} { error "rf: mu_min_band: state $k has no point from [expr {$fmin/1e9}] to [expr {$fmax/1e9}] GHz" }
        incr k
    }
    return $where
}

# ---- per-cycle demodulation -------------------------------------------------------------------

# t, v: sample lists (any spacing, t increasing). For each whole period [t0 + iT, t0 + (i+1)T]
# returns {t_end re im} such that v = A cos(w t + phi) gives re + j im = A e^{j phi}.
# The record is read as the straight lines between its samples (interpolated at the period's
# ends) and each line's product with cos(w t) and sin(w t) is integrated exactly. The same is
# done to cos(w t) and sin(w t) sampled at the record's own times, and the 2 x 2 system that
# maps a sine's two components to what the straight lines give is solved: a sine of the
# frequency is then read exactly on any sampling, its harmonics leak only through the lines'
# corners. A trapezoid rule on the product instead weights a period's ends by where the samples
# fall: on the long transients' even 1.64 ps step (T/10 at 61 GHz, 0.007 ps longer each cycle
# than a tenth of the period, so the samples slide through a period's ends every 4.1 ns) single
# cycles of a steady sine read up to 0.03 dB and 0.35 deg apart, which the wake measurement's
# drift check refused as settling (doc/failures.rst).
proc rf::demod {t v T {t0 ""}} {
    variable pi
    set n [llength $t]
    if {$n != [llength $v]} { error "rf: demod: time and value lists differ in length" }
    if {$n < 4} { error "rf: demod: too few samples" }
    set T [rf::num $T period]
    if {$T <= 0} { error "rf: demod: period must be positive" }
    if {$t0 eq ""} { set t0 [lindex $t 0] }
    set w [expr {2.0*$pi/$T}]
    set out {}
    set tend [lindex $t end]
    set i 0
    set ncyc [expr {int(floor(($tend - $t0)/$T + 1e-9))}]
    for {set c 0} {$c < $ncyc} {incr c} {
        set a [expr {$t0 + $c*$T}]
        set b [expr {$a + $T}]
        # advance to the first sample at or after a
        while {$i < $n-1 && [lindex $t [expr {$i+1}]] <= $a} { incr i }
        # points {t v cos sin}: start at a (interpolated), samples inside, end at b (interpolated);
        # phases from the period's start, w (t - a), which keeps them small
        set pts [list [rf::demod_point $t $v $a $i $w $a]]
        set k [expr {$i+1}]
        while {$k < $n && [lindex $t $k] < $b} {
            set tk [lindex $t $k]
            if {$tk > $a} {
                set x [expr {$w*($tk - $a)}]
                lappend pts [list $tk [lindex $v $k] [expr {cos($x)}] [expr {sin($x)}]]
            }
            incr k
        }
        lappend pts [rf::demod_point $t $v $b [expr {max($k-1,0)}] $w $a]
        # integrals of each straight line against cos and sin: {record, cos samples, sin samples}
        set vc 0.0; set vs 0.0; set cc 0.0; set cs 0.0; set sc 0.0; set ss 0.0
        for {set p 1} {$p < [llength $pts]} {incr p} {
            lassign [lindex $pts [expr {$p-1}]] ta va caa saa
            lassign [lindex $pts $p] tb vb cbb sbb
            set h [expr {$tb - $ta}]
            if {$h <= 0.0} continue
            set xa [expr {$w*($ta - $a)}]; set xb [expr {$w*($tb - $a)}]
            set ca [expr {cos($xa)}]; set sa [expr {sin($xa)}]
            set cb [expr {cos($xb)}]; set sb [expr {sin($xb)}]
            # a line from fa to fb integrates to fa Ia + fb Ib against cos (c) and sin (s)
            set ibc [expr {$sb/$w + ($cb - $ca)/($w*$w*$h)}]
            set iac [expr {($sb - $sa)/$w - $ibc}]
            set ibs [expr {-$cb/$w + ($sb - $sa)/($w*$w*$h)}]
            set ias [expr {-($cb - $ca)/$w - $ibs}]
            set vc [expr {$vc + $va*$iac + $vb*$ibc}];   set vs [expr {$vs + $va*$ias + $vb*$ibs}]
            set cc [expr {$cc + $caa*$iac + $cbb*$ibc}]; set cs [expr {$cs + $caa*$ias + $cbb*$ibs}]
            set sc [expr {$sc + $saa*$iac + $sbb*$ibc}]; set ss [expr {$ss + $saa*$ias + $sbb*$ibs}]
        }
        # v = x cos + y sin (phases from a) gives vc = x cc + y sc, vs = x cs + y ss
        set det [expr {$cc*$ss - $sc*$cs}]
        if {$det == 0.0} { error "rf: demod: the period ending at $b s has too few samples" }
        set x [expr {($vc*$ss - $sc*$vs)/$det}]
        set y [expr {($cc*$vs - $vc*$cs)/$det}]
        # x cos(w (t - a)) + y sin(w (t - a)) = A cos(w t + phi) with A e^{j phi} = (x - j y) e^{-j w a}
        set ph [expr {-$w*$a}]
        set cp [expr {cos($ph)}]; set sp [expr {sin($ph)}]
        lappend out [list $b [expr {$x*$cp + $y*$sp}] [expr {$x*$sp - $y*$cp}]]
    }
    if {[llength $out] == 0} { error "rf: demod: not one whole period in the record" }
    return $out
}

# one point {x v cos sin} of a period at time x (not a sample): the record and its times' cos and
# sin of w (t - a), each interpolated linearly between the samples around x (searched from j)
proc rf::demod_point {t v x j w a} {
    set n [llength $t]
    while {$j < $n-1 && [lindex $t [expr {$j+1}]] < $x} { incr j }
    while {$j > 0 && [lindex $t $j] > $x} { incr j -1 }
    if {$j >= $n-1} { set j [expr {$n-2}] }
    set ta [lindex $t $j]; set tb [lindex $t [expr {$j+1}]]
    set f [expr {$tb == $ta ? 0.0 : ($x-$ta)/($tb-$ta)}]
    if {$f > 1.0} { set f 1.0 }
    set xa [expr {$w*($ta - $a)}]; set xb [expr {$w*($tb - $a)}]
    set va [lindex $v $j]; set vb [lindex $v [expr {$j+1}]]
    list $x [expr {$va + $f*($vb - $va)}] [expr {cos($xa) + $f*(cos($xb) - cos($xa))}] \
        [expr {sin($xa) + $f*(sin($xb) - sin($xa))}]
}

# linear interpolation of v at time x, searching from index j
proc rf::interp {t v x j} {
    set n [llength $t]
    while {$j < $n-1 && [lindex $t [expr {$j+1}]] < $x} { incr j }
    while {$j > 0 && [lindex $t $j] > $x} { incr j -1 }
    if {$j >= $n-1} { return [lindex $v end] }
    set ta [lindex $t $j]; set tb [lindex $t [expr {$j+1}]]
    if {$tb == $ta} { return [lindex $v $j] }
    set f [expr {($x-$ta)/($tb-$ta)}]
    expr {[lindex $v $j] + $f*([lindex $v [expr {$j+1}]] - [lindex $v $j])}
}

# Per-cycle gain (dB) and phase (deg) of an output against a reference, both demodulated on the
# same periods: list of {t_end gain_db phase_deg}.
proc rf::cycle_gain_phase {out ref} {
    if {[llength $out] != [llength $ref]} { error "rf: output and reference cycles differ in count" }
    set res {}
    foreach o $out r $ref {
        lassign $o t ore oim
        lassign $r tr rre rim
        set h [rf::cdiv [list $ore $oim] [list $rre $rim]]
        lappend res [list $t [rf::db20 $h] [rf::carg $h]]
    }
    return $res
}

# ---- wake (design review R7) ------------------------------------------------------------------

# cycles: list of {t_end gain_db phase_deg} (t in seconds), t_pd: the PD release edge.
# final state = mean of the last 5 ns; the run must last at least 80 ns after t_pd; the last 10 ns
# must drift by no more than 0.05 dB and 0.3 deg. Returns {wake_ns final_gain_db final_phase_deg}.
# The caller checks that the run also lasts 3 times the figure (rf::wake_check).
proc rf::wake {cycles t_pd {tol_db 0.5} {tol_deg 3.0}} {
    if {[llength $cycles] < 10} { error "rf: wake: too few cycles" }
    set tend [lindex $cycles end 0]
    if {$tend - $t_pd < 80e-9 - 1e-12} {
        error "rf: wake: the run lasts [format %.1f [expr {($tend-$t_pd)*1e9}]] ns after the PD edge, under 80 ns"
    }
    # final state: mean over the last 5 ns (phase as a circular mean)
    set sg 0.0; set sx 0.0; set sy 0.0; set cnt 0
    foreach c $cycles {
        lassign $c t g p
        if {$t > $tend - 5e-9} {
            set sg [expr {$sg + $g}]
            set sx [expr {$sx + cos($p*acos(-1)/180.0)}]
            set sy [expr {$sy + sin($p*acos(-1)/180.0)}]
            incr cnt
        }
    }
    if {$cnt == 0} { error "rf: wake: no cycle in the last 5 ns" }
    set gf [expr {$sg/$cnt}]
    set pf [rf::deg [expr {atan2($sy, $sx)}]]
    # drift of the last 10 ns: spread of gain and phase about the final state
    set gmin 1e9; set gmax -1e9; set pmin 1e9; set pmax -1e9
    foreach c $cycles {
        lassign $c t g p
        if {$t > $tend - 10e-9} {
            set e [rf::wrap [expr {$p - $pf}]]
            set gmin [expr {min($gmin,$g)}]; set gmax [expr {max($gmax,$g)}]
            set pmin [expr {min($pmin,$e)}]; set pmax [expr {max($pmax,$e)}]
        }
    }
    if {$gmax - $gmin > 0.05 || $pmax - $pmin > 0.3} {
        error [format "rf: wake: still settling in the last 10 ns (%.3f dB, %.2f deg of drift)" \
            [expr {$gmax-$gmin}] [expr {$pmax-$pmin}]]
    }
    # the end of the first cycle after which every cycle stays within the tolerance
    set tw ""
    set last_bad $t_pd
    foreach c $cycles {
        lassign $c t g p
        if {$t <= $t_pd} continue
        if {abs($g - $gf) > $tol_db || abs([rf::wrap [expr {$p - $pf}]]) > $tol_deg} { set last_bad $t; set tw "" } \
        elseif {$tw eq ""} { set tw $t }
    }
    if {$tw eq ""} { error "rf: wake: never settled" }
    # tw is the end of the first good cycle after the last bad one
    list [expr {($tw - $t_pd)*1e9}] $gf $pf
}

# The run must last at least 3 times the wake figure after the PD edge.
proc rf::wake_check {wake_ns t_pd t_end} {
    if {($t_end - $t_pd)*1e9 < 3.0*$wake_ns} {
        error [format "rf: wake: run lasts %.1f ns after PD, under 3 x %.1f ns" [expr {($t_end-$t_pd)*1e9}] $wake_ns]
    }
}

# ---- states in order (func) -------------------------------------------------------------------

# phases: 32 output phases in degrees, state k = 0..31 in the order stepped. A step k -> k+1
# (31 -> 0 included) is in order when the phase advances by more than 0 and less than 22.5 deg.
proc rf::states_in_order {phases} {
    if {[llength $phases] != 32} { error "rf: states_in_order needs 32 phases, got [llength $phases]" }
    set n 0
    for {set k 0} {$k < 32} {incr k} {
        set a [rf::num [lindex $phases $k] "phase of state $k"]
        set b [rf::num [lindex $phases [expr {($k+1)%32}]] "phase of state [expr {($k+1)%32}]"]
        set s [rf::wrap [expr {$b - $a}]]
        if {$s > 0.0 && $s < 22.5} { incr n }
    }
    return $n
}

# circular mean of a list of angles in degrees
proc rf::circmean {angles} {
    variable pi
    if {[llength $angles] == 0} { error "rf: circmean of nothing" }
    set sx 0.0; set sy 0.0
    foreach a $angles {
        set sx [expr {$sx + cos($a*$pi/180.0)}]
        set sy [expr {$sy + sin($a*$pi/180.0)}]
    }
    if {hypot($sx,$sy) < 1e-9} { error "rf: angles have no circular mean" }
    rf::deg [expr {atan2($sy, $sx)}]
}

# ---- worst of a list (the figures that take the largest over points) --------------------------

proc rf::worst_max {values} {
    if {[llength $values] == 0} { error "rf: no values to take the worst of" }
    set w ""
    foreach x $values {
        set x [rf::num $x "a value"]
        if {$w eq "" || $x > $w} { set w $x }
    }
    return $w
}
proc rf::worst_min {values} {
    if {[llength $values] == 0} { error "rf: no values to take the worst of" }
    set w ""
    foreach x $values {
        set x [rf::num $x "a value"]
        if {$w eq "" || $x < $w} { set w $x }
    }
    return $w
}

# ---- output 1 dB compression ------------------------------------------------------------------

# pins: available input power of each step (dBm), rising, the first the small-signal step; gains:
# the gain of each step (dB). Returns {op1db_dbm pin1db_dbm}: the output and input power at which
# the gain is 1 dB under the first step's, interpolated in dB between the two steps that bracket
# it. Fails when no pair of steps brackets it (the steps must straddle compression), when the
# powers do not rise, or when the lists differ in length.
proc rf::op1db {pins gains} {
    set n [llength $pins]
    if {$n != [llength $gains]} { error "rf: op1db: [llength $gains] gains for $n power steps" }
    if {$n < 3} { error "rf: op1db: a small-signal step and two bracketing steps are needed" }
    set p {}; set g {}
    foreach x $pins y $gains { lappend p [rf::num $x "an input power"]; lappend g [rf::num $y "a gain"] }
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $p $i] <= [lindex $p [expr {$i-1}]]} { error "rf: op1db: the input powers do not rise" }
    }
    set g0 [lindex $g 0]
    for {set i 2} {$i < $n} {incr i} {
        set c1 [expr {$g0 - [lindex $g [expr {$i-1}]]}]
        set c2 [expr {$g0 - [lindex $g $i]}]
        if {$c1 < 1.0 && $c2 >= 1.0} {
            set p1 [lindex $p [expr {$i-1}]]; set p2 [lindex $p $i]
            set pin [expr {$p1 + ($p2 - $p1)*(1.0 - $c1)/($c2 - $c1)}]
            return [list [expr {$pin + $g0 - 1.0}] $pin]
        }
    }
    if {$g0 - [lindex $g 1] >= 1.0} { error "rf: op1db: already compressed by 1 dB at the first large-signal step" }
    error "rf: op1db: no pair of steps brackets 1 dB of compression (at most [format %.2f [expr {$g0 - [lindex $g end]}]] dB)"
}

# ---- code table and weights files --------------------------------------------------------------

# The code table file written by bench/codegen.tcl: returns the list of 8 {nI nQ} pairs.
proc rf::read_code_table {path} {
    if {![file readable $path]} { error "rf: cannot read the code table '$path'" }
    set f [open $path r]; set s [read $f]; close $f
    if {![string match "*GENERATED FILE*codegen.tcl*" $s]} { error "rf: '$path' is not the generated code table" }
    set t {}
    for {set m 0} {$m < 8} {incr m} {
        if {![regexp "3'd$m: code_table = \\{3'd(\\d), 3'd(\\d)\\};" $s -> a b]} {
            error "rf: code table '$path' has no entry for m = $m"
        }
        lappend t [list $a $b]
    }
    return $t
}

# The DAC codes and signs of phase word k: {si nI sq nQ}, si/sq 1 for a positive weight.
proc rf::state_codes {table k} {
    if {![string is integer -strict $k] || $k < 0 || $k > 31} { error "rf: phase word '$k' out of 0..31" }
    set q [expr {$k / 8}]; set m [expr {$k % 8}]
    lassign [lindex $table $m] ni nq
    switch $q {
        0 { list 1 $ni 1 $nq }
        1 { list 0 $nq 1 $ni }
        2 { list 0 $ni 0 $nq }
        3 { list 1 $nq 0 $ni }
    }
}

# A weights file: 'cell f_ghz n re im' lines ('#' comments). Returns dict f -> {I {w0..w7} Q {..}}.
proc rf::read_weights {path} {
    if {![file readable $path]} { error "rf: cannot read weights '$path'" }
    set f [open $path r]; set lines [split [read $f] "\n"]; close $f
    set d [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 5} { error "rf: weights '$path': bad line '$line'" }
        lassign $line cell fg n re im
        if {$cell ni {I Q} || ![string is integer -strict $n] || $n < 0 || $n > 7} { error "rf: weights '$path': bad line '$line'" }
        dict set d [rf::num $fg frequency] $cell $n [list [rf::num $re "re w"] [rf::num $im "im w"]]
    }
    if {[dict size $d] == 0} { error "rf: weights '$path' holds no data" }
    set out [dict create]
    dict for {fg cd} $d {
        foreach cell {I Q} {
            if {![dict exists $cd $cell]} { error "rf: weights '$path': cell $cell missing at $fg GHz" }
            set l {}
            for {set n 0} {$n < 8} {incr n} {
                if {![dict exists $cd $cell $n]} { error "rf: weights '$path': w($n) of $cell missing at $fg GHz" }
                lappend l [dict get $cd $cell $n]
            }
            dict set out $fg $cell $l
        }
    }
    return $out
}

# A wrdata file written with 'set appendwrite': one block a run, each opening with its names
# line. Returns a list of blocks, each a list of rows of ncol numbers.
proc rf::read_blocks {path ncol} {
    if {![file readable $path]} { error "rf: cannot read '$path'" }
    set f [open $path r]; set lines [split [read $f] "\n"]; close $f
    set blocks {}; set cur {}; set seen 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![string is double -strict [lindex $line 0]]} {
            if {$seen} { lappend blocks $cur }
            set cur {}; set seen 1
            continue
        }
        if {!$seen} { error "rf: '$path': data before a names line" }
        if {[llength $line] != $ncol} { error "rf: '$path': expected $ncol columns, got [llength $line]: '$line'" }
        set row {}
        foreach x $line { lappend row [rf::num $x "a value in '$path'"] }
        lappend cur $row
    }
    if {$seen} { lappend blocks $cur }
    if {[llength $blocks] == 0} { error "rf: '$path' holds no data" }
    foreach b $blocks { if {[llength $b] == 0} { error "rf: '$path' has an empty block" } }
    return $blocks
}
