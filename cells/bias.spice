* rovingbeam: bias block. IREF (50 uA in) -> every bias line of the core and output stage.
*
* Reference: IREF -> nMOS diode (NREF) -> 8x nMOS mirror -> pMOS diode (PREF); pMOS mirrors
* source the reference branches, nMOS mirrors sink the VDDA-referred ones.
*   VBN  replica of a DAC unit (mirror + cascode, 3 units) fed 1.8 mA: one unit = 0.6 mA.
*        Passed to the line by an nMOS switch that opens in power-down (review R5: held).
*   VCN  hv nMOS source follower over a replica of the unit cascode (VGS at unit density,
*        source at 0.4 V of rppd drop): the mirror keeps 0.4 V of VDS (cells/dac). MOS, not an
*        npn: a follower charging VCN from 0 V at wake would see VDDA across it while it conducts
*        (2.7 V VCE in a 45 ns cold-wake run at fast with the HBT probe).
*   VB1, VBO (1.5 V), VQH (VDDA - 0.25 V), VQL (VDDA - 0.55 V): rppd pull-up from VDDA
*        (low R: the line charges from 0 V in a few RC) and a pMOS source-follower shunt
*        (gate on a reference, body on its source) that clamps the line where it belongs and
*        takes the current the load does not. Open loop: no amplifier, nothing to compensate.
*        The lines near VDDA also get an nMOS follower (gate PDA_B) that lifts them to
*        ~VDDA - 1 V within ~1 ns at wake and is off (VGS < 0.55 V) once they settle.
* Wake boost (design review R11): a one-shot from PDA's fall (an rppd-cap_cmim delay and a
* NAND, so it tracks the lines' own RC over the res and cap corners) is on for about 3 ns
* (BST high, BSTB low). Meanwhile each pull-up line gets a second, lower rppd from VDDA (its
* shunt clamps it), VBN gets 1.2 mA into its replica with a switched 2-unit copy of the replica
* mirror, and BCN an nMOS lift. Off in power-down (PDA_B low) and in steady state (DLY low).
* Settling from 0 V to 1 % of the final value before the codes are released (bias bench, tp_):
* typ 4.1 (VQH) to 6.2 ns (VCN), slow 4.6 to 7.0 ns (VBO), fast 3.2 to 6.3 ns (VCN); over the
* plan's 5 ns at every corner (VCN: ECN, which carries the VBN replica's cascode gate, is charged
* by the 240 uA stack). From the codes' release the DAC unit's current is within 0.4 % (typ),
* 0.9 % (slow) and 0.4 % (fast) of its final value after 5 ns (iunit_dev_pct).
* Power-down (PDA = VDDA, PDA_B = 0; the lines follow PDD, PDA delayed by ~3 ns at entry only):
* IREF pulled to VDDA and cut from NREF, NREF -> VSS,
* PREF -> VDDA (every mirror off), pull-up paths opened, lines VB1 VQH VQL VBO VCN and every
* HBT base pulled to VSS; VBN isolated and held on its capacitance.
* Emitter ties (TIE, to the core): TIE = ENAB and ENAB delayed (rppd-cap_cmim, as DLY), so at an
* entry it closes 2 to 3 ns after the RF enable falls, once the DAC tails are off, and at a wake
* it opens as soon as the RF enable rises. While it is high the core ties every quad emitter to
* its quads' base line SN and every tail to VB1, and lets its quad base lines fall with PDA.

.subckt bias IREF PDA PDA_B ENAB VBN VCN VB1 VQH VQL VBO TIE VDDA VSS

