The Verilog-A model
===================

``model/rovingbeam.va`` (module ``rovingbeam_core``, compiled by OpenVAF into
``build/model/rovingbeam.osdi`` by ``make build``) stands for the macro's active part: the level
shifters, the bias block, the two Gilbert cells on their DACs and the output stage. The lumped
passives stay SPICE around it: ``build/model/afe_model.spice`` (written by
``model/afe_model.tcl`` from ``cells/afe.spice`` at ``make build``) is the analog part ``afe``
with its hybrid, isolation resistor, input baluns and their rppd terminations, centre-tap
bypass, output balun and decoupling kept line for line, and one instance of the module in place
of the transistors. The model is continuous-time (``ddt`` and algebra only) and holds at 61 GHz
(``f0``): a complex gain a + jb is written a v + b dv/dt / (2 pi f0), exact at f0 and not a
model of the band.

Ports and use
-------------

``afe_model`` has the ports of ``afe``: RFIN RFOUT BEN RFEN SI SQ CI0 CI1 CI2 CQ0 CQ1 CQ2 OUTP
OUTN IREF VDDA VDDL VSS. The control inputs are voltages at VDDL levels, so the same controller
(its standard cells, or its RTL through d_cosim as in ``bench/lib/ctrl_cosim.inc``) drives it.
IREF is not used (1 Mohm to VSS). OUTP/OUTN carry the core's summed-collector voltage behind
``rcore`` (a probe, not the load). An integrator's deck:

.. code-block:: spice

   .include build/model/afe_model.spice
   .include model/params/typ.inc          $ the card 'rbcore' (also slow.inc, fast.inc)
   Xrx rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe_model
   .control
   pre_osdi build/model/rovingbeam.osdi   $ or an 'osdi' line in .spiceinit
   .endc

with the kit's models for the passives (rppd, cap_cmim) and the cells ``hybrid`` and ``balun``
(``passives/``). One instance a channel; every parameter is a module parameter, so a
``.model`` card (or an instance line) sets it per corner.

Equations
---------

- logic level of each control input: l(V) = (1 + tanh((V - VDDL/2)/vlog))/2; a sign bit
  s = 2 l - 1.
- bias state x (internal node): tau dx/dt = l(BEN) - x while BEN is high (the lines settling
  from 0 V at a wake), time constant ``tau_off`` as BEN falls.
- code weights of each cell, multilinear in its three bits b0 b1 b2:
  r(b) = sum over n of r(n) prod_i (b_i or 1 - b_i), with r(7) = 1; so each whole code n gives
  exactly its fitted r(n).
- cell weights: W_I = x s_I g r_I, W_Q = x s_Q g iq r_Q, iq = 10^(iq_db/20) e^(j iq_deg).
- core: vcore = Re W_I vI + Im W_I dvI/dt/w0 + Re W_Q vQ + Im W_Q dvQ/dt/w0, vI and vQ the
  balun secondaries' differential voltages.
- output stage, a differential pair: i_od = l(RFEN) (itail/2) tanh(gmo vcore/(itail/2)) between
  the collectors OCP and OCN, ``rsh`` from each collector to VDDA, ``cout`` a side.
