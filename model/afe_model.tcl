# Writes the model's view of the macro's analog part: cells/afe.spice with its lumped passives
# kept as they are (hybrid, isolation resistor, input baluns with their rppd terminations and
# centre-tap bypass, output balun, supply decoupling) and its active blocks (level shifters,
# bias, core, load, output stage, their wire estimates) replaced by one instance of the
# Verilog-A module rovingbeam_core (model/rovingbeam.va), through the model card 'rbcore' that
# the deck defines (a parameter file of the model bench, e.g. model/params/typ.inc).
#   tclsh model/afe_model.tcl cells/afe.spice build/model/afe_model.spice
# Every instance of afe must be in one of the two lists below, so that a block added to afe
# stops this script until it is placed on one side.
lassign $argv in out
if {$in eq "" || $out eq ""} { puts stderr "usage: afe_model.tcl AFE.spice OUT.spice"; exit 2 }
set keep {Xhyb XRiso Xbi Xbq XRtip XRtin XRtqp XRtqn XCcti XCctq Xbo XCd1 XCd2 XCd3 XCd4}
set drop {XLbe XLrf XLsi XLsq XLci0 XLci1 XLci2 XLcq0 XLcq1 XLcq2 Cw_pda Cw_pdab Cw_ena Cw_si
          Cw_sib Cw_sq Cw_sqb Xbias Cw_vbn Cw_vcn Cw_vb1 Cw_enab Cw_tie Xcore Xload XRdqp XRdqn Xout}
set f [open $in r]; set lines [split [read $f] "\n"]; close $f
set body {}; set seen {}; set state skip; set ports ""; set cur none
foreach line $lines {
    if {[regexp {^\.subckt\s+afe\s+(.*)$} $line -> ports]} { set state in; continue }
    if {$state ne "in"} continue
    if {[regexp {^\.ends} $line]} { set state done; break }
    if {[string match "+*" $line]} {
        if {$cur eq "keep"} { lappend body $line }
        continue
    }
    set t [lindex [split [string trim $line]] 0]
    if {$t eq "" || [string index $t 0] eq "*"} { set cur none; continue }
    if {$t in $keep} { lappend body $line; lappend seen $t; set cur keep } \
    elseif {$t in $drop} { lappend seen $t; set cur drop } \
    else { puts stderr "afe_model: instance '$t' of $in is in neither list"; exit 1 }
}
if {$state ne "done"} { puts stderr "afe_model: no complete '.subckt afe' in $in"; exit 1 }
foreach t [concat $keep $drop] {
    if {$t ni $seen} { puts stderr "afe_model: instance '$t' not found in $in"; exit 1 }
}
set want {RFIN RFOUT BEN RFEN SI SQ CI0 CI1 CI2 CQ0 CQ1 CQ2 OUTP OUTN IREF VDDA VDDL VSS}
if {[string trim $ports] ne [join $want " "]} { puts stderr "afe_model: afe's ports changed: $ports"; exit 1 }
set o [open $out w]
puts $o "* GENERATED FILE: written by model/afe_model.tcl from cells/afe.spice ('make build'); do not edit."
puts $o "* afe_model: the macro's analog part with its lumped passives as in afe and its active blocks"
puts $o "* as the Verilog-A module rovingbeam_core (model card rbcore, defined by the deck's parameter"
puts $o "* file). Same ports as afe. IREF is not used by the model (a 1 Mohm to VSS keeps it defined)."
puts $o ".subckt afe_model $ports"
foreach l $body { puts $o $l }
puts $o "Nrb INIP ININ INQP INQN OUTP OUTN OCP OCN VB1 BEN RFEN SI SQ CI0 CI1 CI2 CQ0 CQ1 CQ2 VDDA VDDL VSS rbcore"
puts $o "Riref IREF VSS 1meg"
puts $o ".ends afe_model"
close $o
