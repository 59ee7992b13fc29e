# Writes the controller's gate-level Verilog (from rtl/ctrl_spice.tcl) as a SPICE subcircuit of
# the kit's standard cells, with each cell's pins in the order of the kit's SPICE models and its
# supplies on VDDL and VSS. Fails on anything but plain cell instances (an assign would need a
# jumper, which is an ideal element).
#   tclsh rtl/v2spice.tcl build/ctrl/ctrl.v build/ctrl/ctrl.spice
if {[llength $argv] != 2} { puts stderr "usage: tclsh rtl/v2spice.tcl IN.v OUT.spice"; exit 2 }
lassign $argv vin sout
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# pin order of every kit cell
set f [open $kit r]
set pins [dict create]
foreach line [split [read $f] "\n"] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} { dict set pins $name [string trim $rest] }
}
close $f

proc net {n} {
    set n [string trim $n]
    if {[string index $n 0] eq "\\"} { set n [string range $n 1 end] }
    regsub -all {\[(\d+)\]} $n {_\1} n
    regsub -all {[^A-Za-z0-9_]} $n {_} n
    return $n
}

set f [open $vin r]; set src [read $f]; close $f
# drop comments
regsub -all {//[^\n]*} $src {} src
regsub -all {/\*.*?\*/} $src {} src
if {[regexp {\massign\M} $src]} { error "v2spice: '$vin' holds an assign; it needs a buffer, not a jumper" }
if {![regexp {module\s+(\w+)\s*\(([^;]*)\);} $src -> top portlist]} { error "v2spice: no module in '$vin'" }
set ports {}
foreach p [split $portlist ,] { lappend ports [net $p] }

set body [string range $src [string first ";" $src] end]
set out {}
set count 0
# instances: CELL NAME ( .PIN(NET), ... );
foreach {all cell inst conns} [regexp -all -inline {(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(([^;]*?)\)\s*;} $body] {
    if {![dict exists $pins $cell]} { error "v2spice: cell $cell is not in the kit's SPICE" }
    set map [dict create VDD VDDL VSS VSS]
    foreach {m pin n} [regexp -all -inline {\.(\w+)\s*\(\s*([^)]*?)\s*\)} $conns] {
        if {$n eq ""} { error "v2spice: pin $pin of $inst is unconnected" }
        if {[regexp {^\d+'} $n]} { error "v2spice: constant on pin $pin of $inst (use tie cells)" }
        dict set map $pin [net $n]
    }
    set nodes {}
    foreach p [dict get $pins $cell] {
        if {![dict exists $map $p]} { error "v2spice: pin $p of $inst ($cell) is not connected" }
        lappend nodes [dict get $map $p]
    }
    incr count
    lappend out "X[net $inst] $nodes $cell"
}
if {$count == 0} { error "v2spice: no cell instance found in '$vin'" }

set f [open $sout w]
puts $f "* GENERATED FILE: the rovingbeam controller (rtl/ctrl.sv) as the kit's standard cells."
puts $f "* Written by rtl/v2spice.tcl from $vin (Yosys, rtl/ctrl_spice.tcl); do not edit. $count cells."
puts $f "* Supplies: VDDL (1.2 V logic) and VSS."
puts $f ".subckt $top $ports VDDL VSS"
foreach l $out { puts $f $l }
puts $f ".ends $top"
close $f
puts "v2spice: $count cells -> $sout"
