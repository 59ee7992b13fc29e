# Writes the core's reduced resistive netlist, which both configurations sign off and every bench
# simulates: signoff's extraction of the drawn core with resistance (Magic, `parasitics = "rc"`,
# through signoff/core_rc.toml: a flat netlist of some 8,000 resistors) with each MOS
# transistor's fingers merged back into one device, every capacitor kept, and the resistors cut to
# those that move a figure.
#   tclsh layout/reduce.tcl build/extracted/core.spice build/extracted/core_red.spice
# Why: the full netlist's sweep cost 14 to 18 times the capacitance-only one's, and a
# finger-by-finger netlist 2.3 times as much a time point in the 61 GHz transients. A
# capacitance-only extraction comes out with its fingers merged and nothing else changed.
# Node names are Magic's, NET__SUFFIX: the part before the last "__" is the net's name.
# The rule, in this order. Each figure is the largest change of a state's S21 at 61 GHz in the
# sweep at typ that the alternative made, measured on the core as drawn before its redraw (its
# thin VSS strap lifted the Q DAC's sources by 86 to 98 mV at code 7, IR bench at typ, which
# made every error large);
# doc/rc_check.rst holds the rule's check on the layout of today (make rc-check).
# - Fingers: MOS devices (sg13_*) with the same model, gate, bulk, l and pair of source/drain nets
#   (in either order) are one device, named as its first finger (w, ng, ad/as, pd/ps summed, each
#   finger's drain side on the merged drain). Fingers that abut (a chain of shared source/drain
#   nodes) are one drawn device: its drain nodes become one node, and so do its sources and gates,
#   and its bulks when they sit on its source's or drain's net (the unit's own strap, equal in
#   every unit). Drawn devices merge only through nodes that became one: the TIE switches of a
#   tail sit in four slices, and joining their bulk taps shorted the VSS return across the core
#   (0.54 dB, 1.5 deg). Shorted dummies (four terminals on one net) are left out, as LVS does.
# - Nets: a current net touches a device other than a MOS (an HBT, a capacitor) or is reached
#   from one through MOS channels without passing through a port. Resistance stays on the current
#   nets that are ports (the VSS return, VB1, VQH, VQL) and on those that join an HBT's collector
#   to another's emitter (the quads' emitter nodes, RF: shorted, 0.02 dB and 0.20 deg). Every
#   other net becomes one node: gate, control and well nets carry neither DC nor RF; the tails
#   (the cascodes' high-impedance drains; 0.011 dB, 0.06 deg), the units' inner nodes (0.005 dB,
#   0.02 deg) and the quad bases (0.0004 dB, 0.003 deg, but 19 % more Newton iterations with
#   their resistance) move little.
# - Anchors, the nodes kept on those nets: ports, pins of devices other than MOS, and the sources
#   and drains of MOS devices whose channel joins two current nets. The bulk of such a device,
#   when on its own source's or drain's net, moves onto that pin: its tap sits beside the source
#   on the return's side of the unit's via stack, 1 to 1.6 mV lower at 0.6 mA (joining the two
#   nodes instead bypassed the stack: 0.14 dB, 0.43 deg). Other pins carry no current (gates,
#   other bulks, the channel ends of switches into gate lines).
# - Every other node is eliminated exactly (star-mesh, lowest degree first): every resistance
#   between the anchors is kept and none is pruned (dropping the links of the dense result that
#   summed to 0.1 % of a node's conductance lost the return's thin strap: 0.40 dB, 1.4 deg). An
#   eliminated node's capacitors and pins without current go to its neighbour of the largest
#   conductance (moving those pins to the port instead: 0.04 dB, 0.12 deg further from the full
#   netlist).
# - Capacitors: every one kept, each end moved with its node; those that end on the same pair of
#   nodes summed into one line (a third as many lines, each evaluated at every time point), and
#   one whose ends land on one node (the coupling within a shorted net) left out, as it carries
#   nothing.
# A merged node takes the net's own name when it holds it (ports and the HBT pins, which signoff's
# extraction gives no resistance), else the name of its first member met. Fails on any line or
# parameter it does not read.
if {[llength $argv] != 2} { puts stderr "usage: tclsh layout/reduce.tcl EXTRACTED.spice OUT.spice"; exit 2 }
lassign $argv in out
proc fail {msg} { puts stderr "reduce: $msg"; exit 1 }
if {![file readable $in]} { fail "cannot read $in" }
set f [open $in r]; set text [read $f]; close $f
regsub -all {\n\+} $text { } text

