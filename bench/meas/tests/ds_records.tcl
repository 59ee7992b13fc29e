# Records with known answers for bench/meas/tests/ds.test (doc/ds_lib.tcl, doc/datasheet.tcl):
# a signoff run folder written by hand in the decks' formats (bench/sweep.sp, wake.sp, p1db.sp),
# its cells.spice header and values.csv. Not simulation output.

namespace eval rec {
    variable pi [expr {acos(-1.0)}]
}

# signoff's header of a run's cells.spice, the core taken from its extracted layout
proc rec::cells {dir bench} {
    file mkdir $dir
    set f [open [file join $dir cells.spice] w]
    puts $f "* The cells of bench $bench\n* core, extracted by the project\n.subckt core a b\nR1 a b 1\n.ends"
    close $f
}

# sweep.txt: 32 blocks (names line, then nf rows f re/im S21 re/im S11 re/im S22), 57 to 64 GHz.
# S21 of state k: 2 dB +- 1 dB and 11.25 k + 30 deg +- 2 deg (+ for even k, - for odd); S11
# -20 dB, but -12 dB for state 7 at the 4th point; S22 -15 dB. RMS errors: 2 deg and 1 dB.
proc rec::sweep {path {nstates 32} {nf 15}} {
    variable pi
    file mkdir [file dirname $path]
    set f [open $path w]
    for {set k 0} {$k < $nstates} {incr k} {
        puts $f " frequency s_2_1 s_2_1 s_1_1 s_1_1 s_2_2 s_2_2"
        for {set i 0} {$i < $nf} {incr i} {
            set fr [expr {57e9 + 7e9*$i/($nf - 1)}]
            set e [expr {$k % 2 ? -1.0 : 1.0}]
            set m [expr {pow(10, (2.0 + $e)/20.0)}]
            set a [expr {(11.25*$k + 30.0 + 2.0*$e)*$pi/180.0}]
            set m11 [expr {($k == 7 && $i == 3) ? pow(10, -12/20.0) : pow(10, -20/20.0)}]
            set m22 [expr {pow(10, -15/20.0)}]
            puts $f [format "%.6e %.9e %.9e %.9e %.9e %.9e %.9e" $fr [expr {$m*cos($a)}] [expr {$m*sin($a)}] \
                [expr {$m11*cos(1.0)}] [expr {$m11*sin(1.0)}] [expr {$m22*cos(-2.0)}] [expr {$m22*sin(-2.0)}]]
        }
    }
    close $f
}

# wake.txt and wake_edges.txt: PD edge at 12.5 ns, a 61 GHz tone of 31.6 mV incident (v(rf_s) =
# 63.25 mV); v(rfout) off (-40 dB from final) before the edge, then gain and phase settle
# exponentially (2 ns) to the final 2 dB and 40 deg from -20 dB and +30 deg. Wake: the gain is
# within 0.5 dB from 2 ln 40 = 7.38 ns after the edge, the phase within 3 deg from 4.61 ns.
proc rec::wake {dir {tend 94.6e-9} {ppc 8}} {
    variable pi
    file mkdir $dir
    set tpd 12.5e-9; set w [expr {2*$pi*61e9}]; set dt [expr {1.0/61e9/$ppc}]
    set f [open [file join $dir wake_edges.txt] w]; puts $f "1.250000e-08"; close $f
    set f [open [file join $dir wake.txt] w]
    puts $f " time v(rfout) v(rf_s)"
    set n [expr {int($tend/$dt)}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i*$dt}]
        if {$t < $tpd} { set g -38.0; set p 40.0 } else {
            set x [expr {exp(-($t - $tpd)/2e-9)}]
            set g [expr {2.0 - 20.0*$x}]; set p [expr {40.0 + 30.0*$x}]
        }
        set vs [expr {0.06325*cos($w*$t)}]
        set vo [expr {0.031625*pow(10, $g/20.0)*cos($w*$t + $p*$pi/180.0)}]
        puts $f [format "%.6e %.6e %.6e" $t $vo $vs]
    }
    close $f
}

