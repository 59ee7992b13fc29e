# Post script of the ir bench (bench/ir.sp): reads ir.txt from the run folder (each state's code
# pair, every DAC unit's source voltage and current, the bias replica's source) and prints each
# unit's source and current with code 7 in both DACs, each state's spreads and I - Q difference,
# and the figures ir_spread_mv, ir_iq_mv, ir_shared_mv and ir_common_mv (ir::figures in
# bench/meas/ir.tcl, which says how each is taken). Fails on missing or garbled data, on a unit
# whose current does not follow its bit, and on a netlist with no resistance on the source path.
source [file join [file dirname [info script]] ir.tcl]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
set states [ir::read_states [file join $dir ir.txt]]
if {[llength $states] != 33} { error "ir: expected 33 states (code 7 in both DACs and 32 words), found [llength $states]" }
set s77 [ir::state_of $states 7 7]
foreach u [dict get $s77 units] {
    puts [format "ir unit %s%s.%s x %s um: source %.4f mV, %.4f mA" [dict get $u half] [dict get $u bit] \
        [dict get $u idx] [expr {[dict get $u x] eq "" ? "-" : [format %.2f [dict get $u x]]}] \
        [dict get $u vs] [dict get $u i]]
}
puts [format "ir replica source %.4f mV" [dict get $s77 ref]]
foreach s $states {
    set line "ir state [dict get $s label] (I [dict get $s ni], Q [dict get $s nq]):"
    foreach h {I Q} {
        set on [ir::on_units $s $h]
        if {[llength $on] == 0} { append line " $h off"; continue }
        set vs [lmap u $on {dict get $u vs}]
        append line [format " %s mean %.3f spread %.3f mV," $h [ir::mean $on] \
            [expr {[tcl::mathfunc::max {*}$vs] - [tcl::mathfunc::min {*}$vs]}]]
    }
    puts [string trimright $line ,]
}
set fig [ir::figures $states]
foreach {k name} {spread ir_spread_mv iq ir_iq_mv shared ir_shared_mv common ir_common_mv} {
    lassign [dict get $fig $k] v where
    puts "ir: $name at $where"
    puts "$name = [format %.4f $v]"
}
