* outstage: cascode differential output stage of rovingbeam (IHP SG13G2), a 50 ohm driver.
* INP/INN: core output nodes (at VDDA DC through the load inductors), AC-coupled here.
* OUTP/OUTN: cascode collectors into the output balun's secondary (centre tap at VDDA).
* VBO 1.5 V CE base bias; the cascode base cb is made inside from VDDA (see below); VBN/VCN
* tail mirror/cascode gates.
* ENA high: tail on; PDA high: power-down (each HBT's base switched to its own emitter, nothing
* conducts).
* Current: 7.2 mA tail (12 DAC units of 0.6 mA), 3.6 mA per side.
*
* Gain, headroom, match (architecture revision 2, "Gain at 61 GHz"; design review R10, R19):
* - emitter degeneration (rppd, 15 ohm a side): the stage's gain is about R_L/(re + R_E),
*   less of it moves with 1/T, and the pair stays linear to a larger input;
* - cascode base at VDDA: the cascode's DC VCE is VBE alone (1.0 V at the cold, high-VBE end,
*   0.78 V fast-hot), 0.25 V more swing under 1.4 V than with a base at VDDA - 0.25 V;
* - rppd shunts from each collector to VDDA: a resistive 50 ohm output match through the balun
*   (the cascode collectors alone are nearly open: S22 was about -3 dB).
*
* Wake and power-down order (design review R16, R17). The HBT probe counts a device from 1 uA of
* collector current, its junction charging included, so no node of this stage may move fast
* while a device across it sits above 1.4 V VCE. Signals: enb = not ENA (fast), xs = not ENA
* with a slow rise (about 1.5 ns), xsb = not xs, pdab = not PDA.
* - power-down: cb at VDDA (Rcu), the cascode emitters xp/xn tied to cb by long pMOS (Mwp/Mwn,
*   every cascode base at its own emitter), each CE base switched to its own emitter (Mpp/Mpn,
*   gate PDA: the pMOS ties Mbp/Mbn pass nothing at 0 V), the bases at VSS through their clamps
*   (Mp1/Mp2) and the tail node on VBO = VSS through Mv2 and Mp5; nothing conducts, no supply
*   current flows;
* - wake, PDA low and ENA still low: Rcd (through Mcd1/Mcd2) pulls cb down to a pre-level of
*   about 0.56 VDDA (about 1.5 ns) and the pMOS ties (Mtp1-3, Mtn1-3) hold xp/xn on it: the
*   cascodes see VBE = 0; the CE pair's tail node and bases follow VBO, so the CE pair sees
*   VBE = 0 too, whatever the race between cb's fall and VBO's rise;
* - ENA rises: the ties open at once (gate ENA), Rcd is cut (enb) and Mcu lifts cb to VDDA
*   (0.4 ns), before the tail's gate reaches its threshold (about 0.7 ns): the cascodes take
*   their current with xp near the pre-level, VCE = VDDA - xp, and the CE pair with its emitters
*   coming down from VBO; outseq: 1.45 V at fast, 1.43 V at slow (at most 1.5 V; 2026-12-22);
* - power-down entry (ENA falls with PDA rising): the tail gate is cut in about 0.3 ns (Ms2,
*   48u) as the CE ties close; cb stays at VDDA; the CE bases and the tail node fall with VBO,
*   so the CE pair stays off while xp drifts up to cb through the long ties.
.subckt outstage INP INN OUTP OUTN VBO VBN VCN ENA PDA VDDA VSS
* ---- input coupling and CE base bias -------------------------------------------------
* 400 fF (16.3 um square, 1.5 fF/um2): about 10x the CE input capacitance, ~10 % divider loss
XCip INP bp cap_cmim w=16.3u l=16.3u
XCin INN bn cap_cmim w=16.3u l=16.3u
* 4 kohm base feed from VBO: light load on the 61 GHz tank, 40 mV drop at 10 uA base current;
* 4k x 0.45p = 1.8 ns, so that at a power-down entry the CE bases fall behind VBO slowly
* (a 2 kohm feed let the bases' fall drive the CE pair's collector current over 1 uA at 1.9 V
* VCE: outseq-type run, typ)
XRbp VBO bp VSS rppd w=1u l=15u b=0
XRbn VBO bn VSS rppd w=1u l=15u b=0
* ---- common-emitter pair, emitter-degenerated -------------------------------------------
* Nx=3: 1.2 mA per emitter at 3.6 mA, near peak fT; ikf = 6.75 mA keeps it out of high injection
XQ1 xp bp ep VSS npn13G2 Nx=3
XQ2 xn bn en VSS npn13G2 Nx=3
* degeneration: rppd 13u x 0.5u (the shortest rppd), 15 ohm with its heads (2x re at 3.6 mA,
* typ): 55 mV of DC drop leaves the tail mirror its headroom at slow; 13u wide for 3.6 mA
XRep ep tail VSS rppd w=13u l=0.5u b=0
XRen en tail VSS rppd w=13u l=0.5u b=0
* ---- common-base cascode ----------------------------------------------------------------
* Nx=3: same current density as the CE pair; isolates the CE collector from the balun swing
XQ3 OUTP cb xp VSS npn13G2 Nx=3
XQ4 OUTN cb xn VSS npn13G2 Nx=3
* ---- output match: rppd from each collector to the balun's centre-tap supply -------------
* 4u x 2u, 147 ohm a side (op, typ): about the balun's reflected load (lp=60p in cells/afe), so
* the driver looks like 50 ohm at RFOUT: S22 -13.6 dB worst over 57 to 64 GHz and 32 states
* (sweep, typ); no DC (the collectors sit at VDDA less the balun winding's drop)
XRsp OUTP VDDA VSS rppd w=4u l=2u b=0
XRsn OUTN VDDA VSS rppd w=4u l=2u b=0
* ---- cascode base cb ---------------------------------------------------------------------
* 2 pF bypass (36.5 um square) = RF ground at 61 GHz (1.3 ohm)
XCcb cb VSS cap_cmim w=36.5u l=36.5u
* Mcu: the feed while ENA is high: 56u pMOS, about 150 ohm, so cb reaches VDDA in about 0.4 ns
* after ENA rises; base current (7.2 mA / beta) drops a few mV
XMcu cb enb VDDA VDDA sg13_hv_pmos w=56u l=0.45u ng=8
* pre-level: Rcu (2u x 3u, about 410 ohm, always there: cb at VDDA in power-down, no current)
* over Rcd (2u x 2.2u, about 300 ohm, with Mcd1 (gate enb) and Mcd2 (gate pdab), 20u each):
* cb about 0.56 VDDA while PDA and ENA are low, 0.5 ns, about 2.7 mA for those few ns
XRcu VDDA cb VSS rppd w=2u l=3u b=0
XRcd cb cd VSS rppd w=2u l=2.2u b=0
XMcd1 cd enb cd2 VSS sg13_hv_nmos w=20u l=0.45u ng=4
XMcd2 cd2 pdab VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4
* ties of the cascode emitters to cb while PDA and ENA are low: three pMOS in series, n-well on
* cb (no body effect at the 1.4 V pre-level), 20u each (the CE pair's tail-charging current,
* about 60 uA, drops under 0.2 V): gate ENA opens them at once when ENA rises; gates xsb (falls
* 1.5 ns after ENA falls) and PDA keep them open through a power-down entry
XMtp1 xp ENA tp cb sg13_hv_pmos w=20u l=0.45u ng=4
XMtp2 tp xsb tp2 cb sg13_hv_pmos w=20u l=0.45u ng=4
XMtp3 tp2 PDA cb cb sg13_hv_pmos w=20u l=0.45u ng=4
XMtn1 xn ENA tn cb sg13_hv_pmos w=20u l=0.45u ng=4
XMtn2 tn xsb tn2 cb sg13_hv_pmos w=20u l=0.45u ng=4
XMtn3 tn2 PDA cb cb sg13_hv_pmos w=20u l=0.45u ng=4
* long ties (0.45u x 10u pMOS, gate at VSS, near 1 Mohm): the cascode bases at their emitters
* in power-down, slowly (about 50 ns, a few tenths of a uA of junction current on xp/xn at an
* entry) yet within the 150 ns after which the powerdown bench reads |VBE| (with 20u, 0.16 V
* was left at 150 ns: outstage bench, fast); about 1 uA into xp/xn while biased
XMwp xp VSS cb cb sg13_hv_pmos w=0.45u l=10u
XMwn xn VSS cb cb sg13_hv_pmos w=0.45u l=10u
* xs: not ENA, falling at once (4u nMOS) and rising slowly (0.5u x 2u pMOS); xsb its inverse
XMx1 xs ENA VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XMx2 xs ENA VSS VSS sg13_hv_nmos w=4u l=0.45u
XMx3 xsb xs VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMx4 xsb xs VSS VSS sg13_hv_nmos w=1u l=0.45u
* pdab: not PDA, for Mcd2
XMq1 pdab PDA VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XMq2 pdab PDA VSS VSS sg13_hv_nmos w=2u l=0.45u
* ---- tail: 12 DAC units under a cascode ----------------------------------------------------
* mirror: 12 x the DAC unit (W=50u L=0.5u ng=10, 0.6 mA at VBN); no matching needed, m= is fine
XMm mid VBN VSS VSS sg13_hv_nmos w=50u l=0.5u ng=10 m=12
* cascode: 24 units (2x the mirror): low VGS so the mirror keeps ~0.4 V VDS under the
* tail node (VBO - VBE - 0.08 V); gate switched between VCN (ENA high) and VSS (ENA low)
XMc tail gc mid VSS sg13_hv_nmos w=50u l=0.5u ng=10 m=24
* ENA inverter: drives the tail pull-down, the transmission gate's pMOS, Mcu and Mcd1 (about
* 0.35 pF); 24u/12u so enb moves in about 0.2 ns
XMi1 enb ENA VDDA VDDA sg13_hv_pmos w=24u l=0.45u ng=4
XMi2 enb ENA VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2
* transmission gate VCN -> gc: nMOS (gate ENA) beside pMOS (gate enb, n-well on VCN), 16u + 32u,
* about 350 ohm near VCN; gc (24 units, ~3 pF) settles in about 3 ns by estimate (with a 4u
* nMOS alone, body effect leaving it ~0.4 V of overdrive, the wake's gain rose in two steps over
* about 10 ns after release: func, typ)
XMs1 gc ENA VCN VSS sg13_hv_nmos w=16u l=0.45u ng=2
XMs3 gc enb VCN VCN sg13_hv_pmos w=32u l=0.45u ng=4
* pull-down of gc when ENA is low: cuts the tail without touching VBN; 48u so the tail is off
* about 0.5 ns after ENA falls, before the CE bases have fallen far
XMs2 gc enb VSS VSS sg13_hv_nmos w=48u l=0.45u ng=8
* ---- power-down clamps (PDA high) ----------------------------------------------------------
* weak (0.45u x 2u on the CE bases, 0.45u x 8u on the tail node, tens of ns): they only hold
* the nodes at VSS in power-down (with VBO at VSS); at an entry the tail node must fall after
* the bases, or the CE pair would conduct with its collectors high (their off capacitance on
* the RF inputs is under 1 fF, yet without them the gain is 0.03 dB and the phase 0.26 deg
* higher in every state: func slice, typ)
XMp1 bp PDA VSS VSS sg13_hv_nmos w=0.45u l=2u
XMp2 bn PDA VSS VSS sg13_hv_nmos w=0.45u l=2u
* ---- CE pair: each base tied to its emitter, the tail node to VBO, while ENA is low ----------
* (the specification's power-down rule, carried through the wake until ENA). The bias block's
* wake boost brings VBO up in under 1 ns (to 1.8 V at fast before it settles), so the CE bases
* rose in about 0.5 ns while cb (and the cascode emitters tied to it) still fell from VDDA to its
* pre-level: the CE pair charged its tail node from 0 V at 1.96 V VCE and up to 0.18 mA (outseq,
* fast), and a hold of the bases for a fixed time moved the same race to the slow corner (1.80 V).
* Tied, the tail node follows VBO and the CE pair sees VBE = 0 until ENA; at ENA the tail's
* cascode pulls the tail node down from VBO, so the CE pair starts with its emitters near VBO
* and its collectors at the pre-level (VCE near 0 V, then about 1.2 V as cb rises).
* Tail to VBO: pMOS (gate ENA) beside nMOS (gate enb), 8u + 4u, about 0.3 kohm near VBO: the
* tail node (about 1 pF) follows VBO within its wake. Bases to emitters: 2u pMOS (gate ENA),
* only an equaliser (no DC current); each adds about 3 fF on its RF base and emitter.
XMv1 tail ENA VBO VDDA sg13_hv_pmos w=8u l=0.45u ng=2
XMv2 tail enb VBO VSS sg13_hv_nmos w=4u l=0.45u
XMbp bp ENA ep VDDA sg13_hv_pmos w=2u l=0.45u
XMbn bn ENA en VDDA sg13_hv_pmos w=2u l=0.45u
XMp5 tail PDA VSS VSS sg13_hv_nmos w=0.45u l=8u
* ---- CE pair: each base switched to its own emitter in power-down (PDA high) ---------------
* nMOS, gate PDA: on at 0 V, where Mbp/Mbn cannot pass. Minimum hv width: under 1 fF of
* junction on the RF base and emitter, off while biased (gate 0 V, both ends over 0.6 V); it
* opens with PDA at a wake (the wake order above is unchanged) and closes with PDA at an entry,
* beside Mbp/Mbn
XMpp bp PDA ep VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMpn bn PDA en VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends outstage
