* outstage: cascode differential output stage of rovingbeam (IHP SG13G2).
* INP/INN: core output nodes (at VDDA DC through the load inductors), AC-coupled here.
* OUTP/OUTN: cascode collectors into the output balun primary (centre tap at VDDA).
* VBO 1.5 V CE base bias, VCB VDDA-0.25 V cascode base, VBN/VCN tail mirror/cascode gates,
* ENA high: tail on; PDA high: power-down (bases, tail and CE collectors pulled to VSS).
* Current: 7.2 mA tail (12 DAC units of 0.6 mA), 3.6 mA per side.
.subckt outstage INP INN OUTP OUTN VBO VCB VBN VCN ENA PDA VDDA VSS
* ---- input coupling and CE base bias -------------------------------------------------
* 400 fF (16.3 um square, 1.5 fF/um2): about 10x the CE input capacitance, ~10 % divider loss
XCip INP bp cap_cmim w=16.3u l=16.3u
XCin INN bn cap_cmim w=16.3u l=16.3u
* 2 kohm base feed from VBO: light load on the 61 GHz tank, 20 mV drop at 10 uA base current,
* 2k x 0.4p = 0.8 ns wake
XRbp VBO bp VSS rppd w=1u l=7.5u b=0
XRbn VBO bn VSS rppd w=1u l=7.5u b=0
* ---- common-emitter pair ---------------------------------------------------------------
* Nx=3: 1.2 mA per emitter at 3.6 mA, near peak fT; ikf = 6.75 mA keeps it out of high injection
XQ1 xp bp tail VSS npn13G2 Nx=3
XQ2 xn bn tail VSS npn13G2 Nx=3
* ---- common-base cascode ----------------------------------------------------------------
* Nx=3: same current density as the CE pair; isolates the CE collector from the balun swing
XQ3 OUTP cb xp VSS npn13G2 Nx=3
XQ4 OUTN cb xn VSS npn13G2 Nx=3
* cascode base: 3 kohm feed from VCB and a 2 pF bypass (36.5 um square) = RF ground. 6 ns: at
* wake the cascodes charge their emitter nodes (about 30 fF, clamped to VSS in power-down) as cb
* rises, with VDDA across them; at 6 ns the charging current is about 10 uA by estimate
* (30 fF x 2.3 V / 6 ns). With 500 ohm it was over 30 uA at 2.4 V VCE (func cut at 72 ns, fast).
* cb settles (estimate) about 17 ns after VCB, before the controller releases the tail (22 to
* 24 ns); base current 3.6 mA / beta drops about 20 mV.
XRcb VCB cb VSS rppd w=1u l=11.3u b=0
XCcb cb VSS cap_cmim w=36.5u l=36.5u
* ---- tail: 12 DAC units under a cascode ----------------------------------------------------
* mirror: 12 x the DAC unit (W=50u L=0.5u ng=10, 0.6 mA at VBN); no matching needed, m= is fine
XMm mid VBN VSS VSS sg13_hv_nmos w=50u l=0.5u ng=10 m=12
* cascode: 24 units (2x the mirror): low VGS so the mirror keeps ~0.45 V VDS under the
* 0.6 V tail node (VBO - VBE); gate switched between VCN (ENA high) and VSS (ENA low)
XMc tail gc mid VSS sg13_hv_nmos w=50u l=0.5u ng=10 m=24
* ENA inverter: drives the pull-down and the transmission gate's pMOS (about 60 fF)
XMi1 enb ENA VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMi2 enb ENA VSS VSS sg13_hv_nmos w=1u l=0.45u
* transmission gate VCN -> gc: nMOS (gate ENA) beside pMOS (gate enb, n-well on VCN), 16u + 32u,
* about 350 ohm near VCN; gc (24 units, ~3 pF) settles in about 3 ns by estimate (with a 4u
* nMOS alone, body effect leaving it ~0.4 V of overdrive, the wake's gain rose in two steps over
* about 10 ns after release: func, typ)
XMs1 gc ENA VCN VSS sg13_hv_nmos w=16u l=0.45u ng=2
XMs3 gc enb VCN VCN sg13_hv_pmos w=32u l=0.45u ng=4
* pull-down of gc when ENA is low: cuts the tail without touching VBN
XMs2 gc enb VSS VSS sg13_hv_nmos w=4u l=0.45u
* ---- power-down clamps (PDA high) ----------------------------------------------------------
* small (1u): only to hold nodes at VSS; their off capacitance sits on RF nodes
XMp1 bp PDA VSS VSS sg13_hv_nmos w=1u l=0.45u
XMp2 bn PDA VSS VSS sg13_hv_nmos w=1u l=0.45u
XMp3 xp PDA VSS VSS sg13_hv_nmos w=1u l=0.45u
XMp4 xn PDA VSS VSS sg13_hv_nmos w=1u l=0.45u
* tail: 10u, the 24-unit cascode's overlap kicks the tail ~0.1 V below VSS when gc falls
XMp5 tail PDA VSS VSS sg13_hv_nmos w=10u l=0.45u
* cb holds the 2 pF bypass: 10u (~300 ohm) empties it in ~1 ns
XMp6 cb PDA VSS VSS sg13_hv_nmos w=10u l=0.45u
.ends outstage
