* rovingbeam: level shifter, 1.2 V logic (VDDL) -> 0 / VDDA line, with both polarities.
* A (from a VDDL standard cell) and its lv-inverted copy drive two wide hv nMOS; a weak
* cross-coupled hv pMOS pair restores the VDDA levels; one hv inverter a side drives the line.
* Y = not X = A, YB = not XB = not A. No static current once switched (only leakage).
* Sizing for design review R6: at slow-cold (VDDL 1.08 V, -40 C) the hv input nMOS has only
* ~0.24 V of overdrive, so the nMOS is ten times the width of the pMOS it must overpower.
* Lean on purpose (design review R12: device evaluation sets the 61 GHz transients' cost): 10
* devices, not 18; the three-inverter taper of the first cut bought 0.1 to 0.3 ns at slow that
* the 4 ns state does not need (lshift bench, slow: A to the later output 1.19 ns for a code
* line of 0.15 pF, 1.56 ns for PDA at 0.6 pF, against 2 ns).
* nbuf scales the output inverters and, by (1+nbuf)/2, the latch: 1 for a code line (0.15 pF),
* 4 for PDA / PDA_B (0.6 pF).
.subckt lshift A Y YB VDDL VDDA VSS nbuf=1
* input complement on VDDL (lv devices: VDDL only); it drives one hv gate
XNI   AB A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPI   AB A VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1
* input pull-downs: 10u/0.45u for a code line (25u for PDA), strong enough at 0.24 V of overdrive
* to beat the pMOS below
XNA   X  A  VSS VSS sg13_hv_nmos w={(1+nbuf)*5e-6} l=0.45u ng={1+nbuf}
XNB   XB AB VSS VSS sg13_hv_nmos w={(1+nbuf)*5e-6} l=0.45u ng={1+nbuf}
* cross-coupled loads: 1u/0.45u (2.5u for PDA), a tenth of the pull-down: they lift the high
* side within ~1 ns once its pull-down lets go
XPA   X  XB VDDA VDDA sg13_hv_pmos w={(1+nbuf)*0.5e-6} l=0.45u ng=1
XPB   XB X  VDDA VDDA sg13_hv_pmos w={(1+nbuf)*0.5e-6} l=0.45u ng=1
* output inverters: 2u/4u per nbuf (pMOS twice as wide for equal edges); 0.15 pF per nbuf in
* ~0.3 ns; no wider, as their gates load X and XB, which only the weak pMOS lift (3u/6u gave
* 1.23 ns for a code line at slow, lshift bench)
XNY   Y  X  VSS VSS sg13_hv_nmos w={nbuf*2e-6} l=0.45u ng={nbuf}
XPY   Y  X  VDDA VDDA sg13_hv_pmos w={nbuf*4e-6} l=0.45u ng={nbuf}
XNYB  YB XB VSS VSS sg13_hv_nmos w={nbuf*2e-6} l=0.45u ng={nbuf}
XPYB  YB XB VDDA VDDA sg13_hv_pmos w={nbuf*4e-6} l=0.45u ng={nbuf}
.ends lshift
