# Writes the core's extracted netlist for the macro's long transients: signoff's extraction of the
# drawn core (Magic, capacitance only: `signoff extract signoff/core.toml core`, a flat netlist)
# with each MOS transistor's fingers merged back into one device, as LVS merges them.
#   tclsh layout/lean.tcl build/extracted/core.spice build/extracted/core_lean.spice
# Why: the extraction gives every finger of a multi-finger transistor as its own device (a DAC
# unit's 20-finger cascode becomes 20 devices: 666 MOS against the schematic's 148), and the 61 GHz
# transients cost by the evaluated device (the macro's func and wake took 2.3 times as long a
# time point with it: doc/failures.rst). Merged, the drawn core's wiring stays as extracted.
# What it does, and nothing else:
# - MOS devices (sg13_*) with the same model, gate, bulk, channel length and the same pair of
#   source/drain nets (in either order) become one device: w summed, ng the number of fingers,
#   ad/as and pd/ps summed with each finger's drain side put on the merged device's drain net;
# - a MOS device whose four terminals are one net (a shorted dummy, which carries nothing) is left
#   out, as LVS leaves it out;
# - every other line (HBTs, MIM capacitors, every extracted capacitor, the subcircuit lines) is
#   copied unchanged.
# The merged device is the schematic's multi-finger device with the layout's junction areas; the
# kit's model then treats its fingers as one device of ng fingers (its gate resistance and
# capacitance per finger differ from the finger-by-finger extraction by a few per cent).
if {[llength $argv] != 2} { puts stderr "usage: tclsh layout/lean.tcl EXTRACTED.spice OUT.spice"; exit 2 }
lassign $argv in out
set f [open $in r]; set text [read $f]; close $f
if {![regexp -line {^\.subckt\s} $text]} { puts stderr "lean: $in holds no subcircuit"; exit 1 }

proc si {v} {
    # a SPICE number with an SI suffix -> double
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk]?)$} $v -> n s]} { error "lean: not a number: $v" }
    set m [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $s]]
    return [expr {$n * $m}]
}

set groups [dict create]   ;# key -> {d s g b model l rest w ad as pd ps n}
set order {}
set lines {}
set nmos 0; set ndummy 0
foreach line [split $text "\n"] {
    set toks [regexp -all -inline {\S+} $line]
    if {[llength $toks] >= 6 && [string match -nocase x* [lindex $toks 0]] \
            && [string match -nocase sg13_* [lindex $toks 5]]} {
        incr nmos
        lassign $toks name d g s b model
        set p [dict create]
        foreach t [lrange $toks 6 end] {
            if {![regexp {^([^=]+)=(.*)$} $t -> k v]} { puts stderr "lean: unparsed parameter '$t' in: $line"; exit 1 }
            dict set p [string tolower $k] $v
        }
        foreach k {w l} { if {![dict exists $p $k]} { puts stderr "lean: no $k in: $line"; exit 1 } }
        if {$d eq $g && $g eq $s && $s eq $b} { incr ndummy; continue }
        set fng [expr {[dict exists $p ng] ? [dict get $p ng] : 1}]
        # the pair of source/drain nets in a fixed order; a finger drawn the other way round
        # brings its source side to the merged drain
        if {[string compare $d $s] <= 0} { set dd $d; set ss $s; set flip 0 } else { set dd $s; set ss $d; set flip 1 }
        set rest {}
        dict for {k v} $p { if {$k ni {w ad as pd ps ng}} { lappend rest "$k=$v" } }
        set key [list $model $g $b $dd $ss [lsort $rest]]
        foreach k {ad as pd ps} { set a($k) [expr {[dict exists $p $k] ? [si [dict get $p $k]] : 0.0}] }
        if {$flip} { lassign [list $a(as) $a(ad) $a(ps) $a(pd)] a(ad) a(as) a(pd) a(ps) }
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 ng 0]
            lappend order $key
            lappend lines [list MOS $key]
        }
        dict with groups $key {
            set w [expr {$w + [si [dict get $p w]]}]
            set ad [expr {$ad + $a(ad)}]; set as [expr {$as + $a(as)}]
            set pd [expr {$pd + $a(pd)}]; set ps [expr {$ps + $a(ps)}]
            set ng [expr {$ng + $fng}]
        }
        continue
    }
    lappend lines [list TEXT $line]
}
if {$nmos == 0} { puts stderr "lean: no MOS device in $in"; exit 1 }

set o [open $out w]
puts $o "* GENERATED FILE: made by layout/lean.tcl (make build) from $in, signoff's extraction of the"
puts $o "* drawn core, with each MOS transistor's fingers merged into one device; do not edit."
puts $o "* $nmos MOS fingers -> [llength $order] devices; $ndummy shorted dummies left out."
foreach item $lines {
    lassign $item kind v
    if {$kind eq "TEXT"} { puts $o $v; continue }
    lassign $v model g b dd ss rest
    set e [dict get $groups $v]
    puts $o [format "%s %s %s %s %s %s w=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu %s" \
        [dict get $e name] $dd $g $ss $b $model [expr {[dict get $e w]*1e6}] [dict get $e ng] \
        [expr {[dict get $e ad]*1e12}] [expr {[dict get $e as]*1e12}] \
        [expr {[dict get $e pd]*1e6}] [expr {[dict get $e ps]*1e6}] [join $rest " "]]
}
close $o
puts "lean: $nmos MOS fingers -> [llength $order] devices, $ndummy shorted dummies left out: $out"
