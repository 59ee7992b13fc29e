# rovingbeam kick measurement: the ring-down of a node after a short current pulse, fitted as a
# sum of damped exponentials by the matrix pencil method (Hua and Sarkar), and each resonance's
# decay per cycle, the ratio of successive peak amplitudes, exp(2 pi sigma / omega) for a pole
# sigma + j omega. Product code: bench/meas/kick_post.tcl calls these procedures and
# bench/meas/tests/kick.test tests them. Every procedure fails (error) on missing, short or
# garbled input; nothing is read as zero.
#
# The fit: the record after the pulse, less the level before it, is resampled on an even step
# (straight lines between the simulator's points, which are ten times closer), scaled to a unit
# peak, and set as a Hankel matrix of L + 1 columns; its singular values (Householder QR, then
# one-sided Jacobi on R) give the model order M, the count over tol times the largest; the
# eigenvalues of the pencil of the M leading right singular vectors (their rows less the last
# against their rows less the first) are the poles z = exp((sigma + j omega) dt); the amplitudes
# are the least-squares fit of those modes to the record.

source [file join [file dirname [info script]] rf.tcl]
namespace eval kick {
    variable pi [expr {acos(-1.0)}]
}

# ---- linear algebra on lists: a matrix is a list of columns -----------------------------------

# Householder triangularisation of the columns cols (each of length m >= the count of columns
# to reduce, n). Every column is transformed alike; the first n are reduced. Returns the
# transformed columns: column j's first j + 1 entries are R's, a right-hand side's first n are
# Q^T b and its rest the residual.
proc kick::householder {cols n} {
    set m [llength [lindex $cols 0]]
    if {$n > $m} { error "kick: householder: $n columns of length $m" }
    foreach c $cols { if {[llength $c] != $m} { error "kick: householder: columns differ in length" } }
    for {set k 0} {$k < $n} {incr k} {
        set x [lrange [lindex $cols $k] $k end]
        set nx 0.0
        foreach e $x { set nx [expr {$nx + $e*$e}] }
        set nx [expr {sqrt($nx)}]
        if {$nx == 0.0} continue
        set x0 [lindex $x 0]
        set alpha [expr {$x0 >= 0.0 ? -$nx : $nx}]
        set v [lreplace $x 0 0 [expr {$x0 - $alpha}]]
        set vv [expr {$nx*$nx - $x0*$x0 + ($x0 - $alpha)*($x0 - $alpha)}]
        if {$vv == 0.0} continue
        set out {}
        set j 0
        foreach c $cols {
            if {$j < $k} { lappend out $c; incr j; continue }
            set tail [lrange $c $k end]
            set s 0.0
            foreach a $v b $tail { set s [expr {$s + $a*$b}] }
            set f [expr {2.0*$s/$vv}]
            set nt [lmap a $v b $tail { expr {$b - $f*$a} }]
            lappend out [concat [lrange $c 0 [expr {$k-1}]] $nt]
            incr j
        }
        set cols $out
    }
    return $cols
}

# Least squares: the x (length n) that minimises |A x - b|, A a list of n columns. Fails when A
# is rank deficient (a pivot under 1e-13 of the largest).
proc kick::lsq {cols b} {
    set n [llength $cols]
    if {$n == 0} { error "kick: lsq: no columns" }
    if {[llength $b] != [llength [lindex $cols 0]]} { error "kick: lsq: right-hand side of [llength $b] for columns of [llength [lindex $cols 0]]" }
    set t [kick::householder [concat $cols [list $b]] $n]
    set qb [lindex $t end]
    set big 0.0
    for {set k 0} {$k < $n} {incr k} { set big [expr {max($big, abs([lindex $t $k $k]))}] }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} {
        set r [lindex $t $i $i]
        if {abs($r) <= 1e-13*$big} { error "kick: lsq: rank deficient (pivot $i)" }
        set s [lindex $qb $i]
        for {set j [expr {$i+1}]} {$j < $n} {incr j} { set s [expr {$s - [lindex $t $j $i]*[lindex $x $j]}] }
        lset x $i [expr {$s/$r}]
    }
    return $x
}

