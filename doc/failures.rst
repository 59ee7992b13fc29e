Design failures
===============

Each failure met while designing rovingbeam: the symptom, its cause, and the fix. Figures name
the bench and corner that showed them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - block
     - symptom
     - cause
     - fix
   * - dac / bias
     - DAC unit current 0.53 mA instead of 0.6 mA (core bench, typ).
     - VBN came from a plain 1/10 diode at VDS = 0.95 V while the units sit at about 0.35 V.
     - VBN is made by a scaled copy of the whole unit (mirror under a cascode on VCN): 0.598 to
       0.621 mA.
   * - dac
     - A cascode the size of the mirror (50u/0.5u) gave 0.58 mA and a soft knee.
     - Its VGS with body effect was about 1.0 V, leaving the mirror 0.29 V of VDS.
     - Cascode 100u/0.45u ng=20: VGS 0.88 V, the mirror keeps 0.35 to 0.39 V.
   * - bias
     - VB1 and VBO took 19 to 21 ns to settle at slow (bias bench), over the 20 ns budget.
     - rppd rises when cold and VDDA is low, so the pull-up RC is slower, and the shunt starts
       to conduct before 1.5 V.
     - Pull-up resistors cut by 25 %: 15 ns at slow.
   * - bias
     - Every line slowed (VCN 2.7 to 12 ns) after all mirrors were moved to L = 1 um.
     - The gate load on the pMOS reference grew four times; it took about 6 ns to fall on 100 uA.
     - pMOS mirrors back to L = 0.5 um; only the NREF side keeps L = 1 um.
   * - bias
     - The shunt gate references overshot to 3.2 V at wake and relaxed slowly.
     - The rising lines coupled through the shunts' gate-source capacitance into 50 to 100 kohm
       resistor references.
     - A diode-connected replica reference: low impedance, and it removes the pMOS threshold
       from the line value.
   * - lshift
     - 2.0 to 2.3 ns with the PDA load at slow-cold (lshift bench), over the 2 ns budget (R6).
     - pMOS pair too weak (0.5u/1u); each output had one edge waiting on the slow pMOS-driven
       rise; a small first inverter drove the large output stage.
     - pMOS 1u/0.45u, Y from X and YB from XB, a three-stage taper scaled by nbuf: 1.37 ns.
   * - bench
     - Core bench read every magnitude error as 703 % and every phase as -124.6 deg.
     - ngspice does not expand a nested ``$wre_{$n}`` and put n in silently; ``if $n = 7`` was
       never true, so the code-7 values were never stored.
     - Values stored with ``set`` in every run, the error lines written out for each n.
   * - controller
     - The controller as the kit's standard cells at transistor level cost about 20 ms a time
       point (1224 points of 20 ns in 24 s of CPU, typ): a 180 ns func run at the 0.82 ps step
       would take about an hour a corner.
     - About 900 PSP transistors evaluated at every time point of the RF transient.
     - func and wake run the controller's RTL through d_cosim with the kit's buffers at
       transistor level on its outputs (design review R8); powerdown, which has no RF tone and
       a 20 ps step, keeps the standard cells at transistor level.
