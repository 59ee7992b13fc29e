* balun: lumped model of a centre-tapped transformer balun at 61 GHz (rovingbeam).
* Stands for a stacked-metal transformer outside the drawn core; only L, K, C, R.
* Ports: P single-ended primary (other end at VSS), SP/SN differential secondary,
* CT secondary centre tap, VSS ground.
* Parameters:
*   lp  primary inductance                       ls  secondary inductance SP to SN
*   k   primary-to-whole-secondary coupling      kc  coupling of the two secondary halves
*   q   inductor Q at 61 GHz (series R = w0*L/q) cp  shunt C at P (winding + pad)
*   cs  shunt C from SP and from SN to VSS (winding to substrate)
* The secondary is two halves lh = ls/(2*(1+kc)) each (so SP-SN totals ls); each half
* couples to the primary with kh = k*sqrt((1+kc)/2), which gives k to the whole.
* Uses (values on the instance line of the top level):
*   input baluns I and Q:  lp=240p ls=480p k=0.8 kc=0.6 q=15 cp=40f cs=0
*     (secondary SP-CT, SN-CT terminated in 50 ohm rppd each; CT = VB1, bypassed)
*   output balun:          lp=45p ls=200p k=0.8 kc=0.6 q=15 cp=0 cs=65f
*     (used reversed: SP/SN = outstage collectors, CT = VDDA, P = RFOUT; cs = winding plus
*     tuning capacitance, resonating ls with the ~6 fF cascode collectors at 61 GHz;
*     lp sets ~70 ohm per collector side, the most the 1.5 V VCE bound allows)
.subckt balun P SP SN CT VSS lp=240p ls=480p k=0.8 kc=0.6 q=15 cp=40f cs=1e-18
.param lh={ls/(2*(1+kc))}
.param kh={k*sqrt((1+kc)/2)}
.param w0={2*3.14159265*61e9}
* primary winding P -> VSS
Lp P rp {lp}
Rp rp VSS {w0*lp/q}
* secondary halves: SP -> CT and CT -> SN (same winding sense)
Ls1 SP rs1 {lh}
Rs1 rs1 CT {w0*lh/q}
Ls2 CT rs2 {lh}
Rs2 rs2 SN {w0*lh/q}
K1 Lp Ls1 {kh}
K2 Lp Ls2 {kh}
K3 Ls1 Ls2 {kc}
Cp P VSS {cp}
Csp SP VSS {cs}
Csn SN VSS {cs}
.ends balun
