# rovingbeam measurements: the IR budget of the core's two current DACs (architecture revision 3,
# "Layout and extraction"; design review R20, R21, R35). Product code: bench/meas/irprobe.tcl
# finds the DAC units in the core's extracted netlist with these procedures, bench/meas/ir_post.tcl
# computes the ir bench's figures with them, and bench/meas/tests/ir.test holds their tests.
# Every procedure fails (error) on missing, short or garbled input; nothing is ever read as zero.

namespace eval ir {
    # a unit's mirror: sg13_hv_nmos, this channel length, gate on VBN, one side on VSS
    variable mirror_l 0.5e-6
    # bits of one DAC: units a bit (cells/dac.spice)
    variable units_a_bit {0 1 1 2 2 4}
    # Magic's node-name coordinates (a_X_Y) in um: its internal grid here (the DAC pitch of
    # 19.4 um is 3880 of them in the core's extraction)
    variable grid_um 0.005
    # a unit whose bit is set carries at least on_ma, one whose bit is clear at most off_ma (mA;
    # a unit that does neither voids the run: a failed operating point). 0.1, not nearer 0.6:
    # the present layout's Q units carry 0.31 mA at code 7 (typ, resistive extraction)
    variable on_ma 0.1
    variable off_ma 0.01
}

# ---- netlists ----------------------------------------------------------------------------------

proc ir::si {v} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)$} $v -> n s]} {
        error "ir: not a number: '$v'"
    }
    set m [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $s]]
    return [expr {$n * $m}]
}

# SPICE text -> dict: subckt name -> {ports instances}; an instance is {name nodes... model
# params}, as {name nodelist model paramdict}. Lower case (ngspice's), continuation lines joined,
# comments and control blocks dropped. Top-level instances go under the name "".
proc ir::parse_spice {text} {
    regsub -all {\n\+} $text { } text
    set subs [dict create "" [list {} {}]]
    set cur ""
    set ctl 0
    foreach line [split [string tolower $text] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp {^\.control} $line]} { set ctl 1; continue }
        if {[regexp {^\.endc} $line]} { set ctl 0; continue }
        if {$ctl} continue
        regsub {\s[;$].*$} $line {} line
        set toks [regexp -all -inline {\S+} $line]
        if {[lindex $toks 0] eq ".subckt"} {
            set ports {}
            foreach t [lrange $toks 2 end] { if {[string first = $t] < 0} { lappend ports $t } }
            set cur [lindex $toks 1]
            dict set subs $cur [list $ports {}]
        } elseif {[lindex $toks 0] eq ".ends"} {
            set cur ""
        } elseif {[string index $line 0] eq "x"} {
            set nodes {}; set p [dict create]
            foreach t [lrange $toks 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { dict set p $k $v } else { lappend nodes $t }
            }
            if {[llength $nodes] < 2} { error "ir: an instance with no model: '$line'" }
            set entry [dict get $subs $cur]
            lset entry 1 end+1 [list [lindex $toks 0] [lrange $nodes 0 end-1] [lindex $nodes end] $p]
            dict set subs $cur $entry
        }
    }
    return $subs
}

# the net of an extracted node: Magic's NET__suffix, the part before the first two underscores
proc ir::net {node} {
    set i [string first __ $node]
    expr {$i < 0 ? $node : [string range $node 0 [expr {$i - 1}]]}
}

# Magic's node-name x coordinate (a_X_Y) in um, or "" where the name carries none
proc ir::node_x {node} {
    variable grid_um
    if {[regexp {__a_(-?[0-9]+)_(-?[0-9]+)} $node -> x y]} { return [expr {$x * $grid_um}] }
    return ""
}

