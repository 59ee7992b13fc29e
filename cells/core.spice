* rovingbeam core: I and Q Gilbert cells with their 3-bit DACs, collectors summed on OUTP/OUTN,
* sign select of each cell by hv pMOS switches on its quad base lines.
* Sign: SI high (SIB low) -> QIP = VQH, QIN = VQL (positive I weight); SI low -> swapped.
* Same for Q with SQ/SQB. Quad base lines are RF ground (cap_cmim) and go to VSS in power-down.
* Regular on purpose: the level laid out later (common-centroid DAC units, slices in rows).
.subckt core INIP ININ INQP INQN OUTP OUTN SI SIB SQ SQB
+ CI0 CI1 CI2 CI0B CI1B CI2B CQ0 CQ1 CQ2 CQ0B CQ1B CQ2B
+ VBN VCN VQH VQL PDA VDDA VSS

* ---- cell I ----
XGI INIP ININ QIP QIN OUTP OUTN TI0 TI1 TI2 PDA VDDA VSS gilbert
XDI CI0 CI1 CI2 CI0B CI1B CI2B VBN VCN TI0 TI1 TI2 PDA VSS dac
* ---- cell Q ----
XGQ INQP INQN QQP QQN OUTP OUTN TQ0 TQ1 TQ2 PDA VDDA VSS gilbert
XDQ CQ0 CQ1 CQ2 CQ0B CQ1B CQ2B VBN VCN TQ0 TQ1 TQ2 PDA VSS dac

* ---- sign select: hv pMOS passes 2.25 V from a 0 V gate (an nMOS could not from 2.5 V) ----
* 16u/0.45u: ~0.5 kohm at 2.25 V of VSG; with the 0.25 pF line that is 0.13 ns, so a sign
* change settles well inside a state (a first cut of 4u on 0.94 pF took about 4 ns: func, typ);
* carries only base current (<10 uA)
XSIPH QIP SIB VQH VDDA sg13_hv_pmos w=16u l=0.45u ng=4
XSIPL QIP SI  VQL VDDA sg13_hv_pmos w=16u l=0.45u ng=4
XSINH QIN SI  VQH VDDA sg13_hv_pmos w=16u l=0.45u ng=4
XSINL QIN SIB VQL VDDA sg13_hv_pmos w=16u l=0.45u ng=4
XSQPH QQP SQB VQH VDDA sg13_hv_pmos w=16u l=0.45u ng=4
XSQPL QQP SQ  VQL VDDA sg13_hv_pmos w=16u l=0.45u ng=4
XSQNH QQN SQ  VQH VDDA sg13_hv_pmos w=16u l=0.45u ng=4
XSQNL QQN SQB VQL VDDA sg13_hv_pmos w=16u l=0.45u ng=4

* ---- quad base lines: RF ground, 13u x 13u cap_cmim = 0.25 pF (10 ohm at 61 GHz, against the
* quad's emitter impedance of about 90 ohm a unit); small, so a sign change moves little charge
* (75 fC) through the switches and out of VQH and VQL ----
XCIP QIP VSS cap_cmim w=13u l=13u
XCIN QIN VSS cap_cmim w=13u l=13u
XCQP QQP VSS cap_cmim w=13u l=13u
XCQN QQN VSS cap_cmim w=13u l=13u

* ---- power-down: quad base lines to VSS (the pMOS cannot pass below |Vtp|); 2u discharges
* 0.25 pF from 2.25 V in under 1 ns ----
XPIP QIP PDA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPIN QIN PDA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPQP QQP PDA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPQN QQN PDA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* ---- wiring: the core is drawn (layout/core.tcl); every bench simulates its extraction (the
* macro's benches: signoff's extraction with each transistor's fingers merged, layout/lean.tcl;
* signoff/core.toml: signoff's own), so this schematic carries no wire estimates ----
.ends core
