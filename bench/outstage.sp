rovingbeam outstage: tail current, HBT VCE, gain and S22 at 61 GHz, power-down VBE
* Stand-ins: the core output is a differential bench current source (the Gilbert
* collectors) on lload with 68 fF per side (quad collectors 53 fF + wire 15 fF).
* Bias lines VBN, VCN, VBO from the bias block itself (cells/bias.spice, one a copy, fed by the
* bench's 50 uA reference, bench/lib/iref_src.spice), each line loaded as in the macro besides
* the stage: afe's wire estimates, and the core's share as capacitance (VBN: the DACs' 14 mirror
* gates as real devices and 225 fF of wire; VCN: 14 cascode gates at 72 fF and 127 fF of wire;
* cells/dac.spice, build/extracted/core_red.spice); the bias block's other lines are left
* unloaded. ENA and PDA: static in copies A and B; in copy T from VDDL bench sources through
* the level shifters XLrf (nbuf=1) and XLbe (nbuf=4) with afe's wire estimates.
* Output balun (lp=60p ls=200p k=0.8 cs=65f, as cells/afe.spice) into a 50 ohm load at RFOUT.
* Copy A: AC gain V(RFOUT)/(V(INP)-V(INN)) and tank resonance; copy B: S22 at RFOUT;
* copy T: transient, 0.2 V peak differential 61 GHz input (VCE swing), then RFEN low at 0.9 ns
* and BEN low at 1.0 ns (PD, 100 ps edges; the bias block takes its lines to 0 V as in the
* macro): largest |VBE| from 150 to 170 ns after it, where the powerdown bench reads the row
* pd_vbe (the long ties that put the cascode bases at their emitters take tens of ns, on
* purpose: cells/outstage.spice).
* operating point: straight to gmin stepping, 100 iterations a step (plain Newton ends at NaN
* at 85 C; doc/failures.rst)
.option noopiter itl2=100
.include passives/lload.spice
.include passives/balun.spice
.include cells/outstage.spice
.include cells/bias.spice
.include cells/lshift.spice
.include bench/lib/iref_src.spice
.param cq=68f

Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vrs  vref 0 {vdd}

* the macro's loads on a copy's VBN and VCN besides the output stage
.subckt coreld VBN VCN
XMm 0 VBN 0 0 sg13_hv_nmos w=50u l=0.5u ng=10 m=14
* core wire (extraction) and wire estimate
Cwbn VBN 0 225f
* cascode gates as capacitance
Cgcn VCN 0 1p
* core wire (extraction) and wire estimate
Cwcn VCN 0 127f
.ends coreld

* ---- bias block for copies A and B (active) ----
Xra  irs_a vref 0 iref_src
Vpd_a  pd_a 0 0
Vpdb_a pdb_a 0 {vdd}
Venb_a enb_a 0 0
Xba irs_a pd_a pdb_a enb_a vbn_a vcn_a vb1_a vqh_a vql_a vbo_a tie_a vdda 0 bias
Xca vbn_a vcn_a coreld
Vena_a ena_a 0 {vdd}

* ---- copy A: gain ------------------------------------------------------------------
Xla inap inan vdda lload l=70p
Cqa1 inap 0 {cq}
Cqa2 inan 0 {cq}
Iap inap vdda dc 0 ac 1m
Ian inan vdda dc 0 ac 1m 180
Vcta cta 0 {vdd}
Xda inap inan oap oan vbo_a vbn_a vcn_a ena_a pd_a vdda 0 outstage
Xoba rfa oap oan cta 0 balun lp=60p ls=200p k=0.8 kc=0.6 q=15 cp=0 cs=65f
Rla rfa 0 50

* ---- copy B: S22 (RFOUT driven by 2 V behind 50 ohm: S22 = V(rfb) - 1), own bias block -------
Xrb  irs_b vref 0 iref_src
Xbb irs_b pd_a pdb_a enb_a vbn_b vcn_b vb1_b vqh_b vql_b vbo_b tie_b vdda 0 bias
Xcb vbn_b vcn_b coreld
Xlb inbp inbn vdda lload l=70p
Cqb1 inbp 0 {cq}
Cqb2 inbn 0 {cq}
Xdb inbp inbn obp obn vbo_b vbn_b vcn_b ena_a pd_a vdda 0 outstage
Xobb rfb obp obn vdda 0 balun lp=60p ls=200p k=0.8 kc=0.6 q=15 cp=0 cs=65f
Vsb sb 0 dc 0 ac 2
Rsb sb rfb 50

* ---- copy T: transient, own bias block and level shifters ----------------------------------
Xrt  irs_t vref 0 iref_src
Vben_t  ben_t 0 pwl(0 {vddl} 1n {vddl} 1.1n 0)
Vrfen_t rfen_t 0 pwl(0 {vddl} 0.9n {vddl} 1.0n 0)
XLbe_t ben_t pdb_t pd_t vddl vdda 0 lshift nbuf=4
XLrf_t rfen_t ena_t enb_t vddl vdda 0 lshift nbuf=1
* wire estimate
Cw_pda  pd_t 0 100f
* wire estimate
Cw_pdab pdb_t 0 100f
* wire estimate
Cw_ena  ena_t 0 30f
* wire estimate
Cw_enab enb_t 0 30f
Xbt irs_t pd_t pdb_t enb_t vbn_t vcn_t vb1_t vqh_t vql_t vbo_t tie_t vdda 0 bias
Xct vbn_t vcn_t coreld
Xlt intp intn vdda lload l=70p
Cqt1 intp 0 {cq}
Cqt2 intn 0 {cq}
* 61 GHz drive, amplitude set for 0.2 V peak differential at the input (see vin_pk)
* (the drive stops at 0.95 ns: the Gilbert cells carry no current in power-down)
Btp intp vdda i = 0.68m*sin(2*3.14159265*61g*time)*(time < 0.95n ? 1 : 0)
Btn intn vdda i = -0.68m*sin(2*3.14159265*61g*time)*(time < 0.95n ? 1 : 0)
Xdt intp intn otp otn vbo_t vbn_t vcn_t ena_t pd_t vdda 0 outstage
Xobt rft otp otn vdda 0 balun lp=60p ls=200p k=0.8 kc=0.6 q=15 cp=0 cs=65f
Rlt rft 0 50

.control
op
let tail_ma = -1000*i(vcta)
let v1 = v(xda.xp)-v(xda.tail)
let v2 = v(xda.xn)-v(xda.tail)
let v3 = v(oap)-v(xda.xp)
let v4 = v(oan)-v(xda.xn)
let vce_dc_max_v = v1
if v3 > vce_dc_max_v
  let vce_dc_max_v = v3
end
print v(xda.bp) v(xda.tail) v(xda.mid) v(xda.gc) v(xda.xp) v(xda.cb) v(oap) v(vbn_a) v(vcn_a) v(vbo_a) v1 v3
print tail_ma vce_dc_max_v
ac lin 57 50g 78g
let vd = v(inap)-v(inan)
let g = v(rfa)/vd
let gain_db = db(g[22])
let s22 = db(v(rfb)-1)
let s22_db = s22[22]
let s22_band_db = vecmax(s22[14,28])
let zin = mag(vd)
let fr = frequency
let ires = vecmax(zin)
let n = 0
let f_res_ghz = 0
repeat 57
  if zin[n] = ires
    let f_res_ghz = fr[n]/1e9
  end
  let n = n + 1
end
let zd_ohm = zin[22]/2e-3
print fr[22] gain_db s22_db s22_band_db f_res_ghz zd_ohm
tran 0.5p 171n 0 20p
let vdt = v(intp)-v(intn)
meas tran vin_pk max vdt from=0.5n to=0.9n
let vq1 = v(xdt.xp)-v(xdt.tail)
meas tran vce_q1 max vq1 from=0.5n to=0.9n
let vq2 = v(xdt.xn)-v(xdt.tail)
meas tran vce_q2 max vq2 from=0.5n to=0.9n
let vq3 = v(otp)-v(xdt.xp)
meas tran vce_q3 max vq3 from=0.5n to=0.9n
let vq4 = v(otn)-v(xdt.xn)
meas tran vce_q4 max vq4 from=0.5n to=0.9n
let vce_max_v = vecmax(vce_q1)
if vce_q2 > vce_max_v
  let vce_max_v = vce_q2
end
if vce_q3 > vce_max_v
  let vce_max_v = vce_q3
end
if vce_q4 > vce_max_v
  let vce_max_v = vce_q4
end
let be1 = abs(v(xdt.bp)-v(xdt.tail))
let be2 = abs(v(xdt.bn)-v(xdt.tail))
let be3 = abs(v(xdt.cb)-v(xdt.xp))
let be4 = abs(v(xdt.cb)-v(xdt.xn))
meas tran pbe1 max be1 from=151n to=171n
meas tran pbe2 max be2 from=151n to=171n
meas tran pbe3 max be3 from=151n to=171n
meas tran pbe4 max be4 from=151n to=171n
let vbe_max_v = pbe1
if pbe2 > vbe_max_v
  let vbe_max_v = pbe2
end
if pbe3 > vbe_max_v
  let vbe_max_v = pbe3
end
if pbe4 > vbe_max_v
  let vbe_max_v = pbe4
end
let tail_ma = op1.tail_ma
let vce_dc_max_v = op1.vce_dc_max_v
let gain_db = ac1.gain_db
let s22_db = ac1.s22_db
let s22_band_db = ac1.s22_band_db
let f_res_ghz = ac1.f_res_ghz
let zd_ohm = ac1.zd_ohm
print tail_ma vce_dc_max_v gain_db s22_db s22_band_db f_res_ghz zd_ohm vin_pk vce_max_v vbe_max_v
.endc
.end
