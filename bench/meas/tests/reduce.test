# Tests of layout/reduce.tcl (the core's reduced resistive netlist) on a small hand-made
# extraction with known answers: two abutting fingers (one drawn the other way round) merged, a
# shorted dummy left out, a series pair and a star of three anchors eliminated exactly, a bulk tap
# moved onto its own source, gate and tail nets shorted, every capacitor kept on the node that
# stands for its own; and lines it cannot read, which must fail.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. .. .. layout reduce.tcl]
removeDirectory redtmp
set tmp [makeDirectory redtmp]

proc near {a b tol} { expr {abs($a-$b) <= $tol} }
# runs the script on text; returns {status output netlist-text}
proc red {text} {
    global tmp script
    set in [makeFile $text in.spice $tmp]
    file delete $tmp/out.spice
    set st [catch {exec [info nameofexecutable] $script $in $tmp/out.spice 2>@1} out]
    set net ""
    if {[file exists $tmp/out.spice]} { set f [open $tmp/out.spice]; set net [read $f]; close $f }
    list $st $out $net
}
# the resistors of a netlist as a sorted list of {nodeA nodeB ohm}, nodes in order
proc rs {net} {
    set l {}
    foreach line [split $net "\n"] {
        if {![string match R* $line]} continue
        lassign $line n a b v
        if {[string compare $a $b] > 0} { lassign [list $b $a] a b }
        lappend l [list $a $b [format %.4g $v]]
    }
    lsort $l
}
proc line {net name} {
    foreach l [split $net "\n"] { if {[lindex $l 0] eq $name} { return $l } }
    return ""
}

set core {* a hand-made extraction
.subckt core IN OUT BQ VB VSS
X1 x1 IN t VSS npn13g2 nx=1
X2 OUT BQ x1 VSS npn13g2 nx=1
XMa t__d1 VB VSS__s1 VSS__b1 sg13_hv_nmos w=5u l=0.5u ad=1p as=1p pd=5u ps=5u
XMb VSS__s2 VB__g2 t__d1 VSS__b2 sg13_hv_nmos w=5u l=0.5u ad=2p as=1p pd=6u ps=5u
Xd VSS__b1 VSS__b2 VSS__s1 VSS__n1 sg13_hv_nmos w=1u l=0.5u
XC1 x1__c VSS__c cap_cmim w=10u l=10u
XC2 BQ VSS__c2 cap_cmim w=10u l=10u
R1 VSS VSS__n1 0.5
R2 VSS__n1 VSS__s1 2
R3 VSS__n1 VSS__s2 2
R4 VSS__n1 VSS__b1 5
R5 VSS__n1 VSS__b2 5
R6 VSS__n1 VSS__c2 2
R7 VSS VSS__c 6
R8 x1 x1__n0 1
R9 x1__n0 x1__c 1.5
R10 t t__d1 3
R11 VB VB__g2 10
C1 VSS__b1 IN 1f
C2 t__d1 VSS 2f
.ends core
}

test reduce-resistors {series 2.5 ohm; the star of 2 S, 1 S and 0.5 S gives 1.75, 3.5 and 7 ohm} -body {
    lassign [red $core] st out net
    list $st [rs $net]
} -result {0 {{VSS VSS__c 6} {VSS VSS__c2 3.5} {VSS VSS__s1 1.75} {VSS__c2 VSS__s1 7} {x1 x1__c 2.5}}}
test reduce-fingers {two fingers, one turned, one device named as the first; the dummy left out} -body {
    lassign [red $core] st out net
    list [line $net XMa] [line $net XMb] [line $net Xd]
} -result {{XMa VSS__s1 VB t VSS__s1 sg13_hv_nmos w=10u ng=2 ad=3p as=2p pd=11u ps=10u l=0.5u} {} {}}
test reduce-caps {each capacitor kept, moved with its node (the bulk tap's to VSS, the tail's onto t)} -body {
    lassign [red $core] st out net
    list [line $net C1] [line $net C2] [line $net X1] [line $net XC1]
} -result {{C1 VSS IN 1f} {C2 t VSS 2f} {X1 x1 IN t VSS npn13g2 nx=1} {XC1 x1__c VSS__c cap_cmim w=10u l=10u}}
test reduce-summary {the counts in the header and the output} -body {
    lassign [red $core] st out net
    list [string match "*3 MOS fingers -> 1 devices, 1 shorted dummies left out; 11 resistors -> 5,*2 capacitors kept*" $out] \
        [string match "*GENERATED FILE*" $net] [string match "*resistance kept on:*VSS*x1*" $net]
} -result {1 1 1}
test reduce-caps-summed {capacitors that land on one pair of nodes summed into one line} -body {
    lassign [red [string map {"C1 VSS__b1 IN 1f" "C1 VSS__b1 IN 1f\nC9 VSS__b2 IN 3f"} $core]] st out net
    list $st [line $net C1] [line $net C9]
} -result {0 {C1 VSS IN 4e-15} {}}

test reduce-cap-only {a netlist without resistors: fingers merged, nothing else changed} -body {
    set t [string map {VSS__s1 VSS VSS__s2 VSS VSS__b1 VSS VSS__b2 VSS t__d1 t VB__g2 VB x1__c x1 VSS__c2 VSS VSS__c VSS VSS__n1 VSS} $core]
    regsub -all -line {^R.*$} $t {} t
    lassign [red $t] st out net
    list $st [rs $net] [line $net XMa] [line $net C1]
} -result {0 {} {XMa VSS VB t VSS sg13_hv_nmos w=10u ng=2 ad=3p as=2p pd=11u ps=10u l=0.5u} {C1 VSS IN 1f}}
test reduce-unparsed {an inductor line fails} -body {
    lassign [red [string map {"R11 VB" "L1 VB"} $core]] st out
    list $st [string match "*unparsed line: L1*" $out]
} -result {1 1}
test reduce-two-nets {a resistor between two nets fails} -body {
    lassign [red [string map {"R10 t t__d1 3" "R10 t VSS__n1 3"} $core]] st out
    list $st [string match "*joins two nets*" $out]
} -result {1 1}
test reduce-param-order {a node after a parameter fails} -body {
    lassign [red [string map {"nx=1\nX2" "nx=1 VSS\nX2"} $core]] st out
    list $st [string match "*a node after a parameter*" $out]
} -result {1 1}
test reduce-no-ends {a netlist cut short fails} -body {
    lassign [red [string map {".ends core" ""} $core]] st out
    list $st [string match "*no whole subcircuit*" $out]
} -result {1 1}
test reduce-bad-value {a resistor value that is no number fails} -body {
    lassign [red [string map {"R7 VSS VSS__c 6" "R7 VSS VSS__c six"} $core]] st out
    list $st [string match "*not a number: six*" $out]
} -result {1 1}

cleanupTests