# Singular values and right singular vectors of the columns cols (m x n, m >= n): Householder R,
# then one-sided Jacobi on R's columns. Returns {s V}: s descending, V a list of n columns.
proc kick::svd {cols} {
    set n [llength $cols]
    set t [kick::householder $cols $n]
    set a {}
    for {set j 0} {$j < $n} {incr j} {
        set c [lrange [lindex $t $j] 0 $j]
        lappend a [concat $c [lrepeat [expr {$n-1-$j}] 0.0]]
    }
    set v {}
    for {set j 0} {$j < $n} {incr j} {
        set c [lrepeat $n 0.0]; lset c $j 1.0; lappend v $c
    }
    for {set sweep 0} {$sweep < 60} {incr sweep} {
        set rot 0
        for {set i 0} {$i < $n-1} {incr i} {
            for {set j [expr {$i+1}]} {$j < $n} {incr j} {
                set ai [lindex $a $i]; set aj [lindex $a $j]
                set al 0.0; set be 0.0; set ga 0.0
                foreach p $ai q $aj { set al [expr {$al+$p*$p}]; set be [expr {$be+$q*$q}]; set ga [expr {$ga+$p*$q}] }
                if {$ga == 0.0 || abs($ga) <= 1e-12*sqrt($al*$be)} continue
                incr rot
                set zeta [expr {($be - $al)/(2.0*$ga)}]
                set tt [expr {($zeta >= 0 ? 1.0 : -1.0)/(abs($zeta) + sqrt(1.0 + $zeta*$zeta))}]
                set cs [expr {1.0/sqrt(1.0 + $tt*$tt)}]; set sn [expr {$cs*$tt}]
                lset a $i [lmap p $ai q $aj { expr {$cs*$p - $sn*$q} }]
                lset a $j [lmap p $ai q $aj { expr {$sn*$p + $cs*$q} }]
                set vi [lindex $v $i]; set vj [lindex $v $j]
                lset v $i [lmap p $vi q $vj { expr {$cs*$p - $sn*$q} }]
                lset v $j [lmap p $vi q $vj { expr {$sn*$p + $cs*$q} }]
            }
        }
        if {$rot == 0} break
    }
    if {$rot != 0} { error "kick: svd: Jacobi did not converge" }
    set order {}
    for {set j 0} {$j < $n} {incr j} {
        set s 0.0
        foreach p [lindex $a $j] { set s [expr {$s+$p*$p}] }
        lappend order [list [expr {sqrt($s)}] $j]
    }
    set order [lsort -real -decreasing -index 0 $order]
    return [list [lmap o $order {lindex $o 0}] [lmap o $order {lindex $v [lindex $o 1]}]]
}

