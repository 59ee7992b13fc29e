* rovingbeam: 3-bit cascoded current DAC for one Gilbert cell's three slice tails.
* Tail T[b] carries 2^b units of 0.6 mA when code bit C[b] is set, so a code changes how many
* slices conduct, never a device's current density (design review R1).
* The mirror gates stay on VBN always (review R5: a code change dumps no charge into VBN); a
* unit is cut by switching its cascode gate between VCN (bit set) and VSS (bit clear).
* In power-down (PDA high) the controller has cleared every code, so the cascode gates sit on
* VSS and the tails carry no current while VBN is held by the bias block.
* VBN needed: 0.951 V typ (1.015 slow, 0.884 fast) for 0.598 mA a unit; best made from a 1/10
* copy of a whole unit (mirror w=5u l=0.5u under cascode w=10u l=0.45u ng=2 on VCN, mirror gate
* tied to the cascode drain) so the reference mirror sits at the units' VDS.
* VCN needed: 1.23 V typ (1.31 slow, 1.15 fast) = VGS(cascode at 0.6 mA, source at 0.35 V)
* + 0.35 V of mirror VDS; make it from a 1/10 replica of dac_unit's cascode (W=100u L=0.45u ng=20).
* Loads a unit: VBN 100 fF (mirror gate), VCN 72 fF (cascode gate, when its bit is set).
* Tail node T >= 0.5 V keeps the unit within -0.5 % of its current at slow (-0.9 % typ).

* One unit: own instance for matching (each unit is its own mismatch draw; common-centroid later).
.subckt dac_unit T G VBN VSS
* mirror: the fixed unit geometry (bias block's reference is a scaled copy); 0.6 mA at VGS ~0.95 V
XMM M VBN VSS VSS sg13_hv_nmos w=50u l=0.5u ng=10
* cascode: twice the mirror's width at minimum hv L so its VGS is low (~0.88 V): the mirror keeps
* ~0.35 V of VDS and the unit stays in saturation with T down to 0.5 V (-0.9 % at 0.5 V typ)
XMC T G M VSS sg13_hv_nmos w=100u l=0.45u ng=20
.ends dac_unit

.subckt dac C0 C1 C2 C0B C1B C2B VBN VCN T0 T1 T2 PDA VSS
* ---- bit 0: 1 unit on T0 ----
XU0_0 T0 G0 VBN VSS dac_unit
* ---- bit 1: 2 units on T1 ----
XU1_0 T1 G1 VBN VSS dac_unit
XU1_1 T1 G1 VBN VSS dac_unit
* ---- bit 2: 4 units on T2 ----
XU2_0 T2 G2 VBN VSS dac_unit
XU2_1 T2 G2 VBN VSS dac_unit
XU2_2 T2 G2 VBN VSS dac_unit
XU2_3 T2 G2 VBN VSS dac_unit

* ---- cascode-gate switches, one set a bit (no matching needed) ----
* bit set: a transmission gate from VCN to G[b], nMOS (gate C[b]) beside pMOS (gate C[b]B, its
* n-well on VCN). Near VCN the nMOS has only ~0.4 V of overdrive (body effect) and the pMOS
* ~0.5 V, so both are wide: 12u + 24u is about 500 ohm, and G2 (four cascode gates, ~0.5 pF)
* settles to 1 % in about 1.2 ns by estimate (func, typ: code steps settle within about 1 ns). (A first cut with a 2u nMOS in series with a 4u pMOS took 3 to
* 4 ns, longer than the 3 ns a state allows before its phase is read: func, typ.)
XSN0 G0 C0 VCN VSS sg13_hv_nmos w=12u l=0.45u ng=2
XSN1 G1 C1 VCN VSS sg13_hv_nmos w=12u l=0.45u ng=2
XSN2 G2 C2 VCN VSS sg13_hv_nmos w=12u l=0.45u ng=2
XSP0 G0 C0B VCN VCN sg13_hv_pmos w=24u l=0.45u ng=4
XSP1 G1 C1B VCN VCN sg13_hv_pmos w=24u l=0.45u ng=4
XSP2 G2 C2B VCN VCN sg13_hv_pmos w=24u l=0.45u ng=4
* bit clear: pull the cascode gate to VSS; 4u (~700 ohm at VGS 2.5 V): off within ~1 ns
XSF0 G0 C0B VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XSF1 G1 C1B VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XSF2 G2 C2B VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
* power-down: cascode gate to VSS; the controller has cleared the codes (so the transmission
* gates are open) and VCN is pulled down by the bias block; 1u only holds the gate
XSD0 G0 PDA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSD1 G1 PDA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSD2 G2 PDA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends dac
