Crossings
=========

GENERATED FILE: written by bench/crossings.tcl (`make crossings`); do not edit by hand.

Each block's shortest bench, run once outside CI with `signoff sim` at the crossings that the
specification's ranges allow, on the netlists of this commit (the core as its extracted layout,
every other block as its schematic). A figure with a target is marked met or not met; the
others are recorded. Run on 2026-12-21.

Cases:

- ``slow_cold_hi``: ss, -40 C, VDDA 2.625 V, VDDL 1.32 V (slow and cold at high supply)
- ``fast_hot_lo``: ff, 85 C, VDDA 2.375 V, VDDL 1.08 V (fast and hot at low supply)
- ``fast_cold``: ff, -40 C, VDDA 2.625 V (the highest-gain point of the ranges)
- ``slow_hot``: ss, 85 C, VDDA 2.375 V (the lowest-gain point of the ranges)
- ``pass_lo_slow``: passives L +10 %, Q 0.7x, against ss, -40 C, 2.375 V
- ``pass_lo_fast``: passives L +10 %, Q 0.7x, against ff, 85 C, 2.625 V
- ``pass_hi_slow``: passives L -10 %, Q 1.3x, against ss, -40 C, 2.375 V
- ``pass_hi_fast``: passives L -10 %, Q 1.3x, against ff, 85 C, 2.625 V