# The DAC units of the core: insts, the core subcircuit's instances (ir::parse_spice).
# A unit's mirror: sg13_hv_nmos of channel length mirror_l, gate on net vbn, one side on net vss,
# the other on the unit's own net M; its fingers (devices on one M) are one unit. Its half and
# bit: the cascode, an sg13_hv_nmos with one side on M and the other on net ti<b> or tq<b>.
# Returns a list of units, each a dict: half (I or Q), bit, idx (0.. along x within its half and
# bit order), x (um, or "" when no node name carries it), m (the net M), fingers (list of
# {device source-node}), order (the first finger's place in the netlist). Fails unless each half
# has 7 units: 4, 2 and 1 on bits 2, 1 and 0.
proc ir::units {insts} {
    variable mirror_l
    set mirrors [dict create]   ;# M -> list of {device source-node}
    set first [dict create]
    set i 0
    foreach inst $insts {
        incr i
        lassign $inst name nodes model p
        if {$model ne "sg13_hv_nmos" || [llength $nodes] != 4 || ![dict exists $p l]} continue
        lassign $nodes d g s b
        if {abs([ir::si [dict get $p l]] - $mirror_l) > 0.01 * $mirror_l} continue
        if {[ir::net $g] ne "vbn"} continue
        set nd [ir::net $d]; set ns [ir::net $s]
        if {$nd eq "vss" && $ns ne "vss"} { set m $ns; set src $d } \
        elseif {$ns eq "vss" && $nd ne "vss"} { set m $nd; set src $s } \
        else continue
        dict lappend mirrors $m [list $name $src]
        if {![dict exists $first $m]} { dict set first $m $i }
    }
    # cascodes: one side on a mirror's M, the other on a tail
    set tails [dict create]     ;# M -> list of tail nets
    set mnodes [dict create]    ;# M -> its nodes seen (for x)
    foreach inst $insts {
        lassign $inst name nodes model p
        if {$model ne "sg13_hv_nmos" || [llength $nodes] != 4} continue
        lassign $nodes d g s b
        foreach {a o} [list $d $s $s $d] {
            set m [ir::net $a]
            if {[dict exists $mirrors $m] && [regexp {^t[iq][0-2]$} [ir::net $o]]} {
                if {[ir::net $o] ni [expr {[dict exists $tails $m] ? [dict get $tails $m] : {}}]} {
                    dict lappend tails $m [ir::net $o]
                }
                dict lappend mnodes $m $a
            }
        }
    }
    set units {}
    set havex 1
    dict for {m fl} $mirrors {
        if {![dict exists $tails $m]} continue
        set t [dict get $tails $m]
        if {[llength $t] != 1} { error "ir: the mirror on '$m' has cascodes on several tails: $t" }
        regexp {^t([iq])([0-2])$} $t -> h bit
        set x ""
        foreach n [concat [dict get $mnodes $m] [lmap f $fl {lindex $f 1}]] {
            set nx [ir::node_x $n]
            if {$nx ne "" && ($x eq "" || $nx < $x)} { set x $nx }
        }
        if {$x eq ""} { set havex 0 }
        lappend units [dict create half [string toupper $h] bit $bit m $m fingers $fl x $x \
            order [dict get $first $m]]
    }
    variable units_a_bit
    foreach h {I Q} {
        foreach {b n} $units_a_bit {
            set c 0
            foreach u $units { if {[dict get $u half] eq $h && [dict get $u bit] == $b} { incr c } }
            if {$c != $n} {
                error "ir: found $c units on t[string tolower $h]$b in the $h half, not $n (mirrors: sg13_hv_nmos l=0.5u, gate on VBN, one side on VSS, cascode to the tail)"
            }
        }
    }
    # order along x within each half (else by place in the netlist); idx counts within a bit
    set key [expr {$havex ? "x" : "order"}]
    set units [lsort -command [list ir::cmp_unit $key] $units]
    set out {}
    set cnt [dict create]
    foreach u $units {
        set k "[dict get $u half][dict get $u bit]"
        dict incr cnt $k
        dict set u idx [expr {[dict get $cnt $k] - 1}]
        if {!$havex} { dict set u x "" }
        lappend out $u
    }
    return $out
}
proc ir::cmp_unit {key a b} {
    set c [string compare [dict get $a half] [dict get $b half]]
    if {$c != 0} { return $c }
    set xa [dict get $a $key]; set xb [dict get $b $key]
    expr {$xa < $xb ? -1 : ($xa > $xb ? 1 : 0)}
}

# Walks the hierarchy from the deck's top-level instances down to every instance of subckt cell.
# Returns a list of {path portmap}: path as ngspice names it (xdut.xcore), portmap: the cell's
# port -> the net that ngspice gives it ("0" for ground).
proc ir::find {subs cell} {
    set found {}
    ir::walk $subs "" "" [dict create] $cell found
    return $found
}
proc ir::walk {subs sub path map cell foundvar} {
    upvar $foundvar found
    foreach inst [lindex [dict get $subs $sub] 1] {
        lassign $inst name nodes model
        if {![dict exists $subs $model]} continue
        set ports [lindex [dict get $subs $model] 0]
        if {[llength $ports] != [llength $nodes]} {
            error "ir: $path$name: $model has [llength $ports] ports, given [llength $nodes]"
        }
        set ipath [expr {$path eq "" ? $name : "$path.$name"}]
        set m [dict create]
        foreach pt $ports n $nodes { dict set m $pt [ir::node_name $n $path $map] }
        if {$model eq $cell} { lappend found [list $ipath $m] } \
        else { ir::walk $subs $model $ipath $m $cell found }
    }
}
# a node of the subcircuit at path, as ngspice names it
proc ir::node_name {n path map} {
    if {$n eq "0" || $n eq "gnd"} { return 0 }
    if {[dict exists $map $n]} { return [dict get $map $n] }
    expr {$path eq "" ? $n : "$path.$n"}
}
# the ngspice expression of a node's voltage
proc ir::v {n} { expr {$n eq "0" ? "0" : "v($n)"} }

