* rovingbeam bench fragment: the controller's outputs held static, for the decks that run the
* AC analyses (sweep, stability, weights, p1db), where no logic acts during the run. Each line is
* a bench source at 0 or VDDL behind 200 ohm, the output resistance of a kit standard cell
* (sg13g2_dfrbpq_1 drives about 4 to 6 kohm-ps into a few fF); the decks set the values per state
* with 'alter'. Needs the nets ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 and the parameter vddl.
Vben  ben_s  0 dc {vddl}
Rben  ben_s  ben  200
Vrfen rfen_s 0 dc {vddl}
Rrfen rfen_s rfen 200
Vsi   si_s   0 dc 0
Rsi   si_s   si   200
Vsq   sq_s   0 dc 0
Rsq   sq_s   sq   200
Vci0  ci0_s  0 dc 0
Rci0  ci0_s  ci0  200
Vci1  ci1_s  0 dc 0
Rci1  ci1_s  ci1  200
Vci2  ci2_s  0 dc 0
Rci2  ci2_s  ci2  200
Vcq0  cq0_s  0 dc 0
Rcq0  cq0_s  cq0  200
Vcq1  cq1_s  0 dc 0
Rcq1  cq1_s  cq1  200
Vcq2  cq2_s  0 dc 0
Rcq2  cq2_s  cq2  200
* a node that holds VDDL, so that the control section can read its value
Vvl   vl_ref 0 dc {vddl}