# Eigenvalues of a real square matrix given as a list of rows: reduction to Hessenberg form by
# elimination with pivoting, then the shifted QR iteration (Francis double shift), as EISPACK's
# elmhes and hqr. Returns a list of {re im}.
proc kick::eig {rows} {
    set n [llength $rows]
    if {$n == 0} { error "kick: eig: empty matrix" }
    for {set i 1} {$i <= $n} {incr i} {
        set r [lindex $rows [expr {$i-1}]]
        if {[llength $r] != $n} { error "kick: eig: not a square matrix" }
        for {set j 1} {$j <= $n} {incr j} { set a($i,$j) [rf::num [lindex $r [expr {$j-1}]] "a matrix entry"] }
    }
    # elmhes
    for {set m 2} {$m < $n} {incr m} {
        set x 0.0; set i $m
        for {set j $m} {$j <= $n} {incr j} {
            if {abs($a($j,[expr {$m-1}])) > abs($x)} { set x $a($j,[expr {$m-1}]); set i $j }
        }
        if {$i != $m} {
            for {set j [expr {$m-1}]} {$j <= $n} {incr j} { set y $a($i,$j); set a($i,$j) $a($m,$j); set a($m,$j) $y }
            for {set j 1} {$j <= $n} {incr j} { set y $a($j,$i); set a($j,$i) $a($j,$m); set a($j,$m) $y }
        }
        if {$x != 0.0} {
            for {set i [expr {$m+1}]} {$i <= $n} {incr i} {
                set y $a($i,[expr {$m-1}])
                if {$y != 0.0} {
                    set y [expr {$y/$x}]
                    set a($i,[expr {$m-1}]) 0.0
                    for {set j $m} {$j <= $n} {incr j} { set a($i,$j) [expr {$a($i,$j) - $y*$a($m,$j)}] }
                    for {set j 1} {$j <= $n} {incr j} { set a($j,$m) [expr {$a($j,$m) + $y*$a($j,$i)}] }
                }
            }
        }
    }
    for {set i 3} {$i <= $n} {incr i} { for {set j 1} {$j <= $i-2} {incr j} { set a($i,$j) 0.0 } }
    # hqr
    set anorm 0.0
    for {set i 1} {$i <= $n} {incr i} {
        for {set j [expr {max($i-1,1)}]} {$j <= $n} {incr j} { set anorm [expr {$anorm + abs($a($i,$j))}] }
    }
    set nn $n; set t 0.0
    set x 0.0; set y 0.0; set w 0.0; set z 0.0; set p 0.0; set q 0.0; set r 0.0
    while {$nn >= 1} {
        set its 0
        while 1 {
            for {set l $nn} {$l >= 2} {incr l -1} {
                set s [expr {abs($a([expr {$l-1}],[expr {$l-1}])) + abs($a($l,$l))}]
                if {$s == 0.0} { set s $anorm }
                if {abs($a($l,[expr {$l-1}])) + $s == $s} { set a($l,[expr {$l-1}]) 0.0; break }
            }
            set x $a($nn,$nn)
            if {$l == $nn} {
                set wr($nn) [expr {$x + $t}]; set wi($nn) 0.0
                incr nn -1
            } else {
                set n1 [expr {$nn-1}]
                set y $a($n1,$n1)
                set w [expr {$a($nn,$n1)*$a($n1,$nn)}]
                if {$l == $n1} {
                    set p [expr {0.5*($y - $x)}]
                    set q [expr {$p*$p + $w}]
                    set z [expr {sqrt(abs($q))}]
                    set x [expr {$x + $t}]
                    if {$q >= 0.0} {
                        set z [expr {$p + ($p >= 0.0 ? $z : -$z)}]
                        set wr($n1) [expr {$x + $z}]; set wr($nn) $wr($n1)
                        if {$z != 0.0} { set wr($nn) [expr {$x - $w/$z}] }
                        set wi($n1) 0.0; set wi($nn) 0.0
                    } else {
                        set wr($n1) [expr {$x + $p}]; set wr($nn) $wr($n1)
                        set wi($n1) [expr {-$z}]; set wi($nn) $z
                    }
                    incr nn -2
                } else {
                    if {$its == 60} { error "kick: eig: no convergence" }
                    if {$its == 10 || $its == 20 || $its == 40} {
                        set t [expr {$t + $x}]
                        for {set i 1} {$i <= $nn} {incr i} { set a($i,$i) [expr {$a($i,$i) - $x}] }
                        set s [expr {abs($a($nn,$n1)) + abs($a($n1,[expr {$nn-2}]))}]
                        set x [expr {0.75*$s}]; set y $x
                        set w [expr {-0.4375*$s*$s}]
                    }
                    incr its
                    for {set m [expr {$nn-2}]} {$m >= $l} {incr m -1} {
                        set z $a($m,$m)
                        set r [expr {$x - $z}]
                        set s [expr {$y - $z}]
                        set p [expr {($r*$s - $w)/$a([expr {$m+1}],$m) + $a($m,[expr {$m+1}])}]
                        set q [expr {$a([expr {$m+1}],[expr {$m+1}]) - $z - $r - $s}]
                        set r $a([expr {$m+2}],[expr {$m+1}])
                        set s [expr {abs($p) + abs($q) + abs($r)}]
                        set p [expr {$p/$s}]; set q [expr {$q/$s}]; set r [expr {$r/$s}]
                        if {$m == $l} break
                        set u [expr {abs($a($m,[expr {$m-1}]))*(abs($q) + abs($r))}]
                        set v [expr {abs($p)*(abs($a([expr {$m-1}],[expr {$m-1}])) + abs($z) + abs($a([expr {$m+1}],[expr {$m+1}])))}]
                        if {$u + $v == $v} break
                    }
                    for {set i [expr {$m+2}]} {$i <= $nn} {incr i} {
                        set a($i,[expr {$i-2}]) 0.0
                        if {$i != $m+2} { set a($i,[expr {$i-3}]) 0.0 }
                    }
                    for {set k $m} {$k <= $nn-1} {incr k} {
                        if {$k != $m} {
                            set p $a($k,[expr {$k-1}])
                            set q $a([expr {$k+1}],[expr {$k-1}])
                            set r 0.0
                            if {$k != $nn-1} { set r $a([expr {$k+2}],[expr {$k-1}]) }
                            set x [expr {abs($p) + abs($q) + abs($r)}]
                            if {$x != 0.0} { set p [expr {$p/$x}]; set q [expr {$q/$x}]; set r [expr {$r/$x}] }
                        }
                        set s [expr {sqrt($p*$p + $q*$q + $r*$r)}]
                        if {$p < 0.0} { set s [expr {-$s}] }
                        if {$s != 0.0} {
                            if {$k == $m} {
                                if {$l != $m} { set a($k,[expr {$k-1}]) [expr {-$a($k,[expr {$k-1}])}] }
                            } else {
                                set a($k,[expr {$k-1}]) [expr {-$s*$x}]
                            }
                            set p [expr {$p + $s}]
                            set x [expr {$p/$s}]; set y [expr {$q/$s}]; set z [expr {$r/$s}]
                            set q [expr {$q/$p}]; set r [expr {$r/$p}]
                            for {set j $k} {$j <= $nn} {incr j} {
                                set p [expr {$a($k,$j) + $q*$a([expr {$k+1}],$j)}]
                                if {$k != $nn-1} {
                                    set p [expr {$p + $r*$a([expr {$k+2}],$j)}]
                                    set a([expr {$k+2}],$j) [expr {$a([expr {$k+2}],$j) - $p*$z}]
                                }
                                set a([expr {$k+1}],$j) [expr {$a([expr {$k+1}],$j) - $p*$y}]
                                set a($k,$j) [expr {$a($k,$j) - $p*$x}]
                            }
                            set mmin [expr {min($nn, $k+3)}]
                            for {set i $l} {$i <= $mmin} {incr i} {
                                set p [expr {$x*$a($i,$k) + $y*$a($i,[expr {$k+1}])}]
                                if {$k != $nn-1} {
                                    set p [expr {$p + $z*$a($i,[expr {$k+2}])}]
                                    set a($i,[expr {$k+2}]) [expr {$a($i,[expr {$k+2}]) - $p*$r}]
                                }
                                set a($i,[expr {$k+1}]) [expr {$a($i,[expr {$k+1}]) - $p*$q}]
                                set a($i,$k) [expr {$a($i,$k) - $p}]
                            }
                        }
                    }
                }
            }
            if {$l >= $nn - 1} break
        }
    }
    set out {}
    for {set i 1} {$i <= $n} {incr i} { lappend out [list $wr($i) $wi($i)] }
    return $out
}