# The netlist that a signoff configuration (TOML text) gives as a cell's `extracted`: the
# [[cell]] table with that name. Fails where there is none.
proc ir::config_extracted {text cell} {
    set sect ""; set name ""; set path ""; set found ""
    foreach line [concat [split $text "\n"] {{[end]}}] {
        if {[regexp {^\s*\[} $line]} {
            if {$sect eq {[[cell]]} && $name eq $cell && $path ne ""} { set found $path }
            set sect [string trim $line]; set name ""; set path ""
            continue
        }
        if {$sect ne {[[cell]]}} continue
        regexp {^\s*name\s*=\s*"([^"]*)"} $line -> name
        regexp {^\s*extracted\s*=\s*"([^"]+)"} $line -> path
    }
    if {$found eq ""} { error "ir: no $cell cell with an extracted netlist in the configuration" }
    return $found
}

# The bias replica's source: the node of the mirror xmbr of subckt bias (cells/bias.spice),
# checked to be the replica, an sg13_hv_nmos under its cascode xmcr whose drain is its gate.
proc ir::replica_source {subs} {
    if {![dict exists $subs bias]} { error "ir: no subcircuit bias" }
    set bi [dict create]
    foreach inst [lindex [dict get $subs bias] 1] { dict set bi [lindex $inst 0] $inst }
    foreach n {xmbr xmcr} { if {![dict exists $bi $n]} { error "ir: no $n in subcircuit bias" } }
    lassign [lindex [dict get $bi xmbr] 1] rd rg rs
    lassign [lindex [dict get $bi xmcr] 1] cd cg cs
    if {[lindex [dict get $bi xmbr] 2] ne "sg13_hv_nmos" || $cs ne $rd || $cd ne $rg} {
        error "ir: xmbr and xmcr of subcircuit bias are not the replica mirror under its cascode"
    }
    return $rs
}

# ---- the bench's records -----------------------------------------------------------------------

proc ir::num {x what} {
    if {![string is double -strict $x] || [string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
        error "ir: $what is not a number: '$x'"
    }
    return [expr {double($x)}]
}

# Reads ir.txt, which the deck writes after each operating point:
#   state LABEL NI NQ            (LABEL: the phase word 0..31, or b7 for code 7 in both DACs)
#   unit HALF BIT IDX X M FINGERS VS_MV I_MA   (one a DAC unit; X is "-" when unknown)
#   ref NODE V_MV                (the bias replica's source)
# Returns a list of states, each a dict: label ni nq ref units (list of dicts half bit idx x m vs i).
proc ir::read_states {path} {
    if {![file readable $path]} { error "ir: cannot read '$path'" }
    set f [open $path r]; set lines [split [read $f] "\n"]; close $f
    set states {}
    set cur ""
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} continue
        set t [regexp -all -inline {\S+} $line]
        switch -- [lindex $t 0] {
            state {
                if {$cur ne ""} { lappend states [ir::check_state $cur] }
                if {[llength $t] != 4} { error "ir: garbled state line: '$line'" }
                lassign $t - lab ni nq
                foreach c [list $ni $nq] {
                    if {![string is integer -strict $c] || $c < 0 || $c > 7} { error "ir: not a code 0..7 in '$line'" }
                }
                set cur [dict create label $lab ni $ni nq $nq units {} ref ""]
            }
            unit {
                if {$cur eq "" || [llength $t] != 9} { error "ir: garbled unit line: '$line'" }
                lassign $t - h b idx x m nf vs i
                if {$h ni {I Q} || $b ni {0 1 2}} { error "ir: garbled unit line: '$line'" }
                set u [dict create half $h bit $b idx $idx m $m x [expr {$x eq "-" ? "" : [ir::num $x "x"]}] \
                    vs [ir::num $vs "a source voltage"] i [ir::num $i "a unit current"]]
                dict lappend cur units $u
            }
            ref {
                if {$cur eq "" || [llength $t] != 3} { error "ir: garbled ref line: '$line'" }
                dict set cur ref [ir::num [lindex $t 2] "the replica's source voltage"]
            }
            default { error "ir: unknown line in '$path': '$line'" }
        }
    }
    if {$cur ne ""} { lappend states [ir::check_state $cur] }
    if {[llength $states] == 0} { error "ir: '$path' holds no state" }
    return $states
}
proc ir::check_state {s} {
    variable units_a_bit
    if {[dict get $s ref] eq ""} { error "ir: state [dict get $s label] has no ref line" }
    foreach h {I Q} {
        foreach {b n} $units_a_bit {
            set c 0
            foreach u [dict get $s units] { if {[dict get $u half] eq $h && [dict get $u bit] == $b} { incr c } }
            if {$c != $n} { error "ir: state [dict get $s label] has $c units on $h bit $b, not $n" }
        }
    }
    return $s
}