proc si {v} {
    # a SPICE number with an SI suffix -> double
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt]?)$} $v -> n s]} { fail "not a number: $v" }
    set m [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $s]]
    return [expr {$n * $m}]
}
proc netof {n} {
    if {[regexp {^(.+)__([^_].*)$} $n -> net]} { return $net }
    return $n
}

# ---- parse ------------------------------------------------------------------------------------
set ports {}; set subckt ""; set ended 0
set res {}; set caps {}; set mos {}; set devs {}
set order 0
foreach line [split $text "\n"] {
    set toks [regexp -all -inline {\S+} $line]
    if {[llength $toks] == 0 || [string index [lindex $toks 0] 0] eq "*"} continue
    set t0 [string tolower [lindex $toks 0]]
    if {$ended} { fail "text after .ends: $line" }
    if {$t0 eq ".subckt"} {
        if {$subckt ne ""} { fail "a second subcircuit: $line" }
        set subckt [lindex $toks 1]
        foreach p [lrange $toks 2 end] {
            if {[string first = $p] >= 0} { fail "subcircuit parameters are not read: $line" }
            lappend ports $p
        }
        continue
    }
    if {$subckt eq ""} { fail "a line before .subckt: $line" }
    if {$t0 eq ".ends"} { set ended 1; continue }
    switch -glob -- $t0 {
        r* {
            if {[llength $toks] != 4} { fail "unparsed resistor: $line" }
            lassign $toks name a b v
            set v [si $v]
            if {$v <= 0} { fail "a resistor of no resistance: $line" }
            if {[netof $a] ne [netof $b]} { fail "a resistor joins two nets: $line" }
            lappend res [list $a $b $v]
        }
        c* {
            if {[llength $toks] != 4} { fail "unparsed capacitor: $line" }
            si [lindex $toks 3]
            lappend caps $toks
        }
        x* {
            set nodes {}; set params {}
            foreach t [lrange $toks 1 end] {
                if {[string first = $t] >= 0} { lappend params $t } elseif {[llength $params]} {
                    fail "a node after a parameter: $line"
                } else { lappend nodes $t }
            }
            set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
            if {[llength $nodes] < 2} { fail "unparsed device: $line" }
            if {[string match -nocase sg13_* $model]} {
                if {[llength $nodes] != 4} { fail "a MOS device without four terminals: $line" }
                set p [dict create]
                foreach t $params {
                    if {![regexp {^([^=]+)=(.+)$} $t -> k v]} { fail "unparsed parameter '$t' in: $line" }
                    dict set p [string tolower $k] $v
                }
                foreach k {w l} { if {![dict exists $p $k]} { fail "no $k in: $line" } }
                lappend mos [list [lindex $toks 0] $nodes $model $p [incr order]]
            } else {
                lappend devs [list [lindex $toks 0] $nodes [concat $model $params] [incr order]]
            }
        }
        default { fail "unparsed line: $line" }
    }
}
if {$subckt eq "" || !$ended} { fail "$in holds no whole subcircuit" }
if {[llength $mos] == 0} { fail "no MOS device in $in" }
if {[llength $caps] == 0} { fail "no capacitor in $in" }
foreach p $ports { if {[netof $p] ne $p} { fail "port '$p' is not a plain net name" } }
set isport [dict create]
foreach p $ports { dict set isport $p 1 }

# ---- nodes joined (union-find); the net's own name stays the root when present ----------------
array set up {}
proc find {x} {
    global up
    set r $x
    while {[info exists up($r)]} { set r $up($r) }
    while {[info exists up($x)]} { set n $up($x); if {$n ne $r} { set up($x) $r }; set x $n }
    return $r
}
proc join2 {a b} {
    global up
    set a [find $a]; set b [find $b]
    if {$a eq $b} { return $a }
    if {$b eq [netof $b] && $a ne [netof $a]} { set up($a) $b; return $b }
    set up($b) $a; return $a
}

