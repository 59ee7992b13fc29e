# Tests of bench/meas/ir.tcl: the DAC units found in a small netlist, and the IR figures from
# records with known answers (tight enough to catch a factor of 2 or a swapped sign); worst-of
# picks in both orders; missing and garbled input must fail.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. ir.tcl]
proc near {a b tol} { expr {abs($a-$b) <= $tol} }
set tmpdir [makeDirectory irtmp]

# ---- units: a core of 14 units, two mirror fingers each (one drawn the other way round), Magic
# node names with x in them, two shorted dummies and a mirror of another gate
proc unit_lines {h b m x {skip 0}} {
    set y [expr {$h eq "i" ? 1800 : 15120}]
    set n "${m}__a_${x}_${y}"
    set s "X${m}a ${n}t1 VBN__label1xt1 VSS__label2xt${x}1 VSS sg13_hv_nmos w=5u l=0.5u\n"
    append s "X${m}b VSS__label2xt${x}2 VBN__label1xt2 ${n}t2 VSS sg13_hv_nmos w=5u l=0.5u\n"
    append s "X${m}c t${h}${b}__n1 g${b} ${n}t3 VSS sg13_hv_nmos w=5u l=0.45u\n"
    append s "X${m}d ${n}t4 g${b} t${h}${b}__n2 VSS sg13_hv_nmos w=5u l=0.45u\n"
    return $s
}
proc core_text {{drop ""} {nox 0}} {
    set t ".subckt core VBN VSS\n"
    # row D B2 B1 B2 B0 B2 B1 B2 D, listed out of order
    foreach h {q i} {
        foreach {i b} {6 2 0 2 3 0 2 2 1 1 4 2 5 1} {
            set m "u$h$i"
            if {$m eq $drop} continue
            set x [expr {6988 + 3880 * $i}]
            set u [unit_lines $h $b $m $x]
            if {$nox} { regsub -all {__a_[0-9]+_[0-9]+} $u {__n} u }
            append t $u
        }
    }
    append t "Xd1 VSS VSS VSS VSS sg13_hv_nmos w=5u l=0.5u\n"
    append t "Xo net9 bias9 VSS VSS sg13_hv_nmos w=5u l=0.5u\n"
    append t ".ends core\n"
}
proc units_of {text} { ir::units [lindex [dict get [ir::parse_spice $text] core] 1] }

test units-found {7 units a half, bits 4 2 1, ordered by x, two fingers each} -body {
    set us [units_of [core_text]]
    set r {}
    foreach u $us { lappend r "[dict get $u half][dict get $u bit].[dict get $u idx]" }
    list [llength $us] $r
} -result {14 {I2.0 I1.0 I2.1 I0.0 I2.2 I1.1 I2.3 Q2.0 Q1.0 Q2.1 Q0.0 Q2.2 Q1.1 Q2.3}}
test units-x {x in um from the node names, the source of each finger on VSS either way round} -body {
    set u [lindex [units_of [core_text]] 3]
    list [dict get $u m] [near [dict get $u x] [expr {(6988 + 3*3880) * 0.005}] 1e-9] \
        [lsort [lmap f [dict get $u fingers] {lindex $f 1}]]
} -result {ui3 1 {vss__label2xt186281 vss__label2xt186282}}
test units-nox {no coordinate in the names: units in netlist order, x empty} -body {
    set us [units_of [core_text "" 1]]
    list [dict get [lindex $us 0] m] [dict get [lindex $us 0] x]
} -result {ui6 {}}
test units-missing {a Q bit-2 unit missing fails} -body {
    units_of [core_text uq4]
} -returnCodes error -match glob -result {*found 3 units on tq2*}
test units-two-tails {a mirror under cascodes on two tails fails} -body {
    units_of [string map {"Xuq6d uq6__a_30268_15120t4 g2 tq2__n2" "Xuq6d uq6__a_30268_15120t4 g2 tq1__n2"} [core_text]]
} -returnCodes error -match glob -result {*several tails*}
test units-empty {a netlist without units fails} -body {
    units_of ".subckt core VBN VSS\n.ends core\n"
} -returnCodes error -match glob -result {*found 0 units*}

