rovingbeam bias block: wake-up settling from 0 V, power-down current and leakage
* Power-down for 200 ns (every line starting at 0 V, VBN included: the cold case after a long
* power-down), then release; the lines settle into what the macro puts on them.
* Inputs as in the macro (cells/afe.spice): BEN and RFEN from VDDL bench sources (100 ps edges)
* through the level shifters XLbe (nbuf=4) and XLrf (nbuf=1), with afe's wire estimates on PDA,
* PDA_B, ENA and ENAB; RFEN, the codes and the sign bits rise 7.5 ns after BEN, as the controller
* releases them at the second edge. Times are read from PDA's fall (t_rel) and ENA's rise (t_ena).
* Loads, line by line (afe's wire estimates; the core's wire capacitance from its reduced
* extraction, build/extracted/core_red.spice, the capacitors on each line's net summed):
*   VBO  the output stage itself (cells/outstage.spice: its 4 kohm base feeds into the CE bases,
*        its tail node on VBO until ENA, its base currents once ENA turns the tail on)
*   VBN  the output stage's 12-unit mirror and the core's two DACs (cells/dac.spice, 14 units),
*        core wire 175 fF, afe 50 fF
*   VCN  the output stage's cascode gate (through its ENA switch) and the DACs' cascode gates
*        (through their code switches), core wire 77 fF, afe 50 fF
*   VB1  the baluns' centre-tap bypass (afe: 2 x 20 um cap_cmim), core wire 116 fF, afe 50 fF,
*        and the lower pairs' base current once the tails are on (one npn13G2 at 0.3 mA, its base
*        current taken 28 times: 14 units a cell, all on)
*   VQH, VQL  the core's four quad base lines (13 um cap_cmim and 70 fF of wire each) behind
*        their sign switches (16u hv pMOS, as cells/core.spice), core wire 20 and 36 fF, and the
*        quads' base current on VQH once the tails are on (28 quads at 0.3 mA, as VB1's)
*   TIE  the core's 46 tie-switch gates (about 56 fF as capacitance) and its line (119 fF), afe
*        50 fF
*   PDA  the core's power-down gates (about 20 fF) and line (172 fF), the output stage's gates
* Word: CI = CQ = 7, SI = SQ = 1 from the release (all 14 DAC units on: the largest step on VBN
* and VCN). The DAC tails sit on a 0.65 V source (the Gilbert tail nodes; their tie to VB1
* while TIE is high is not modelled). The loads and level shifters have their own supply (Vdl),
* so the supply figures are the bias block's own.
* operating point: straight to gmin stepping, 100 iterations a step (plain Newton ends at NaN
* at 85 C; doc/failures.rst)
.option noopiter itl2=100
.include cells/bias.spice
.include bench/lib/iref_src.spice
.include cells/dac.spice
.include cells/lshift.spice
.include cells/outstage.spice

Vdd   vdda 0 {vdd}
Vdl   vdl 0 {vdd}
Vddl  vddl 0 {vddl}
* the reference source has its own supply so its internal 50 uA is not counted as bias power
Vrs   vref 0 {vdd}
Xref  irs vref 0 iref_src
* IREF current meter
Vmi   irs iref 0
* controller outputs (VDDL): BEN at 200 ns, RFEN and the word 7.5 ns later
Vben  ben 0 pwl(0 0 200n 0 200.1n {vddl})
Vrfen rfen 0 pwl(0 0 207.6n 0 207.7n {vddl})
XLbe  ben pda_b pda vddl vdl 0 lshift nbuf=4
XLrf  rfen ena enab vddl vdl 0 lshift nbuf=1
* wire estimate
Cw_pda  pda 0 100f
* wire estimate
Cw_pdab pda_b 0 100f
* wire estimate
Cw_ena  ena 0 30f
* wire estimate
Cw_enab enab 0 30f

Xdut iref pda pda_b enab vbn vcn vb1 vqh vql vbo tie vdda 0 bias

* ---- output stage: the real cell, inputs and collectors at its supply ----
* its VBO current on a meter
Vmo   vbo vbo_o 0
Xos vdl vdl vdl vdl vbo_o vbn vcn ena pda vdl 0 outstage

