# Writes the ngspice control lines with which the ir bench (bench/ir.sp) reads each DAC unit's
# source voltage and current and the bias replica's source after an operating point.
#   tclsh bench/meas/irprobe.tcl CONFIG DECK OUT.inc FILE.spice ...
# CONFIG: the signoff configuration the bench runs in; its core cell's `extracted` netlist is the
# core that the run simulates, and the one read here. DECK: bench/ir.sp, whose top-level
# instance of the macro's analog part names the paths. FILE.spice: the other subcircuits on the
# way down (cells/afe.spice, cells/bias.spice).
# Units (ir::units in bench/meas/ir.tcl): a mirror is an sg13_hv_nmos of l=0.5u with its gate on
# net VBN and one side on net VSS, its fingers grouped by the net of their other side; its half
# and bit come from its cascode, whose other side is on ti<b> or tq<b>; x from Magic's node names.
# A unit's source is the mean of its fingers' source nodes (one node once the fingers are merged),
# its current the sum of their channel currents (PSP's ids). The bias replica's source is that of
# the replica mirror XMBR of cells/bias.spice, found under its cascode XMCR.
source [file join [file dirname [info script]] ir.tcl]
if {[llength $argv] < 4} { puts stderr "usage: tclsh bench/meas/irprobe.tcl CONFIG DECK OUT.inc FILE.spice ..."; exit 2 }
set files [lassign $argv config deck out]

proc slurp {path} {
    if {![file readable $path]} { error "irprobe: cannot read '$path'" }
    set f [open $path r]; set t [read $f]; close $f
    return $t
}
set core [ir::config_extracted [slurp $config] core]

set subs [ir::parse_spice [slurp $deck]]
foreach p [concat $files [list $core]] {
    dict for {k v} [ir::parse_spice [slurp $p]] {
        if {$k eq ""} continue
        dict set subs $k $v
    }
}
foreach c {core bias} {
    set found [ir::find $subs $c]
    if {[llength $found] != 1} { error "irprobe: [llength $found] instances of $c in '$deck', not 1" }
    lassign [lindex $found 0] path($c) map($c)
}
set units [ir::units [lindex [dict get $subs core] 1]]

set ref [ir::node_name [ir::replica_source $subs] $path(bias) $map(bias)]

proc devpath {dev} { return "@n.$::path(core).$dev.nsg13_hv_nmos\[ids\]" }
file mkdir [file dirname $out]
set f [open $out w]
puts $f "* GENERATED FILE: written by bench/meas/irprobe.tcl from $core ($config); do not edit."
puts $f "* Control lines for bench/ir.sp, after each operating point: each DAC unit's source voltage"
puts $f "* (mV, the mean of its mirror fingers' source nodes) and current (mA, the sum of their"
puts $f "* channel currents), and the bias replica's source (XMBR), appended to ir.txt."
puts $f "* [llength $units] units (half, bit, index, x in um, mirror net, fingers):"
foreach u $units {
    puts $f "*   [dict get $u half] [dict get $u bit] [dict get $u idx] [expr {[dict get $u x] eq "" ? "-" : [format %.3f [dict get $u x]]}] [dict get $u m] [llength [dict get $u fingers]]"
}
foreach u $units {
    set fl [dict get $u fingers]
    set vs [join [lmap fg $fl {ir::v [ir::node_name [lindex $fg 1] $path(core) $map(core)]}] " + "]
    set is [join [lmap fg $fl {devpath [lindex $fg 0]}] " + "]
    set x [expr {[dict get $u x] eq "" ? "-" : [format %.3f [dict get $u x]]}]
    puts $f "let ir_v = 1000 * ($vs) / [llength $fl]"
    puts $f "let ir_i = 1000 * ($is)"
    puts $f "echo \"unit [dict get $u half] [dict get $u bit] [dict get $u idx] $x [dict get $u m] [llength $fl] \$&ir_v \$&ir_i\" >> ir.txt"
}
puts $f "let ir_v = 1000 * [ir::v $ref]"
puts $f "echo \"ref $ref \$&ir_v\" >> ir.txt"
close $f
puts "irprobe: [llength $units] DAC units in $core (core at $path(core), replica source $ref) -> $out"