test find-path {the core two levels down, its VSS port on the deck's ground} -body {
    set subs [ir::parse_spice "* deck\nXdut a 0 top\n.subckt top A VSS\nXcore A VSS core\n.ends\n.subckt core VBN VSS\nX1 n VBN VSS VSS sg13_hv_nmos l=0.5u\n.ends\n.control\nxdut junk\n.endc\n"]
    lassign [lindex [ir::find $subs core] 0] path map
    list $path [dict get $map vss] [dict get $map vbn] [ir::node_name n $path $map] [ir::v [dict get $map vss]]
} -result {xdut.xcore 0 a xdut.xcore.n 0}

test config-extracted {the core cell's extracted key, whatever the order of its keys} -body {
    set t "include = \"x\"\n\[\[cell\]\]\nname = \"ctrl\"\nextracted = \"a.spice\"\n\n\[\[cell\]\]\nextracted = \"b.spice\"\nname = \"core\"\n\[spice\]\nname = \"core\"\nextracted = \"c.spice\"\n"
    ir::config_extracted $t core
} -result b.spice
test config-none {a core cell without an extracted netlist fails} -body {
    ir::config_extracted "\[\[cell\]\]\nname = \"core\"\nschematic = \"s.spice\"\n" core
} -returnCodes error -match glob -result {*no core cell with an extracted netlist*}

set biastext ".subckt bias VBN VSS\nXMCR NBA ECN NBM VSS sg13_hv_nmos w=150u l=0.45u\nXMBR NBM NBA VSS VSS sg13_hv_nmos w=75u l=0.5u\n.ends\n"
test replica-source {the replica mirror's source} -body {
    ir::replica_source [ir::parse_spice $biastext]
} -result vss
test replica-not {a mirror that is not under its cascode fails} -body {
    ir::replica_source [ir::parse_spice [string map {"XMCR NBA" "XMCR NBX"} $biastext]]
} -returnCodes error -match glob -result {*not the replica*}