# ---- records ------------------------------------------------------------------------------------

# Read kick.txt: blocks of wrdata output, each a names line 'time kick_STATE_KICKED_SEEN ...' (one
# column a node seen in that run) then rows {time value ...}. Returns a list of records
# {state kicked seen times values}, one a column.
proc kick::read_records {path} {
    if {![file readable $path]} { error "kick: cannot read '$path'" }
    set f [open $path r]; set lines [split [read $f] "\n"]; close $f
    set recs {}; set names ""
    foreach line [concat $lines [list "end"]] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![string is double -strict [lindex $line 0]]} {
            if {$names ne ""} {
                if {[llength $ts] == 0} { error "kick: '$path': a block with no rows" }
                set i 0
                foreach nm $names { lappend recs [concat $nm [list $ts $col($i)]]; incr i }
            }
            if {$line eq "end"} break
            if {[lindex $line 0] ne "time" || [llength $line] < 2} { error "kick: '$path': not a names line of kick records: '$line'" }
            set names {}; set ts {}; array unset col
            foreach nm [lrange $line 1 end] {
                if {![regexp {^kick_(\d+)_([a-z]+)_([a-z]+)$} $nm -> st kd seen]} {
                    error "kick: '$path': not a names line of kick records: '$line'"
                }
                set col([llength $names]) {}
                lappend names [list $st $kd $seen]
            }
            continue
        }
        if {$names eq ""} { error "kick: '$path': data before a names line" }
        if {[llength $line] != [llength $names] + 1} { error "kick: '$path': expected [expr {[llength $names] + 1}] columns, got [llength $line]: '$line'" }
        set t [rf::num [lindex $line 0] "a time in '$path'"]
        if {[llength $ts] && $t <= [lindex $ts end]} { error "kick: '$path': time does not rise at $t" }
        lappend ts $t
        set i 0
        foreach x [lrange $line 1 end] { lappend col($i) [rf::num $x "a value in '$path'"]; incr i }
    }
    if {[llength $recs] == 0} { error "kick: '$path' holds no record" }
    return $recs
}

