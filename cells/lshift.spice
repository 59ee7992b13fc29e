* rovingbeam: level shifter, 1.2 V logic (VDDL) -> 0 / VDDA line, with both polarities.
* A (from a VDDL standard cell) and its lv-inverted copy drive two wide hv nMOS; a weak
* cross-coupled hv pMOS pair restores the VDDA levels; two hv inverters buffer each side.
* Y = A, YB = not A. No static current once switched (only leakage).
* Sizing for design review R6: at slow-cold (VDDL 1.08 V, -40 C) the hv input nMOS has only
* ~0.24 V of overdrive, so the nMOS is wide and the pMOS it must overpower is narrow and long.
* nbuf scales the output inverters: 1 for a code line (0.15 pF), 4 for PDA / PDA_B (0.6 pF).
.subckt lshift A Y YB VDDL VDDA VSS nbuf=1
* input complement on VDDL (lv devices: VDDL only); 2x a unit inverter, it drives one hv gate
XNI   AB A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPI   AB A VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1
* input pull-downs: 10u/0.45u, strong enough at 0.24 V of overdrive to beat the pMOS below
XNA   X  A  VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XNB   XB AB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
* cross-coupled loads: 0.5u/1u, weak (about 1/10 of the pull-down at slow) yet they lift
* the high side within ~1 ns once its pull-down lets go
XPA   X  XB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XPB   XB X  VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1
* buffers: three inverters a side, tapered (Y = not X = A, YB = not XB)
* stage 1: small (2u/1u, threshold a little low: it catches the slow pMOS-driven rise of X/XB
* early) so X/XB see ~15 fF
XN1Y  Y1 X  VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XP1Y  Y1 X  VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XN1B  B1 XB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XP1B  B1 XB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1
* stage 2: 1u/2u per nbuf (fan-out ~3 to the output stage)
XN2Y  Y2 Y1 VSS VSS sg13_hv_nmos w={nbuf*1e-6} l=0.45u ng=1
XP2Y  Y2 Y1 VDDA VDDA sg13_hv_pmos w={nbuf*2e-6} l=0.45u ng=1
XN2B  B2 B1 VSS VSS sg13_hv_nmos w={nbuf*1e-6} l=0.45u ng=1
XP2B  B2 B1 VDDA VDDA sg13_hv_pmos w={nbuf*2e-6} l=0.45u ng=1
* output stage: 3u/6u per nbuf (pMOS twice as wide for equal edges); 0.15 pF per nbuf in ~0.2 ns
XN3Y  Y  Y2 VSS VSS sg13_hv_nmos w={nbuf*3e-6} l=0.45u ng={nbuf}
XP3Y  Y  Y2 VDDA VDDA sg13_hv_pmos w={nbuf*6e-6} l=0.45u ng={nbuf}
XN3B  YB B2 VSS VSS sg13_hv_nmos w={nbuf*3e-6} l=0.45u ng={nbuf}
XP3B  YB B2 VDDA VDDA sg13_hv_pmos w={nbuf*6e-6} l=0.45u ng={nbuf}
.ends lshift
