* top: the rovingbeam hard macro (architecture, "Blocks and ports"). Decks .include this file
* with the cells below it; the signoff configuration lists only the leaf cells.
*   RFIN RFOUT      50 ohm RF input and output, 57 to 64 GHz
*   CLK             250 MHz clock from the radar (VDDL logic); PD changes while CLK is high
*   RST_N           reset, active low (asynchronous assert, synchronous release)
*   PD              power-down, active high (VDDL logic)
*   PHASE0..4       the phase word k = 0..31, 11.25 deg a step (VDDL logic)
*   IREF            50 uA reference current in (pulled to VDDA in power-down)
*   VDDA VDDL VSS   2.5 V analog, 1.2 V logic, ground
.subckt top RFIN RFOUT CLK RST_N PD PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 IREF VDDA VDDL VSS
* the controller, the kit's standard cells (build/ctrl/ctrl.spice, made from rtl/ctrl.sv)
Xctrl CLK RST_N PD PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 BEN RFEN SI SQ CI0 CI1 CI2 CQ0 CQ1 CQ2
+     VDDL VSS ctrl
* everything analog; the summed-collector nodes OUTP/OUTN stay inside
Xafe RFIN RFOUT BEN RFEN SI SQ CI0 CI1 CI2 CQ0 CQ1 CQ2 OUTP OUTN IREF VDDA VDDL VSS afe
* logic supply decoupling (cap_cmim 20 um square, 0.6 pF)
XCdl VDDL VSS cap_cmim w=20u l=20u
.ends top
