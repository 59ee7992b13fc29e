rovingbeam outstage: tail current, HBT VCE, gain and S22 at 61 GHz, power-down VBE
* Stand-ins: the core output is a differential bench current source (the Gilbert
* collectors) on lload with 68 fF per side (quad collectors 53 fF + wire 15 fF); bias lines
* from bench sources through 1 kohm; VBN from a bench diode-connected DAC unit at 0.6 mA.
* Output balun (lp=60p ls=200p k=0.8 cs=65f, as cells/afe.spice) into a 50 ohm load at RFOUT.
* Copy A: AC gain V(RFOUT)/(V(INP)-V(INN)) and tank resonance; copy B: S22 at RFOUT;
* copy T: transient, 0.2 V peak differential 61 GHz input (VCE swing), then ENA low and
* PDA high at 1 ns (100 ps edges, bias lines to 0 V as the bias block does): largest |VBE| from
* 150 to 170 ns after it, where the powerdown bench reads the row pd_vbe (the long ties that put
* the cascode bases at their emitters take tens of ns, on purpose: cells/outstage.spice).
.include passives/lload.spice
.include passives/balun.spice
.include cells/outstage.spice
.param cq=68f

Vdda vdda 0 {vdd}
* VBN: diode-connected DAC unit at 0.6 mA (stand-in for the bias block), to VBN through 1k
Iref vdda dref 0.6m
XMr0 dref dref 0 0 sg13_hv_nmos w=50u l=0.5u ng=10
Rvbn dref vbn 1k
Cvbn vbn 0 2p

* ---- copy A: gain ------------------------------------------------------------------
Xla inap inan vdda lload l=70p
Cqa1 inap 0 {cq}
Cqa2 inan 0 {cq}
Iap inap vdda dc 0 ac 1m
Ian inan vdda dc 0 ac 1m 180
Vbo_a vboa 0 1.5
Rbo_a vboa vbo_a 1k
Vcn_a vcna 0 1.3
Rcn_a vcna vcn_a 1k
Vena_a ena_a 0 {vdd}
Vpda_a pda_a 0 0
Vcta cta 0 {vdd}
Xda inap inan oap oan vbo_a vbn vcn_a ena_a pda_a vdda 0 outstage
Xoba rfa oap oan cta 0 balun lp=60p ls=200p k=0.8 kc=0.6 q=15 cp=0 cs=65f
Rla rfa 0 50

* ---- copy B: S22 (RFOUT driven by 2 V behind 50 ohm: S22 = V(rfb) - 1) --------------
Xlb inbp inbn vdda lload l=70p
Cqb1 inbp 0 {cq}
Cqb2 inbn 0 {cq}
Xdb inbp inbn obp obn vbo_a vbn vcn_a ena_a pda_a vdda 0 outstage
Xobb rfb obp obn vdda 0 balun lp=60p ls=200p k=0.8 kc=0.6 q=15 cp=0 cs=65f
Vsb sb 0 dc 0 ac 2
Rsb sb rfb 50

* ---- copy T: transient ------------------------------------------------------------------
Xlt intp intn vdda lload l=70p
Cqt1 intp 0 {cq}
Cqt2 intn 0 {cq}
* 61 GHz drive, amplitude set for 0.2 V peak differential at the input (see vin_pk)
* (the drive stops at 0.95 ns: the Gilbert cells carry no current in power-down)
Btp intp vdda i = 0.68m*sin(2*3.14159265*61g*time)*(time < 0.95n ? 1 : 0)
Btn intn vdda i = -0.68m*sin(2*3.14159265*61g*time)*(time < 0.95n ? 1 : 0)
* bias lines and logic: PD at 1.0 ns (ENA falls at 0.9 ns), 100 ps edges
Vbo_t vbot 0 pwl(0 1.5 1n 1.5 1.1n 0)
Rbo_t vbot vbo_t 1k
Vcn_t vcnt 0 1.3
Rcn_t vcnt vcn_t 1k
Vena_t ena_t 0 pwl(0 {vdd} 0.9n {vdd} 1.0n 0)
Vpda_t pda_t 0 pwl(0 0 1n 0 1.1n {vdd})
Xdt intp intn otp otn vbo_t vbn vcn_t ena_t pda_t vdda 0 outstage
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
print v(xda.bp) v(xda.tail) v(xda.mid) v(xda.gc) v(xda.xp) v(xda.cb) v(oap) v(vbn) v1 v3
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