* ---- core: both DACs, codes and sign bits at VDDA levels with 0.5 ns edges (code lines), from
* 208.2 ns (the word: its edge starts as ENA's does, through XLrf) ----
Vc    cw  0 pwl(0 0 208.2n 0 208.7n {vdd})
Vcb   cwb 0 pwl(0 {vdd} 208.2n {vdd} 208.7n 0)
* one unit (bit 0 of the I DAC) on its own meter: its current is the figure
Vtu   tu 0 0.65
Vtt   tt 0 0.65
XDI cw cw cw cwb cwb cwb vbn vcn tu tt tt pda 0 dac
XDQ cw cw cw cwb cwb cwb vbn vcn tt tt tt pda 0 dac
* core wire (extraction)
Cxbn vbn 0 175f
* core wire (extraction)
Cxcn vcn 0 77f
* wire estimate
Cw_vbn vbn 0 50f
* wire estimate
Cw_vcn vcn 0 50f
* VB1: centre-tap bypass, wires, lower pairs' base current
XCcti vb1 0 cap_cmim w=20u l=20u
XCctq vb1 0 cap_cmim w=20u l=20u
* core wire (extraction)
Cxb1 vb1 0 116f
* wire estimate
Cw_vb1 vb1 0 50f
Vsb1  vb1 bb1 0
* its collector at the quad emitters' 1.43 V (typ, cells/gilbert.spice), not at VDDA: 1.8 V of VCE
* would bring avalanche current out of its base
Vxb1  xb1 0 1.43
XQb1  xb1 bb1 eb1 0 npn13G2 Nx=1
Ieb1  eb1 0 pwl(0 0 208.2n 0 208.7n 0.3m)
Fb1   vb1 0 Vsb1 27
* quad base lines (per cell SP and SN) behind the sign switches; sign bits clear until the word
XSIPH qip cwb vqh vdl sg13_hv_pmos w=16u l=0.45u ng=4
XSIPL qip cw  vql vdl sg13_hv_pmos w=16u l=0.45u ng=4
XSINH qin cw  vqh vdl sg13_hv_pmos w=16u l=0.45u ng=4
XSINL qin cwb vql vdl sg13_hv_pmos w=16u l=0.45u ng=4
XSQPH qqp cwb vqh vdl sg13_hv_pmos w=16u l=0.45u ng=4
XSQPL qqp cw  vql vdl sg13_hv_pmos w=16u l=0.45u ng=4
XSQNH qqn cw  vqh vdl sg13_hv_pmos w=16u l=0.45u ng=4
XSQNL qqn cwb vql vdl sg13_hv_pmos w=16u l=0.45u ng=4
XCIP qip 0 cap_cmim w=13u l=13u
XCIN qin 0 cap_cmim w=13u l=13u
XCQP qqp 0 cap_cmim w=13u l=13u
XCQN qqn 0 cap_cmim w=13u l=13u
* core wire (extraction)
Cxip qip 0 70f
* core wire (extraction)
Cxin qin 0 70f
* core wire (extraction)
Cxqp qqp 0 70f
* core wire (extraction)
Cxqn qqn 0 70f
* core wire (extraction)
Cxqh vqh 0 20f
* core wire (extraction)
Cxql vql 0 36f
Vsqh  vqh bqh 0
XQqh  vdl bqh eqh 0 npn13G2 Nx=1
Ieqh  eqh 0 pwl(0 0 208.2n 0 208.7n 0.3m)
Fqh   vqh 0 Vsqh 27
* TIE: tie-switch gates as capacitance, core line (extraction), wire estimate
Cgti  tie 0 56f
* core wire (extraction)
Cxti  tie 0 119f
* wire estimate
Cw_tie tie 0 50f
* PDA: the core's power-down gates as capacitance and its line (extraction)
Cgpd  pda 0 20f
* core wire (extraction)
Cxpd  pda 0 172f

.ic v(vbn)=0 v(vcn)=0 v(vb1)=0 v(vqh)=0 v(vql)=0 v(vbo)=0
.tran 0.05n 400n 0 0.1n

.control
run
* release: PDA falls through half VDDA; the RF enable: ENA rises through it
let vh = v(vdda)[0]/2
meas tran t_rel when v(pda)=vh fall=1 from=199n
meas tran t_ena when v(ena)=vh rise=1 from=199n
* the word's edge starts at 208.2 ns (the code sources)
let t_word = 208.2e-9
let w_rel = t_rel + 5n
let w_ena = t_ena + 5n
let rel_ns = (t_ena - t_rel)*1e9
echo "ena_after_rel_ns = $&rel_ns"
* settled values (average over the last 10 ns)
meas tran vbn_v avg v(vbn) from=390n to=400n
meas tran vcn_v avg v(vcn) from=390n to=400n
meas tran vb1_v avg v(vb1) from=390n to=400n
meas tran vqh_v avg v(vqh) from=390n to=400n
meas tran vql_v avg v(vql) from=390n to=400n
meas tran vbo_v avg v(vbo) from=390n to=400n
* per-line settling: latest time outside 1 % of the final value, from release (ts_, settle_ns:
* the worst line); before the word, outside 1 % of the value just before it (tp_, settle_pre_ns:
* from release, the settling from 0 V); after the word, outside 1 % of the final value (tw_,
* settle_word_ns: from its edge, the recovery from the units' and the output stage's connection
* and the base currents it brings)
let tl = 0
let tlp = 0
let tlw = 0
foreach ln vbn vcn vb1 vqh vql vbo
  meas tran vf_$ln avg v($ln) from=390n to=400n
  let e = abs(v($ln) - vf_$ln) gt (0.01*vf_$ln)
  let tt = (vecmax(time * e) - t_rel)*1e9
  meas tran vp_$ln avg v($ln) from=207.2n to=208.2n
  let ep = abs(v($ln) - vp_$ln) gt (0.01*vp_$ln)
  let tp = (vecmax(time * ep * (time lt t_word)) - t_rel)*1e9
  let tw = (vecmax(time * e * (time gt t_word)) - t_word)*1e9
  if tw < 0
    let tw = 0
  end
  echo "ts_$ln = $&tt"
  echo "tp_$ln = $&tp"
  echo "tw_$ln = $&tw"
  if tt > tl
    let tl = tt
  end
  if tp > tlp
    let tlp = tp
  end
  if tw > tlw
    let tlw = tw
  end
end
echo "settle_ns = $&tl"
echo "settle_pre_ns = $&tlp"
echo "settle_word_ns = $&tlw"
* power-down window (the reference mirror sees IREF pulled to VDDA)
meas tran ivdd_pd avg i(vdd) from=150n to=195n
meas tran iref_pd avg i(vmi) from=150n to=195n
meas tran iref_pd_v avg v(iref) from=150n to=195n
let pd = (abs(ivdd_pd) + abs(iref_pd))*1e6
echo "pd_ua = $&pd"
let irpd = abs(iref_pd)*1e9
echo "iref_pd_na = $&irpd"
* HBT |VBE| in power-down (VCN follower and its replica diode)
let vbeq = v(xdut.bcn) - v(vcn)
meas tran vbe_qcn max vbeq from=150n to=195n
let vber = v(xdut.bcn) - v(xdut.ecn)
meas tran vbe_qcr max vber from=150n to=195n
* VCE of the VCN follower once settled (bound 1.5 V)
let vceq = v(vdda) - v(vcn)
meas tran vce_qcn_v max vceq from=300n to=400n
* active currents
meas tran ivdd_on avg i(vdd) from=390n to=400n
meas tran iref_on avg i(vmi) from=390n to=400n
meas tran iu avg i(vtu) from=390n to=400n
let iu_ma = iu*1e3
echo "iunit_ma = $&iu_ma"
let ion = abs(ivdd_on)*1e3
echo "active_ma = $&ion"
let irn = iref_on*1e6
echo "iref_on_ua = $&irn"
* the lines' base-current loads once the word is on (28 devices each)
meas tran ibb1 avg i(vsb1) from=390n to=400n
meas tran ibqh avg i(vsqh) from=390n to=400n
let ib1u = 28*ibb1*1e6
let ibqu = 28*ibqh*1e6
echo "ib_vb1_ua = $&ib1u"
echo "ib_vqh_ua = $&ibqu"
* the output stage's VBO current once biased (its CE pair's base current)
meas tran ivbo avg i(vmo) from=390n to=400n
let ivbou = ivbo*1e6
echo "vbo_load_ua = $&ivbou"
* after the boost: the largest deviation of VBN from its final value from 5 ns after release to
* 250 ns, and of the DAC unit's current from 5 ns after ENA (the word) to 250 ns, in % (the
* units' connection at the word moves VBN; a VBN that lands high shows as a current overshoot
* that decays at VBN's own time constant)
meas tran vbn_hi max v(vbn) from=$&w_rel to=250n
meas tran vbn_lo min v(vbn) from=$&w_rel to=250n
let vdh = abs(vbn_hi/vf_vbn - 1)*100
let vdl = abs(vbn_lo/vf_vbn - 1)*100
let vbd = vdh
if vdl > vdh
  let vbd = vdl
end
echo "vbn_dev_pct = $&vbd"
meas tran iu_hi max i(vtu) from=$&w_ena to=250n
meas tran iu_lo min i(vtu) from=$&w_ena to=250n
let idh = abs(iu_hi/iu - 1)*100
let idl = abs(iu_lo/iu - 1)*100
let iud = idh
if idl > idh
  let iud = idl
end
echo "iunit_dev_pct = $&iud"
.endc
.end