# The record at t0, t0 + dt, ... (n points), on the straight lines between its samples; fails
# outside the record.
proc kick::resample {t v t0 dt n} {
    if {[llength $t] != [llength $v] || [llength $t] < 2} { error "kick: resample: bad record" }
    if {$t0 < [lindex $t 0] || $t0 + ($n-1)*$dt > [lindex $t end] * (1 + 1e-12)} {
        error "kick: resample: $t0 to [expr {$t0 + ($n-1)*$dt}] s is outside the record"
    }
    set out {}
    set i 0; set last [expr {[llength $t] - 1}]
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$t0 + $k*$dt}]
        while {$i < $last - 1 && [lindex $t [expr {$i+1}]] < $x} { incr i }
        set ta [lindex $t $i]; set tb [lindex $t [expr {$i+1}]]
        set va [lindex $v $i]; set vb [lindex $v [expr {$i+1}]]
        set u [expr {$x >= $tb ? 1.0 : ($x - $ta)/($tb - $ta)}]
        lappend out [expr {$va + $u*($vb - $va)}]
    }
    return $out
}

# ---- the fit ------------------------------------------------------------------------------------

# y: an evenly sampled free response (step dt); L: the pencil's length; tol: the smallest
# singular value kept, against the largest. Returns a dict: poles (list of {re im} of z), modes
# (list of {f_hz decay amp tau_s}: f 0 for a real pole, decay per cycle (empty for a real pole),
# amp the mode's peak at the window's start (a pair's, for a resonance), tau the time constant),
# order M, resid (largest misfit over the largest |y|), peak (the largest |y|).
proc kick::pencil {y dt {L 40} {tol 1e-6}} {
    variable pi
    set N [llength $y]
    if {$N < 3*$L} { error "kick: pencil: $N samples for a pencil of $L (at least 3 L)" }
    set peak 0.0
    foreach e $y { set peak [expr {max($peak, abs([rf::num $e "a sample"]))}] }
    if {$peak == 0.0} { error "kick: pencil: the record does not move" }
    set ys [lmap e $y { expr {$e/$peak} }]
    # Hankel columns: column j holds y[j .. j + N - L - 1]
    set cols {}
    for {set j 0} {$j <= $L} {incr j} { lappend cols [lrange $ys $j [expr {$j + $N - $L - 1}]] }
    lassign [kick::svd $cols] s V
    set M 0
    foreach x $s { if {$x > $tol*[lindex $s 0]} { incr M } }
    if {$M > $L - 2} { error "kick: pencil: order $M fills the pencil of $L; lengthen it" }
    # V1 X = V2: V1 the M vectors' first L rows, V2 their last L
    set V1 [lmap c [lrange $V 0 [expr {$M-1}]] { lrange $c 0 end-1 }]
    set V2 [lmap c [lrange $V 0 [expr {$M-1}]] { lrange $c 1 end }]
    set X {}
    foreach b $V2 { lappend X [kick::lsq $V1 $b] }
    # X is a list of columns; eig takes rows
    set rows {}
    for {set i 0} {$i < $M} {incr i} { lappend rows [lmap c $X { lindex $c $i }] }
    set z [kick::eig $rows]
    # amplitudes: a real pole one column z^n, a pair (im > 0) the columns Re z^n and Im z^n
    set basis {}; set kinds {}
    foreach p $z {
        lassign $p re im
        if {$im < 0.0} continue
        set cr {}; set ci {}
        set wr 1.0; set wi 0.0
        for {set k 0} {$k < $N} {incr k} {
            lappend cr $wr; lappend ci $wi
            set t [expr {$wr*$re - $wi*$im}]; set wi [expr {$wr*$im + $wi*$re}]; set wr $t
        }
        if {$im == 0.0} { lappend basis $cr; lappend kinds [list r $p] } else { lappend basis $cr $ci; lappend kinds [list c $p] }
    }
    set c [kick::lsq $basis $ys]
    set fit [lrepeat $N 0.0]
    set k 0
    foreach col $basis ck $c { set fit [lmap f $fit e $col { expr {$f + $ck*$e} }] }
    set resid 0.0
    foreach f $fit e $ys { set resid [expr {max($resid, abs($f - $e))}] }
    set modes {}
    set k 0
    foreach kd $kinds {
        lassign $kd kind p
        lassign $p re im
        set mag [expr {hypot($re, $im)}]
        if {$mag <= 0.0} { error "kick: pencil: a pole at zero" }
        set sig [expr {log($mag)/$dt}]
        set tau [expr {$sig < 0 ? -1.0/$sig : "inf"}]
        if {$kind eq "r"} {
            set a [expr {abs([lindex $c $k])*$peak}]
            if {$re < 0.0} {
                # a negative real pole: half the sampling rate
                lappend modes [list [expr {0.5/$dt}] [expr {pow($mag, 2.0)}] $a $tau]
            } else {
                lappend modes [list 0.0 "" $a $tau]
            }
            incr k
        } else {
            set th [expr {atan2($im, $re)}]
            set a [expr {hypot([lindex $c $k], [lindex $c [expr {$k+1}]])*$peak}]
            lappend modes [list [expr {$th/(2.0*$pi*$dt)}] [expr {exp(log($mag)*2.0*$pi/$th)}] $a $tau]
            incr k 2
        }
    }
    dict create poles $z modes $modes order $M resid $resid peak $peak
}

