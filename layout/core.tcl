# rovingbeam core layout (cells/core.spice with gilbert and dac), IHP SG13G2, Magic.
# Run by `make layout` in build/layout: writes core.gds. Devices come from the kit's Magic
# generators (MOS, cap_cmim) and from sg13g2_pr.gds (npn13G2, read as it is); every wire is
# drawn here. Units are um. Metal use: M1/M2 in the devices, M3 horizontal buses, M4 vertical
# drops and straps, M5 the quad-line capacitors' bottom plates, TopMetal1 the summing bus (OUTP,
# OUTN), the DAC rows' VSS return and the capacitors' top plates, TopMetal2 the VSS strap and pin.
#
# Floorplan (y up): one channel half, drawn once, is placed as I and again mirrored as Q about
# the line between OUTP and OUTN, so I and Q are mirror images about the summing bus.
#   half, bottom to top: DAC row (D B2 B1 B2 B0 B2 B1 B2 D, common centroid, dummies at both
#   ends) with VBN/VSS buses under it, its TopMetal1 return over it and G0..G2 above; tail buses
#   T0..T2; INP/INN; a substrate tie line; the lower pairs (with the power-down ties); the TIE,
#   VB1, PDA and VSS buses; SP/SN and a second tie line; the quads. OUTP and OUTN and a third tie
#   line lie between the halves, in the top cell.
#   Gilbert units S2 S1 S2 S0 S2 S1 S2 (slice of each unit), one pitch, one orientation.
#   Right of the rows: the DAC's cascode-gate switches, the sign switches and quad-line
#   pull-downs (a TIE and a PDA gate in series on one diffusion), the two quad-line capacitors.
#   Inputs enter on the left, OUTP and OUTN leave on the right, VSS is a TopMetal2 pin at the
#   centre.
#
# Currents (DC, SG13G2 process specification, section 2.15, used to half its limits: Metal1
# 0.5 mA/um, Metal2 to Metal5 1 mA/um, TopMetal1 7.5 mA/um, a contact 0.15 mA, a via 0.2 mA,
# TopVia1 0.7 mA): a DAC unit and a Gilbert unit carry 0.6 mA, a quad 0.3 mA, a DAC or OUTP/OUTN
# at most 4.2 mA. Each wire below names its current and width.

