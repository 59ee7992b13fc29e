* rovingbeam bench fragment: supplies and reference. VDDA and VDDL from bench sources behind
* 0.2 ohm and 100 pH (package and bond wire stand-in; the macro has its own decoupling). The
* 50 uA reference comes from the bench's hv pMOS mirror (bench/lib/iref_src.spice) on its own
* supply, through the ammeter Viref (0 V), so that i(Vdda), i(Vddl) and i(Viref) are the macro's
* three supply currents. Nets: vdda vddl iref.
Vdda  vdda_s 0 dc {vdd}
Rdda  vdda_s vdda_r 0.2
Ldda  vdda_r vdda 100p
Vddl  vddl_s 0 dc {vddl}
Rddl  vddl_s vddl_r 0.2
Lddl  vddl_r vddl 100p
Vrsup vref_sup 0 dc {vdd}
Xiref iref_o vref_sup 0 iref_src
Viref iref_o iref dc 0