.. list-table::
   :header-rows: 1

   * - case
     - bench
     - figure
     - value
     - target
     - verdict
   * - slow_cold_hi
     - bias
     - vbn_v
     - 1.0211
     - 
     - 
   * - slow_cold_hi
     - bias
     - vcn_v
     - 1.3285
     - 
     - 
   * - slow_cold_hi
     - bias
     - vb1_v
     - 1.6176
     - 
     - 
   * - slow_cold_hi
     - bias
     - vqh_v
     - 2.3252
     - 
     - 
   * - slow_cold_hi
     - bias
     - vql_v
     - 2.008
     - 
     - 
   * - slow_cold_hi
     - bias
     - vbo_v
     - 1.6095
     - 
     - 
   * - slow_cold_hi
     - bias
     - vcb_v
     - 2.3159
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vbn
     - 1.0211
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vbn
     - 5.5015
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vcn
     - 1.3285
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vcn
     - 5.0015
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vb1
     - 1.6176
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vb1
     - 8.9016
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vqh
     - 2.3252
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vqh
     - 6.3015
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vql
     - 2.008
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vql
     - 3.4878
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vbo
     - 1.6095
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vbo
     - 7.1015
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vcb
     - 2.3159
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vcb
     - 6.9016
     - 
     - 
   * - slow_cold_hi
     - bias
     - settle_ns
     - 8.9016
     - <= 5.0, bias lines from 0 V (plan, revision 2)
     - not met
   * - slow_cold_hi
     - bias
     - ivdd_pd
     - -3.6427e-10
     - 
     - 
   * - slow_cold_hi
     - bias
     - iref_pd
     - 7.0553e-13
     - 
     - 
   * - slow_cold_hi
     - bias
     - iref_pd_v
     - 2.625
     - 
     - 
   * - slow_cold_hi
     - bias
     - pd_ua
     - 0.00036498
     - 
     - 
   * - slow_cold_hi
     - bias
     - iref_pd_na
     - 0.00070553
     - 
     - 
   * - slow_cold_hi
     - bias
     - vbe_qcn
     - 3.8979e-12
     - 
     - 
   * - slow_cold_hi
     - bias
     - vbe_qcr
     - 7.4724e-12
     - 
     - 
   * - slow_cold_hi
     - lshift
     - ta1r
     - 5.1542e-09
     - 
     - 
   * - slow_cold_hi
     - lshift
     - ty1r
     - 5.9383e-09
     - 
     - 
   * - slow_cold_hi
     - lshift
     - tb1r
     - 6.2421e-09
     - 
     - 
   * - slow_cold_hi
     - lshift
     - ta1f
     - 1.5196e-08
     - 
     - 
   * - slow_cold_hi
     - lshift
     - ty1f
     - 1.6299e-08
     - 
     - 
   * - slow_cold_hi
     - lshift
     - tb1f
     - 1.5988e-08
     - 
     - 
   * - slow_cold_hi
     - lshift
     - ta2r
     - 5.1211e-09
     - 
     - 
   * - slow_cold_hi
     - lshift
     - ty2r
     - 5.8028e-09
     - 
     - 
   * - slow_cold_hi
     - lshift
     - tb2r
     - 5.9936e-09
     - 
     - 
   * - slow_cold_hi
     - lshift
     - ta2f
     - 1.5134e-08
     - 
     - 
   * - slow_cold_hi
     - lshift
     - ty2f
     - 1.601e-08
     - 
     - 
   * - slow_cold_hi
     - lshift
     - tb2f
     - 1.5815e-08
     - 
     - 
   * - slow_cold_hi
     - lshift
     - pda_delay_rise_ns
     - 1.0879
     - <= 2.0, level shifter (design review R6)
     - met
   * - slow_cold_hi
     - lshift
     - pda_delay_fall_ns
     - 1.103
     - <= 2.0, level shifter (design review R6)
     - met
   * - slow_cold_hi
     - lshift
     - code_delay_rise_ns
     - 0.87251
     - <= 2.0, level shifter (design review R6)
     - met
   * - slow_cold_hi
     - lshift
     - code_delay_fall_ns
     - 0.87554
     - <= 2.0, level shifter (design review R6)
     - met
   * - slow_cold_hi
     - lshift
     - s0_y1
     - 4.6821e-13
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s1_y1
     - 2.625
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s2_y1
     - 4.6836e-13
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s0_yb1
     - 2.625
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s1_yb1
     - 4.6835e-13
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s2_yb1
     - 2.625
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s0_y2
     - 1.7952e-12
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s1_y2
     - 2.625
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s2_y2
     - 1.7954e-12
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s0_yb2
     - 2.625
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s1_yb2
     - 1.7954e-12
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s2_yb2
     - 2.625
     - 
     - 
   * - slow_cold_hi
     - lshift
     - flips
     - 1
     - 
     - 
   * - slow_cold_hi
     - outstage
     - v1
     - 1.2131
     - 
     - 
   * - slow_cold_hi
     - outstage
     - v3
     - 0.93927
     - 
     - 
   * - slow_cold_hi
     - outstage
     - tail_ma
     - 6.0936
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_dc_max_v
     - 1.2131
     - 
     - 
   * - slow_cold_hi
     - outstage
     - gain_db
     - -3.4489
     - 
     - 
   * - slow_cold_hi
     - outstage
     - s22_db
     - -28.295
     - 
     - 
   * - slow_cold_hi
     - outstage
     - s22_band_db
     - -13.822
     - 
     - 
   * - slow_cold_hi
     - outstage
     - f_res_ghz
     - 64.5
     - 
     - 
   * - slow_cold_hi
     - outstage
     - zd_ohm
     - 156.72
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vin_pk
     - 0.22345
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_q1
     - 1.2676
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_q2
     - 1.2676
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_q3
     - 1.039
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_q4
     - 1.0391
     - 
     - 
   * - slow_cold_hi
     - outstage
     - pbe1
     - 0.0054747
     - 
     - 
   * - slow_cold_hi
     - outstage
     - pbe2
     - 0.0054747
     - 
     - 
   * - slow_cold_hi
     - outstage
     - pbe3
     - 0.021579
     - 
     - 
   * - slow_cold_hi
     - outstage
     - pbe4
     - 0.021579
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_max_v
     - 1.2676
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vbe_max_v
     - 0.021579
     - 
     - 
   * - slow_cold_hi
     - sweep
     - rms_phase_deg
     - 2.235
     - <= 6.0, row rms_phase
     - met
   * - slow_cold_hi
     - sweep
     - rms_gain_db
     - 0.3716
     - <= 1.5, row rms_gain
     - met
   * - slow_cold_hi
     - sweep
     - gain_avg_db
     - 5.2695
     - >= -9.0, row gain_avg
     - met
   * - slow_cold_hi
     - sweep
     - s11_max_db
     - -20.349
     - <= -10.0, row input_match
     - met
   * - slow_cold_hi
     - sweep
     - s22_max_db
     - -13.956
     - <= -10.0, output match (plan, no row)
     - met
   * - slow_cold_hi
     - headroom
     - so30
     - 0.034216
     - 
     - 
   * - slow_cold_hi
     - headroom
     - si30
     - 0.03989
     - 
     - 
   * - slow_cold_hi
     - headroom
     - so20
     - 0.10709
     - 
     - 
   * - slow_cold_hi
     - headroom
     - si20
     - 0.12607
     - 
     - 
   * - slow_cold_hi
     - headroom
     - so17
     - 0.14967
     - 
     - 
   * - slow_cold_hi
     - headroom
     - si17
     - 0.17817
     - 
     - 
   * - slow_cold_hi
     - headroom
     - pwr_avg
     - 0.035421
     - 
     - 
   * - slow_cold_hi
     - headroom
     - g30_db
     - 4.6878
     - 
     - 
   * - slow_cold_hi
     - headroom
     - g20_db
     - 4.6033
     - 
     - 
   * - slow_cold_hi
     - headroom
     - g17_db
     - 4.5068
     - 
     - 
   * - slow_cold_hi
     - headroom
     - comp17_db
     - -0.18099
     - 
     - 
   * - slow_cold_hi
     - headroom
     - power_mw
     - 35.421
     - 
     - 
   * - slow_cold_hi
     - headroom
     - vce20_max_v
     - 1.203
     - <= 1.5, row hbt_vce (static, -20 dBm)
     - met
   * - fast_hot_lo
     - bias
     - vbn_v
     - 0.89376
     - 
     - 
   * - fast_hot_lo
     - bias
     - vcn_v
     - 1.1325
     - 
     - 
   * - fast_hot_lo
     - bias
     - vb1_v
     - 1.4174
     - 
     - 
   * - fast_hot_lo
     - bias
     - vqh_v
     - 2.1194
     - 
     - 
   * - fast_hot_lo
     - bias
     - vql_v
     - 1.8397
     - 
     - 
   * - fast_hot_lo
     - bias
     - vbo_v
     - 1.3985
     - 
     - 
   * - fast_hot_lo
     - bias
     - vcb_v
     - 2.1125
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vbn
     - 0.89376
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vbn
     - 9.9174
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vcn
     - 1.1325
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vcn
     - 4.7174
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vb1
     - 1.4174
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vb1
     - 7.7174
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vqh
     - 2.1194
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vqh
     - 5.6174
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vql
     - 1.8397
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vql
     - 3.8174
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vbo
     - 1.3985
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vbo
     - 6.5174
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vcb
     - 2.1125
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vcb
     - 5.9174
     - 
     - 
   * - fast_hot_lo
     - bias
     - settle_ns
     - 9.9174
     - <= 5.0, bias lines from 0 V (plan, revision 2)
     - not met
   * - fast_hot_lo
     - bias
     - ivdd_pd
     - -7.1609e-09
     - 
     - 
   * - fast_hot_lo
     - bias
     - iref_pd
     - 3.2625e-11
     - 
     - 
   * - fast_hot_lo
     - bias
     - iref_pd_v
     - 2.375
     - 
     - 
   * - fast_hot_lo
     - bias
     - pd_ua
     - 0.0071935
     - 
     - 
   * - fast_hot_lo
     - bias
     - iref_pd_na
     - 0.032626
     - 
     - 
   * - fast_hot_lo
     - bias
     - vbe_qcn
     - -2.2203e-06
     - 
     - 
   * - fast_hot_lo
     - bias
     - vbe_qcr
     - 4.9885e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - ta1r
     - 5.1611e-09
     - 
     - 
   * - fast_hot_lo
     - lshift
     - ty1r
     - 5.9491e-09
     - 
     - 
   * - fast_hot_lo
     - lshift
     - tb1r
     - 6.3306e-09
     - 
     - 
   * - fast_hot_lo
     - lshift
     - ta1f
     - 1.5205e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - ty1f
     - 1.6398e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - tb1f
     - 1.6009e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - ta2r
     - 5.1224e-09
     - 
     - 
   * - fast_hot_lo
     - lshift
     - ty2r
     - 5.7856e-09
     - 
     - 
   * - fast_hot_lo
     - lshift
     - tb2r
     - 6.0473e-09
     - 
     - 
   * - fast_hot_lo
     - lshift
     - ta2f
     - 1.5137e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - ty2f
     - 1.6066e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - tb2f
     - 1.5802e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - pda_delay_rise_ns
     - 1.1695
     - <= 2.0, level shifter (design review R6)
     - met
   * - fast_hot_lo
     - lshift
     - pda_delay_fall_ns
     - 1.1931
     - <= 2.0, level shifter (design review R6)
     - met
   * - fast_hot_lo
     - lshift
     - code_delay_rise_ns
     - 0.92493
     - <= 2.0, level shifter (design review R6)
     - met
   * - fast_hot_lo
     - lshift
     - code_delay_fall_ns
     - 0.92906
     - <= 2.0, level shifter (design review R6)
     - met
   * - fast_hot_lo
     - lshift
     - s0_y1
     - 4.9536e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s1_y1
     - 2.375
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s2_y1
     - 4.9536e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s0_yb1
     - 2.375
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s1_yb1
     - 4.9536e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s2_yb1
     - 2.375
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s0_y2
     - 4.9572e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s1_y2
     - 2.375
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s2_y2
     - 4.9572e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s0_yb2
     - 2.375
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s1_yb2
     - 4.9572e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s2_yb2
     - 2.375
     - 
     - 
   * - fast_hot_lo
     - lshift
     - flips
     - 1
     - 
     - 
   * - fast_hot_lo
     - outstage
     - v1
     - 0.9516
     - 
     - 
   * - fast_hot_lo
     - outstage
     - v3
     - 0.81692
     - 
     - 
   * - fast_hot_lo
     - outstage
     - tail_ma
     - 6.4978
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_dc_max_v
     - 0.9516
     - 
     - 
   * - fast_hot_lo
     - outstage
     - gain_db
     - -2.8847
     - 
     - 
   * - fast_hot_lo
     - outstage
     - s22_db
     - -27.338
     - 
     - 
   * - fast_hot_lo
     - outstage
     - s22_band_db
     - -13.197
     - 
     - 
   * - fast_hot_lo
     - outstage
     - f_res_ghz
     - 64.5
     - 
     - 
   * - fast_hot_lo
     - outstage
     - zd_ohm
     - 159.4
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vin_pk
     - 0.22838
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_q1
     - 1.0074
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_q2
     - 1.0074
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_q3
     - 0.90758
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_q4
     - 0.90758
     - 
     - 
   * - fast_hot_lo
     - outstage
     - pbe1
     - 0.03257
     - 
     - 
   * - fast_hot_lo
     - outstage
     - pbe2
     - 0.03257
     - 
     - 
   * - fast_hot_lo
     - outstage
     - pbe3
     - 0.052396
     - 
     - 
   * - fast_hot_lo
     - outstage
     - pbe4
     - 0.052396
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_max_v
     - 1.0074
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vbe_max_v
     - 0.052396
     - 
     - 
   * - fast_hot_lo
     - sweep
     - rms_phase_deg
     - 2.0541
     - <= 6.0, row rms_phase
     - met
   * - fast_hot_lo
     - sweep
     - rms_gain_db
     - 0.3477
     - <= 1.5, row rms_gain
     - met
   * - fast_hot_lo
     - sweep
     - gain_avg_db
     - 3.8601
     - >= -9.0, row gain_avg
     - met
   * - fast_hot_lo
     - sweep
     - s11_max_db
     - -20.648
     - <= -10.0, row input_match
     - met
   * - fast_hot_lo
     - sweep
     - s22_max_db
     - -13.247
     - <= -10.0, output match (plan, no row)
     - met
   * - fast_hot_lo
     - headroom
     - so30
     - 0.03001
     - 
     - 
   * - fast_hot_lo
     - headroom
     - si30
     - 0.03989
     - 
     - 
   * - fast_hot_lo
     - headroom
     - so20
     - 0.093675
     - 
     - 
   * - fast_hot_lo
     - headroom
     - si20
     - 0.12607
     - 
     - 
   * - fast_hot_lo
     - headroom
     - so17
     - 0.13078
     - 
     - 
   * - fast_hot_lo
     - headroom
     - si17
     - 0.17817
     - 
     - 
   * - fast_hot_lo
     - headroom
     - pwr_avg
     - 0.031693
     - 
     - 
   * - fast_hot_lo
     - headroom
     - g30_db
     - 3.5487
     - 
     - 
   * - fast_hot_lo
     - headroom
     - g20_db
     - 3.4411
     - 
     - 
   * - fast_hot_lo
     - headroom
     - g17_db
     - 3.3345
     - 
     - 
   * - fast_hot_lo
     - headroom
     - comp17_db
     - -0.21414
     - 
     - 
   * - fast_hot_lo
     - headroom
     - power_mw
     - 31.693
     - 
     - 
   * - fast_hot_lo
     - headroom
     - vce20_max_v
     - 1.0273
     - <= 1.5, row hbt_vce (static, -20 dBm)
     - met
   * - fast_cold
     - bias
     - vbn_v
     - 0.8903
     - 
     - 
   * - fast_cold
     - bias
     - vcn_v
     - 1.2006
     - 
     - 
   * - fast_cold
     - bias
     - vb1_v
     - 1.5225
     - 
     - 
   * - fast_cold
     - bias
     - vqh_v
     - 2.368
     - 
     - 
   * - fast_cold
     - bias
     - vql_v
     - 2.0855
     - 
     - 
   * - fast_cold
     - bias
     - vbo_v
     - 1.5102
     - 
     - 
   * - fast_cold
     - bias
     - vcb_v
     - 2.3621
     - 
     - 
   * - fast_cold
     - bias
     - vf_vbn
     - 0.8903
     - 
     - 
   * - fast_cold
     - bias
     - ts_vbn
     - 3.9695
     - 
     - 
   * - fast_cold
     - bias
     - vf_vcn
     - 1.2006
     - 
     - 
   * - fast_cold
     - bias
     - ts_vcn
     - 3.7695
     - 
     - 
   * - fast_cold
     - bias
     - vf_vb1
     - 1.5225
     - 
     - 
   * - fast_cold
     - bias
     - ts_vb1
     - 6.2695
     - 
     - 
   * - fast_cold
     - bias
     - vf_vqh
     - 2.368
     - 
     - 
   * - fast_cold
     - bias
     - ts_vqh
     - 5.0695
     - 
     - 
   * - fast_cold
     - bias
     - vf_vql
     - 2.0855
     - 
     - 
   * - fast_cold
     - bias
     - ts_vql
     - 6.1695
     - 
     - 
   * - fast_cold
     - bias
     - vf_vbo
     - 1.5102
     - 
     - 
   * - fast_cold
     - bias
     - ts_vbo
     - 5.0695
     - 
     - 
   * - fast_cold
     - bias
     - vf_vcb
     - 2.3621
     - 
     - 
   * - fast_cold
     - bias
     - ts_vcb
     - 5.1695
     - 
     - 
   * - fast_cold
     - bias
     - settle_ns
     - 6.2695
     - <= 5.0, bias lines from 0 V (plan, revision 2)
     - not met
   * - fast_cold
     - bias
     - ivdd_pd
     - -4.036e-10
     - 
     - 
   * - fast_cold
     - bias
     - iref_pd
     - 2.3369e-13
     - 
     - 
   * - fast_cold
     - bias
     - iref_pd_v
     - 2.625
     - 
     - 
   * - fast_cold
     - bias
     - pd_ua
     - 0.00040383
     - 
     - 
   * - fast_cold
     - bias
     - iref_pd_na
     - 0.00023369
     - 
     - 
   * - fast_cold
     - bias
     - vbe_qcn
     - 2.2107e-09
     - 
     - 
   * - fast_cold
     - bias
     - vbe_qcr
     - 1.3776e-09
     - 
     - 
   * - fast_cold
     - lshift
     - ta1r
     - 5.1328e-09
     - 
     - 
   * - fast_cold
     - lshift
     - ty1r
     - 5.6072e-09
     - 
     - 
   * - fast_cold
     - lshift
     - tb1r
     - 5.8673e-09
     - 
     - 
   * - fast_cold
     - lshift
     - ta1f
     - 1.5166e-08
     - 
     - 
   * - fast_cold
     - lshift
     - ty1f
     - 1.5928e-08
     - 
     - 
   * - fast_cold
     - lshift
     - tb1f
     - 1.5662e-08
     - 
     - 
   * - fast_cold
     - lshift
     - ta2r
     - 5.107e-09
     - 
     - 
   * - fast_cold
     - lshift
     - ty2r
     - 5.5187e-09
     - 
     - 
   * - fast_cold
     - lshift
     - tb2r
     - 5.6917e-09
     - 
     - 
   * - fast_cold
     - lshift
     - ta2f
     - 1.5118e-08
     - 
     - 
   * - fast_cold
     - lshift
     - ty2f
     - 1.5715e-08
     - 
     - 
   * - fast_cold
     - lshift
     - tb2f
     - 1.5538e-08
     - 
     - 
   * - fast_cold
     - lshift
     - pda_delay_rise_ns
     - 0.73457
     - <= 2.0, level shifter (design review R6)
     - met
   * - fast_cold
     - lshift
     - pda_delay_fall_ns
     - 0.7628
     - <= 2.0, level shifter (design review R6)
     - met
   * - fast_cold
     - lshift
     - code_delay_rise_ns
     - 0.58468
     - <= 2.0, level shifter (design review R6)
     - met
   * - fast_cold
     - lshift
     - code_delay_fall_ns
     - 0.59714
     - <= 2.0, level shifter (design review R6)
     - met
   * - fast_cold
     - lshift
     - s0_y1
     - 3.9253e-10
     - 
     - 
   * - fast_cold
     - lshift
     - s1_y1
     - 2.625
     - 
     - 
   * - fast_cold
     - lshift
     - s2_y1
     - 3.9253e-10
     - 
     - 
   * - fast_cold
     - lshift
     - s0_yb1
     - 2.625
     - 
     - 
   * - fast_cold
     - lshift
     - s1_yb1
     - 3.9253e-10
     - 
     - 
   * - fast_cold
     - lshift
     - s2_yb1
     - 2.625
     - 
     - 
   * - fast_cold
     - lshift
     - s0_y2
     - 3.9371e-10
     - 
     - 
   * - fast_cold
     - lshift
     - s1_y2
     - 2.625
     - 
     - 
   * - fast_cold
     - lshift
     - s2_y2
     - 3.9371e-10
     - 
     - 
   * - fast_cold
     - lshift
     - s0_yb2
     - 2.625
     - 
     - 
   * - fast_cold
     - lshift
     - s1_yb2
     - 3.9371e-10
     - 
     - 
   * - fast_cold
     - lshift
     - s2_yb2
     - 2.625
     - 
     - 
   * - fast_cold
     - lshift
     - flips
     - 1
     - 
     - 
   * - fast_cold
     - outstage
     - v1
     - 1.1819
     - 
     - 
   * - fast_cold
     - outstage
     - v3
     - 0.91219
     - 
     - 
   * - fast_cold
     - outstage
     - tail_ma
     - 6.4514
     - 
     - 
   * - fast_cold
     - outstage
     - vce_dc_max_v
     - 1.1819
     - 
     - 
   * - fast_cold
     - outstage
     - gain_db
     - -1.9435
     - 
     - 
   * - fast_cold
     - outstage
     - s22_db
     - -26.41
     - 
     - 
   * - fast_cold
     - outstage
     - s22_band_db
     - -12.882
     - 
     - 
   * - fast_cold
     - outstage
     - f_res_ghz
     - 65.5
     - 
     - 
   * - fast_cold
     - outstage
     - zd_ohm
     - 155.25
     - 
     - 
   * - fast_cold
     - outstage
     - vin_pk
     - 0.22728
     - 
     - 
   * - fast_cold
     - outstage
     - vce_q1
     - 1.2379
     - 
     - 
   * - fast_cold
     - outstage
     - vce_q2
     - 1.2379
     - 
     - 
   * - fast_cold
     - outstage
     - vce_q3
     - 1.0188
     - 
     - 
   * - fast_cold
     - outstage
     - vce_q4
     - 1.0188
     - 
     - 
   * - fast_cold
     - outstage
     - pbe1
     - 0.001873
     - 
     - 
   * - fast_cold
     - outstage
     - pbe2
     - 0.001873
     - 
     - 
   * - fast_cold
     - outstage
     - pbe3
     - 0.013806
     - 
     - 
   * - fast_cold
     - outstage
     - pbe4
     - 0.013806
     - 
     - 
   * - fast_cold
     - outstage
     - vce_max_v
     - 1.2379
     - 
     - 
   * - fast_cold
     - outstage
     - vbe_max_v
     - 0.013806
     - 
     - 
   * - fast_cold
     - sweep
     - rms_phase_deg
     - 2.0277
     - <= 6.0, row rms_phase
     - met
   * - fast_cold
     - sweep
     - rms_gain_db
     - 0.3455
     - <= 1.5, row rms_gain
     - met
   * - fast_cold
     - sweep
     - gain_avg_db
     - 8.8556
     - >= -9.0, row gain_avg
     - met
   * - fast_cold
     - sweep
     - s11_max_db
     - -20.212
     - <= -10.0, row input_match
     - met
   * - fast_cold
     - sweep
     - s22_max_db
     - -12.934
     - <= -10.0, output match (plan, no row)
     - met
   * - fast_cold
     - headroom
     - so30
     - 0.054138
     - 
     - 
   * - fast_cold
     - headroom
     - si30
     - 0.03989
     - 
     - 
   * - fast_cold
     - headroom
     - so20
     - 0.16762
     - 
     - 
   * - fast_cold
     - headroom
     - si20
     - 0.12607
     - 
     - 
   * - fast_cold
     - headroom
     - so17
     - 0.23145
     - 
     - 
   * - fast_cold
     - headroom
     - si17
     - 0.17817
     - 
     - 
   * - fast_cold
     - headroom
     - pwr_avg
     - 0.038264
     - 
     - 
   * - fast_cold
     - headroom
     - g30_db
     - 8.6734
     - 
     - 
   * - fast_cold
     - headroom
     - g20_db
     - 8.4953
     - 
     - 
   * - fast_cold
     - headroom
     - g17_db
     - 8.2931
     - 
     - 
   * - fast_cold
     - headroom
     - comp17_db
     - -0.38026
     - 
     - 
   * - fast_cold
     - headroom
     - power_mw
     - 38.264
     - 
     - 
   * - fast_cold
     - headroom
     - vce20_max_v
     - 1.1615
     - <= 1.5, row hbt_vce (static, -20 dBm)
     - met
   * - slow_hot
     - bias
     - vbn_v
     - 1.0337
     - 
     - 
   * - slow_hot
     - bias
     - vcn_v
     - 1.2079
     - 
     - 
   * - slow_hot
     - bias
     - vb1_v
     - 1.5006
     - 
     - 
   * - slow_hot
     - bias
     - vqh_v
     - 2.074
     - 
     - 
   * - slow_hot
     - bias
     - vql_v
     - 1.7561
     - 
     - 
   * - slow_hot
     - bias
     - vbo_v
     - 1.4884
     - 
     - 
   * - slow_hot
     - bias
     - vcb_v
     - 2.0639
     - 
     - 
   * - slow_hot
     - bias
     - vf_vbn
     - 1.0337
     - 
     - 
   * - slow_hot
     - bias
     - ts_vbn
     - 10.73
     - 
     - 
   * - slow_hot
     - bias
     - vf_vcn
     - 1.2079
     - 
     - 
   * - slow_hot
     - bias
     - ts_vcn
     - 5.8299
     - 
     - 
   * - slow_hot
     - bias
     - vf_vb1
     - 1.5006
     - 
     - 
   * - slow_hot
     - bias
     - ts_vb1
     - 6.1299
     - 
     - 
   * - slow_hot
     - bias
     - vf_vqh
     - 2.074
     - 
     - 
   * - slow_hot
     - bias
     - ts_vqh
     - 6.4299
     - 
     - 
   * - slow_hot
     - bias
     - vf_vql
     - 1.7561
     - 
     - 
   * - slow_hot
     - bias
     - ts_vql
     - 6.2299
     - 
     - 
   * - slow_hot
     - bias
     - vf_vbo
     - 1.4884
     - 
     - 
   * - slow_hot
     - bias
     - ts_vbo
     - 5.5299
     - 
     - 
   * - slow_hot
     - bias
     - vf_vcb
     - 2.0639
     - 
     - 
   * - slow_hot
     - bias
     - ts_vcb
     - 7.6299
     - 
     - 
   * - slow_hot
     - bias
     - settle_ns
     - 10.73
     - <= 5.0, bias lines from 0 V (plan, revision 2)
     - not met
   * - slow_hot
     - bias
     - ivdd_pd
     - -8.0346e-10
     - 
     - 
   * - slow_hot
     - bias
     - iref_pd
     - 2.3144e-12
     - 
     - 
   * - slow_hot
     - bias
     - iref_pd_v
     - 2.375
     - 
     - 
   * - slow_hot
     - bias
     - pd_ua
     - 0.00080577
     - 
     - 
   * - slow_hot
     - bias
     - iref_pd_na
     - 0.0023144
     - 
     - 
   * - slow_hot
     - bias
     - vbe_qcn
     - -9.2438e-08
     - 
     - 
   * - slow_hot
     - bias
     - vbe_qcr
     - 5.335e-09
     - 
     - 
   * - slow_hot
     - lshift
     - ta1r
     - 5.2101e-09
     - 
     - 
   * - slow_hot
     - lshift
     - ty1r
     - 6.5793e-09
     - 
     - 
   * - slow_hot
     - lshift
     - tb1r
     - 7.0203e-09
     - 
     - 
   * - slow_hot
     - lshift
     - ta1f
     - 1.5252e-08
     - 
     - 
   * - slow_hot
     - lshift
     - ty1f
     - 1.7049e-08
     - 
     - 
   * - slow_hot
     - lshift
     - tb1f
     - 1.6601e-08
     - 
     - 
   * - slow_hot
     - lshift
     - ta2r
     - 5.1529e-09
     - 
     - 
   * - slow_hot
     - lshift
     - ty2r
     - 6.2873e-09
     - 
     - 
   * - slow_hot
     - lshift
     - tb2r
     - 6.5745e-09
     - 
     - 
   * - slow_hot
     - lshift
     - ta2f
     - 1.5163e-08
     - 
     - 
   * - slow_hot
     - lshift
     - ty2f
     - 1.6569e-08
     - 
     - 
   * - slow_hot
     - lshift
     - tb2f
     - 1.628e-08
     - 
     - 
   * - slow_hot
     - lshift
     - pda_delay_rise_ns
     - 1.8102
     - <= 2.0, level shifter (design review R6)
     - met
   * - slow_hot
     - lshift
     - pda_delay_fall_ns
     - 1.797
     - <= 2.0, level shifter (design review R6)
     - met
   * - slow_hot
     - lshift
     - code_delay_rise_ns
     - 1.4216
     - <= 2.0, level shifter (design review R6)
     - met
   * - slow_hot
     - lshift
     - code_delay_fall_ns
     - 1.4063
     - <= 2.0, level shifter (design review R6)
     - met
   * - slow_hot
     - lshift
     - s0_y1
     - 5.5631e-09
     - 
     - 
   * - slow_hot
     - lshift
     - s1_y1
     - 2.375
     - 
     - 
   * - slow_hot
     - lshift
     - s2_y1
     - 5.5659e-09
     - 
     - 
   * - slow_hot
     - lshift
     - s0_yb1
     - 2.375
     - 
     - 
   * - slow_hot
     - lshift
     - s1_yb1
     - 5.5657e-09
     - 
     - 
   * - slow_hot
     - lshift
     - s2_yb1
     - 2.375
     - 
     - 
   * - slow_hot
     - lshift
     - s0_y2
     - 5.6046e-09
     - 
     - 
   * - slow_hot
     - lshift
     - s1_y2
     - 2.375
     - 
     - 
   * - slow_hot
     - lshift
     - s2_y2
     - 5.6052e-09
     - 
     - 
   * - slow_hot
     - lshift
     - s0_yb2
     - 2.375
     - 
     - 
   * - slow_hot
     - lshift
     - s1_yb2
     - 5.6052e-09
     - 
     - 
   * - slow_hot
     - lshift
     - s2_yb2
     - 2.375
     - 
     - 
   * - slow_hot
     - lshift
     - flips
     - 1
     - 
     - 
   * - slow_hot
     - outstage
     - v1
     - 1.0272
     - 
     - 
   * - slow_hot
     - outstage
     - v3
     - 0.84762
     - 
     - 
   * - slow_hot
     - outstage
     - tail_ma
     - 6.0492
     - 
     - 
   * - slow_hot
     - outstage
     - vce_dc_max_v
     - 1.0272
     - 
     - 
   * - slow_hot
     - outstage
     - gain_db
     - -4.2869
     - 
     - 
   * - slow_hot
     - outstage
     - s22_db
     - -25.271
     - 
     - 
   * - slow_hot
     - outstage
     - s22_band_db
     - -13.545
     - 
     - 
   * - slow_hot
     - outstage
     - f_res_ghz
     - 63.5
     - 
     - 
   * - slow_hot
     - outstage
     - zd_ohm
     - 149.63
     - 
     - 
   * - slow_hot
     - outstage
     - vin_pk
     - 0.20785
     - 
     - 
   * - slow_hot
     - outstage
     - vce_q1
     - 1.0653
     - 
     - 
   * - slow_hot
     - outstage
     - vce_q2
     - 1.0654
     - 
     - 
   * - slow_hot
     - outstage
     - vce_q3
     - 0.93197
     - 
     - 
   * - slow_hot
     - outstage
     - vce_q4
     - 0.93197
     - 
     - 
   * - slow_hot
     - outstage
     - pbe1
     - 0.049338
     - 
     - 
   * - slow_hot
     - outstage
     - pbe2
     - 0.049338
     - 
     - 
   * - slow_hot
     - outstage
     - pbe3
     - 0.071511
     - 
     - 
   * - slow_hot
     - outstage
     - pbe4
     - 0.071511
     - 
     - 
   * - slow_hot
     - outstage
     - vce_max_v
     - 1.0654
     - 
     - 
   * - slow_hot
     - outstage
     - vbe_max_v
     - 0.071511
     - 
     - 
   * - slow_hot
     - sweep
     - rms_phase_deg
     - 2.406
     - <= 6.0, row rms_phase
     - met
   * - slow_hot
     - sweep
     - rms_gain_db
     - 0.3796
     - <= 1.5, row rms_gain
     - met
   * - slow_hot
     - sweep
     - gain_avg_db
     - -0.2805
     - >= -9.0, row gain_avg
     - met
   * - slow_hot
     - sweep
     - s11_max_db
     - -20.283
     - <= -10.0, row input_match
     - met
   * - slow_hot
     - sweep
     - s22_max_db
     - -13.964
     - <= -10.0, output match (plan, no row)
     - met
   * - slow_hot
     - headroom
     - so30
     - 0.017959
     - 
     - 
   * - slow_hot
     - headroom
     - si30
     - 0.03989
     - 
     - 
   * - slow_hot
     - headroom
     - so20
     - 0.056377
     - 
     - 
   * - slow_hot
     - headroom
     - si20
     - 0.12607
     - 
     - 
   * - slow_hot
     - headroom
     - so17
     - 0.079082
     - 
     - 
   * - slow_hot
     - headroom
     - si17
     - 0.17817
     - 
     - 
   * - slow_hot
     - headroom
     - pwr_avg
     - 0.029472
     - 
     - 
   * - slow_hot
     - headroom
     - g30_db
     - -0.91085
     - 
     - 
   * - slow_hot
     - headroom
     - g20_db
     - -0.96945
     - 
     - 
   * - slow_hot
     - headroom
     - g17_db
     - -1.0344
     - 
     - 
   * - slow_hot
     - headroom
     - comp17_db
     - -0.12357
     - 
     - 
   * - slow_hot
     - headroom
     - power_mw
     - 29.472
     - 
     - 
   * - slow_hot
     - headroom
     - vce20_max_v
     - 1.0938
     - <= 1.5, row hbt_vce (static, -20 dBm)
     - met
   * - pass_lo_slow
     - sweep
     - rms_phase_deg
     - 2.5228
     - <= 6.0, row rms_phase
     - met
   * - pass_lo_slow
     - sweep
     - rms_gain_db
     - 0.3733
     - <= 1.5, row rms_gain
     - met
   * - pass_lo_slow
     - sweep
     - gain_avg_db
     - 1.5485
     - >= -9.0, row gain_avg
     - met
   * - pass_lo_slow
     - sweep
     - s11_max_db
     - -18.401
     - <= -10.0, row input_match
     - met
   * - pass_lo_slow
     - sweep
     - s22_max_db
     - -11.572
     - <= -10.0, output match (plan, no row)
     - met
   * - pass_lo_slow
     - stability
     - mu_min
     - 1.1013
     - >= 1.0, row stability
     - met
   * - pass_lo_fast
     - sweep
     - rms_phase_deg
     - 2.2891
     - <= 6.0, row rms_phase
     - met
   * - pass_lo_fast
     - sweep
     - rms_gain_db
     - 0.3701
     - <= 1.5, row rms_gain
     - met
   * - pass_lo_fast
     - sweep
     - gain_avg_db
     - 2.2318
     - >= -9.0, row gain_avg
     - met
   * - pass_lo_fast
     - sweep
     - s11_max_db
     - -18.435
     - <= -10.0, row input_match
     - met
   * - pass_lo_fast
     - sweep
     - s22_max_db
     - -12.65
     - <= -10.0, output match (plan, no row)
     - met
   * - pass_lo_fast
     - stability
     - mu_min
     - 1.1013
     - >= 1.0, row stability
     - met
   * - pass_hi_slow
     - sweep
     - rms_phase_deg
     - 2.3104
     - <= 6.0, row rms_phase
     - met
   * - pass_hi_slow
     - sweep
     - rms_gain_db
     - 0.3969
     - <= 1.5, row rms_gain
     - met
   * - pass_hi_slow
     - sweep
     - gain_avg_db
     - 5.4341
     - >= -9.0, row gain_avg
     - met
   * - pass_hi_slow
     - sweep
     - s11_max_db
     - -20.688
     - <= -10.0, row input_match
     - met
   * - pass_hi_slow
     - sweep
     - s22_max_db
     - -8.6469
     - <= -10.0, output match (plan, no row)
     - not met
   * - pass_hi_slow
     - stability
     - mu_min
     - 1.0434
     - >= 1.0, row stability
     - met
   * - pass_hi_fast
     - sweep
     - rms_phase_deg
     - 2.0331
     - <= 6.0, row rms_phase
     - met
   * - pass_hi_fast
     - sweep
     - rms_gain_db
     - 0.3544
     - <= 1.5, row rms_gain
     - met
   * - pass_hi_fast
     - sweep
     - gain_avg_db
     - 3.8443
     - >= -9.0, row gain_avg
     - met
   * - pass_hi_fast
     - sweep
     - s11_max_db
     - -21.708
     - <= -10.0, row input_match
     - met
   * - pass_hi_fast
     - sweep
     - s22_max_db
     - -8.6403
     - <= -10.0, output match (plan, no row)
     - not met
   * - pass_hi_fast
     - stability
     - mu_min
     - 1.0434
     - >= 1.0, row stability
     - met
