* outstage: cascode differential output stage of rovingbeam (IHP SG13G2), a 50 ohm driver.
* INP/INN: core output nodes (at VDDA DC through the load inductors), AC-coupled here.
* OUTP/OUTN: cascode collectors into the output balun's secondary (centre tap at VDDA).
* VBO 1.5 V CE base bias; VCB (VDDA - 0.25 V) is no longer used here: the cascode base cb is
* made inside from VDDA (see below); VBN/VCN tail mirror/cascode gates.
* ENA high: tail on; PDA high: power-down (every HBT base at its emitter, nothing conducts).
* Current: 7.2 mA tail (12 DAC units of 0.6 mA), 3.6 mA per side.
*
* Gain, headroom, match (architecture revision 2, "Gain at 61 GHz"; design review R10, R19):
* - emitter degeneration (rppd, 15 ohm a side): the stage's gain is about R_L/(re + R_E),
*   less of it moves with 1/T, and the pair stays linear to a larger input;
* - cascode base at VDDA: the cascode's DC VCE is VBE alone (1.0 V at the cold, high-VBE end,
*   0.78 V fast-hot), 0.25 V more swing under 1.4 V than with VCB;
* - rppd shunts from each collector to VDDA: a resistive 50 ohm output match through the balun
*   (the cascode collectors alone are nearly open: S22 was about -3 dB).
*
* Wake and power-down order (design review R16, R17): the cascode emitters xp/xn must never be
* charged, and the CE pair never conduct, through a cascode at high VCE.
* - power-down (ENA low, PDA high): cb at VSS through Rcd, xp/xn switched to cb (every cascode
*   base at its own emitter), CE bases and the tail node at VSS;
* - wake, PDA low and ENA still low: cb, with xp/xn tied to it, rises to a pre-level about
*   0.5 VDDA (Rcu over Rcd, 1.3 ns): the cascodes see VBE = 0, the CE pair charges its tail node
*   with its collectors at the pre-level (VCE under 1.35 V);
* - ENA rises: the ties open and Rcd is cut at once, cb goes to VDDA through Mcu (0.3 ns) while
*   the tail's gate takes about 1 ns to reach the tail threshold, so the cascodes take their
*   current with xp already at the pre-level: VCE = VDDA - xp, at most about 1.3 V;
* - power-down entry (ENA falls with PDA rising): the tail gate is cut in about 0.3 ns (Ms2);
*   the ties and Rcd act only after a slow-rising gate (xs, about 1 ns), so cb is still at
*   VDDA while the tail current dies, then falls with its emitters tied to it.
.subckt outstage INP INN OUTP OUTN VBO VCB VBN VCN ENA PDA VDDA VSS
* ---- input coupling and CE base bias -------------------------------------------------
* 400 fF (16.3 um square, 1.5 fF/um2): about 10x the CE input capacitance, ~10 % divider loss
XCip INP bp cap_cmim w=16.3u l=16.3u
XCin INN bn cap_cmim w=16.3u l=16.3u
* 2 kohm base feed from VBO: light load on the 61 GHz tank, 20 mV drop at 10 uA base current,
* 2k x 0.4p = 0.8 ns wake
XRbp VBO bp VSS rppd w=1u l=7.5u b=0
XRbn VBO bn VSS rppd w=1u l=7.5u b=0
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
* Mcu: the feed while ENA is high: 56u pMOS, about 150 ohm, so cb reaches VDDA in about 0.3 ns
* after ENA rises; base current (7.2 mA / beta) drops a few mV
XMcu cb enb VDDA VDDA sg13_hv_pmos w=56u l=0.45u ng=8
* pre-level divider while PDA is low and ENA low: Rcu (1.2 kohm, through Mpu, off in power-down)
* over Rcd (1.3 kohm, through Mcd, gate xs): cb about 0.52 VDDA, 1.3 ns, about 1 mA while it lasts
XMpu cu PDA VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XRcu cu cb VSS rppd w=1u l=4.5u b=0
XRcd cb cd VSS rppd w=1u l=4.9u b=0
XMcd cd xs VSS VSS sg13_hv_nmos w=4u l=0.45u
* ties of the cascode emitters to cb (gate xs): 4u hv nMOS, off while ENA is high (their
* off capacitance, a few fF, sits on the low-impedance cascode emitters)
XMtp xp xs cb VSS sg13_hv_nmos w=4u l=0.45u
XMtn xn xs cb VSS sg13_hv_nmos w=4u l=0.45u
* xs: not ENA, falling at once (4u nMOS) and rising slowly (1u x 1u pMOS, about 50 uA, into the ties' and
* Mcd's gates, about 1 ns), so that the ties close only after the tail is cut
XMx1 xs ENA VDDA VDDA sg13_hv_pmos w=1u l=1u
XMx2 xs ENA VSS VSS sg13_hv_nmos w=4u l=0.45u
* ---- tail: 12 DAC units under a cascode ----------------------------------------------------
* mirror: 12 x the DAC unit (W=50u L=0.5u ng=10, 0.6 mA at VBN); no matching needed, m= is fine
XMm mid VBN VSS VSS sg13_hv_nmos w=50u l=0.5u ng=10 m=12
* cascode: 24 units (2x the mirror): low VGS so the mirror keeps ~0.4 V VDS under the
* tail node (VBO - VBE - 0.08 V); gate switched between VCN (ENA high) and VSS (ENA low)
XMc tail gc mid VSS sg13_hv_nmos w=50u l=0.5u ng=10 m=24
* ENA inverter: drives the tail pull-down, the transmission gate's pMOS and Mcu (about 0.2 pF)
XMi1 enb ENA VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=2
XMi2 enb ENA VSS VSS sg13_hv_nmos w=4u l=0.45u
* transmission gate VCN -> gc: nMOS (gate ENA) beside pMOS (gate enb, n-well on VCN), 16u + 32u,
* about 350 ohm near VCN; gc (24 units, ~3 pF) settles in about 3 ns by estimate (with a 4u
* nMOS alone, body effect leaving it ~0.4 V of overdrive, the wake's gain rose in two steps over
* about 10 ns after release: func, typ)
XMs1 gc ENA VCN VSS sg13_hv_nmos w=16u l=0.45u ng=2
XMs3 gc enb VCN VCN sg13_hv_pmos w=32u l=0.45u ng=4
* pull-down of gc when ENA is low: cuts the tail without touching VBN; 24u (about 150 ohm on
* ~3 pF) so the tail is off well before cb may fall at a power-down entry
XMs2 gc enb VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
* ---- power-down clamps (PDA high) ----------------------------------------------------------
* small (1u): only to hold nodes at VSS; their off capacitance sits on RF nodes
XMp1 bp PDA VSS VSS sg13_hv_nmos w=1u l=0.45u
XMp2 bn PDA VSS VSS sg13_hv_nmos w=1u l=0.45u
* tail: 10u, the 24-unit cascode's overlap kicks the tail ~0.1 V below VSS when gc falls
XMp5 tail PDA VSS VSS sg13_hv_nmos w=10u l=0.45u
.ends outstage
