* afe: the analog part of rovingbeam, every block but the controller (architecture, "Block
* diagram"). The level shifters take the controller's 1.2 V outputs; OUTP/OUTN, the Gilbert
* cells' summed collectors, are ports only so that the weights bench can measure the load
* impedance there (the macro's top level leaves them unconnected).
*   RFIN RFOUT   50 ohm RF ports
*   BEN RFEN     bias enable (not PD) and RF enable from the controller, VDDL logic
*   SI SQ CI0..2 CQ0..2   sign bits and DAC codes from the controller, VDDL logic
*   IREF         50 uA reference input (pulled to VDDA in power-down)
.subckt afe RFIN RFOUT BEN RFEN SI SQ CI0 CI1 CI2 CQ0 CQ1 CQ2 OUTP OUTN IREF VDDA VDDL VSS

* ---- level shifters (VDDL logic -> VDDA lines) -----------------------------------------------
* PD line: Y = BEN shifted = PDA_B (high when active), YB = PDA; largest buffer (PDA about 0.6 pF)
XLbe  BEN  PDA_B PDA  VDDL VDDA VSS lshift nbuf=4
* RF enable: nbuf=1 under its 0.19 pF (the output stage's gates, 0.16 pF, and the wire) on
* purpose: ENA's rise (1.1 ns) is part of the output stage's wake order; a faster one lifts the
* CE pair's VCE as it turns on (doc/failures.rst)
XLrf  RFEN ENA   ENAB VDDL VDDA VSS lshift nbuf=1
XLsi  SI   SIA   SIAB VDDL VDDA VSS lshift nbuf=1
XLsq  SQ   SQA   SQAB VDDL VDDA VSS lshift nbuf=1
XLci0 CI0  CIA0  CIA0B VDDL VDDA VSS lshift nbuf=1
XLci1 CI1  CIA1  CIA1B VDDL VDDA VSS lshift nbuf=1
XLci2 CI2  CIA2  CIA2B VDDL VDDA VSS lshift nbuf=1
XLcq0 CQ0  CQA0  CQA0B VDDL VDDA VSS lshift nbuf=1
XLcq1 CQ1  CQA1  CQA1B VDDL VDDA VSS lshift nbuf=1
XLcq2 CQ2  CQA2  CQA2B VDDL VDDA VSS lshift nbuf=1
* wire estimates: the PD line runs to every block (about 1 mm of minimum metal, 0.1 fF/um);
* each code and sign line about 300 um (plain C, to be replaced by extraction)
* wire estimate
Cw_pda  PDA   VSS 100f
* wire estimate
Cw_pdab PDA_B VSS 100f
* wire estimate
Cw_ena  ENA   VSS 30f
* wire estimate
Cw_si   SIA   VSS 30f
* wire estimate
Cw_sib  SIAB  VSS 30f
* wire estimate
Cw_sq   SQA   VSS 30f
* wire estimate
Cw_sqb  SQAB  VSS 30f

* ---- bias --------------------------------------------------------------------------------------
* ENAB (the RF enable's complement) makes the core's emitter-tie line TIE, delayed at an entry
Xbias IREF PDA PDA_B ENAB VBN VCN VB1 VQH VQL VBO TIE VDDA VSS bias
* wire estimates on the bias lines (about 500 um each)
* wire estimate
Cw_vbn VBN VSS 50f
* wire estimate
Cw_vcn VCN VSS 50f
* wire estimate
Cw_vb1 VB1 VSS 50f
* ENAB to the bias block, TIE from it to the core (about 300 and 500 um)
* wire estimate
Cw_enab ENAB VSS 30f
* wire estimate
Cw_tie TIE VSS 50f

* ---- input: Lange hybrid, isolated port in rppd 50 ohm, two baluns with rppd terminations -------
Xhyb  RFIN ISO HI HQ VSS hybrid
XRiso ISO VSS VSS rppd w=4u l=0.5u b=0
Xbi   HI INIP ININ VB1 VSS balun lp=240p ls=480p k=0.8 kc=0.6 q=15 cp=40f
* The hybrid's Q output lags I by 90 deg; the Q balun's secondary is taken reversed (180 deg) so
* that a positive Q weight leads I by 90 deg, as the code table's quadrant rotation assumes.
Xbq   HQ INQN INQP VB1 VSS balun lp=240p ls=480p k=0.8 kc=0.6 q=15 cp=40f
* secondary terminations to the centre tap (VB1): the input match does not follow the code
XRtip INIP VB1 VSS rppd w=4u l=0.5u b=0
XRtin ININ VB1 VSS rppd w=4u l=0.5u b=0
XRtqp INQP VB1 VSS rppd w=4u l=0.5u b=0
XRtqn INQN VB1 VSS rppd w=4u l=0.5u b=0
* centre-tap bypass: VB1 is an RF ground at the baluns (2 x 20 um square cap_cmim, 1.2 pF)
XCcti VB1 VSS cap_cmim w=20u l=20u
XCctq VB1 VSS cap_cmim w=20u l=20u

* ---- vector-modulator core and its loads -------------------------------------------------------
Xcore INIP ININ INQP INQN OUTP OUTN SIA SIAB SQA SQAB CIA0 CIA1 CIA2 CIA0B CIA1B CIA2B
+     CQA0 CQA1 CQA2 CQA0B CQA1B CQA2B VBN VCN VB1 VQH VQL PDA TIE VDDA VSS core
* L_load 50 pH a side: the in-place peak of the summed collectors, with the drawn core (its
* extracted summing bus, about 32 fF a side) and this output stage's input: sweep at typ on the
* extracted core, mean gain peaks at 60.2 GHz with 50 pH (3.25 dB at 57, 4.02 at 60, 2.95 at
* 64 GHz), at 58.5 GHz with 54 pH and below 57 GHz with 58 pH (62 pH peaked in band on the
* schematic, whose summing bus was a 10 fF estimate; the benches' schematic core with the wire
* estimates from the extraction gives 4.66 dB at 61 GHz, sweep at typ in the CI run the README
* names, against 4.00 dB on the extracted core). Rdq, 164 ohm a side across each inductor
* (rppd 2u x 1u with its heads, op, typ), de-Qs the tank: about 4 dB less gain (sweep, typ, on
* the schematic: 10.7 to 5.8 dB), and a gain that moves less with the tank's capacitance
* (process, cap corners) and with temperature: 8.8 dB from the lowest- to the highest-gain
* point of the ranges, 15.9 dB before (sweep at ss 85 C and ff -40 C, schematic)
* (architecture revision 2, "Gain at 61 GHz")
Xload OUTP OUTN VDDA lload l=50p
XRdqp OUTP VDDA VSS rppd w=2u l=1u b=0
XRdqn OUTN VDDA VSS rppd w=2u l=1u b=0

* ---- output stage and output balun (used reversed: collectors on the secondary) ---------------
* lp 60 pH (45 pH in the first cut): with the output stage's rppd shunts, the best output match
* over 57 to 64 GHz (S22 -13.6 dB worst at typ, -12.8 dB at ff -40 C: outstage bench scan of lp
* 35 to 80 pH and cs 50 to 80 fF); a lower collector load, so less swing a side per dBm out
Xout OUTP OUTN OCP OCN VBO VBN VCN ENA PDA VDDA VSS outstage
Xbo  RFOUT OCP OCN VDDA VSS balun lp=60p ls=200p k=0.8 kc=0.6 q=15 cp=0 cs=65f

* ---- supply decoupling (cap_cmim, 4 x 30 um square = 5.4 pF on VDDA) -------------------------
XCd1 VDDA VSS cap_cmim w=30u l=30u
XCd2 VDDA VSS cap_cmim w=30u l=30u
XCd3 VDDA VSS cap_cmim w=30u l=30u
XCd4 VDDA VSS cap_cmim w=30u l=30u
.ends afe
