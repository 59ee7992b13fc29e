rovingbeam bias block: wake-up settling from 0 V, power-down current and leakage
* Power-down for 200 ns (every line starting at 0 V, VBN included: the cold case after a long
* power-down), then release with 100 ps edges; the lines settle into their loads.
.include cells/bias.spice
.include bench/lib/iref_src.spice
.include cells/dac.spice

Vdd   vdda 0 {vdd}
* the reference source has its own supply so its internal 50 uA is not counted as bias power
Vrs   vref 0 {vdd}
Xref  irs vref 0 iref_src
* IREF current meter
Vmi   irs iref 0
Vpd   pda  0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
Vpdb  pda_b 0 pwl(0 0 200n 0 200.1n {vdd})
* RF enable's complement: released 7.5 ns after PDA, as the controller does at the second edge
Venb  enab 0 pwl(0 {vdd} 207.6n {vdd} 207.7n 0)

Xdut iref pda pda_b enab vbn vcn vb1 vqh vql vbo tie vdda 0 bias

* ---- loads (stand-ins for the core and output stage) ----
* VBN: 14 DAC unit mirrors + the outstage tail (12 units' worth) as real gates, 26 x 50u/0.5u
Xlbn  0 vbn 0 0 sg13_hv_nmos w=50u l=0.5u ng=10 m=25
* one real DAC unit (cells/dac.spice) on VBN and VCN, tail held at 0.65 V: its current is the figure
Vtu   tu 0 0.65
Xunit tu vcn vbn 0 dac_unit
* VCN: ~2 pF of cascode gates (cap_cmim, 1.5 fF/um2)
Xlcn  vcn 0 cap_cmim w=36.5u l=36.5u
* VB1: 2 pF bypass, 40 uA of base current at 1.5 V
Xcb1  vb1 0 cap_cmim w=36.5u l=36.5u
Rlb1  vb1 0 37.5k
* VQH: 2 pF, 40 uA at 2.25 V; VQL: 2 pF, no DC (off quad)
Xcqh  vqh 0 cap_cmim w=36.5u l=36.5u
Rlqh  vqh 0 56k
Xcql  vql 0 cap_cmim w=36.5u l=36.5u
* VBO: 1 pF of line, and the output stage's two base feeds as they are in cells/outstage.spice
* (1.95 kohm of rppd into the base node, whose 0.4 pF coupling cap is an RF short to the core
* output, an AC ground here), 20 uA of base current each
Xcbo  vbo 0 cap_cmim w=25.8u l=25.8u
XRlbp vbo lbp 0 rppd w=1u l=7.5u b=0
Xclbp lbp 0 cap_cmim w=16.3u l=16.3u
Rlbp  lbp 0 75k
XRlbn vbo lbn 0 rppd w=1u l=7.5u b=0
Xclbn lbn 0 cap_cmim w=16.3u l=16.3u
Rlbn  lbn 0 75k
* TIE: the core's tie switches and its line, about 0.15 pF
Xcti  tie 0 cap_cmim w=10u l=10u

.ic v(vbn)=0 v(vcn)=0 v(vb1)=0 v(vqh)=0 v(vql)=0 v(vbo)=0 v(lbp)=0 v(lbn)=0
.tran 0.05n 400n 0 0.1n

.control
run
* settled values (average over the last 10 ns)
meas tran vbn_v avg v(vbn) from=390n to=400n
meas tran vcn_v avg v(vcn) from=390n to=400n
meas tran vb1_v avg v(vb1) from=390n to=400n
meas tran vqh_v avg v(vqh) from=390n to=400n
meas tran vql_v avg v(vql) from=390n to=400n
meas tran vbo_v avg v(vbo) from=390n to=400n
* per-line settling: latest time outside 1 % of the final value; settle_ns is the worst line
let tl = 0
foreach ln vbn vcn vb1 vqh vql vbo
  meas tran vf_$ln avg v($ln) from=390n to=400n
  let e = abs(v($ln) - vf_$ln) gt (0.01*vf_$ln)
  let tt = (vecmax(time * e) - 200.1e-9)*1e9
  echo "ts_$ln = $&tt"
  if tt > tl
    let tl = tt
  end
end
echo "settle_ns = $&tl"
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
* after the boost: the largest deviation of VBN and of the DAC unit's current from their final
* values, 5 to 50 ns after release, in % (a VBN that lands high shows as a current overshoot
* that decays at VBN's own time constant)
meas tran vbn_hi max v(vbn) from=205.1n to=250n
meas tran vbn_lo min v(vbn) from=205.1n to=250n
let vdh = abs(vbn_hi/vf_vbn - 1)*100
let vdl = abs(vbn_lo/vf_vbn - 1)*100
let vbd = vdh
if vdl > vdh
  let vbd = vdl
end
echo "vbn_dev_pct = $&vbd"
meas tran iu_hi max i(vtu) from=205.1n to=250n
meas tran iu_lo min i(vtu) from=205.1n to=250n
let idh = abs(iu_hi/iu - 1)*100
let idl = abs(iu_lo/iu - 1)*100
let iud = idh
if idl > idh
  let iud = idl
end
echo "iunit_dev_pct = $&iud"
.endc
.end