* ===================== reference =====================
* IREF pulled to VDDA in power-down: the external pMOS mirror drops out (review R4); small, off-state only
XPIR  IREF PDDB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1
* IREF -> NREF series switch (opens in power-down); 4u: ~0.05 V drop at 50 uA
XSIR  IREF PDDB NREF VSS sg13_hv_nmos w=4u l=0.45u ng=1
* NREF diode at 50 uA, two fingers of 2.5u/0.5u like every NREF mirror (equal fingers: a 2.5u
* mirror against a 5u diode gave 1.5x its current). L=0.5u, not 1u: a quarter of the gate area,
* so NREF is up within 1 ns at wake on 50 uA (3 to 4 ns at L=1u, bias bench, slow)
XMN0  NREF NREF VSS VSS sg13_hv_nmos w=5u l=0.5u ng=2
* NREF to VSS in power-down (every nMOS mirror off); 1u, discharge only
XPNR  NREF PDD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* 8x mirror feeding the pMOS diode: 400 uA, so that PREF settles in about 2 ns under the 238u of
* pMOS mirror gates on it (the VBN replica's 180u feed, the VCN stack's 48u, VG15's 10u)
XMN1  PREF NREF VSS VSS sg13_hv_nmos w=38.4u l=0.5u ng=16
* PREF diode: 400 uA in 40u/0.5u; pMOS mirrors below scale as 10 uA per um. L=0.5u keeps
* PREF's gate load small (it must fall 1.2 V within ~2 ns at wake)
XMP0  PREF PREF VDDA VDDA sg13_hv_pmos w=40u l=0.5u ng=8
* PREF to VDDA in power-down (every pMOS mirror off)
XPPR  PREF PDDB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1

* ===================== VBN: DAC mirror gate =====================
* 1.8 mA into the replica: 180u at 10 uA/um. The replica's 1/gm sets how fast VBN (about 6 pF
* with the line) recovers when the codes connect the units at a wake: their mirror drains step
* from 0 to 0.35 V and the gate charge that they give up lifts VBN, and the tails run high until
* it has settled (the gain's overshoot after the release, which sets the wake)
XMPB  NBA PREF VDDA VDDA sg13_hv_pmos w=180u l=0.5u ng=36
* replica cascode: 3 dac_unit cascodes (300u/0.45u, 60 fingers), gate on ECN (VCN's replica
* node, equal to VCN at DC), not on VCN, which dips by about 30 % at the release and would
* starve it
XMCR  NBA ECN NBM VSS sg13_hv_nmos w=300u l=0.45u ng=60
* replica mirror: 3 dac_unit mirrors (150u/0.5u, 30 fingers of 5u) at 1.8 mA: unit = 0.6 mA
XMBR  NBM NBA VSS VSS sg13_hv_nmos w=150u l=0.5u ng=30
* line switch: on at VGS ~1.5 V (~50 ohm), opens in power-down so VBN is held (review R5). 30u,
* not 10u: VBN's ~6 pF charges from NBA through it, and at 150 ohm the line lagged NBA by 0.2 V
* in the boost and settled with C x (R + 1/gm) of about 3.5 ns after it (bias bench, slow)
XSBN  NBA PDDB VBN VSS sg13_hv_nmos w=30u l=0.45u ng=6
* wake boost: 1.0 to 1.7 mA more into NBA through 1.15 kohm while BSTB is low, taken by a copy
* of two unit mirrors (its drain switched in by BST), so NBA sits near its final density
* while the boost lasts and VBN lands on its value: with the 2x copy VBN ended 1 to 7 % low and
* the unit's current was still 4 to 9 % low 5 ns after release (bias bench, three corners); 4x
* leaves it within 1.2 % there, +1.2 % at typ (3.6x: +2.3 %, 4.4x: -2.4 % at slow; ratios to the
* first cut's half-unit replica: the copy and the boost current are sized to the unit, so the
* replica's size leaves them as they are). The copy's
* switch opens with BST, before the boost current stops: opened after it (BSTD), the copy drew
* VBN 4 % low
XBNP  BNP BSTB VDDA VDDA sg13_hv_pmos w=20u l=0.45u ng=4
XRBN  BNP NBA VSS rppd w=2u l=8.8u b=0
XBNS  NBA BST NBD VSS sg13_hv_nmos w=20u l=0.45u ng=4
XMBB  NBD NBA VSS VSS sg13_hv_nmos w=100u l=0.5u ng=20

* ===================== VCN: cascode gate =====================
* 240 uA into the VCN replica stack: it charges the follower's gate and ECN, which carries the
* VBN replica's 300u cascode gate, from 0 V at wake
XMPC  BCN PREF VDDA VDDA sg13_hv_pmos w=24u l=0.5u ng=4
* nMOS diode, the follower's replica: 240u/0.45u at 240 uA (1 uA/um, near weak inversion, so
* its VGS is low and BCN keeps the pMOS source in saturation at slow); source at ECN = VCN, so
* its body effect equals the follower's
XMCR2 BCN BCN ECN VSS sg13_hv_nmos w=240u l=0.45u ng=48
* replica of the unit cascode fingers (40u/0.45u at 240 uA = unit density 6 uA/um)
XMCC  ECN ECN SCN VSS sg13_hv_nmos w=40u l=0.45u ng=8
* 0.4 V of mirror VDS at 240 uA: 1.67 kohm (w=2u)
XRCN  SCN VSS VSS rppd w=2u l=12.3u b=0
* source follower onto VCN (cascode gates and the reservoir, no DC): 240u/0.45u at 240 uA, the
* density of XMCR2, so VCN = ECN. 240 uA (not 40) for its gm (about 6 mS): the reservoir's 5 pF
* then recovers from the dip of a code change or ENA in about 1 ns, not 5 (the creep after
* release, design review R11). An hv device, so VDDA across it while it charges the line is no
* stress
XMCN  VDDA BCN VCN VSS sg13_hv_nmos w=240u l=0.45u ng=48
* VCN reservoir: 3 pF (45 um square cap_cmim). A code change connects up to seven cascode
* gates (about 0.2 pF each) at 0 V to VCN, and ENA the outstage's (about 3 pF); the reservoir
* keeps the dip a fraction of VCN while the follower recovers it
XCVC  VCN VSS cap_cmim w=45u l=45u
* follower's bias sink: 240 uA at 1.23 V in 5.1 kohm of rppd (a resistor, not a mirror from
* NREF: 48u of mirror gate would slow NREF at wake)
XRNC  VCN VSS VSS rppd w=1u l=19.6u b=0
* wake lift: an nMOS follower from VDDA lifts BCN to about VDDA - 1 V while BST is high (it
* stops there by itself, below BCN's final 1.9 to 2.2 V), so the 240 uA finishes only the last
* 0.8 V; off (gate at 0) after the boost and in power-down. 16u (4u in the first cut): BCN is
* there within ~1 ns of PDA's fall (bias bench, slow)
XLBC  VDDA BST BCN VSS sg13_hv_nmos w=16u l=0.45u ng=4
* wake boost of the stack: while BSTB is low a second 240 uA (XMPC's copy) into BCN, and a
* second rppd beside XRCN (1.3 kohm, switched by BSTD so it opens after that current stops):
* the stack runs at twice the current with about the same BCN (SCN ~45 mV lower makes up for
* the two diodes' larger VGS), so BCN finishes its last 0.8 V about twice as fast and ECN, the
* VBN replica cascode's gate, is up when the boost ends; opened with BST, the rppd would let the
* boost current lift BCN after the boost
* switch of the second 240 uA: 4u drops at most about 0.13 V in the boost (bias bench, slow),
* under the copy's 0.7 V of headroom to BCN
XBCP  BCB BSTB VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XMPCB BCN PREF BCB VDDA sg13_hv_pmos w=24u l=0.5u ng=4
XRCNB SCN BCS VSS rppd w=2u l=9.8u b=0
XBCS  BCS BSTD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
* power-down: follower gate and line to VSS
XPBC  BCN PDD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPCN  VCN PDD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* ===================== shunt references =====================
* VG15: gate of the VB1/VBO shunts, 1.5 V - |VGS(shunt)|: 100 uA into about 3.5 kohm of rppd.
* Low impedance, because the shunts' gate-to-well capacitance couples each line's rise into VG15
* and VB1 and VBO follow it; 52.7u long: VB1 and VBO within 1 mV of their values at 50 uA
* (bias bench, three corners)
XMPG  VG15 PREF VDDA VDDA sg13_hv_pmos w=10u l=0.5u ng=2
XRG   VG15 VSS VSS rppd w=4u l=52.7u b=0
* VGQH: gate of the VQH shunt. 25 uA through 10 kohm from VDDA makes XQH = VDDA - 0.25 V;
* a replica of the shunt (4.5u: the shunts' 5.5 uA/um; well on VDDA like theirs) drops
* |VGS| below it, so the shunts hold their sources at XQH whatever the pMOS threshold. The
* diode makes VGQH a ~5 kohm node: line edges coupled through the shunts' Cgs die in ~1 ns.
* Built at twice that (50 uA: 9u replica, 5u sink, 2u-wide rppd, so XQH is unchanged) and with
* every well of this scheme on VDDA (the shunts' wells were on their lines): a line rising 2 V
* under a well-tied gate lifted VGQH 0.29 V, and the 25 uA sink took ~4 ns to pull it back (the
* lines on VGQH overshot 2 to 5 %, bias bench, slow). On VDDA the wells see the same body bias (the
* replica's source sits at the lines' voltage); XRQH 36.1u and XRQL 90.2u (35u, 84u before)
* take up the few mV that moved, so each line is within 0.3 % of its first-cut value
* The 10 kohm (and VGQL's 22 kohm) is opened in power-down, so that VGQH and VGQL can sit at
* VSS there without a path from VDDA: one switch for both (XSQ, 40u: 13 mV of drop at 75 uA; VQH
* and VQL within 3.1 mV of their values with a 20u switch each: bias bench, three corners)
XSQ   SQ PDD VDDA VDDA sg13_hv_pmos w=40u l=0.45u ng=8
XRQH  SQ XQH VSS rppd w=2u l=36.1u b=0
XRPQ  XQH VGQH VGQH VDDA sg13_hv_pmos w=9u l=0.5u ng=2
XMNQ  VGQH NREF VSS VSS sg13_hv_nmos w=5u l=0.5u ng=2
* VGQH to VSS in power-down: at wake the diode pulls it up (fast, it can source) instead of the
* 25 uA pulling it down from near VDDA
XPGH  VGQH PDD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* VGQL: gate of the VQL shunt, same scheme: 25 uA in 22 kohm = 0.55 V; replica 4.2u (6 uA/um);
* wells on VDDA as VGQH's
XRQL  SQ XQL VSS rppd w=1u l=90.2u b=0
XRPL  XQL VGQL VGQL VDDA sg13_hv_pmos w=4.2u l=0.5u ng=1
XMNL  VGQL NREF VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1
* VGQL to VSS in power-down, as VGQH
XPGL  VGQL PDD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* ===================== VB1 (1.5 V, 2 pF, up to 40 uA) =====================
* pull-up switch, opens in power-down
XSU1  UB1 PDD VDDA VDDA sg13_hv_pmos w=10u l=0.45u ng=2
* 3.75 kohm: 267 uA at 1 V of drop; RC ~8 ns typ, ~11 ns slow-cold (rppd rises when cold)
XRU1  UB1 VB1 VSS rppd w=2u l=27u b=0
* wake boost: 900 ohm more from VDDA while BSTB is low (RC ~1.6 ns with the shunt clamping); 1
* kohm left VB1 10 % low at the boost's end at slow, 800 ohm 9 % high at fast (bias bench)
XBU1  BU1 BSTB VDDA VDDA sg13_hv_pmos w=20u l=0.45u ng=4
XRB1  BU1 VB1 VSS rppd w=2.25u l=7.7u b=0
* shunt: 20u/0.5u, own well on VB1; carries 267 uA minus the load
XSH1  VSS VG15 VB1 VB1 sg13_hv_pmos w=20u l=0.5u ng=4
* power-down pull-down
XPD1  VB1 PDD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* ===================== VBO (1.5 V, 1 pF, up to 40 uA) =====================
* pull-up switch, opens in power-down
XSUO  UBO PDD VDDA VDDA sg13_hv_pmos w=10u l=0.45u ng=2
* 2.2 kohm: 400 uA, so that VBO can charge the output stage's base feeds (1.95 kohm into
* 0.4 pF a side) at wake and when ENA turns the stage on; at 6.5 kohm VBO sagged 0.2 V at ENA and
* took 10 ns back (pdentry, typ). The shunt, 35u, runs at XSH1's density with 40 uA of load
XRUO  UBO VBO VSS rppd w=3u l=23.4u b=0
* wake boost: 445 ohm more while BSTB is low. Hazard: VBO's level in the boost sets where the
* output CE bases (behind their 1.8 ns feed) stand at an early release, and so the CE pair's VCE
* as it turns on (outseq)
XBUO  BUO BSTB VDDA VDDA sg13_hv_pmos w=20u l=0.45u ng=4
XRBO  BUO VBO VSS rppd w=4.5u l=7.7u b=0
XSHO  VSS VG15 VBO VBO sg13_hv_pmos w=35u l=0.5u ng=7
XPDO  VBO PDD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* ===================== VQH (VDDA - 0.25 V, 2 pF, up to 40 uA) =====================
XSUQ  UQH PDD VDDA VDDA sg13_hv_pmos w=20u l=0.45u ng=4
* 1.67 kohm: 150 uA at 0.25 V (shunt 110 uA + 40 uA of load)
XRUQ  UQH VQH VSS rppd w=4u l=24u b=0
* wake boost: 670 ohm more while BSTB is low (500 ohm clamped VQH 2.5 % high at the boost's
* end, decaying in ~2 ns: bias bench, slow)
XBUQ  BUQ BSTB VDDA VDDA sg13_hv_pmos w=40u l=0.45u ng=8
XRBQ  BUQ VQH VSS rppd w=3u l=7.7u b=0
XSHQ  VSS VGQH VQH VDDA sg13_hv_pmos w=20u l=0.5u ng=4
* wake-up lift: nMOS follower, gate PDA_B
XLFQ  VDDA PDA_B VQH VSS sg13_hv_nmos w=5u l=0.45u ng=1
XPDQ  VQH PDD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* ===================== VQL (VDDA - 0.55 V, 2 pF, off quad: ~no current) =====================
XSUL  UQL PDD VDDA VDDA sg13_hv_pmos w=10u l=0.45u ng=2
* 4.6 kohm: 120 uA at 0.55 V, all in the shunt (the off quad draws nothing)
XRUL  UQL VQL VSS rppd w=2u l=35u b=0
* wake boost: 800 ohm more while BSTB is low
XBUL  BUL BSTB VDDA VDDA sg13_hv_pmos w=20u l=0.45u ng=4
XRBL  BUL VQL VSS rppd w=2u l=6.2u b=0
XSHL  VSS VGQL VQL VDDA sg13_hv_pmos w=20u l=0.5u ng=4
XLFL  VDDA PDA_B VQL VSS sg13_hv_nmos w=5u l=0.45u ng=1
XPDL  VQL PDD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* ===================== wake boost one-shot =====================
* DLY follows PDA through rppd and cap_cmim, the materials of the lines' own RC, so the boost
* tracks the lines over the res and cap corners. BS0 = NAND(PDA_B, DLY) is low from PDA falling
* until DLY falls through the NAND's threshold (raised to ~1.3 V by its wide DLY pMOS); two
* inverters square the edge: BST (high while boosting) and BSTB (low while boosting). Off in
* power-down (PDA_B low) and in steady state (DLY low).
XRDL  PDA DLY VSS rppd w=1u l=24u b=0
XCDL  DLY VSS cap_cmim w=16u l=16u
XBP1  BS0 PDA_B VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XBP2  BS0 DLY VDDA VDDA sg13_hv_pmos w=16u l=0.45u ng=2
XBN1  BS0 PDA_B BSN VSS sg13_hv_nmos w=4u l=0.45u ng=1
XBN2  BSN DLY VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XBIP  BST BS0 VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XBIN  BST BS0 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* BSTB drives the boost switches' gates (about 0.3 pF)
XBOP  BSTB BST VDDA VDDA sg13_hv_pmos w=12u l=0.45u ng=2
XBON  BSTB BST VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1
* BSTD: BST delayed by two inverters, for the BCN stack's second rppd, which must open after the
* second 240 uA stops (BSTB)
XBDP  BSTD BSTB VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XBDN  BSTD BSTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* ===================== delayed power-down for the lines (design review R17) =====================
* PDD = PDA and DLY: it follows PDA down at once at wake, but rises only when DLY has charged
* through the half-way point, about 3 ns after PDA at power-down entry (pdentry, typ: the lines
* fall 3.4 ns after PDA). Every line driver, pull-
* down and reference in this block switches on PDD/PDDB, so at entry every base line (VB1 VBO
* VQH VQL) is still driven for those 3 ns, while the codes and ENA (cleared with PD) turn the
* DAC tails off within about 1 ns: the tails are off before any base falls.
* NAND2 (PDDB): a wide pMOS on PDA for the wake edge (PDDB drives about 40 fF of gates plus the
* inverter), a narrow one on DLY and a narrow nMOS stack, so that at entry it switches when DLY
* is near half of VDDA
XDP1  PDDB PDA VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=2
XDP2  PDDB DLY VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XDN1  PDDB PDA DDN VSS sg13_hv_nmos w=2u l=0.45u ng=1
XDN2  DDN DLY VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* PDD drives about 120u of switch gates (about 0.25 pF): it falls within ~0.3 ns at wake
XDIP  PDD PDDB VDDA VDDA sg13_hv_pmos w=12u l=0.45u ng=2
XDIN  PDD PDDB VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2

* ===================== emitter ties (TIE) =====================
* TIE = ENAB and TDL, TDL = ENAB through the DLY network's rppd and cap_cmim, so the delay tracks
* PDD over the res and cap corners. Entry: the controller clears the codes and the RF enable
* together; the cascode gates and the output stage's tail fall within about 1 ns (ENA,
* cells/dac.spice, cells/outstage.spice), and TIE crosses half of VDDA 2.3 ns after ENAB does
* (1.9 fast, 2.8 slow), when no tail conducts, shortly before the lines fall (PDD; VB1 crosses
* its half 4.5 ns after PDA, 3.9 to 5.1). Wake: ENAB stays high from PD's fall to the release
* (7.5 ns in the benches), so the emitters stay tied while the bases rise; ENAB's fall opens the
* ties within 0.5 ns (the wide pMOS on ENAB), as the tails turn on. (Delays from a run of this
* block alone with 0.2 pF on TIE and 2 pF on VB1, at the three corners.) The NAND and inverter
* are static CMOS: no current in power-down.
XRTD  ENAB TDL VSS rppd w=1u l=24u b=0
XCTD  TDL VSS cap_cmim w=16u l=16u
XTP1  TIB ENAB VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XTP2  TIB TDL VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XTN1  TIB ENAB TNN VSS sg13_hv_nmos w=2u l=0.45u ng=1
XTN2  TNN TDL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* TIE drives 42 tie switches of the Gilbert units, four quad-line switches, its line across the
* core (118 fF, extracted) and from this block (about 0.2 pF in all); 4u/2u
XTUP  TIE TIB VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XTDN  TIE TIB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

.ends bias
