* rovingbeam kick: ring-down of the macro's common-mode nodes (architecture revision 3, "RF leads
* and stability"; design review R26). A design bench (no row), outside CI: make kick.
* Each run kicks one node with a current pulse, RF input quiet (50 ohm at RFIN and RFOUT, no
* source), and records the three nodes and the output collectors OCP/OCN in common mode (oc),
* where the output balun's common-mode ring is largest:
*   cb    the output cascodes' shared base (Xout's cb, 2 pF bypass)
*   tail  the output stage's tail node (Xout's tail, under the degeneration resistors)
*   sum   the summing node OUTP/OUTN in common mode (half the pulse into each side; the
*         common-mode voltage recorded)
* in states 0 and 8 (the smallest mu from 10 to 200 GHz; see the control block).
* Pulse: 1 mA for 2 ps (0.5 ps edges), 2 fC: its spectrum is within 2.4 dB of flat to 200 GHz
* (sinc, first null at 500 GHz), so every resonance to 200 GHz is struck alike, and it moves each
* node by a few mV at most, small-signal against VT (26 mV).
* bench/meas/kick_post.tcl reads kick.txt and fits each record after the pulse (bench/meas/kick.tcl)
* and prints the decay per cycle of every resonance found, and kick_decay_max, the largest.
* operating point: straight to gmin stepping, 100 iterations a step (plain Newton ends at NaN
* at 85 C; doc/failures.rst)
.option noopiter itl2=100
.include cells/afe.spice
.include cells/core.spice
.include cells/gilbert.spice
.include cells/dac.spice
.include cells/bias.spice
.include cells/lshift.spice
.include cells/outstage.spice
.include passives/hybrid.spice
.include passives/balun.spice
.include passives/lload.spice
.include bench/lib/iref_src.spice
.include bench/lib/supplies.inc
.include $ROOT/build/bench/states.inc

* the controller's lines held in the run's state (set by the control block from the code table's
* vectors st_* of states.inc), each a bench source behind 200 ohm as in bench/lib/logic_static.inc
.param k_si=0 k_sq=0 k_ci0=0 k_ci1=0 k_ci2=0 k_cq0=0 k_cq1=0 k_cq2=0
Vben  ben_s  0 dc {vddl}
Rben  ben_s  ben  200
Vrfen rfen_s 0 dc {vddl}
Rrfen rfen_s rfen 200
Vsi   si_s   0 dc {k_si*vddl}
Rsi   si_s   si   200
Vsq   sq_s   0 dc {k_sq*vddl}
Rsq   sq_s   sq   200
Vci0  ci0_s  0 dc {k_ci0*vddl}
Rci0  ci0_s  ci0  200
Vci1  ci1_s  0 dc {k_ci1*vddl}
Rci1  ci1_s  ci1  200
Vci2  ci2_s  0 dc {k_ci2*vddl}
Rci2  ci2_s  ci2  200
Vcq0  cq0_s  0 dc {k_cq0*vddl}
Rcq0  cq0_s  cq0  200
Vcq1  cq1_s  0 dc {k_cq1*vddl}
Rcq1  cq1_s  cq1  200
Vcq2  cq2_s  0 dc {k_cq2*vddl}
Rcq2  cq2_s  cq2  200

* RF ports quiet: 50 ohm each
Rin   rfin  0 50
Rout  rfout 0 50
Xdut rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe

* kicks: current into the node from 10 ps, 0.5 ps edges, 1.5 ps flat; amplitudes set per run
.param a_cb=0 a_tail=0 a_sum=0
Ikcb  0 xdut.xout.cb   pulse(0 {a_cb}   10p 0.5p 0.5p 1.5p 1)
Iktl  0 xdut.xout.tail pulse(0 {a_tail} 10p 0.5p 0.5p 1.5p 1)
Iksp  0 outp           pulse(0 {a_sum/2} 10p 0.5p 0.5p 1.5p 1)
Iksn  0 outn           pulse(0 {a_sum/2} 10p 0.5p 0.5p 1.5p 1)

.control
shell rm -f kick.txt
set wr_singlescale
set wr_vecnames
set appendwrite
* each run from its own cold operating point (alterparam, reset): a second transient in one
* session started from the first one's end and its operating point went to NaN (typ)
* states: 0, and 8, the smallest mu from 10 to 200 GHz at typ and at fast (stability, 2026-12-22)
foreach kk 0 8
  foreach b si sq ci0 ci1 ci2 cq0 cq1 cq2
    let x = st_{$b}[$kk]
    alterparam k_{$b} = $&x
  end
  foreach node cb tail sum
    alterparam a_cb = 0
    alterparam a_tail = 0
    alterparam a_sum = 0
    alterparam a_{$node} = 1m
    reset
    save xdut.xout.cb xdut.xout.tail outp outn xdut.ocp xdut.ocn
* trapezoidal integration (no numerical damping: gear's would read a ring-down as faster than
* it is) at reltol 1e-6, so that a few mV of ring-down sit far above the Newton tolerance on
* 2.5 V nodes (2 nV before the kick, typ); maximum step 0.1 ps, 50 points a cycle at 200 GHz
    option method=trap reltol=1e-6
    tran 0.1p 1n 0 0.1p
    let kick_{$kk}_{$node}_cb = v(xdut.xout.cb)
    let kick_{$kk}_{$node}_tail = v(xdut.xout.tail)
    let kick_{$kk}_{$node}_sum = 0.5 * (v(outp) + v(outn))
    let kick_{$kk}_{$node}_oc = 0.5 * (v(xdut.ocp) + v(xdut.ocn))
    wrdata kick.txt kick_{$kk}_{$node}_cb kick_{$kk}_{$node}_tail kick_{$kk}_{$node}_sum kick_{$kk}_{$node}_oc
    destroy all
  end
end
rusage all
.endc
.end