# The resonances of a fit's modes: those with a frequency from fmin to fmax and an amplitude of
# at least amin times ref (the record's peak), sorted by frequency: a list of {f_hz decay amp}.
proc kick::resonances {modes fmin fmax amin ref} {
    set out {}
    foreach m $modes {
        lassign $m f d a
        if {$d eq "" || $f < $fmin || $f > $fmax || $a < $amin*$ref} continue
        lappend out [list $f $d $a]
    }
    lsort -real -index 0 $out
}

# Each resonance read where it rings largest: readings is a list of {f_hz decay rel where}, rel
# the amplitude over its record's peak. The readings are taken largest rel first; one within ftol
# (relative) of a resonance already taken joins it. Returns the resonances by frequency, each
# {f_hz decay rel where count dlo dhi}: the largest reading's frequency, decay, rel and where,
# the count of readings joined, and the range of their decays at rel 0.1 or more. A fit can split
# a small ring into two close poles: one of them read 0.521 at 2.6 % of a record's peak where the
# resonance read 0.497 at 185 % (kick, typ, 2026-12-22).
proc kick::group {readings ftol} {
    set out {}
    foreach r [lsort -real -decreasing -index 2 $readings] {
        lassign $r f d rel where
        set hit -1; set i 0
        foreach c $out {
            if {abs($f - [lindex $c 0]) <= $ftol*[lindex $c 0]} { set hit $i; break }
            incr i
        }
        if {$hit < 0} {
            lappend out [list $f $d $rel $where 1 $d $d]
            continue
        }
        set c [lindex $out $hit]
        lset c 4 [expr {[lindex $c 4] + 1}]
        if {$rel >= 0.1} {
            lset c 5 [expr {min([lindex $c 5], $d)}]; lset c 6 [expr {max([lindex $c 6], $d)}]
        }
        lset out $hit $c
    }
    lsort -real -index 0 $out
}