# ---- fingers by schematic key -----------------------------------------------------------------
set fingers [dict create]; set korder {}
set nfing 0; set ndummy 0
foreach m $mos {
    lassign $m name nodes model p ord
    incr nfing
    lassign $nodes d g s b
    set dn [netof $d]; set gn [netof $g]; set sn [netof $s]; set bn [netof $b]
    if {$dn eq $gn && $gn eq $sn && $sn eq $bn} { incr ndummy; continue }
    set fng [expr {[dict exists $p ng] ? [dict get $p ng] : 1}]
    # the pair of source/drain nets in a fixed order; a finger drawn the other way round brings its
    # source side to the merged drain
    set flip [expr {[string compare $dn $sn] > 0}]
    if {$flip} { lassign [list $s $d $sn $dn] d s dn sn }
    set rest {}
    dict for {k v} $p { if {$k ni {w ad as pd ps ng}} { lappend rest "$k=$v" } }
    set key [list $model $gn $bn $dn $sn [lsort $rest]]
    foreach k {ad as pd ps} { set ar($k) [expr {[dict exists $p $k] ? [si [dict get $p $k]] : 0.0}] }
    if {$flip} { lassign [list $ar(as) $ar(ad) $ar(ps) $ar(pd)] ar(ad) ar(as) ar(pd) ar(ps) }
    if {![dict exists $fingers $key]} { lappend korder $key }
    dict lappend fingers $key [dict create name $name ord $ord d $d g $g s $s b $b \
        w [si [dict get $p w]] ad $ar(ad) as $ar(as) pd $ar(pd) ps $ar(ps) ng $fng]
}

# ---- current nets, and those that keep their resistance --------------------------------------
set current [dict create]
set todo {}
foreach dv $devs { foreach n [lindex $dv 1] { set nn [netof $n]; if {![dict exists $current $nn]} { dict set current $nn 1; lappend todo $nn } } }
set chan [dict create]
foreach key $korder {
    lassign $key model gn bn dn sn
    if {$dn ne $sn} { dict lappend chan $dn $sn; dict lappend chan $sn $dn }
}
while {[llength $todo]} {
    set todo [lassign $todo nn]
    if {[dict exists $isport $nn] || ![dict exists $chan $nn]} continue
    foreach o [dict get $chan $nn] { if {![dict exists $current $o]} { dict set current $o 1; lappend todo $o } }
}
# HBT pins: nets that hold a collector and an emitter
set hbtpins [dict create]
foreach dv $devs {
    lassign $dv name nodes mp
    if {[string match -nocase npn* [lindex $mp 0]]} {
        dict lappend hbtpins [netof [lindex $nodes 0]] c
        dict lappend hbtpins [netof [lindex $nodes 2]] e
    }
}
set keep [dict create]
dict for {nn v} $current { if {[dict exists $isport $nn]} { dict set keep $nn 1 } }
dict for {nn l} $hbtpins { if {"c" in $l && "e" in $l && ![dict exists $isport $nn]} { dict set keep $nn 1 } }

# every other net: one node
set allnodes [dict create]
foreach r $res { dict set allnodes [lindex $r 0] 1; dict set allnodes [lindex $r 1] 1 }
foreach c $caps { dict set allnodes [lindex $c 1] 1; dict set allnodes [lindex $c 2] 1 }
foreach dv $devs { foreach n [lindex $dv 1] { dict set allnodes $n 1 } }
foreach m $mos { foreach n [lindex $m 1] { dict set allnodes $n 1 } }
foreach p $ports { dict set allnodes $p 1 }
set nnodes_in [dict size $allnodes]
set firstof [dict create]
foreach n [dict keys $allnodes] {
    set nn [netof $n]
    if {[dict exists $keep $nn]} continue
    if {[dict exists $firstof $nn]} { join2 [dict get $firstof $nn] $n } else { dict set firstof $nn $n }
}

