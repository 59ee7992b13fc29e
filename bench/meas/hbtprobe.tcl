# Writes the ngspice control lines that find the largest collector-emitter voltage of any biased
# HBT and the largest |base-emitter| voltage of any HBT, over every npn13G2 of the macro, and
# beside OUT.inc the file OUT_save.inc, whose 'save' line keeps only those nodes of the run (a
# long RF transient would otherwise store every node at every point).
#   tclsh bench/meas/hbtprobe.tcl TOPCELL INSTANCE OUT.inc FILE.spice ...
# It walks the subcircuits from TOPCELL (instanced in the deck as INSTANCE) down to each npn13G2
# and names its collector, base and emitter nets as ngspice does (instance path, ports resolved to
# the nets above). The deck defines the vector hbt_mask (1 where the window counts) and includes
# OUT.inc after its analysis; the lines leave hbt_vce_max (V_CE where the device is biased: its
# collector current is over 1 uA (architecture revision 2, design review R15): a device that
# conducts at all is in forward operation, and during a wake a cascode that carries tens of uA
# at 2.4 V is above BVCEO whatever its current), hbt_vbe_max (|V_BE|) and hbt_count, name the
# worst device of each, and name every device whose biased V_CE passes 1.4 V, 0.1 V under the
# specification's 1.5 V bound (the margin that revision 2 plans).
if {[llength $argv] < 4} { puts stderr "usage: tclsh bench/meas/hbtprobe.tcl TOPCELL INSTANCE OUT.inc FILE.spice ..."; exit 2 }
set files [lassign $argv topcell inst out]

# subckt name -> {ports lines}
set subs [dict create]
foreach path $files {
    set f [open $path r]; set text [read $f]; close $f
    # join continuation lines
    regsub -all {\n\+} $text { } text
    set cur ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s;.*$} $line {} line
        set l [string tolower $line]
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $l -> name rest]} {
            set ports {}
            foreach t $rest { if {[string first = $t] < 0} { lappend ports $t } }
            set cur $name
            dict set subs $cur [list $ports {}]
        } elseif {[regexp {^\.ends} $l]} {
            set cur ""
        } elseif {$cur ne "" && [string index $l 0] eq "x"} {
            set toks {}
            foreach t $l { if {[string first = $t] < 0} { lappend toks $t } }
            set entry [dict get $subs $cur]
            lset entry 1 end+1 $toks
            dict set subs $cur $entry
        }
    }
}
if {![dict exists $subs $topcell]} { error "hbtprobe: no subckt '$topcell' in the files" }

set hbts {}
# walk: cell, path prefix, map port -> net name in ngspice
proc walk {cell path map} {
    global subs hbts
    lassign [dict get $subs $cell] ports lines
    foreach toks $lines {
        set iname [lindex $toks 0]
        set sub [lindex $toks end]
        set nodes [lrange $toks 1 end-1]
        set res {}
        foreach n $nodes {
            if {[dict exists $map $n]} { lappend res [dict get $map $n] } \
            elseif {$n eq "0" || $n eq "gnd"} { lappend res 0 } \
            else { lappend res "$path.$n" }
        }
        if {$sub eq "npn13g2"} {
            lassign $res c b e
            lappend hbts [list "$path.$iname" $c $b $e]
        } elseif {[dict exists $subs $sub]} {
            set sp [lindex [dict get $subs $sub] 0]
            if {[llength $sp] != [llength $res]} { error "hbtprobe: $path.$iname: $sub has [llength $sp] ports, given [llength $res]" }
            set m [dict create]
            foreach p $sp r $res { dict set m $p $r }
            walk $sub "$path.$iname" $m
        }
    }
}
set top [dict get $subs $topcell]
set m [dict create]
foreach p [lindex $top 0] { dict set m $p "$p" }
# the top cell's ports are the deck's nets of the same name (the deck wires them so)
walk $topcell $inst $m
if {[llength $hbts] == 0} { error "hbtprobe: no npn13G2 below '$topcell'" }

proc v {n} { expr {$n eq "0" ? "0" : "v($n)"} }
file mkdir [file dirname $out]
set f [open $out w]
puts $f "* GENERATED FILE: written by bench/meas/hbtprobe.tcl for $topcell as $inst; do not edit."
puts $f "* [llength $hbts] npn13G2 devices. Needs the vector hbt_mask; include after the analysis."
puts $f ".control"
puts $f "let hbt_vce_max = -1"
puts $f "let hbt_vbe_max = -1"
puts $f "let hbt_count = [llength $hbts]"
puts $f "set hbt_vce_worst = none"
puts $f "set hbt_vbe_worst = none"
foreach h $hbts {
    lassign $h name c b e
    puts $f "let hbt_ce = [v $c] - [v $e]"
    puts $f "let hbt_be = [v $b] - [v $e]"
    puts $f "let hbt_ic = @q.$name.qnpn13g2\[ic\]"
    puts $f "let hbt_x = vecmax(hbt_ce * (hbt_ic gt 1e-6) * hbt_mask)"
    puts $f "if hbt_x > 1.4"
    puts $f "  echo \"hbt probe: $name VCE up to \$&hbt_x V while over 1 uA\""
    puts $f "end"
    puts $f "if hbt_x > hbt_vce_max"
    puts $f "  let hbt_vce_max = hbt_x"
    puts $f "  set hbt_vce_worst = $name"
    puts $f "end"
    puts $f "let hbt_x = vecmax(abs(hbt_be) * hbt_mask)"
    puts $f "if hbt_x > hbt_vbe_max"
    puts $f "  let hbt_vbe_max = hbt_x"
    puts $f "  set hbt_vbe_worst = $name"
    puts $f "end"
}
puts $f "echo \"hbt probe: \$&hbt_count devices; largest biased VCE \$&hbt_vce_max V at \$hbt_vce_worst; largest |VBE| \$&hbt_vbe_max V at \$hbt_vbe_worst\""
puts $f ".endc"
close $f
set nodes {}
foreach h $hbts { foreach n [lrange $h 1 3] { if {$n ne "0" && $n ni $nodes} { lappend nodes $n } } }
set f [open [file rootname $out]_save.inc w]
puts $f "* GENERATED FILE: written by bench/meas/hbtprobe.tcl for $topcell as $inst; do not edit."
puts $f "* The nodes of the [llength $hbts] npn13G2 devices, to save; include before the analysis."
puts $f ".control"
foreach n $nodes { puts $f "save v($n)" }
foreach h $hbts { puts $f "save @q.[lindex $h 0].qnpn13g2\[ic\]" }
puts $f ".endc"
close $f
puts "hbtprobe: [llength $hbts] npn13G2 ([llength $nodes] nodes) -> $out"