# ---- figures: records with known answers
# vs: dict "H B IDX" -> mV for the units that carry current (bit set); the others get 100 mV and
# no current, which must not count
proc state_text {label ni nq vs ref} {
    set t "state $label $ni $nq\n"
    foreach h {I Q} {
        set code [expr {$h eq "I" ? $ni : $nq}]
        foreach {b n} {2 4 1 2 0 1} {
            for {set i 0} {$i < $n} {incr i} {
                if {($code >> $b) & 1} { set v [dict get $vs "$h $b $i"]; set c 0.58 } else { set v 100.0; set c 1e-6 }
                append t "unit $h $b $i [expr {10.0 + $i}] m$h$b$i 10 $v $c\n"
            }
        }
    }
    append t "ref r $ref\n"
}
# a DAC at a code: base + offsets (bit 2: 0 1 2 3, bit 1: 0.5 1.5, bit 0: 1) times scale
proc dac {h base scale {vs {}}} {
    foreach {k o} {"2 0" 0 "2 1" 1 "2 2" 2 "2 3" 3 "1 0" 0.5 "1 1" 1.5 "0 0" 1} {
        dict set vs "$h $k" [expr {$base + $scale * $o}]
    }
    return $vs
}
proc records {{order {b7 7 15 5}} {drop ""}} {
    set st(b7) [state_text b7 7 7 [dac Q 20.0 0.5 [dac I 10.0 1.0]] 2.0]
    set st(7) [state_text 7 1 7 [dac Q 18.0 0.5 [dict create "I 0 0" 4.0]] 1.0]
    set st(15) [state_text 15 7 1 [dac I 9.0 1.0 [dict create "Q 0 0" 7.0]] 1.0]
    set v5 [dict create "I 2 0" 30.0 "I 2 1" 34.0 "I 2 2" 31.0 "I 2 3" 32.0 "I 0 0" 35.0]
    foreach k {"2 0" "2 1" "2 2" "2 3" "0 0"} { dict set v5 "Q $k" 40.0 }
    set st(5) [state_text 5 5 5 $v5 1.0]
    set t ""
    foreach k $order { if {$k ne $drop} { append t $st($k) } }
    return $t
}
proc write {name text} {
    set p [file join $::tmpdir $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}
proc figs {text} {
    set fig [ir::figures [ir::read_states [write ir.txt $text]]]
    lmap k {spread iq shared common} {format %.6f [lindex [dict get $fig $k] 0]}
}
# spread 5 (state 5, I: 30 to 35); |I - Q| 14.642857 (state 7: 4 against Q's mean 18.642857);
# shared: Q's bit-0 unit 20.5 at 7,7 against 7.0 at 7,1 = 13.5 (I's: 11 - 4 = 7);
# common: (79 + 144.5) / 14 - 2 = 13.964286
test figures-known {known spread, I - Q, shared lift and common lift} -body {
    figs [records]
} -result {5.000000 14.642857 13.500000 13.964286}
test figures-order {the same worst figures with the states in the other order} -body {
    figs [records {5 15 7 b7}]
} -result {5.000000 14.642857 13.500000 13.964286}
test figures-where {each worst is named where it was found} -body {
    set fig [ir::figures [ir::read_states [write ir.txt [records]]]]
    lmap k {spread iq shared} {lindex [dict get $fig $k] 1}
} -result {{state 5, I} {state 7} {Q, state b7 against state 15}}
test figures-sign {a lift that falls at code 7 stays negative: the sign is kept} -body {
    set t [string map {"unit Q 0 0 10.0 mQ00 10 7.0 " "unit Q 0 0 10.0 mQ00 10 35.0 "} [records]]
    lindex [figs $t] 2
} -result -14.500000
test figures-ref-sign {the replica's source above the units gives a negative common lift} -body {
    lindex [figs [string map {"ref r 2.0" "ref r 20.0"} [records]]] 3
} -result -4.035714

test figures-no-77 {no state with code 7 in both DACs fails} -body {
    figs [records {7 15 5}]
} -returnCodes error -match glob -result {*code 7 in the I DAC and 7 in the Q DAC*}
test figures-no-17 {no state with code 1 and 7 fails} -body {
    figs [records {b7 15 5}]
} -returnCodes error -match glob -result {*code 1 in the I DAC and 7*}
test figures-current {a unit with its bit set but no current fails} -body {
    figs [string map {"unit I 2 1 11.0 mI21 10 11.0 0.58" "unit I 2 1 11.0 mI21 10 11.0 0.02"} [records]]
} -returnCodes error -match glob -result {*carries 0.0200 mA with its bit set*}
test figures-flat {every source on the replica's (no resistance) fails} -body {
    set t ""
    foreach line [split [records] "\n"] {
        if {[lindex $line 0] eq "unit"} { set line [lreplace $line 7 7 0] }
        if {[lindex $line 0] eq "ref"} { set line [lreplace $line 2 2 0] }
        append t "$line\n"
    }
    figs $t
} -returnCodes error -match glob -result {*no resistance*}

test read-missing {a missing file fails} -body {
    ir::read_states [file join $tmpdir none.txt]
} -returnCodes error -match glob -result {*cannot read*}
test read-empty {an empty file fails} -body {
    ir::read_states [write e.txt ""]
} -returnCodes error -match glob -result {*no state*}
test read-garbled {a garbled voltage fails} -body {
    ir::read_states [write g.txt [string map {"10 11.0 0.58" "10 1l.0 0.58"} [records]]]
} -returnCodes error -match glob -result {*not a number*}
test read-nan {a nan current fails} -body {
    ir::read_states [write n.txt [string map {"10 11.0 0.58" "10 11.0 nan"} [records]]]
} -returnCodes error -match glob -result {*not a number*}
test read-no-ref {a state without its ref line fails} -body {
    ir::read_states [write r.txt [regsub {ref r 1.0\n} [records] ""]]
} -returnCodes error -match glob -result {*no ref line*}
test read-short {a state with a unit missing fails} -body {
    ir::read_states [write s.txt [regsub {unit Q 2 3 [^\n]*\n} [records] ""]]
} -returnCodes error -match glob -result {*3 units on Q bit 2*}
test read-code {a code out of 0..7 fails} -body {
    ir::read_states [write c.txt [string map {"state 5 5 5" "state 5 5 9"} [records]]]
} -returnCodes error -match glob -result {*code 0..7*}

cleanupTests