set PDK $::env(PDK_ROOT)/ihp-sg13g2
gds readonly true
gds read $PDK/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# ---------------------------------------------------------------- drawing procs
proc s {v} { return [expr {round($v * 200) / 200.0}] }
proc u {v} { return "[s $v]um" }
proc R {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# via stack from metal a to metal b at (x, y): 0.4 um pads, 0.2 um contacts (one cut)
proc V {a b x y} {
    for {set m $a} {$m <= $b} {incr m} {
        R metal$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set m $a} {$m < $b} {incr m} {
        R via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
# via array stack from metal a to metal b (a, b <= 5) at (x, y): nx by ny cuts of 0.19 um on the
# kit's 0.41 um pitch, pads 0.1 um over the array
proc VA {a b x y nx ny} {
    set hx [expr {($nx * 0.41 - 0.2) / 2}]
    set hy [expr {($ny * 0.41 - 0.2) / 2}]
    for {set m $a} {$m <= $b} {incr m} {
        R metal$m [expr {$x - $hx - 0.1}] [expr {$y - $hy - 0.1}] [expr {$x + $hx + 0.1}] [expr {$y + $hy + 0.1}]
    }
    for {set m $a} {$m < $b} {incr m} {
        R via$m [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}
# via1 on a 0.26 um MOS strip: the M1 pad keeps the strip's width
proc VS {x y} {
    R metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    R metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    R via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# vertical wire on metal m, width w, centred on x
proc W {m x y1 y2 {w 0.4}} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    R metal$m [expr {$x - $w / 2}] [expr {$y1 - $w / 2}] [expr {$x + $w / 2}] [expr {$y2 + $w / 2}]
}
# horizontal wire on metal m, height h, centred on y
proc H {m y x1 x2 {h 0.4}} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    R metal$m [expr {$x1 - $h / 2}] [expr {$y - $h / 2}] [expr {$x2 + $h / 2}] [expr {$y + $h / 2}]
}
# drop: from a device wire on M2 at (x, y) by M4 to the M3 bus at y = yb
proc D {x y yb {w 0.4}} {
    V 2 4 $x $y
    W 4 $x $y $yb $w
    V 3 4 $x $yb
}
# the same for a tail (0.6 mA): 2 x 2 via arrays (0.15 mA a cut), M4 1 um (0.6 mA/um)
proc DA {x y yb} {
    VA 2 4 $x $y 2 2
    W 4 $x $y $yb 1.0
    VA 3 4 $x $yb 2 2
}

# ---------------------------------------------------------------- devices
# A MOS from the kit's generator: w is the finger width, gates joined on M1 and M2 on one side
# (top: gate "t", bottom: "b"), source and drain strips on M1 only, a guard ring (substrate tap
# for nMOS, n-well tap for pMOS). Poly extends 0.4 um past the channel on the side without
# contacts (pSD.i, pSD.j of the kit's deck). Placed with the channel's centre at (x, y).
array set DEF {}
# the cell being drawn (the generators draw in a scratch cell, then this one is loaded again)
proc edit {name} {
    set ::EDIT $name
    load $name
}
proc gendef {type params} {
    global DEF
    set key "$type/$params"
    if {![info exists DEF($key)]} {
        load scratch_gen
        box 0 0 0 0
        set n gen[array size DEF]
        magic::gencell sg13g2::$type $n {*}$params
        set DEF($key) [instance list celldef $n]
        load $::EDIT
    }
    return $DEF($key)
}
proc mosdef {type w l nf g} {
    set tc [expr {$g eq "t"}]
    set bc [expr {$g eq "b"}]
    return [gendef $type [list w $w l $l nf $nf m 1 topc $tc botc $bc guard 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 100 doports 0 gate_extension 0.4]]
}
proc mos {type w l nf g x y} {
    box 0 0 0 0
    getcell [mosdef $type $w $l $nf $g] child 0 0 parent [u $x] [u $y]
    select clear
}
# Geometry of such a MOS around its origin: x of source/drain strip k, y of the gate bar.
proc sx {l nf k} { return [expr {-$nf * ($l + 0.38) / 2.0 + $k * ($l + 0.38)}] }
proc gy {w g} { return [expr {$g eq "t" ? $w / 2.0 + 0.22 : -$w / 2.0 - 0.22}] }
# x of gate finger k
proc gx {l nf k} { return [expr {-$nf * ($l + 0.38) / 2.0 + ($k + 0.5) * ($l + 0.38)}] }

proc npn {x y} {
    box 0 0 0 0
    getcell npn13G2 child 0 0 parent [u $x] [u $y]
}

# ================================================================ dac_unit
# Mirror (w=50u l=0.5u ng=10) under its cascode (w=100u l=0.45u ng=20), one cell; the half
# draws the M4 drops (T to its tail bus, G to its gate bus). Nets: mirror even strips = M,
# odd = VSS; cascode odd strips = M, even = T. Origin: the mirror's centre.
set YC 8.1 ;# cascode above the mirror; their thick-oxide regions 1 um apart
proc dac_unit_draw {dummy} {
    global YC
    mos sg13_hv_nmos 5 0.5 10 b 0 0
    mos sg13_hv_nmos 5 0.45 20 t 0 $YC
    # mirror: M bar (drains) at +1.5, VSS bar (sources) at -0.7, gate bar at -2.72
    for {set k 0} {$k <= 10} {incr k} {
        set x [sx 0.5 10 $k]
        if {$k % 2 == 0} { VS $x 1.5 } else { VS $x -0.7 }
    }
    # the guard ring (substrate tap) on the sources' VSS: one VSS, the substrate's
    foreach side {-1 1} {
        R metal1 [expr {$side * 4.83}] -1.0 [expr {$side * 5.23}] -0.4
        R via1 [expr {$side * 5.03 - 0.1}] -0.8 [expr {$side * 5.03 + 0.1}] -0.6
    }
    H 2 -0.7 -4.93 4.93 0.6
    # M: one M2 plate from the mirror drains (six strips, 0.1 mA and one via1 each) to the cascode
    # sources (ten strips); the cascode's drains (eleven strips, 0.055 mA and one via1 each) on an
    # M2 bar 0.6 um (at most 0.4 mA into the T drop from one side)
    R metal2 -4.53 1.2 4.53 [expr {$YC - 1.2}]
    for {set k 0} {$k <= 20} {incr k} {
        set x [sx 0.45 20 $k]
        if {$k % 2 == 1} { VS $x [expr {$YC - 1.5}] } else { VS $x [expr {$YC + 1.5}] }
    }
    H 2 [expr {$YC - 1.5}] -7.27 7.27 0.6
    H 2 [expr {$YC + 1.5}] -8.1 8.1 0.6
    # VSS, 0.6 mA a unit: five source strips (M1 0.26 um, 0.12 mA: 0.46 mA/um; one via1 each: 0.3
    # of a cut's 0.4 mA), the
    # M2 bar (at most 0.3 mA each way), a row of via2 along it to the M3 VSS bus and a plate over
    # the mirror, then via3, via4 and TopVia1 arrays up to the row's TopMetal1 return. The stack is
    # the same in every unit (about 1.5 mV at 0.6 mA, most of it in the five via1 cuts) and
    # moves no ratio.
    R via2 -4.4 -0.9 4.4 -0.5
    R metal3 -4.5 -1.1 4.5 5.6
    R metal4 -4.5 -0.9 4.5 5.6
    R metal5 -4.5 -0.9 4.5 5.6
    R via3 -4.3 -0.7 4.3 5.4
    R via4 -4.3 -0.7 4.3 5.4
    R via5 -4.3 -0.7 4.3 5.4
    if {$dummy} {
        # dummy: every terminal on VSS (M2 over gate bars, M, T), so LVS drops it
        R metal2 -4.53 -2.865 4.53 1.2
        R metal2 -8.43 [expr {$YC - 1.8}] 8.43 [expr {$YC + 2.865}]
    } else {
        # mirror gates to the VBN bus (M3 over the gate bar)
        R metal2 -4.4 -2.865 4.4 -2.575
        foreach k {1 4 8} {
            set x [gx 0.5 10 $k]
            R via2 [expr {$x - 0.1}] -2.82 [expr {$x + 0.1}] -2.62
        }
    }
}
edit dac_unit
dac_unit_draw 0
edit dac_dummy
dac_unit_draw 1

# ================================================================ gilbert_unit
# Six npn13G2 Nx=1 and the three power-down ties. Origin: lower-left of the unit;
# lower row at y = 0, quads at y = YQ. Quads Q3 Q4 Q6 Q5 at x 3.6 10.8 18.0 25.2;
# lower pair Q1 (under Q3), Q2 (under Q5). Unit pitch 28.8.
set YQ 9.6
proc gilbert_unit_draw {} {
    global YQ
    # lower pair: Q1 (C=X1, B=INP, E=T), Q2 (C=X2, B=INN, E=T)
    foreach x {3.6 25.2} {
        npn $x 0
        # emitter (M2) down to the T bar; base (M1) down to its via; collector up and across
        R metal2 [expr {$x - 0.5}] -1.9 [expr {$x + 0.5}] -0.7
        R metal1 [expr {$x - 0.2}] -2.6 [expr {$x + 0.2}] -1.1
        V 1 2 $x -2.4
        R metal1 [expr {$x - 0.35}] 1.1 [expr {$x + 0.35}] 2.65
    }
    # T bar (M2 0.4 um): 0.3 mA each way
    H 2 -1.7 3.6 25.2
    # collectors, 0.3 mA: Q1 -> x 7.2, Q2 -> x 21.6 (M1 0.7 um, two via1 cuts), then up on M2
    # (0.4 um) to the quad emitters
    H 1 2.3 3.6 7.2 0.7
    H 1 2.3 21.6 25.2 0.7
    VA 1 2 7.2 2.3 1 2
    VA 1 2 21.6 2.3 1 2
    # quads: Q3 (C=OUTP, B=SP, E=X1) Q4 (OUTN, SN, X1) Q6 (OUTN, SP, X2) Q5 (OUTP, SN, X2)
    # quad collectors, 0.3 mA: M1 0.7 um and two via1 cuts
    foreach x {3.6 10.8 18.0 25.2} {
        npn $x $YQ
        R metal1 [expr {$x - 0.2}] [expr {$YQ - 2.6}] [expr {$x + 0.2}] [expr {$YQ - 1.1}]
        V 1 2 $x [expr {$YQ - 2.4}]
        R metal1 [expr {$x - 0.35}] [expr {$YQ + 1.1}] [expr {$x + 0.35}] [expr {$YQ + 2.75}]
        VA 1 2 $x [expr {$YQ + 2.35}] 1 2
    }
    # quad emitter bars (M2 0.6 um): 0.3 mA
    H 2 $YQ 3.6 10.8 0.6
    H 2 $YQ 18.0 25.2 0.6
    # power-down ties of X1, T, X2 (gates on the TIE bus; sources to SP, VB1, SN by the half's
    # drops), between the pair; the 0.3 um strips are lengthened for their vias
    foreach {x w y} {10.6 0.3 0.5 14.4 0.5 0.4 18.2 0.3 0.5} {
        mos sg13_hv_nmos $w 0.45 1 t $x $y
        set yg [expr {$y + [gy $w t]}]
        R via2 [expr {$x - 0.1}] [expr {$yg - 0.1}] [expr {$x + 0.1}] [expr {$yg + 0.1}]
        foreach k {0 1} {
            set xs [expr {$x + [sx 0.45 1 $k]}]
            if {$w == 0.3} { R metal1 [expr {$xs - 0.13}] [expr {$y - 0.45}] [expr {$xs + 0.13}] $y }
            VS $xs 0.2
        }
    }
    # drains: X1 left to the X1 riser, X2 right to the X2 riser, T down to the T bar
    H 2 0.2 7.2 [expr {10.6 - 0.415}]
    W 2 7.2 0.2 $YQ
    H 2 0.2 [expr {18.2 + 0.415}] 21.6
    W 2 21.6 0.2 $YQ
    W 2 [expr {14.4 - 0.415}] 0.2 -1.7
}
edit gilbert_unit
gilbert_unit_draw

# ================================================================ half (one channel)
# y of the rows (half coordinates)
set YL 31.0                    ;# lower pairs
set YQA [expr {$YL + $YQ}]     ;# quads
set YCC [expr {$YL - 19.5}]    ;# DAC cascodes
set YM [expr {$YCC - $YC}]     ;# DAC mirrors
set AXIS [expr {$YQA + 4.8}]   ;# Q is I mirrored about this line, between OUTP and OUTN

set GX0 0.0      ;# Gilbert row: units at GX0 + 28.8 j
set DP 19.4      ;# DAC pitch (cascode thick-oxide regions 0.94 um apart)
set DX0 [expr {100.8 - 4 * $DP}]  ;# DAC row centred on the Gilbert row
set SLICE {2 1 2 0 2 1 2}
set DBIT {D 2 1 2 0 2 1 2 D}

# buses: name y1 y2 x1 x2 (M3 unless m is given)
set XL -7.0
set BUS [dict create]
proc bus {name y1 y2 x1 x2 {m 3}} {
    global BUS
    dict set BUS $name [list $y1 $y2 $x1 $x2]
    R [expr {[string is integer $m] ? "metal$m" : $m}] $x1 $y1 $x2 $y2
}
proc by {name} {
    global BUS
    lassign [dict get $BUS $name] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# strap positions (M4, in the top cell) joining the halves
set XS(VBN) -2.7
set XS(VSS) -3.9
set XS(PDA) -5.1
set XS(TIE) -6.3
set XS(VB1) -7.5
set XR 203.2       ;# the switches' PDA strap is at XR + 1.2
set XS(VQH) 271.0
set XS(VQL) 272.2
set XS(VDDA) 273.4
set XS(VCN) 274.6

proc half_draw {} {
    global YL YQA YCC YM AXIS GX0 DP DX0 SLICE DBIT XL XS XR YC
    # ---- buses of the main rows
    bus VBN [expr {$YM - 2.95}] [expr {$YM - 2.45}] [expr {$XS(VBN) - 0.3}] 187.6
    bus VSS [expr {$YM - 1.1}] [expr {$YM - 0.3}] [expr {$XS(VSS) - 0.3}] 248.0
    # VSS return of the DAC row (4.2 mA at code 7): TopMetal1 16 um wide (18 mohm/sq, 1.1 mohm a um),
    # fed at its centre by the TopMetal2 strap in the top cell; the end units sit about 0.1 mV
    # above the centre ones
    bus TVSS [expr {$YM - 3.0}] [expr {$YM + 13.0}] [expr {$DX0 - 9.0}] [expr {$DX0 + 8 * $DP + 9.0}] 6
    # cascode-gate lines 1 um apart: a bit's edge couples little into the others
    bus G2 [expr {$YL - 16.3}] [expr {$YL - 15.7}] 16.0 248.0
    bus G1 [expr {$YL - 14.7}] [expr {$YL - 14.1}] 16.0 248.0
    bus G0 [expr {$YL - 13.1}] [expr {$YL - 12.5}] 16.0 248.0
    # tail buses, M3 1 um: DAC and slice drops alternate along each, at most 0.6 mA between them
    bus T2 [expr {$YL - 11.9}] [expr {$YL - 10.9}] 12.0 190.0
    bus T1 [expr {$YL - 10.5}] [expr {$YL - 9.5}] 12.0 190.0
    bus T0 [expr {$YL - 9.1}] [expr {$YL - 8.1}] 12.0 190.0
    # RF inputs: narrow, 1 um apart (their coupling loads the balun) and 2 um from the tails
    bus INP [expr {$YL - 6.1}] [expr {$YL - 5.5}] $XL 202.0
    bus INN [expr {$YL - 4.5}] [expr {$YL - 3.9}] $XL 202.0
    # over the lower pairs: the ties' gate line (under their gate contacts), VB1 (the tail ties'
    # sources), PDA (to the switches on the right) and VSS (the right-hand devices' sources and
    # the quad-line capacitors)
    bus GTIE [expr {$YL + 0.7}] [expr {$YL + 1.1}] [expr {$XS(TIE) - 0.3}] 246.0
    bus VB1 [expr {$YL + 1.45}] [expr {$YL + 1.85}] [expr {$XS(VB1) - 0.3}] 190.0
    bus GPDA [expr {$YL + 2.2}] [expr {$YL + 2.6}] [expr {$XS(PDA) - 0.3}] 246.0
    bus GVSS [expr {$YL + 2.95}] [expr {$YL + 3.55}] [expr {$XS(VSS) - 0.3}] 268.2
    bus SP [expr {$YL + 4.0}] [expr {$YL + 4.6}] 1.0 250.8
    bus SN [expr {$YL + 5.2}] [expr {$YL + 5.8}] 1.0 248.9
    # substrate ties (p+ contacted, M1) along the HBT rows: under the lower pairs and between the
    # pairs and the quads; joined to VSS in the top cell (no DC current)
    bus SUBL [expr {$YL - 4.07}] [expr {$YL - 3.73}] -0.5 202.1 psc
    bus SUBM [expr {$YL + 4.83}] [expr {$YL + 5.17}] -0.5 202.1 psc

    # ---- DAC row: D B2 B1 B2 B0 B2 B1 B2 D
    for {set i 0} {$i < 9} {incr i} {
        set x [expr {$DX0 + $i * $DP}]
        set b [lindex $DBIT $i]
        box 0 0 0 0
        if {$b eq "D"} {
            getcell dac_dummy child 0 0 parent [u $x] [u $YM]
            continue
        }
        getcell dac_unit child 0 0 parent [u $x] [u $YM]
        # T drop (cascode drains, 0.6 mA: via arrays, M4 1 um) and G drop (cascode gates)
        DA [expr {$x - 2}] [expr {$YCC + 1.5}] [by T$b]
        D [expr {$x + [gx 0.45 20 12]}] [expr {$YCC + [gy 5 t]}] [by G$b]
    }

    # ---- Gilbert row: S2 S1 S2 S0 S2 S1 S2
    for {set j 0} {$j < 7} {incr j} {
        set x [expr {$GX0 + 28.8 * $j}]
        set b [lindex $SLICE $j]
        box 0 0 0 0
        getcell gilbert_unit child 0 0 parent [u $x] [u $YL]
        # tail, 0.6 mA: T bar down to the tail bus (via arrays, M4 1 um)
        DA [expr {$x + 14.4}] [expr {$YL - 1.7}] [by T$b]
        # lower bases to INP (Q1) and INN (Q2)
        W 2 [expr {$x + 3.6}] [expr {$YL - 2.4}] [by INP]
        V 2 3 [expr {$x + 3.6}] [by INP]
        W 2 [expr {$x + 25.2}] [expr {$YL - 2.4}] [by INN]
        V 2 3 [expr {$x + 25.2}] [by INN]
        # quad bases: Q3, Q6 to SP; Q4, Q5 to SN
        foreach {dx n} {3.6 SP 10.8 SN 18.0 SP 25.2 SN} {
            W 2 [expr {$x + $dx}] [expr {$YQA - 2.4}] [by $n]
            V 2 3 [expr {$x + $dx}] [by $n]
        }
        # power-down ties' sources: X1's and X2's to SN, T's to VB1 (M4 over the buses)
        foreach {dx n} {11.015 SN 14.815 VB1 17.785 SN} {
            D [expr {$x + $dx}] [expr {$YL + 0.2}] [by $n]
        }
    }

    # ---- DAC cascode-gate switches, bit b at XB = 189 + 20 b (gates at the bottom)
    set ys [expr {$YM + 7.1}]
    set yb0 [expr {$YM - 6.3}]
    # switch buses: C0 C1 C2 C0B C1B C2B under VSS; PDA, VCN above it
    foreach {n k} {C0 0 C1 1 C2 2 C0B 3 C1B 4 C2B 5} {
        set y [expr {$yb0 + 0.8 * $k}]
        bus $n $y [expr {$y + 0.4}] 189.0 249.0
    }
    bus SPDA [expr {$YM + 0.1}] [expr {$YM + 0.5}] [expr {$XR + 0.9}] 249.0
    bus VCN [expr {$YM + 0.9}] [expr {$YM + 1.5}] 189.0 [expr {$XS(VCN) + 0.3}]
    for {set b 0} {$b < 3} {incr b} {
        set xb [expr {189.0 + 20 * $b}]
        # XSN: nMOS 12u/0.45u ng=2, strips VCN G VCN, gate C
        set x [expr {$xb + 1.76}]
        mos sg13_hv_nmos 6 0.45 2 b $x $ys
        VS [expr {$x - 0.83}] [expr {$ys - 1.2}]
        VS [expr {$x + 0.83}] [expr {$ys - 1.2}]
        VS $x [expr {$ys + 1.5}]
        H 2 [expr {$ys - 1.2}] [expr {$x - 0.83}] [expr {$x + 0.83}]
        D $x [expr {$ys + 1.5}] [by G$b]
        D [expr {$x + 0.7}] [expr {$ys - 1.2}] [by VCN]
        D [expr {$x - 0.415}] [expr {$ys + [gy 6 b]}] [by C$b]
        # XSP: pMOS 24u/0.45u ng=4, strips VCN G VCN G VCN, gate CB, n-well ring on VCN
        set x [expr {$xb + 7.66}]
        mos sg13_hv_pmos 6 0.45 4 b $x $ys
        foreach k {0 2 4} { VS [expr {$x + [sx 0.45 4 $k]}] [expr {$ys - 1.2}] }
        foreach k {1 3} { VS [expr {$x + [sx 0.45 4 $k]}] [expr {$ys + 1.5}] }
        H 2 [expr {$ys - 1.2}] [expr {$x - 1.66}] [expr {$x + 2.29}]
        H 2 [expr {$ys + 1.5}] [expr {$x - 0.83}] [expr {$x + 0.83}]
        R metal1 [expr {$x + 2.09}] [expr {$ys - 1.5}] [expr {$x + 2.49}] [expr {$ys - 0.9}]
        R via1 [expr {$x + 2.19}] [expr {$ys - 1.3}] [expr {$x + 2.39}] [expr {$ys - 1.1}]
        D $x [expr {$ys + 1.5}] [by G$b]
        D [expr {$x + 1.2}] [expr {$ys - 1.2}] [by VCN]
        D [expr {$x - 1.245}] [expr {$ys + [gy 6 b]}] [by C${b}B]
        # XSF: nMOS 4u/0.45u, strips G VSS, gate CB
        set x [expr {$xb + 13.145}]
        mos sg13_hv_nmos 4 0.45 1 b $x $ys
        VS [expr {$x - 0.415}] [expr {$ys + 1.0}]
        VS [expr {$x + 0.415}] [expr {$ys - 1.0}]
        D [expr {$x - 0.415}] [expr {$ys + 1.0}] [by G$b]
        D [expr {$x + 0.415}] [expr {$ys - 1.0}] [by VSS]
        H 2 [expr {$ys + [gy 4 b]}] [expr {$x - 1.3}] $x 0.29
        D [expr {$x - 1.3}] [expr {$ys + [gy 4 b]}] [by C${b}B]
        # XSD: nMOS 1u/0.45u, strips G VSS, gate PDA
        set x [expr {$xb + 17.035}]
        mos sg13_hv_nmos 1 0.45 1 b $x $ys
        VS [expr {$x - 0.415}] [expr {$ys + 0.1}]
        VS [expr {$x + 0.415}] [expr {$ys + 0.1}]
        D [expr {$x - 0.415}] [expr {$ys + 0.1}] [by G$b]
        D [expr {$x + 0.415}] [expr {$ys + 0.1}] [by VSS]
        H 2 [expr {$ys + [gy 1 b]}] $x [expr {$x + 1.3}] 0.29
        D [expr {$x + 1.3}] [expr {$ys + [gy 1 b]}] [by SPDA]
    }

    # ---- sign switches and quad-line pull-downs, row at the quads' height (gates at the bottom)
    set yr $YQA
    foreach {n k} {VQH 0 VQL 1 SI 2 SIB 3} {
        set y [expr {$YL - 6.3 + 0.8 * $k}]
        bus $n $y [expr {$y + 0.4}] 205.0 [expr {$k < 2 ? $XS($n) + 0.3 : 246.0}]
    }
    bus VDDA [expr {$YL - 3.1}] [expr {$YL - 2.5}] 205.0 [expr {$XS(VDDA) + 0.3}]
    # XSIPH (QP, SIB, VQH) XSIPL (QP, SI, VQL) XSINH (QN, SI, VQH) XSINL (QN, SIB, VQL)
    foreach {x q g vq} {208 SP SIB VQH 216 SP SI VQL 224 SN SI VQH 232 SN SIB VQL} {
        mos sg13_hv_pmos 4 0.45 4 b $x $yr
        foreach k {0 2 4} { VS [expr {$x + [sx 0.45 4 $k]}] [expr {$yr - 1.0}] }
        foreach k {1 3} { VS [expr {$x + [sx 0.45 4 $k]}] [expr {$yr + 1.0}] }
        H 2 [expr {$yr - 1.0}] [expr {$x - 1.66}] [expr {$x + 1.66}]
        H 2 [expr {$yr + 1.0}] [expr {$x - 0.83}] [expr {$x + 1.2}]
        D [expr {$x - 1.2}] [expr {$yr - 1.0}] [by $q]
        D [expr {$x + 1.2}] [expr {$yr + 1.0}] [by $vq]
        D [expr {$x - 0.415}] [expr {$yr + [gy 4 b]}] [by $g]
        # n-well ring to VDDA
        V 1 4 [expr {$x + 2.29}] $yr
        W 4 [expr {$x + 2.29}] $yr [by VDDA]
        V 3 4 [expr {$x + 2.29}] [by VDDA]
    }
    # quad-line pull-downs, one a line: XTIP (gate TIE) and XPIP (gate PDA) in series as one
    # two-finger nMOS, 2u/0.45u a finger, gates apart (contacts at the bottom); strips line,
    # middle (the node between them), VSS. The outer strips go out on M2 to their drops
    foreach {x q} {238.9 SP 243.7 SN} {
        box 0 0 0 0
        getcell [gendef sg13_hv_nmos [list w 2 l 0.45 nf 2 m 1 topc 0 botc 1 guard 1 \
            conn_gates 0 viasrc 0 viadrn 0 viagate 100 doports 0 gate_extension 0.4]] \
            child 0 0 parent [u $x] [u $yr]
        select clear
        VS [expr {$x - 0.83}] [expr {$yr + 0.1}]
        VS [expr {$x + 0.83}] [expr {$yr + 0.1}]
        H 2 [expr {$yr + 0.1}] [expr {$x - 2.0}] [expr {$x - 0.83}]
        H 2 [expr {$yr + 0.1}] [expr {$x + 0.83}] [expr {$x + 2.0}]
        D [expr {$x - 2.0}] [expr {$yr + 0.1}] [by $q]
        D [expr {$x + 2.0}] [expr {$yr + 0.1}] [by GVSS]
        D [expr {$x + [gx 0.45 2 0]}] [expr {$yr + [gy 2 b]}] [by GTIE]
        D [expr {$x + [gx 0.45 2 1]}] [expr {$yr + [gy 2 b]}] [by GPDA]
    }

    # ---- quad-line capacitors: cap_cmim 13u x 13u, top plate (TopMetal1) on the line,
    # bottom plate (Metal5) on VSS; QP beside SP, QN below it
    set xc 259.1
    foreach {n yc} [list SP [expr {$YL + 4.3}] SN [expr {$YL - 10.5}]] {
        box 0 0 0 0
        getcell [gendef cap_cmim {w 13 l 13}] child 0 0 parent [u $xc] [u $yc]
        # top plate: TopMetal1 tab to the left, TopVia1 to a Metal5 pad, down to M3
        R metal6 [expr {$xc - 10.2}] [expr {$yc - 1.0}] [expr {$xc - 5.0}] [expr {$yc + 1.0}]
        R metal5 [expr {$xc - 9.3}] [expr {$yc - 0.6}] [expr {$xc - 8.1}] [expr {$yc + 0.6}]
        R via5 [expr {$xc - 9.15}] [expr {$yc - 0.45}] [expr {$xc - 8.25}] [expr {$yc + 0.45}]
        V 3 5 [expr {$xc - 8.7}] $yc
        # bottom plate: Metal5 tab to the right, down to the VSS bus by M4
        R metal5 [expr {$xc + 7.0}] [expr {$yc - 0.6}] [expr {$xc + 9.3}] [expr {$yc + 0.6}]
        V 4 5 [expr {$xc + 8.5}] $yc
        W 4 [expr {$xc + 8.5}] $yc [by GVSS]
        V 3 4 [expr {$xc + 8.5}] [by GVSS]
    }
    # QN line from the SN bus down to its capacitor
    W 4 248.6 [by SN] [expr {$YL - 10.5}]
    V 3 4 248.6 [by SN]
    H 4 [expr {$YL - 10.5}] 248.6 [expr {$xc - 8.7}]
}
edit core_half
half_draw

# ================================================================ core (top)
edit core
box 0 0 0 0
getcell core_half child 0 0 parent 0 0
box 0 0 0 0
getcell core_half v child 0 0 parent 0 [u [expr {2 * $AXIS}]]
proc yq {y} { global AXIS; return [expr {2 * $AXIS - $y}] }

# straps joining the two halves' buses (M4, vias to each half's bus)
proc strap {x yi} {
    set yo [yq $yi]
    V 3 4 $x $yi
    V 3 4 $x $yo
    W 4 $x $yi $yo
}
# summing bus (top cell): OUTP over the I quads and OUTN over the Q quads on TopMetal1, 1.64 um
# (its least width), 12 um apart (their coupling counts twice in the differential load); up to
# 4.2 mA each at the right-hand end (2.6 mA/um). Fed from the right while the inputs come from
# the left, so every slice sees the same input-plus-output length. Each collector column is one
# M2 line (0.4 um, at most 0.3 mA each way) from an I quad to its mirror Q quad (same net),
# tapped once (0.6 mA): 2 x 2 via2 to an M3 stub (0.8 um) over the quad, 2 x 2 via3 and via4
# and one TopVia1 up to the line.
bus OUTP [expr {$YQA - 2.02}] [expr {$YQA - 0.38}] 2.6 203.6 6
bus OUTN [yq [expr {$YQA - 0.38}]] [yq [expr {$YQA - 2.02}]] 2.6 203.6 6
for {set j 0} {$j < 7} {incr j} {
    foreach {dx n} {3.6 OUTP 10.8 OUTN 18.0 OUTN 25.2 OUTP} {
        set x [expr {$GX0 + 28.8 * $j + $dx}]
        set y [by $n]
        set yt [expr {$n eq "OUTP" ? $AXIS - 1.2 : $AXIS + 1.2}]
        W 2 $x [expr {$YQA + 2.35}] [yq [expr {$YQA + 2.35}]]
        VA 2 3 $x $yt 2 2
        W 3 $x $yt $y 0.8
        VA 3 5 $x $y 2 2
        R via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}
# substrate ties: a p+ line on the axis between the two quad rows, tied at its left end (the VSS
# strap) and at its centre (a stack up to the TopMetal2 strap); M2 lines at every Gilbert unit's
# edge join each half's two tie lines and its GVSS bus (none beside the collector columns)
R psc -0.5 [expr {$AXIS - 0.17}] 202.1 [expr {$AXIS + 0.17}]
R metal1 $XS(VSS) [expr {$AXIS - 0.17}] -0.5 [expr {$AXIS + 0.17}]
V 1 4 $XS(VSS) $AXIS
set xv [expr {$DX0 + 4 * $DP}]
V 1 5 $xv $AXIS
R metal5 [expr {$xv - 1.1}] [expr {$AXIS - 1.1}] [expr {$xv + 1.1}] [expr {$AXIS + 1.1}]
R metal6 [expr {$xv - 1.1}] [expr {$AXIS - 1.1}] [expr {$xv + 1.1}] [expr {$AXIS + 1.1}]
R via5 [expr {$xv - 0.31}] [expr {$AXIS - 0.31}] [expr {$xv + 0.31}] [expr {$AXIS + 0.31}]
R via6 [expr {$xv - 0.95}] [expr {$AXIS - 0.95}] [expr {$xv + 0.95}] [expr {$AXIS + 0.95}]
for {set j 0} {$j < 8} {incr j} {
    set x [expr {$GX0 + 28.8 * $j}]
    foreach f {0 1} {
        set y1 [by SUBL]; set y2 [by SUBM]; set yg [by GVSS]
        if {$f} { set y1 [yq $y1]; set y2 [yq $y2]; set yg [yq $yg] }
        W 2 $x $y1 $y2
        V 1 2 $x $y1
        V 1 2 $x $y2
        V 2 3 $x $yg
    }
}
# VSS: each half's TopMetal1 return joined at its centre by a TopMetal2 strap (11 mohm/sq, 12 um:
# 0.04 ohm from a row to the pin, 0.15 mV at 4.2 mA) through 30 TopVia2 cuts a half; the pin is
# on the strap at the axis, so both halves return over the same path
R metal7 [expr {$xv - 6.0}] [expr {$YM - 2.0}] [expr {$xv + 6.0}] [yq [expr {$YM - 2.0}]]
foreach f {0 1} {
    set y1 [expr {$YM - 1.5}]
    set y2 [expr {$YM + 11.5}]
    if {$f} { set t [yq $y1]; set y1 [yq $y2]; set y2 $t }
    R via6 [expr {$xv - 5.0}] $y1 [expr {$xv + 5.0}] $y2
}
strap $XS(VBN) [by VBN]
strap $XS(VSS) [by VSS]
V 3 4 $XS(VSS) [by GVSS]
V 3 4 $XS(VSS) [yq [by GVSS]]
strap $XS(PDA) [by GPDA]
strap $XS(TIE) [by GTIE]
strap $XS(VB1) [by VB1]
foreach n {VQH VQL VDDA VCN} { strap $XS($n) [by $n] }
# PDA of the DAC switches from the PDA bus over the lower pairs (each half)
foreach f {0 1} {
    set y1 [by GPDA]
    set y2 [by SPDA]
    if {$f} { set y1 [yq $y1]; set y2 [yq $y2] }
    V 3 4 [expr {$XR + 1.2}] $y1
    V 3 4 [expr {$XR + 1.2}] $y2
    W 4 [expr {$XR + 1.2}] $y1 $y2
}

# ports: labels in the top cell on the bus metal (M3; OUTP, OUTN on M5), at the bus ends
proc pin {name bus x {mirror 0} {m 3}} {
    set y [by $bus]
    if {$mirror} { set y [yq $y] }
    box [u [expr {$x - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.2}]] [u [expr {$y + 0.2}]]
    paint metal$m
    label $name c metal$m
    port make
}
pin INIP INP -6.6
pin ININ INN -6.6
pin INQP INP -6.6 1
pin INQN INN -6.6 1
pin OUTP OUTP 203.0 0 6
pin OUTN OUTN 203.0 0 6
pin SI SI 245.6
pin SIB SIB 245.6
pin SQ SI 245.6 1
pin SQB SIB 245.6 1
foreach b {0 1 2} {
    pin CI$b C$b 248.6
    pin CI${b}B C${b}B 248.6
    pin CQ$b C$b 248.6 1
    pin CQ${b}B C${b}B 248.6 1
}
pin VBN VBN [expr {$XS(VBN) - 0.1}]
pin VCN VCN [expr {$XS(VCN) + 0.1}]
pin VQH VQH [expr {$XS(VQH) + 0.1}]
pin VQL VQL [expr {$XS(VQL) + 0.1}]
pin PDA GPDA [expr {$XS(PDA) - 0.1}]
pin TIE GTIE [expr {$XS(TIE) - 0.1}]
pin VB1 VB1 [expr {$XS(VB1) - 0.1}]
pin VDDA VDDA [expr {$XS(VDDA) + 0.1}]
box [u [expr {$xv - 1.0}]] [u [expr {$AXIS - 1.0}]] [u [expr {$xv + 1.0}]] [u [expr {$AXIS + 1.0}]]
label VSS c metal7
port make

select top cell
puts "core bbox (um): [box values]"
gds write core.gds
quit -noprompt