# p1db.txt: the steps of bench/p1db.sp (bench/meas/p1db_steps.tcl: available power and end of
# each step, state 0 then state 4) with a given gain per step (dB); pshift (dB) moves every
# step's input power (a changed deck).
proc rec::p1db {dir gains0 gains4 {pshift 0.0} {ppc 8}} {
    variable pi
    file mkdir $dir
    # {start_ns pin} of each step; a step takes over 10 ps after its start (the deck's 20 ps ramp)
    set steps {}; set t0 0
    foreach {state ends} $p1db::ends { foreach e $ends pin $p1db::pins { lappend steps $t0 $pin; set t0 $e } }
    set nst [expr {[llength $steps]/2}]
    set gl [concat $gains0 $gains4]
    set w [expr {2*$pi*61e9}]; set dt [expr {1.0/61e9/$ppc}]
    set f [open [file join $dir p1db.txt] w]
    puts $f " time v(rf_s) v(rfout)"
    set n [expr {int($p1db::tend*1e-9/$dt) + 1}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i*$dt}]
        set s 0
        for {set j 0} {$j < $nst} {incr j} { if {$t > ([lindex $steps [expr {2*$j}]] + 0.01)*1e-9} { set s $j } }
        set p [expr {[lindex $steps [expr {2*$s+1}]] + $pshift}]
        set g [lindex $gl $s]
        set a [expr {2*sqrt(0.1*pow(10, $p/10.0))}]
        puts $f [format "%.6e %.6e %.6e" $t [expr {$a*cos($w*$t)}] [expr {$a/2*pow(10, $g/20.0)*cos($w*$t + 1.0)}]]
    }
    close $f
}

# A limits file of three corners and rows of each kind, and a values.csv
proc rec::limits {path} {
    set f [open $path w]
    puts $f {# limits for the tests
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "an RF macro"

[[corner]]
name = "typ"
process = "tt"
vdd = 2.5
params = { vddl = 1.2 }

[[corner]]
name = "slow"
process = "ss"

[[corner]]
name = "fast"
process = "ff"

[[spec]]
name = "rms_phase"
figure = "sweep.rms_phase_deg"
max = 6.0
unit = "deg"
about = "RMS phase error"

[[spec]]
name = "rms_phase_mismatch"
figure = "sweep.rms_phase_deg"
max = 6.0
unit = "deg"
samples = 3
about = "RMS phase error under mismatch"

[[spec]]
name = "gain_avg"
figure = "sweep.gain_avg_db"
min = -9.0
unit = "dB"
about = "gain at 61 GHz"

[[spec]]
name = "pd_current"
figure = "powerdown.pd_current_ua"
max = 5.0
unit = "uA"
corners = ["fast"]
reason = "at 85 C"
about = "power-down current"

[[spec]]
name = "op1db"
figure = "p1db.op1db_dbm"
min = -5.0
unit = "dBm"
corners = ["typ"]
stretch = true
about = "output 1 dB compression"}
    close $f
}

proc rec::values {path {extra {}}} {
    set f [open $path w]
    puts $f "row,where,value,unit,netlist"
    puts $f "rms_phase,typ,2.2,deg,schematic\nrms_phase,slow,2.5,deg,schematic\nrms_phase,fast,2.0,deg,schematic"
    puts $f "rms_phase_mismatch,typ sample 1,2.3,deg,schematic\nrms_phase_mismatch,typ sample 2,6.4,deg,schematic\nrms_phase_mismatch,typ sample 3,2.1,deg,schematic"
    puts $f "gain_avg,typ,4.0,dB,schematic\ngain_avg,slow,3.5,dB,schematic\ngain_avg,fast,4.5,dB,schematic"
    puts $f "pd_current,fast,1.25,uA,schematic"
    puts $f "op1db,typ,-6.5,dBm,schematic"
    foreach l $extra { puts $f $l }
    close $f
}