# ---- drawn and merged devices ------------------------------------------------------------------
# each finger's chain head: fingers linked by a shared source or drain node (as named by fn)
proc chains {fl fn} {
    set n [llength $fl]
    for {set i 0} {$i < $n} {incr i} { set fp($i) $i }
    set owner [dict create]
    for {set i 0} {$i < $n} {incr i} {
        foreach t {d s} {
            set x [$fn [dict get [lindex $fl $i] $t]]
            if {[dict exists $owner $x]} {
                set a $i; while {$fp($a) != $a} { set a $fp($a) }
                set c [dict get $owner $x]; while {$fp($c) != $c} { set c $fp($c) }
                if {$a != $c} { set fp([expr {max($a,$c)}]) [expr {min($a,$c)}] }
            } else { dict set owner $x $i }
        }
    }
    set heads {}
    for {set i 0} {$i < $n} {incr i} { set c $i; while {$fp($c) != $c} { set c $fp($c) }; lappend heads $c }
    return $heads
}
proc same {x} { return $x }
set groups [dict create]; set gorder {}
foreach key $korder {
    lassign $key model gn bn dn sn
    set fl [dict get $fingers $key]
    set drawn [chains $fl same]
    set terms [expr {$bn in [list $dn $sn] ? {d s g b} : {d s g}}]
    for {set i 0} {$i < [llength $fl]} {incr i} {
        set h [lindex $fl [lindex $drawn $i]]
        foreach t $terms { join2 [dict get $h $t] [dict get [lindex $fl $i] $t] }
    }
    set merged [chains $fl find]
    for {set i 0} {$i < [llength $fl]} {incr i} {
        set fi [lindex $fl $i]
        set gk [concat $key [lindex $merged $i]]
        if {![dict exists $groups $gk]} {
            dict set groups $gk [dict create name [dict get $fi name] ord [dict get $fi ord] d [dict get $fi d] \
                g [dict get $fi g] s [dict get $fi s] b [dict get $fi b] rest [lindex $key 5] model $model \
                w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 ng 0]
            lappend gorder $gk
        }
        dict with groups $gk { foreach k {w ad as pd ps ng} { set $k [expr {[set $k] + [dict get $fi $k]}] } }
    }
}

# ---- anchors ----------------------------------------------------------------------------------
set anchor [dict create]
foreach p $ports { dict set anchor [find $p] 1 }
foreach dv $devs { foreach n [lindex $dv 1] { dict set anchor [find $n] 1 } }
foreach gk $gorder {
    lassign $gk model gn bn dn sn
    if {$dn eq $sn || ![dict exists $current $dn] || ![dict exists $current $sn]} continue
    foreach t {d s} { dict set anchor [find [dict get $groups $gk $t]] 1 }
    if {$bn in [list $dn $sn]} { dict set groups $gk b [dict get $groups $gk [expr {$bn eq $dn ? "d" : "s"}]] }
}

# ---- the kept nets' conductance graph; every node but the anchors eliminated ------------------
set adj [dict create]
foreach r $res {
    lassign $r a b v
    if {![dict exists $keep [netof $a]]} continue
    set a [find $a]; set b [find $b]
    if {$a eq $b} continue
    set g [expr {1.0/$v}]
    foreach {x y} [list $a $b $b $a] {
        if {[dict exists $adj $x $y]} { dict set adj $x $y [expr {[dict get $adj $x $y] + $g}] } else { dict set adj $x $y $g }
    }
}
array set host {}
proc eliminate {k} {
    global adj host
    set nb [dict get $adj $k]
    set gs 0.0; set best ""; set gb -1.0
    dict for {j g} $nb { set gs [expr {$gs + $g}]; if {$g > $gb} { set gb $g; set best $j } }
    set js [dict keys $nb]
    set n [llength $js]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $js $i]; set ga [dict get $nb $a]
        dict unset adj $a $k
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            set b [lindex $js $j]
            set g [expr {$ga * [dict get $nb $b] / $gs}]
            if {[dict exists $adj $a $b]} { set g [expr {$g + [dict get $adj $a $b]}] }
            dict set adj $a $b $g; dict set adj $b $a $g
        }
    }
    dict unset adj $k
    set host($k) $best
}
set cands {}
dict for {k nb} $adj { if {![dict exists $anchor $k]} { lappend cands $k } }
set nelim 0
while {[llength $cands]} {
    # lowest degree first, the order re-read every pass
    set next {}
    foreach c [lsort -integer -index 1 [lmap k $cands { list $k [dict size [dict get $adj $k]] }]] {
        lassign $c k d0
        set d [dict size [dict get $adj $k]]
        if {$d == 0} { fail "node $k is cut off from its net's anchors" }
        if {$d > 2 * $d0 + 2} { lappend next $k; continue }
        eliminate $k; incr nelim
    }
    set cands $next
}
# the node that finally stands for n
proc final {n} {
    global host
    set r [find $n]
    while {[info exists host($r)]} { set r [find $host($r)] }
    return $r
}
# each kept net must still be one piece
array set cc {}
proc ccf {x} { global cc; while {[info exists cc($x)]} { set x $cc($x) }; return $x }
set links {}
dict for {a nb} $adj { dict for {b g} $nb { if {[string compare $a $b] < 0} { lappend links [list $a $b $g] } } }
foreach e $links { lassign $e a b; set x [ccf $a]; set y [ccf $b]; if {$x ne $y} { set cc($x) $y } }
set piece [dict create]
dict for {k nb} $adj {
    set nn [netof $k]
    if {[dict exists $piece $nn] && [dict get $piece $nn] ne [ccf $k]} { fail "net $nn falls apart in the reduction" }
    dict set piece $nn [ccf $k]
}

