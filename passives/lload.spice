* lload: lumped model of the Gilbert cells' summed collector load inductors (rovingbeam).
* Stands for two spiral/line inductors outside the drawn core; only L and R.
* Ports: OUTP, OUTN (summed quad collectors of both cells), VDDA (the inductors' supply end).
* Parameter l: inductance per side. Q = 10 at 61 GHz: series R = w0*l/10.
*
* Capacitance per side to resonate (estimate from sg13g2_hbt_mod.lib, npn13G2 per emitter
* unit, Nx=1, collector at VDDA, base at VQH = VDDA-0.25 V, substrate at VSS):
*   cbco = 2.36f*0.25                                   = 0.59 fF
*   cjc  = 1.53f*0.25*(1+0.25/0.558)^-0.12              = 0.37 fF
*   cjcp = 4.56f*0.25^0.8*(1+2.5/0.46)^-0.23            = 0.98 fF (in series with Csub ~21 fF)
*   -> about 1.9 fF a unit; 28 units (14 per cell, 2 cells)           = 53 fF
*   outstage input (400 fF cap_cmim in series with the CE base, Nx=3 at 3.6 mA,
*   about 45 fF) and its 2 kohm base feed                             ~ 40 fF
*   wiring of the summing node (wire estimate)                        ~ 15 fF
*   total C ~ 108 fF -> l = 1/(w0^2*C) = 1/((2*pi*61e9)^2*108f) = 63 pH
* Check in bench/outstage.sp (68 fF stand-in quad + wire per side): l = 58 pH resonated at
* 67.5 GHz -> C = 96 fF in all, so the outstage input is ~28 fF, less than estimated;
* l = 1/(w0^2*96f) = 71 pH; l = 70 pH puts the peak at 61 GHz.
* The top level (cells/afe) sets l = 60 pH from the in-place weights bench (|Z_load| peak).
.subckt lload OUTP OUTN VDDA l=70p
.param w0={2*3.14159265*61e9}
Lp VDDA rp {l}
Rp rp OUTP {w0*l/10}
Ln VDDA rn {l}
Rn rn OUTN {w0*l/10}
.ends lload