- VB1 (the baluns' centre taps): vb1 x behind ``rb1``; supply: I(VDDA) = idda x.

Parameters and where each comes from
------------------------------------

The model bench (``bench/model.tcl``, signoff bench ``model``) fits, at each corner, from runs of
the transistors at that corner (through the corner's header and cells):

============================== ============================================================
parameter                      source
============================== ============================================================
g_re, g_im                     the I cell's weight at code 7 (V/V to vcore): weights run at
                               61 GHz (``bench/model_xtor.sp``), divided by the passives'
                               and output stage's transfer from a model run with the
                               module's defaults (calibration)
iq_db, iq_deg                  the Q cell at code 7 against the I cell (same runs)
ri0..6, rq0..6 (re, im)        each cell's weights of codes 0 to 6 relative to its code 7
                               (same runs; code 0's leakage split equally between the cells)
tau                            the bias block from 0 V (``bench/bias.sp``): settle_ns of its
                               slowest line (last time outside 1 % of the final value) over
                               ln(100), so that x reaches 1 % at the same time
vb1                            the same run's settled VB1
============================== ============================================================

The rest are the module's defaults, from the schematics and the measured figures, not fitted:
``itail`` 7.2 mA and ``rsh`` 147 ohm (``cells/outstage.spice``: its tail and collector shunts),
``gmo`` 22.5 mS (that stage's degenerated pair: 1/(2 (re + 15 ohm)) at 3.6 mA a side, an
estimate; it sets where the tanh limit sits, not the small-signal gain, which g carries),
``cout`` 6 fF (the cascode collectors, the output balun's comment), ``idda`` 15.5 mA (active
power 39.0 mW at typ, func in an earlier CI run, less the logic; the bias block's VBN replica,
now of 3 units, and its references have since added about 1.8 mA, which this default does not
carry), ``tau_off`` 0.3 ns, ``cin``
0 (the core's input loading is not modelled: the fit folds it into the weights), ``rcore``,
``rb1`` and ``vlog`` (25 mV). The compression point that follows from ``itail`` and ``gmo`` was
not compared with the p1db bench (op1db -7.97 dBm at typ, the README's CI run): the model is not a compression model
until that is run.

The fitted cards of the three corners are committed as ``model/params/typ.inc``,
``slow.inc`` and ``fast.inc`` (copies of the bench's ``model_params.inc``;
``make model-params`` runs the bench at the three corners and copies them; two runs on the
design before the power-down ties gave equal cards, and the cards now committed are from its
run on this design, below).

Agreement (the row model_agreement)
-----------------------------------

The model bench runs the macro as transistors at 61 GHz in the 32 phase words (the controller's
mapping from ``build/bench/states.inc``) and the model with the fitted card in the same words,
computes each RMS phase error as the sweep bench does at one frequency (``rf::rms_errors``),
and prints ``rms_phase_delta_deg``, their absolute difference (row: at most 1 deg at every
corner). The model reproduces the 15 single-cell states of the weights run by construction
(``model_weights_err_pct``); what it leaves out is everything that is not a sum of the two
cells' weights: the cells' interaction when both conduct, and a sign's effect on a weight (the
fit sees positive signs only).

``make model-params`` (the model bench through ``signoff sim``, one corner at a time) on
2026-12-23, on the design of the commit "Bias: the VBN replica at 3 units ..." (the core as
its extracted layout with fingers merged, the other blocks as schematics; figures from the
model and from those netlists). Its cards are the committed ``model/params/*.inc``:

.. list-table::
   :header-rows: 1

   * - corner
     - xtor_rms_phase_deg
     - model_rms_phase_deg
     - rms_phase_delta_deg
     - RMS gain, xtor / model (dB)
     - iq_gain_ratio_db
     - iq_phase_deg
     - settle_ns
     - tau_ns
   * - typ
     - 2.174
     - 2.164
     - 0.011
     - 0.353 / 0.330
     - -0.148
     - 0.449
     - 10.39
     - 2.26
   * - slow
     - 2.284
     - 2.295
     - 0.010
     - 0.358 / 0.340
     - -0.414
     - 1.100
     - 10.43
     - 2.27
   * - fast
     - 2.041
     - 2.005
     - 0.037
     - 0.350 / 0.320
     - 0.083
     - 0.025
     - 12.87
     - 2.79

settle_ns now holds the disturbance of the word's arrival at 7.5 ns (the bias bench's word, all
14 units), so tau is longer than the lines' own settling from 0 V (settle_pre_ns, 6.2 to 7.0 ns).

Each run takes about 2.5 minutes on one thread (the transistor AC run about 2 of them).

Frames and the mixed run
------------------------

``make frames`` plays three chirp frames through the model at typ (``bench/frames.sp``: the
controller's RTL through d_cosim, power-down between frames, the phase word stepping one step a
clock) and plots the per-cycle gain and phase from each frame's power-down release into
``doc/frames.png`` (``doc/plot_frames.tcl``). Run with the cards above (2026-12-23): 172 simulated ns in 4.5
minutes of one thread (233,099 accepted time points; the controller's ten standard-cell output buffers
at transistor level dominate the load). Each frame's gain comes up when the controller releases
the codes, 7.5 ns after PD falls, with the bias state at about 96 % of its final value (1 - exp(-7.5/2.26)), and the
phase then steps 11.25 deg a clock.

``bench/ctrl_model.sp`` is the mixed run: the controller's RTL drives the model through the 32
words on func's timeline; ``tclsh bench/meas/ctrl_model.tcl DIR`` (from a signoff command bench,
which gives the corner's header and cells; signoff bench ``ctrl_model`` runs it) writes and runs
the deck in DIR and prints each word's phase error against 11.25 k deg relative to word 0,
``model_word_err_max_deg`` and ``model_failures`` (words outside 9 deg; the script's head says
why 9). With the cards fitted before the power-down ties, at typ: ``model_failures = 0``, ``model_word_err_max_deg = 7.396`` (words 1 and 17:
the table entry (7,1)), the same as the model's AC run (7.40 deg), about 6 minutes of one thread;
at slow: ``model_failures = 0``, ``model_word_err_max_deg = 7.750`` (AC run 7.70 deg). Run with
``signoff sim signoff/rovingbeam.toml ctrl_model --corner C --out ...``; fast was not run.

The planted fault that moves the model
--------------------------------------

``tests/faults/q_term_decimal.patch`` ([[fault]] ``q_term_decimal``, caught by the row
rms_phase): the Q balun's two secondary terminations typed l=5u in place of l=0.5u (about 340
ohm each in place of 50). Runs on a patched copy of the design before the power-down ties (``make build``, then
``signoff sim``):

- model bench at typ, before and after: iq_gain_ratio_db -0.106 to -1.501, iq_phase_deg 0.375
  to -26.01, gain_i7_db 4.886 to 5.078, model_rms_phase_deg 2.073 to 11.385,
  xtor_rms_phase_deg 2.136 to 11.092; rms_phase_delta_deg 0.293 (the model, whose passives
  carry the same slip, still agrees). The fitted I/Q phase moves because the model has no
  input loading (``cin`` 0): the phase that the core's input capacitance and the high
  termination give the Q cell is folded into the Q weights.
- sweep (``--samples 0``): rms_phase_deg 11.72 at typ, 10.51 at slow, 12.91 at fast, against at
  most 6: missed at every corner (rms_gain_db 1.42, 1.29, 1.56).

Two other slips in the Q cell's DAC were run on copies first and not kept: its mirror and
cascode gates swapped (VCN, VBN) moved iq_gain_ratio_db to +1.49 and the RMS phase at 61 GHz to
4.47 deg (typ); its cascode gate on VBN moved them to -2.11 dB and 5.43 deg (typ), and the sweep
at fast still met rms_phase (5.61 deg): neither fails a row at every corner.

Compression (not fitted)
------------------------

One check outside any bench, at typ, codes 5 and 5 with positive signs, 0.5 ns transients of
the model at 61 GHz from 50 ohm: gain 4.61 dB at -20 dBm in, 3.60 dB at about -11 dBm in, so
about -7.7 dBm out at 1 dB under the -20 dBm gain; the p1db bench gave -7.57 dBm on the
transistors (typ, state 4) in an earlier CI run and -7.90 dBm (state 4; -7.97 state 0) in the
README's, on this design. That one point agrees within 0.2 dB; the other corners were not
compared.
