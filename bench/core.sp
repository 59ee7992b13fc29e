* rovingbeam core bench: slice weights at 61 GHz, tail currents, sign flip, port capacitances, power-down VBE
* Everything outside XDUT is a bench stand-in (ideal sources, 60 uA replicas for VBN/VCN, 50 ohm
* rppd terminations for the balun, ideal 45 pH Q 10 loads, 1 kohm code-line drivers), not IP.
* w(n) = (v(outp)-v(outn)) / (v(inip)-v(inin)) at 61 GHz, cell Q at code 0; every code is its own
* reset + op + ac, and every figure is recomputed from that run's vectors (no .meas reused).
.include cells/gilbert.spice
.include cells/dac.spice
.include cells/core.spice

* code of cell I (bits), sign of cell I, power-down time (1 s = never), AC drive selectors
.param c0=0 c1=0 c2=0 si=1 tpd=1 acin=1 acout=0

* ---- supplies ----
VDDA vdda 0 {vdd}
* separate supply for the bench's bias stand-ins, so i(vdda) is the core's current alone
VREP vrep 0 {vdd}

* ---- bias lines: bench stand-ins for cells/bias ----
* stand-in VCN: ideal 60 uA into a 1/10 copy of the unit cascode whose source sits on an ideal
* 0.35 V (the mirror VDS that the bias block's replica is to keep)
VMD vmd 0 0.35
ICN vrep vcnd 60u
XRCN vcnd vcnd vmd 0 sg13_hv_nmos w=10u l=0.45u ng=2
RCN vcnd vcn 100
* stand-in VBN: ideal 60 uA into a 1/10 copy of a whole DAC unit (mirror w=5u l=0.5u, cascode
* w=10u l=0.45u on VCN), mirror gate tied to the cascode drain, so the reference mirror sits at
* the units' VDS and VBN gives 0.6 mA a unit; held (not switched) in power-down (review R5)
IBN vrep vbnd 60u
XRBC vbnd vcn vbnm 0 sg13_hv_nmos w=10u l=0.45u ng=2
XRBM vbnm vbnd 0 0 sg13_hv_nmos w=5u l=0.5u ng=1
RBN vbnd vbn 100
* stand-in VB1, VQH, VQL: bench sources through 10 ohm, pulled to 0 V at tpd (bias block in PD)
VB1S vb1s 0 PULSE(1.5 0 {tpd} 1n 1n 1 2)
RB1 vb1s vb1 10
VQHS vqhs 0 PULSE({vdd-0.25} 0 {tpd} 1n 1n 1 2)
RQH vqhs vqh 10
VQLS vqls 0 PULSE({vdd-0.55} 0 {tpd} 1n 1n 1 2)
RQL vqls vql 10
* power-down line (stand-in for the level shifter), 100 ps edge
VPDA pdas 0 PULSE(0 {vdd} {tpd} 100p 100p 1 2)
RPDA pdas pda 100

* ---- code and sign lines: 0 / vdd sources through 1 kohm (stand-ins for the level shifters) ----
VCI0 ci0s 0 {c0*vdd}
RCI0 ci0s ci0 1k
VCI1 ci1s 0 {c1*vdd}
RCI1 ci1s ci1 1k
VCI2 ci2s 0 {c2*vdd}
RCI2 ci2s ci2 1k
VCI0B ci0bs 0 {(1-c0)*vdd}
RCI0B ci0bs ci0b 1k
VCI1B ci1bs 0 {(1-c1)*vdd}
RCI1B ci1bs ci1b 1k
VCI2B ci2bs 0 {(1-c2)*vdd}
RCI2B ci2bs ci2b 1k
* cell Q held at code 0, positive sign
VCQ cqs 0 0
RCQ0 cqs cq0 1k
RCQ1 cqs cq1 1k
RCQ2 cqs cq2 1k
VCQB cqbs 0 {vdd}
RCQ0B cqbs cq0b 1k
RCQ1B cqbs cq1b 1k
RCQ2B cqbs cq2b 1k
VSI sis 0 {si*vdd}
RSI sis si 1k
VSIB sibs 0 {(1-si)*vdd}
RSIB sibs sib 1k
RSQ cqbs sq 1k
RSQB cqs sqb 1k

* ---- inputs: stand-in balun secondary = 50 ohm rppd per side (w=5u l=0.7u: 50.4 ohm) to VB1,
* the I side driven differentially (0.5 V AC per side); 0 V ammeters measure the input admittance
VAIP aip vb1 dc 0 ac {acin*0.5}
VAIN ain vb1 dc 0 ac {acin*0.5} 180
XTIP aip tip 0 rppd w=5u l=0.7u
XTIN ain tin 0 rppd w=5u l=0.7u
VMIP tip inip 0
VMIN tin inin 0
XTQP vb1 inqp 0 rppd w=5u l=0.7u
XTQN vb1 inqn 0 rppd w=5u l=0.7u

* ---- loads (stand-ins for passives/lload and the outstage): 45 pH, Q 10 at 61 GHz
* (series 1.72 ohm), to VDDA, plus 100 ohm differential; 0 V ammeters for the output admittance
LLP vdda llp 45p
RLP llp lp 1.725
LLN vdda lln 45p
RLN lln ln 1.725
RDIF lp ln 100
VMOP lp outp 0
VMON ln outn 0
* AC test current for the output admittance (acout=1 runs only)
IOP 0 lp dc 0 ac {acout*0.5m}
ION 0 ln dc 0 ac {acout*0.5m} 180

XDUT inip inin inqp inqn outp outn si sib sq sqb
+ ci0 ci1 ci2 ci0b ci1b ci2b cq0 cq1 cq2 cq0b cq1b cq2b
+ vbn vcn vqh vql pda vdda 0 core

.control
let wfc = 2*pi*61e9
let vcemax = 0
let tmin = 10
foreach n 0 1 2 3 4 5 6 7
  let bit0 = $n - 2*floor($n/2)
  let bit1 = floor($n/2) - 2*floor($n/4)
  let bit2 = floor($n/4)
  alterparam c0 = $&bit0
  alterparam c1 = $&bit1
  alterparam c2 = $&bit2
  reset
  op
  let itn = -i(vdda) - i(vqhs) - i(vqls) - i(vb1s)
  let itma = 1000*itn
  echo it_{$n}_ma = $&itma
  let ib_vqh = -1e6*i(vqhs)
  let ib_vql = -1e6*i(vqls)
  let ib_vb1 = -1e6*i(vb1s)
  let vbn_op = v(vbn)
  let vcn_op = v(vcn)
  let vt_op = v(xdut.ti2)
  let vx_op = v(xdut.xgi.xs2_0.x1)
  let vout_op = v(outp)
  set s_ibvqh = "$&ib_vqh"
  set s_ibvql = "$&ib_vql"
  set s_ibvb1 = "$&ib_vb1"
  set s_vbn = "$&vbn_op"
  set s_vcn = "$&vcn_op"
  set s_vt = "$&vt_op"
  set s_vx = "$&vx_op"
  set s_vout = "$&vout_op"
    if bit0 > 0.5
      let vce = v(outp)-v(xdut.xgi.xs0_0.x1)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outn)-v(xdut.xgi.xs0_0.x1)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outp)-v(xdut.xgi.xs0_0.x2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outn)-v(xdut.xgi.xs0_0.x2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(xdut.xgi.xs0_0.x1)-v(xdut.ti0)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(xdut.xgi.xs0_0.x2)-v(xdut.ti0)
      if vce > vcemax
        let vcemax = vce
      end
      if v(xdut.ti0) < tmin
        let tmin = v(xdut.ti0)
      end
    end
    if bit1 > 0.5
      let vce = v(outp)-v(xdut.xgi.xs1_0.x1)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outn)-v(xdut.xgi.xs1_0.x1)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outp)-v(xdut.xgi.xs1_0.x2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outn)-v(xdut.xgi.xs1_0.x2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(xdut.xgi.xs1_0.x1)-v(xdut.ti1)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(xdut.xgi.xs1_0.x2)-v(xdut.ti1)
      if vce > vcemax
        let vcemax = vce
      end
      if v(xdut.ti1) < tmin
        let tmin = v(xdut.ti1)
      end
    end
    if bit1 > 0.5
      let vce = v(outp)-v(xdut.xgi.xs1_1.x1)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outn)-v(xdut.xgi.xs1_1.x1)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outp)-v(xdut.xgi.xs1_1.x2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outn)-v(xdut.xgi.xs1_1.x2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(xdut.xgi.xs1_1.x1)-v(xdut.ti1)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(xdut.xgi.xs1_1.x2)-v(xdut.ti1)
      if vce > vcemax
        let vcemax = vce
      end
      if v(xdut.ti1) < tmin
        let tmin = v(xdut.ti1)
      end
    end
    if bit2 > 0.5
      let vce = v(outp)-v(xdut.xgi.xs2_0.x1)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outn)-v(xdut.xgi.xs2_0.x1)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outp)-v(xdut.xgi.xs2_0.x2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outn)-v(xdut.xgi.xs2_0.x2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(xdut.xgi.xs2_0.x1)-v(xdut.ti2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(xdut.xgi.xs2_0.x2)-v(xdut.ti2)
      if vce > vcemax
        let vcemax = vce
      end
      if v(xdut.ti2) < tmin
        let tmin = v(xdut.ti2)
      end
    end
    if bit2 > 0.5
      let vce = v(outp)-v(xdut.xgi.xs2_1.x1)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outn)-v(xdut.xgi.xs2_1.x1)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outp)-v(xdut.xgi.xs2_1.x2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outn)-v(xdut.xgi.xs2_1.x2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(xdut.xgi.xs2_1.x1)-v(xdut.ti2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(xdut.xgi.xs2_1.x2)-v(xdut.ti2)
      if vce > vcemax
        let vcemax = vce
      end
      if v(xdut.ti2) < tmin
        let tmin = v(xdut.ti2)
      end
    end
    if bit2 > 0.5
      let vce = v(outp)-v(xdut.xgi.xs2_2.x1)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outn)-v(xdut.xgi.xs2_2.x1)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outp)-v(xdut.xgi.xs2_2.x2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outn)-v(xdut.xgi.xs2_2.x2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(xdut.xgi.xs2_2.x1)-v(xdut.ti2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(xdut.xgi.xs2_2.x2)-v(xdut.ti2)
      if vce > vcemax
        let vcemax = vce
      end
      if v(xdut.ti2) < tmin
        let tmin = v(xdut.ti2)
      end
    end
    if bit2 > 0.5
      let vce = v(outp)-v(xdut.xgi.xs2_3.x1)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outn)-v(xdut.xgi.xs2_3.x1)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outp)-v(xdut.xgi.xs2_3.x2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(outn)-v(xdut.xgi.xs2_3.x2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(xdut.xgi.xs2_3.x1)-v(xdut.ti2)
      if vce > vcemax
        let vcemax = vce
      end
      let vce = v(xdut.xgi.xs2_3.x2)-v(xdut.ti2)
      if vce > vcemax
        let vcemax = vce
      end
      if v(xdut.ti2) < tmin
        let tmin = v(xdut.ti2)
      end
    end
  ac lin 1 61g 61g
  let w = (v(outp)-v(outn))/(v(inip)-v(inin))
  let wre = real(w)
  let wim = imag(w)
  set wre_$n = "$&wre"
  set wim_$n = "$&wim"
  let ws = (v(outp)-v(outn))/(v(aip)-v(ain))
  let wsre = real(ws)
  let wsim = imag(ws)
  set wsre_$n = "$&wsre"
  set wsim_$n = "$&wsim"
  let cin = imag(i(vmip)/v(inip))/wfc*1e15
  let gin = real(i(vmip)/v(inip))
  let rin = 1/gin
  set cin_$n = "$&cin"
  set rin_$n = "$&rin"
end

echo "vce_max_v = $&vcemax"
echo "t_min_v = $&tmin"
echo "vbn_v = $s_vbn"
echo "vcn_v = $s_vcn"
echo "t_code7_v = $s_vt"
echo "x_code7_v = $s_vx"
echo "out_dc_v = $s_vout"
echo "ib_vqh_ua = $s_ibvqh"
echo "ib_vql_ua = $s_ibvql"
echo "ib_vb1_ua = $s_ibvb1"
echo "cin_code0_ff = $cin_0"
echo "cin_code7_ff = $cin_7"
echo "rin_code0_ohm = $rin_0"
echo "rin_code7_ohm = $rin_7"

let w1 = $wre_1 + j($wim_1)
let w7 = $wre_7 + j($wim_7)
let g7db = 20*log10(abs(w7))
echo "gain_code7_db = $&g7db"
let wn = $wre_1 + j($wim_1)
let merr = 100*(abs(wn)/(1*abs(w1)) - 1)
let perr = 180/pi*cph(wn/w7)
echo "w_mag_err_pct_1 = $&merr"
echo "w_phase_err_deg_1 = $&perr"
let wn = $wre_2 + j($wim_2)
let merr = 100*(abs(wn)/(2*abs(w1)) - 1)
let perr = 180/pi*cph(wn/w7)
echo "w_mag_err_pct_2 = $&merr"
echo "w_phase_err_deg_2 = $&perr"
let wn = $wre_3 + j($wim_3)
let merr = 100*(abs(wn)/(3*abs(w1)) - 1)
let perr = 180/pi*cph(wn/w7)
echo "w_mag_err_pct_3 = $&merr"
echo "w_phase_err_deg_3 = $&perr"
let wn = $wre_4 + j($wim_4)
let merr = 100*(abs(wn)/(4*abs(w1)) - 1)
let perr = 180/pi*cph(wn/w7)
echo "w_mag_err_pct_4 = $&merr"
echo "w_phase_err_deg_4 = $&perr"
let wn = $wre_5 + j($wim_5)
let merr = 100*(abs(wn)/(5*abs(w1)) - 1)
let perr = 180/pi*cph(wn/w7)
echo "w_mag_err_pct_5 = $&merr"
echo "w_phase_err_deg_5 = $&perr"
let wn = $wre_6 + j($wim_6)
let merr = 100*(abs(wn)/(6*abs(w1)) - 1)
let perr = 180/pi*cph(wn/w7)
echo "w_mag_err_pct_6 = $&merr"
echo "w_phase_err_deg_6 = $&perr"
let wn = $wre_7 + j($wim_7)
let merr = 100*(abs(wn)/(7*abs(w1)) - 1)
let perr = 180/pi*cph(wn/w7)
echo "w_mag_err_pct_7 = $&merr"
echo "w_phase_err_deg_7 = $&perr"
* the same weights referred to the bench source behind the 50 ohm terminations: includes the
* code-dependent input loading (information for the balun design; the target applies to w above)
let w1 = $wsre_1 + j($wsim_1)
let w7 = $wsre_7 + j($wsim_7)
let wn = $wsre_1 + j($wsim_1)
let merr = 100*(abs(wn)/(1*abs(w1)) - 1)
let perr = 180/pi*cph(wn/w7)
echo "wsrc_mag_err_pct_1 = $&merr"
echo "wsrc_phase_err_deg_1 = $&perr"
let wn = $wsre_2 + j($wsim_2)
let merr = 100*(abs(wn)/(2*abs(w1)) - 1)
let perr = 180/pi*cph(wn/w7)
echo "wsrc_mag_err_pct_2 = $&merr"
echo "wsrc_phase_err_deg_2 = $&perr"
let wn = $wsre_3 + j($wsim_3)
let merr = 100*(abs(wn)/(3*abs(w1)) - 1)
let perr = 180/pi*cph(wn/w7)
echo "wsrc_mag_err_pct_3 = $&merr"
echo "wsrc_phase_err_deg_3 = $&perr"
let wn = $wsre_4 + j($wsim_4)
let merr = 100*(abs(wn)/(4*abs(w1)) - 1)
let perr = 180/pi*cph(wn/w7)
echo "wsrc_mag_err_pct_4 = $&merr"
echo "wsrc_phase_err_deg_4 = $&perr"
let wn = $wsre_5 + j($wsim_5)
let merr = 100*(abs(wn)/(5*abs(w1)) - 1)
let perr = 180/pi*cph(wn/w7)
echo "wsrc_mag_err_pct_5 = $&merr"
echo "wsrc_phase_err_deg_5 = $&perr"
let wn = $wsre_6 + j($wsim_6)
let merr = 100*(abs(wn)/(6*abs(w1)) - 1)
let perr = 180/pi*cph(wn/w7)
echo "wsrc_mag_err_pct_6 = $&merr"
echo "wsrc_phase_err_deg_6 = $&perr"
let wn = $wsre_7 + j($wsim_7)
let merr = 100*(abs(wn)/(7*abs(w1)) - 1)
let perr = 180/pi*cph(wn/w7)
echo "wsrc_mag_err_pct_7 = $&merr"
echo "wsrc_phase_err_deg_7 = $&perr"

* ---- sign flip of cell I at code 7 ----
alterparam si = 0
reset
ac lin 1 61g 61g
let wf = (v(outp)-v(outn))/(v(inip)-v(inin))
let w7 = $wre_7 + j($wim_7)
let flip = 180/pi*cph(wf/w7)
let flipabs = abs(flip)
echo "si_flip_deg = $&flipabs"
let fmag = 100*(abs(wf)/abs(w7) - 1)
echo "si_flip_mag_err_pct = $&fmag"
alterparam si = 1

* ---- output admittance of the core (differential mode) at code 0 and 7 ----
alterparam acin = 0
alterparam acout = 1
foreach n 0 7
  let bit0 = $n - 2*floor($n/2)
  let bit1 = floor($n/2) - 2*floor($n/4)
  let bit2 = floor($n/4)
  alterparam c0 = $&bit0
  alterparam c1 = $&bit1
  alterparam c2 = $&bit2
  reset
  ac lin 1 61g 61g
  let cout = imag(i(vmop)/v(outp))/wfc*1e15
  let rout = 1/real(i(vmop)/v(outp))
  echo cout_code{$n}_ff = $&cout
  echo rout_code{$n}_ohm = $&rout
end
alterparam acin = 1
alterparam acout = 0

* ---- power-down: code 7 still set, PD at 2 ns, look at 30 ns ----
alterparam tpd = 2n
reset
tran 20p 30n
let k = length(time) - 1
let vbemax = 0
let tmp = v(inip)-v(xdut.ti0)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inin)-v(xdut.ti0)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qip)-v(xdut.xgi.xs0_0.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qin)-v(xdut.xgi.xs0_0.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qin)-v(xdut.xgi.xs0_0.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qip)-v(xdut.xgi.xs0_0.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inip)-v(xdut.ti1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inin)-v(xdut.ti1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qip)-v(xdut.xgi.xs1_0.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qin)-v(xdut.xgi.xs1_0.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qin)-v(xdut.xgi.xs1_0.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qip)-v(xdut.xgi.xs1_0.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inip)-v(xdut.ti1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inin)-v(xdut.ti1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qip)-v(xdut.xgi.xs1_1.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qin)-v(xdut.xgi.xs1_1.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qin)-v(xdut.xgi.xs1_1.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qip)-v(xdut.xgi.xs1_1.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inip)-v(xdut.ti2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inin)-v(xdut.ti2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qip)-v(xdut.xgi.xs2_0.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qin)-v(xdut.xgi.xs2_0.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qin)-v(xdut.xgi.xs2_0.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qip)-v(xdut.xgi.xs2_0.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inip)-v(xdut.ti2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inin)-v(xdut.ti2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qip)-v(xdut.xgi.xs2_1.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qin)-v(xdut.xgi.xs2_1.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qin)-v(xdut.xgi.xs2_1.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qip)-v(xdut.xgi.xs2_1.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inip)-v(xdut.ti2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inin)-v(xdut.ti2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qip)-v(xdut.xgi.xs2_2.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qin)-v(xdut.xgi.xs2_2.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qin)-v(xdut.xgi.xs2_2.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qip)-v(xdut.xgi.xs2_2.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inip)-v(xdut.ti2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inin)-v(xdut.ti2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qip)-v(xdut.xgi.xs2_3.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qin)-v(xdut.xgi.xs2_3.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qin)-v(xdut.xgi.xs2_3.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qip)-v(xdut.xgi.xs2_3.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inqp)-v(xdut.tq0)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inqn)-v(xdut.tq0)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqp)-v(xdut.xgq.xs0_0.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqn)-v(xdut.xgq.xs0_0.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqn)-v(xdut.xgq.xs0_0.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqp)-v(xdut.xgq.xs0_0.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inqp)-v(xdut.tq1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inqn)-v(xdut.tq1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqp)-v(xdut.xgq.xs1_0.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqn)-v(xdut.xgq.xs1_0.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqn)-v(xdut.xgq.xs1_0.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqp)-v(xdut.xgq.xs1_0.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inqp)-v(xdut.tq1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inqn)-v(xdut.tq1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqp)-v(xdut.xgq.xs1_1.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqn)-v(xdut.xgq.xs1_1.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqn)-v(xdut.xgq.xs1_1.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqp)-v(xdut.xgq.xs1_1.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inqp)-v(xdut.tq2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inqn)-v(xdut.tq2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqp)-v(xdut.xgq.xs2_0.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqn)-v(xdut.xgq.xs2_0.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqn)-v(xdut.xgq.xs2_0.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqp)-v(xdut.xgq.xs2_0.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inqp)-v(xdut.tq2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inqn)-v(xdut.tq2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqp)-v(xdut.xgq.xs2_1.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqn)-v(xdut.xgq.xs2_1.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqn)-v(xdut.xgq.xs2_1.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqp)-v(xdut.xgq.xs2_1.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inqp)-v(xdut.tq2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inqn)-v(xdut.tq2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqp)-v(xdut.xgq.xs2_2.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqn)-v(xdut.xgq.xs2_2.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqn)-v(xdut.xgq.xs2_2.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqp)-v(xdut.xgq.xs2_2.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inqp)-v(xdut.tq2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(inqn)-v(xdut.tq2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqp)-v(xdut.xgq.xs2_3.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqn)-v(xdut.xgq.xs2_3.x1)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqn)-v(xdut.xgq.xs2_3.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
let tmp = v(xdut.qqp)-v(xdut.xgq.xs2_3.x2)
let vbe = abs(tmp[k])
if vbe > vbemax
  let vbemax = vbe
end
echo "vbe_max_v = $&vbemax"
let ipd = -i(vdda)
let ipdua = 1e6*ipd[k]
echo "pd_vdda_ua = $&ipdua"
.endc
.end
