* rovingbeam core: I and Q Gilbert cells with their 3-bit DACs, collectors summed on OUTP/OUTN,
* sign select of each cell by hv pMOS switches on its quad base lines.
* Sign: SI high (SIB low) -> QIP = VQH, QIN = VQL (positive I weight); SI low -> swapped.
* Same for Q with SQ/SQB. Quad base lines are RF ground (cap_cmim).
* Power-down (specification: every HBT base switched to its emitter; architecture, "Wake and
* sleep", revision 2): TIE (from the bias block: high from 2 to 3 ns after the RF enable falls
* until it rises again) ties each quad emitter to its quads' base line SN (high while the sign
* bits are cleared) and each tail to VB1 in the Gilbert units, so the emitters follow their bases. A quad base line is pulled to VSS only
* when PDA and TIE are both high (two nMOS in series): at an entry it falls after the tails are
* off and the ties are closed, not while the sign switches still hold it up and a slice's tail
* still conducts; at a wake it is released with PDA and the emitters rise with it, tied, until
* the RF enable turns the tails on. The DAC's cascode gates go to VSS on PDA (cells/dac.spice).
* The quads on SP are not switched to their emitters: SP and SN (their emitters' line) fall to
* VSS through separate stacks, so those quads' VBE is the difference of two lines at VSS.
* Regular on purpose: the level laid out later (common-centroid DAC units, slices in rows).
.subckt core INIP ININ INQP INQN OUTP OUTN SI SIB SQ SQB
+ CI0 CI1 CI2 CI0B CI1B CI2B CQ0 CQ1 CQ2 CQ0B CQ1B CQ2B
+ VBN VCN VB1 VQH VQL PDA TIE VDDA VSS

* ---- cell I ----
XGI INIP ININ QIP QIN OUTP OUTN TI0 TI1 TI2 VB1 TIE VDDA VSS gilbert
XDI CI0 CI1 CI2 CI0B CI1B CI2B VBN VCN TI0 TI1 TI2 PDA VSS dac
* ---- cell Q ----
XGQ INQP INQN QQP QQN OUTP OUTN TQ0 TQ1 TQ2 VB1 TIE VDDA VSS gilbert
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

* ---- power-down: quad base lines to VSS (the pMOS cannot pass below |Vtp|), through a tie
* switch (gate TIE, at the line) in series with a PDA switch (at VSS): the line falls only once
* the emitters are tied to it and the tails are off. A pull-down on PDA alone fought the sign
* switches at an entry while the slice-2 tails still conducted (a prototype with the ties: quads
* at 1.65 V VCE, pdentry, typ; doc/failures.rst). 2u + 2u in series discharge 0.25 pF from
* 2.25 V in about 2 ns by estimate (about 2 kohm) ----
XTIP QIP TIE PIP VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPIP PIP PDA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XTIN QIN TIE PIN VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPIN PIN PDA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XTQP QQP TIE PQP VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPQP PQP PDA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XTQN QQN TIE PQN VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPQN PQN PDA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* ---- wiring: the core is drawn (layout/core.tcl); every bench simulates its extraction
* (signoff's, with resistance, reduced by layout/reduce.tcl, in both configurations), so this
* schematic carries no wire estimates ----
.ends core