# the units of a state that carry current: their bit is set in their half's code. A set unit
# under on_ma, or a clear one over off_ma, fails.
proc ir::on_units {s half} {
    variable on_ma; variable off_ma
    set code [dict get $s [expr {$half eq "I" ? "ni" : "nq"}]]
    set on {}
    foreach u [dict get $s units] {
        if {[dict get $u half] ne $half} continue
        set i [dict get $u i]
        if {($code >> [dict get $u bit]) & 1} {
            if {$i < $on_ma} { error "ir: state [dict get $s label]: [ir::uname $u] carries [format %.4f $i] mA with its bit set" }
            lappend on $u
        } elseif {abs($i) > $off_ma} {
            error "ir: state [dict get $s label]: [ir::uname $u] carries [format %.4f $i] mA with its bit clear"
        }
    }
    return $on
}
proc ir::uname {u} { return "unit [dict get $u half][dict get $u bit].[dict get $u idx]" }
proc ir::mean {us} {
    set t 0.0
    foreach u $us { set t [expr {$t + [dict get $u vs]}] }
    expr {$t / [llength $us]}
}
proc ir::state_of {states ni nq} {
    foreach s $states { if {[dict get $s ni] == $ni && [dict get $s nq] == $nq} { return $s } }
    error "ir: no state with code $ni in the I DAC and $nq in the Q DAC"
}

# The figures, in mV, from the states of ir::read_states (one of them with code 7 in both DACs):
#   spread: worst over states and both DACs of (highest - lowest) source among the units that
#           carry current (two at least);
#   iq:     worst over states where both DACs carry current of |I mean - Q mean| of those units;
#   shared: for each DAC, its bit-0 unit's source with code 7 in both DACs minus with code 1 in
#           it and 7 in the other: the lift of the paths that unit shares with the other six, the
#           other DAC's current unchanged; the one of larger magnitude, with its sign;
#   common: with code 7 in both DACs, the mean source of the 14 units minus the replica's source.
# Returns a dict of those four, each {value where}.
proc ir::figures {states} {
    set spread {-1 ""}; set iq {-1 ""}
    foreach s $states {
        set lab [dict get $s label]
        set on(I) [ir::on_units $s I]
        set on(Q) [ir::on_units $s Q]
        foreach h {I Q} {
            if {[llength $on($h)] < 2} continue
            set vs [lmap u $on($h) {dict get $u vs}]
            set d [expr {[tcl::mathfunc::max {*}$vs] - [tcl::mathfunc::min {*}$vs]}]
            if {$d > [lindex $spread 0]} { set spread [list $d "state $lab, $h"] }
        }
        if {[llength $on(I)] && [llength $on(Q)]} {
            set d [expr {abs([ir::mean $on(I)] - [ir::mean $on(Q)])}]
            if {$d > [lindex $iq 0]} { set iq [list $d "state $lab"] }
        }
    }
    if {[lindex $spread 1] eq ""} { error "ir: no state with two units carrying current" }
    if {[lindex $iq 1] eq ""} { error "ir: no state where both DACs carry current" }
    set s77 [ir::state_of $states 7 7]
    set shared {0.0 ""}
    foreach {h ni nq} {I 1 7 Q 7 1} {
        set s1 [ir::state_of $states $ni $nq]
        set b7 [ir::bit0 [ir::on_units $s77 $h]]
        set b1 [ir::bit0 [ir::on_units $s1 $h]]
        set d [expr {[dict get $b7 vs] - [dict get $b1 vs]}]
        if {[lindex $shared 1] eq "" || abs($d) > abs([lindex $shared 0])} {
            set shared [list $d "$h, state [dict get $s77 label] against state [dict get $s1 label]"]
        }
    }
    set all [concat [ir::on_units $s77 I] [ir::on_units $s77 Q]]
    set ref [dict get $s77 ref]
    set common [list [expr {[ir::mean $all] - $ref}] "state [dict get $s77 label]"]
    if {[lindex $common 0] == 0.0 && [lindex $spread 0] == 0.0} {
        error "ir: every unit's source equals the replica's source: the netlist carries no resistance on the source path, so there is no IR figure"
    }
    return [dict create spread $spread iq $iq shared $shared common $common]
}
proc ir::bit0 {us} {
    foreach u $us { if {[dict get $u bit] == 0} { return $u } }
    error "ir: no bit-0 unit carries current"
}
