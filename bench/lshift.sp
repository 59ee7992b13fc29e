rovingbeam level shifter: delay of both edges and full swing, PDA and code-line settings
* Each shifter is driven by a VDDL standard cell (sg13g2_inv_1) as in the controller.
* PDA setting (nbuf=4) drives 0.6 pF on Y and on YB; code setting (nbuf=1) drives 0.15 pF.
.include cells/lshift.spice

Vdd  vdda 0 {vdd}
Vddl vddl 0 {vddl}
* stimulus into the standard cells: its complement reaches A (A rises at ~5 ns, falls at ~15 ns)
Vin  in 0 pwl(0 {vddl} 5n {vddl} 5.1n 0 15n 0 15.1n {vddl} 25n {vddl})
Xi1  a1 in vddl 0 sg13g2_inv_1
Xi2  a2 in vddl 0 sg13g2_inv_1
Xls1 a1 y1 yb1 vddl vdda 0 lshift nbuf=4
Xls2 a2 y2 yb2 vddl vdda 0 lshift nbuf=1
* loads (cap_cmim, 1.5 fF/um2): 0.6 pF = 20u x 20u; 0.15 pF = 10u x 10u
Xc1  y1  0 cap_cmim w=20u l=20u
Xc2  yb1 0 cap_cmim w=20u l=20u
Xc3  y2  0 cap_cmim w=10u l=10u
Xc4  yb2 0 cap_cmim w=10u l=10u

.tran 0.01n 25n 0 0.02n

.control
run
let hl = v(vddl)[0]/2
let hh = v(vdda)[0]/2
let vr = v(vdda)[0]
* rise = A rising (Y rises, YB falls); fall = A falling; the later output counts
meas tran ta1r when v(a1)=hl rise=1
meas tran ty1r when v(y1)=hh rise=1
meas tran tb1r when v(yb1)=hh fall=1
meas tran ta1f when v(a1)=hl fall=1
meas tran ty1f when v(y1)=hh fall=1
meas tran tb1f when v(yb1)=hh rise=1
meas tran ta2r when v(a2)=hl rise=1
meas tran ty2r when v(y2)=hh rise=1
meas tran tb2r when v(yb2)=hh fall=1
meas tran ta2f when v(a2)=hl fall=1
meas tran ty2f when v(y2)=hh fall=1
meas tran tb2f when v(yb2)=hh rise=1
let d = (((ty1r gt tb1r)*ty1r + (ty1r le tb1r)*tb1r) - ta1r)*1e9
echo "pda_delay_rise_ns = $&d"
let d = (((ty1f gt tb1f)*ty1f + (ty1f le tb1f)*tb1f) - ta1f)*1e9
echo "pda_delay_fall_ns = $&d"
let d = (((ty2r gt tb2r)*ty2r + (ty2r le tb2r)*tb2r) - ta2r)*1e9
echo "code_delay_rise_ns = $&d"
let d = (((ty2f gt tb2f)*ty2f + (ty2f le tb2f)*tb2f) - ta2f)*1e9
echo "code_delay_fall_ns = $&d"
* full swing: every output within 10 % of its rails before each edge and 8 ns after it
foreach n y1 yb1 y2 yb2
  meas tran s0_$n find v($n) at=4.9n
  meas tran s1_$n find v($n) at=13n
  meas tran s2_$n find v($n) at=23n
end
* Y low, YB high before the rise; Y high, YB low after it; back after the fall
let f = (s0_y1 lt 0.1*vr)*(s0_y2 lt 0.1*vr)*(s0_yb1 gt 0.9*vr)*(s0_yb2 gt 0.9*vr)
let f = f*(s1_y1 gt 0.9*vr)*(s1_y2 gt 0.9*vr)*(s1_yb1 lt 0.1*vr)*(s1_yb2 lt 0.1*vr)
let f = f*(s2_y1 lt 0.1*vr)*(s2_y2 lt 0.1*vr)*(s2_yb1 gt 0.9*vr)*(s2_yb2 gt 0.9*vr)
echo "flips = $&f"
* static supply current once switched (A low, at 24 ns), both shifters
meas tran idd_st avg i(vdd) from=23n to=25n
meas tran iddl_st avg i(vddl) from=23n to=25n
let ist = (abs(idd_st) + abs(iddl_st))*1e9
echo "static_na = $&ist"
.endc
.end
