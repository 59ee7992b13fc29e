* rovingbeam: npn13G2 Gilbert cell built of binary slices at one current density (review R1).
* Slice b = 2^b identical units on tail T[b]; the DAC gives T[b] 2^b x 0.6 mA when bit b is set.
* A code n changes how many units conduct, never a device's current density, so the weight
* w(n) ~ n w(1) in magnitude and phase (an npn13G2 pair's gain and phase move with density).
* Units rather than Nx = 2^b devices: the model's Nx scaling is not exact (cje ~ Nx^0.975,
* rb ~ Nx^-0.95, cjcp ~ Nx^0.8), units are exact and give a regular common-centroid array.
* DC (typ): bases INP/INN at VB1 = 1.5 V, T ~0.68 V; quad bases SP/SN at VQH = VDDA-0.25 V and
* VQL = VQH-0.3 V (the sign); quad emitters X ~1.43 V; collectors OUTP/OUTN at VDDA via the
* top level's inductors. VCE: quad ~1.07 V, lower pair ~0.75 V (limit 1.5 V).
* Power-down (TIE high, specification: every HBT base switched to its emitter): each quad-emitter
* node is tied to SN, a base line of its own quads, and each tail node to VB1, the
* lower pair's base bias (the baluns' centre taps carry it to INP/INN); the bias block then pulls
* VB1, and the core SP/SN, to VSS, and the emitters follow their bases down. TIE closes 2 to
* 3 ns after the RF enable falls (bias block), when every tail is off, so no emitter is pulled
* below a base that is still up; at wake it stays closed until the RF enable rises, so every
* emitter rises with its base and none is charged through a quad from VDDA (architecture,
* "Wake and sleep", revision 2; design review R17). The quads on SP (Q3, Q6) are not tied to
* their emitters: SP falls to VSS by its own stack (cells/core.spice), beside SN.

* One unit: lower pair + quad, 6 x npn13G2 Nx=1, 0.3 mA a device when on (0.6 mA tail).
.subckt gilbert_unit INP INN SP SN OUTP OUTN T VB1 TIE VSS
* lower pair: Nx=1 at 0.3 mA, the density that every slice shares
XQ1 X1 INP T VSS npn13G2 Nx=1
XQ2 X2 INN T VSS npn13G2 Nx=1
* quad (sign commutator, bases on DC lines): Nx=1, same density as the lower pair
XQ3 OUTP SP X1 VSS npn13G2 Nx=1
XQ4 OUTN SN X1 VSS npn13G2 Nx=1
XQ5 OUTP SN X2 VSS npn13G2 Nx=1
XQ6 OUTN SP X2 VSS npn13G2 Nx=1
* power-down ties of both quad emitters to SN: while TIE is high the controller holds the sign
* bits cleared, so SN sits on VQH and SP on VQL (or both at VSS), and every quad has VBE = 0 (Q4,
* Q5 on SN) or VQL - VQH < 0 (Q3, Q6 on SP), whatever a tie lags its line as the lines rise. (X1
* tied to SP left Q4 at SN - SP plus that lag: 1.78 V VCE at over 1 uA in a wake, pdentry, fast;
* 1.40 V worst in the core with both on SN, on a lower pair.) Minimum hv width (0.3u), ~0.3 fF
* of junction on the RF node as the pull-downs to VSS had (off while biased: gate at 0 V, both
* ends above 1.4 V)
XPX1 X1 TIE SN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XPX2 X2 TIE SN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* power-down tie of the tail (common-mode node) to VB1, where the lower bases sit; one a unit
* keeps the slices exact. Off while biased (VGS = -0.68 V: gate 0, T 0.68 V, VB1 1.5 V)
XPT T TIE VB1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends gilbert_unit

.subckt gilbert INP INN SP SN OUTP OUTN T0 T1 T2 VB1 TIE VDDA VSS
* slice 0: 1 unit on T0 (0.6 mA)
XS0_0 INP INN SP SN OUTP OUTN T0 VB1 TIE VSS gilbert_unit
* slice 1: 2 units on T1 (1.2 mA)
XS1_0 INP INN SP SN OUTP OUTN T1 VB1 TIE VSS gilbert_unit
XS1_1 INP INN SP SN OUTP OUTN T1 VB1 TIE VSS gilbert_unit
* slice 2: 4 units on T2 (2.4 mA)
XS2_0 INP INN SP SN OUTP OUTN T2 VB1 TIE VSS gilbert_unit
XS2_1 INP INN SP SN OUTP OUTN T2 VB1 TIE VSS gilbert_unit
XS2_2 INP INN SP SN OUTP OUTN T2 VB1 TIE VSS gilbert_unit
XS2_3 INP INN SP SN OUTP OUTN T2 VB1 TIE VSS gilbert_unit
.ends gilbert