# ---- write ------------------------------------------------------------------------------------
set body {}
foreach gk $gorder {
    set e [dict get $groups $gk]
    lappend body [list [dict get $e ord] [format "%s %s %s %s %s %s w=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu %s" \
        [dict get $e name] [final [dict get $e d]] [final [dict get $e g]] [final [dict get $e s]] [final [dict get $e b]] \
        [dict get $e model] [expr {[dict get $e w]*1e6}] [dict get $e ng] \
        [expr {[dict get $e ad]*1e12}] [expr {[dict get $e as]*1e12}] \
        [expr {[dict get $e pd]*1e6}] [expr {[dict get $e ps]*1e6}] [join [dict get $e rest] " "]]]
}
foreach dv $devs {
    lassign $dv name nodes mp ord
    lappend body [list $ord [join [concat $name [lmap n $nodes { final $n }] $mp] " "]]
}
set outnodes [dict create]
foreach item $body {
    set nl {}
    foreach t [lrange [lindex $item 1] 1 end] { if {[string first = $t] >= 0} break; lappend nl $t }
    foreach t [lrange $nl 0 end-1] { dict set outnodes $t 1 }
}
set rlines {}; set i 0
foreach e $links {
    lassign $e a b g
    lappend rlines [format "Rw%d %s %s %.6g" $i $a $b [expr {1.0/$g}]]; incr i
    dict set outnodes $a 1; dict set outnodes $b 1
}
set clines {}
set cpair [dict create]
set cself 0
foreach c $caps {
    lassign $c name a b v
    set a [final $a]; set b [final $b]
    if {$a eq $b} { incr cself; continue }
    dict set outnodes $a 1; dict set outnodes $b 1
    set key [lsort [list $a $b]]
    if {[dict exists $cpair $key]} {
        set e [dict get $cpair $key]
        dict set e sum [expr {[dict get $e sum] + [si $v]}]
        dict incr e n
        dict set cpair $key $e
    } else {
        dict set cpair $key [dict create name $name a $a b $b v $v sum [si $v] n 1]
    }
}
# a capacitor alone on its pair keeps its value as extracted
dict for {key e} $cpair {
    set cv [expr {[dict get $e n] == 1 ? [dict get $e v] : [format %.6g [dict get $e sum]]}]
    lappend clines "[dict get $e name] [dict get $e a] [dict get $e b] $cv"
}
foreach p $ports { if {[final $p] ne $p} { fail "port $p lost its name" } }
set summary "$nfing MOS fingers -> [llength $gorder] devices, $ndummy shorted dummies left out; [llength $res] resistors -> [llength $rlines], $nnodes_in nodes -> [dict size $outnodes]; [llength $caps] capacitors kept, as [llength $clines] (those on one pair of nodes summed; $cself with both ends on one node left out)"
set o [open $out w]
puts $o "* GENERATED FILE: made by layout/reduce.tcl (make build) from $in, signoff's extraction of"
puts $o "* the drawn core, fingers merged and resistors reduced by the rule in the script; do not edit."
puts $o "* $summary"
set rnets [dict create]
foreach e $links { dict set rnets [netof [lindex $e 0]] 1 }
puts $o "* resistance kept on: [lsort [dict keys $rnets]]"
puts $o ".subckt $subckt [join $ports " "]"
foreach item [lsort -integer -index 0 $body] { puts $o [lindex $item 1] }
foreach l $rlines { puts $o $l }
foreach l $clines { puts $o $l }
puts $o ".ends $subckt"
close $o
puts "reduce: $summary: $out"
