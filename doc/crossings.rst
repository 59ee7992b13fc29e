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
     - bias
     - vbn_v
     - 1.0213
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
     - 1.6193
     - 
     - 
   * - slow_cold_hi
     - bias
     - vqh_v
     - 2.3247
     - 
     - 
   * - slow_cold_hi
     - bias
     - vql_v
     - 2.0096
     - 
     - 
   * - slow_cold_hi
     - bias
     - vbo_v
     - 1.6113
     - 
     - 
   * - slow_cold_hi
     - bias
     - vcb_v
     - 2.3168
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vbn
     - 1.0213
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vbn
     - 5.0536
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
     - 6.6536
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vb1
     - 1.6193
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vb1
     - 5.8536
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vqh
     - 2.3247
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vqh
     - 3.3795
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vql
     - 2.0096
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vql
     - 3.5026
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vbo
     - 1.6113
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vbo
     - 4.2536
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vcb
     - 2.3168
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vcb
     - 3.1466
     - 
     - 
   * - slow_cold_hi
     - bias
     - settle_ns
     - 6.6536
     - <= 5.0, bias lines from 0 V (plan, revision 2)
     - not met
   * - slow_cold_hi
     - bias
     - ivdd_pd
     - -4.9554e-10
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
     - 0.00049624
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
     - 4.2028e-12
     - 
     - 
   * - slow_cold_hi
     - bias
     - vbe_qcr
     - 7.7759e-12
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
     - -3.4596
     - 
     - 
   * - slow_cold_hi
     - outstage
     - s22_db
     - -28.218
     - 
     - 
   * - slow_cold_hi
     - outstage
     - s22_band_db
     - -13.825
     - 
     - 
   * - slow_cold_hi
     - outstage
     - f_res_ghz
     - 64
     - 
     - 
   * - slow_cold_hi
     - outstage
     - zd_ohm
     - 159.48
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vin_pk
     - 0.22616
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_q1
     - 1.2683
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_q2
     - 1.2683
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_q3
     - 1.0396
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_q4
     - 1.0397
     - 
     - 
   * - slow_cold_hi
     - outstage
     - pbe1
     - 8.9773e-06
     - 
     - 
   * - slow_cold_hi
     - outstage
     - pbe2
     - 8.9773e-06
     - 
     - 
   * - slow_cold_hi
     - outstage
     - pbe3
     - 0.021602
     - 
     - 
   * - slow_cold_hi
     - outstage
     - pbe4
     - 0.021602
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_max_v
     - 1.2683
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vbe_max_v
     - 0.021602
     - 
     - 
   * - slow_cold_hi
     - sweep
     - rms_phase_deg
     - 2.2848
     - <= 6.0, row rms_phase
     - met
   * - slow_cold_hi
     - sweep
     - rms_gain_db
     - 0.3883
     - <= 1.5, row rms_gain
     - met
   * - slow_cold_hi
     - sweep
     - gain_avg_db
     - 4.3418
     - >= -9.0, row gain_avg
     - met
   * - slow_cold_hi
     - sweep
     - s11_max_db
     - -21.402
     - <= -10.0, row input_match
     - met
   * - slow_cold_hi
     - sweep
     - s22_max_db
     - -13.987
     - <= -10.0, output match (plan, no row)
     - met
   * - slow_cold_hi
     - headroom
     - so30
     - 0.027451
     - 
     - 
   * - slow_cold_hi
     - headroom
     - si30
     - 0.04
     - 
     - 
   * - slow_cold_hi
     - headroom
     - so20
     - 0.087587
     - 
     - 
   * - slow_cold_hi
     - headroom
     - si20
     - 0.1222
     - 
     - 
   * - slow_cold_hi
     - headroom
     - so17
     - 0.11978
     - 
     - 
   * - slow_cold_hi
     - headroom
     - si17
     - 0.17889
     - 
     - 
   * - slow_cold_hi
     - headroom
     - pwr_avg
     - 0.037517
     - 
     - 
   * - slow_cold_hi
     - headroom
     - g30_db
     - 2.7506
     - 
     - 
   * - slow_cold_hi
     - headroom
     - g20_db
     - 3.1282
     - 
     - 
   * - slow_cold_hi
     - headroom
     - g17_db
     - 2.537
     - 
     - 
   * - slow_cold_hi
     - headroom
     - comp17_db
     - -0.21357
     - 
     - 
   * - slow_cold_hi
     - headroom
     - power_mw
     - 37.517
     - 
     - 
   * - slow_cold_hi
     - headroom
     - vce20_max_v
     - 1.2073
     - <= 1.5, row hbt_vce (static, -20 dBm)
     - met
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
     - bias
     - vbn_v
     - 0.8946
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
     - 1.4188
     - 
     - 
   * - fast_hot_lo
     - bias
     - vqh_v
     - 2.1181
     - 
     - 
   * - fast_hot_lo
     - bias
     - vql_v
     - 1.8369
     - 
     - 
   * - fast_hot_lo
     - bias
     - vbo_v
     - 1.3999
     - 
     - 
   * - fast_hot_lo
     - bias
     - vcb_v
     - 2.1123
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vbn
     - 0.8946
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vbn
     - 3.2936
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
     - 6.7936
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vb1
     - 1.4188
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vb1
     - 4.2936
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vqh
     - 2.1181
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vqh
     - 2.7306
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vql
     - 1.8369
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vql
     - 3.8936
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vbo
     - 1.3999
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vbo
     - 3.4936
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vcb
     - 2.1123
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vcb
     - 2.5328
     - 
     - 
   * - fast_hot_lo
     - bias
     - settle_ns
     - 6.7936
     - <= 5.0, bias lines from 0 V (plan, revision 2)
     - not met
   * - fast_hot_lo
     - bias
     - ivdd_pd
     - -8.3542e-09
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
     - 0.0083868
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
     - -1.7863e-06
     - 
     - 
   * - fast_hot_lo
     - bias
     - vbe_qcr
     - 8.4329e-08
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
     - -2.9
     - 
     - 
   * - fast_hot_lo
     - outstage
     - s22_db
     - -27.345
     - 
     - 
   * - fast_hot_lo
     - outstage
     - s22_band_db
     - -13.2
     - 
     - 
   * - fast_hot_lo
     - outstage
     - f_res_ghz
     - 64
     - 
     - 
   * - fast_hot_lo
     - outstage
     - zd_ohm
     - 162.5
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vin_pk
     - 0.23166
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_q1
     - 1.0082
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_q2
     - 1.0082
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_q3
     - 0.90792
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_q4
     - 0.90792
     - 
     - 
   * - fast_hot_lo
     - outstage
     - pbe1
     - 1.1644e-05
     - 
     - 
   * - fast_hot_lo
     - outstage
     - pbe2
     - 1.1644e-05
     - 
     - 
   * - fast_hot_lo
     - outstage
     - pbe3
     - 0.052449
     - 
     - 
   * - fast_hot_lo
     - outstage
     - pbe4
     - 0.052449
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_max_v
     - 1.0082
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vbe_max_v
     - 0.052449
     - 
     - 
   * - fast_hot_lo
     - headroom
     - so30
     - 0.027164
     - 
     - 
   * - fast_hot_lo
     - headroom
     - si30
     - 0.04
     - 
     - 
   * - fast_hot_lo
     - headroom
     - so20
     - 0.086469
     - 
     - 
   * - fast_hot_lo
     - headroom
     - si20
     - 0.1222
     - 
     - 
   * - fast_hot_lo
     - headroom
     - so17
     - 0.11832
     - 
     - 
   * - fast_hot_lo
     - headroom
     - si17
     - 0.17889
     - 
     - 
   * - fast_hot_lo
     - headroom
     - pwr_avg
     - 0.033665
     - 
     - 
   * - fast_hot_lo
     - headroom
     - g30_db
     - 2.6592
     - 
     - 
   * - fast_hot_lo
     - headroom
     - g20_db
     - 3.0166
     - 
     - 
   * - fast_hot_lo
     - headroom
     - g17_db
     - 2.43
     - 
     - 
   * - fast_hot_lo
     - headroom
     - comp17_db
     - -0.22919
     - 
     - 
   * - fast_hot_lo
     - headroom
     - power_mw
     - 33.665
     - 
     - 
   * - fast_hot_lo
     - headroom
     - vce20_max_v
     - 1.0302
     - <= 1.5, row hbt_vce (static, -20 dBm)
     - met
   * - fast_cold
     - bias
     - vbn_v
     - 0.89089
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
     - 1.524
     - 
     - 
   * - fast_cold
     - bias
     - vqh_v
     - 2.367
     - 
     - 
   * - fast_cold
     - bias
     - vql_v
     - 2.0819
     - 
     - 
   * - fast_cold
     - bias
     - vbo_v
     - 1.5118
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
     - 0.89089
     - 
     - 
   * - fast_cold
     - bias
     - ts_vbn
     - 3.9212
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
     - 6.0212
     - 
     - 
   * - fast_cold
     - bias
     - vf_vb1
     - 1.524
     - 
     - 
   * - fast_cold
     - bias
     - ts_vb1
     - 4.9212
     - 
     - 
   * - fast_cold
     - bias
     - vf_vqh
     - 2.367
     - 
     - 
   * - fast_cold
     - bias
     - ts_vqh
     - 2.2488
     - 
     - 
   * - fast_cold
     - bias
     - vf_vql
     - 2.0819
     - 
     - 
   * - fast_cold
     - bias
     - ts_vql
     - 4.7212
     - 
     - 
   * - fast_cold
     - bias
     - vf_vbo
     - 1.5118
     - 
     - 
   * - fast_cold
     - bias
     - ts_vbo
     - 3.2212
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
     - 2.1791
     - 
     - 
   * - fast_cold
     - bias
     - settle_ns
     - 6.0212
     - <= 5.0, bias lines from 0 V (plan, revision 2)
     - not met
   * - fast_cold
     - bias
     - ivdd_pd
     - -5.4043e-10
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
     - 0.00054066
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
     - 4.662e-09
     - 
     - 
   * - fast_cold
     - bias
     - vbe_qcr
     - 2.753e-09
     - 
     - 
   * - fast_hot_lo
     - sweep
     - rms_phase_deg
     - 2.0852
     - <= 6.0, row rms_phase
     - met
   * - fast_hot_lo
     - sweep
     - rms_gain_db
     - 0.3615
     - <= 1.5, row rms_gain
     - met
   * - fast_hot_lo
     - sweep
     - gain_avg_db
     - 3.3934
     - >= -9.0, row gain_avg
     - met
   * - fast_hot_lo
     - sweep
     - s11_max_db
     - -21.709
     - <= -10.0, row input_match
     - met
   * - fast_hot_lo
     - sweep
     - s22_max_db
     - -13.261
     - <= -10.0, output match (plan, no row)
     - met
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
     - -1.9582
     - 
     - 
   * - fast_cold
     - outstage
     - s22_db
     - -26.447
     - 
     - 
   * - fast_cold
     - outstage
     - s22_band_db
     - -12.883
     - 
     - 
   * - fast_cold
     - outstage
     - f_res_ghz
     - 65
     - 
     - 
   * - fast_cold
     - outstage
     - zd_ohm
     - 159.11
     - 
     - 
   * - fast_cold
     - outstage
     - vin_pk
     - 0.23212
     - 
     - 
   * - fast_cold
     - outstage
     - vce_q1
     - 1.239
     - 
     - 
   * - fast_cold
     - outstage
     - vce_q2
     - 1.239
     - 
     - 
   * - fast_cold
     - outstage
     - vce_q3
     - 1.019
     - 
     - 
   * - fast_cold
     - outstage
     - vce_q4
     - 1.019
     - 
     - 
   * - fast_cold
     - outstage
     - pbe1
     - 4.313e-06
     - 
     - 
   * - fast_cold
     - outstage
     - pbe2
     - 4.313e-06
     - 
     - 
   * - fast_cold
     - outstage
     - pbe3
     - 0.013828
     - 
     - 
   * - fast_cold
     - outstage
     - pbe4
     - 0.013828
     - 
     - 
   * - fast_cold
     - outstage
     - vce_max_v
     - 1.239
     - 
     - 
   * - fast_cold
     - outstage
     - vbe_max_v
     - 0.013828
     - 
     - 
   * - fast_cold
     - sweep
     - rms_phase_deg
     - 2.0551
     - <= 6.0, row rms_phase
     - met
   * - fast_cold
     - sweep
     - rms_gain_db
     - 0.3572
     - <= 1.5, row rms_gain
     - met
   * - fast_cold
     - sweep
     - gain_avg_db
     - 8.8916
     - >= -9.0, row gain_avg
     - met
   * - fast_cold
     - sweep
     - s11_max_db
     - -21.194
     - <= -10.0, row input_match
     - met
   * - fast_cold
     - sweep
     - s22_max_db
     - -12.942
     - <= -10.0, output match (plan, no row)
     - met
   * - slow_hot
     - bias
     - vbn_v
     - 1.033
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
     - 1.5022
     - 
     - 
   * - slow_hot
     - bias
     - vqh_v
     - 2.073
     - 
     - 
   * - slow_hot
     - bias
     - vql_v
     - 1.7635
     - 
     - 
   * - slow_hot
     - bias
     - vbo_v
     - 1.49
     - 
     - 
   * - slow_hot
     - bias
     - vcb_v
     - 2.0646
     - 
     - 
   * - slow_hot
     - bias
     - vf_vbn
     - 1.033
     - 
     - 
   * - slow_hot
     - bias
     - ts_vbn
     - 6.6202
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
     - 7.3202
     - 
     - 
   * - slow_hot
     - bias
     - vf_vb1
     - 1.5022
     - 
     - 
   * - slow_hot
     - bias
     - ts_vb1
     - 8.7111
     - 
     - 
   * - slow_hot
     - bias
     - vf_vqh
     - 2.073
     - 
     - 
   * - slow_hot
     - bias
     - ts_vqh
     - 4.8202
     - 
     - 
   * - slow_hot
     - bias
     - vf_vql
     - 1.7635
     - 
     - 
   * - slow_hot
     - bias
     - ts_vql
     - 6.3202
     - 
     - 
   * - slow_hot
     - bias
     - vf_vbo
     - 1.49
     - 
     - 
   * - slow_hot
     - bias
     - ts_vbo
     - 3.94
     - 
     - 
   * - slow_hot
     - bias
     - vf_vcb
     - 2.0646
     - 
     - 
   * - slow_hot
     - bias
     - ts_vcb
     - 3.8667
     - 
     - 
   * - slow_hot
     - bias
     - settle_ns
     - 8.7111
     - <= 5.0, bias lines from 0 V (plan, revision 2)
     - not met
   * - slow_hot
     - bias
     - ivdd_pd
     - -1.0348e-09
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
     - 0.0010371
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
     - -6.753e-08
     - 
     - 
   * - slow_hot
     - bias
     - vbe_qcr
     - 9.017e-09
     - 
     - 
   * - fast_cold
     - headroom
     - so30
     - 0.052851
     - 
     - 
   * - fast_cold
     - headroom
     - si30
     - 0.04
     - 
     - 
   * - fast_cold
     - headroom
     - so20
     - 0.16774
     - 
     - 
   * - fast_cold
     - headroom
     - si20
     - 0.1222
     - 
     - 
   * - fast_cold
     - headroom
     - so17
     - 0.22713
     - 
     - 
   * - fast_cold
     - headroom
     - si17
     - 0.17889
     - 
     - 
   * - fast_cold
     - headroom
     - pwr_avg
     - 0.0406
     - 
     - 
   * - fast_cold
     - headroom
     - g30_db
     - 8.4405
     - 
     - 
   * - fast_cold
     - headroom
     - g20_db
     - 8.7719
     - 
     - 
   * - fast_cold
     - headroom
     - g17_db
     - 8.0947
     - 
     - 
   * - fast_cold
     - headroom
     - comp17_db
     - -0.34581
     - 
     - 
   * - fast_cold
     - headroom
     - power_mw
     - 40.6
     - 
     - 
   * - fast_cold
     - headroom
     - vce20_max_v
     - 1.1608
     - <= 1.5, row hbt_vce (static, -20 dBm)
     - met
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
     - -4.298
     - 
     - 
   * - slow_hot
     - outstage
     - s22_db
     - -25.24
     - 
     - 
   * - slow_hot
     - outstage
     - s22_band_db
     - -13.564
     - 
     - 
   * - slow_hot
     - outstage
     - f_res_ghz
     - 63
     - 
     - 
   * - slow_hot
     - outstage
     - zd_ohm
     - 151
     - 
     - 
   * - slow_hot
     - outstage
     - vin_pk
     - 0.20863
     - 
     - 
   * - slow_hot
     - outstage
     - vce_q1
     - 1.0655
     - 
     - 
   * - slow_hot
     - outstage
     - vce_q2
     - 1.0655
     - 
     - 
   * - slow_hot
     - outstage
     - vce_q3
     - 0.93207
     - 
     - 
   * - slow_hot
     - outstage
     - vce_q4
     - 0.93207
     - 
     - 
   * - slow_hot
     - outstage
     - pbe1
     - 2.0634e-05
     - 
     - 
   * - slow_hot
     - outstage
     - pbe2
     - 2.0634e-05
     - 
     - 
   * - slow_hot
     - outstage
     - pbe3
     - 0.07161
     - 
     - 
   * - slow_hot
     - outstage
     - pbe4
     - 0.071609
     - 
     - 
   * - slow_hot
     - outstage
     - vce_max_v
     - 1.0655
     - 
     - 
   * - slow_hot
     - outstage
     - vbe_max_v
     - 0.07161
     - 
     - 
   * - slow_hot
     - sweep
     - rms_phase_deg
     - 2.4054
     - <= 6.0, row rms_phase
     - met
   * - slow_hot
     - sweep
     - rms_gain_db
     - 0.3895
     - <= 1.5, row rms_gain
     - met
   * - slow_hot
     - sweep
     - gain_avg_db
     - -1.7252
     - >= -9.0, row gain_avg
     - met
   * - slow_hot
     - sweep
     - s11_max_db
     - -21.485
     - <= -10.0, row input_match
     - met
   * - slow_hot
     - sweep
     - s22_max_db
     - -14.001
     - <= -10.0, output match (plan, no row)
     - met
   * - slow_hot
     - headroom
     - so30
     - 0.013562
     - 
     - 
   * - slow_hot
     - headroom
     - si30
     - 0.04
     - 
     - 
   * - slow_hot
     - headroom
     - so20
     - 0.042462
     - 
     - 
   * - slow_hot
     - headroom
     - si20
     - 0.1222
     - 
     - 
   * - slow_hot
     - headroom
     - so17
     - 0.059819
     - 
     - 
   * - slow_hot
     - headroom
     - si17
     - 0.17889
     - 
     - 
   * - slow_hot
     - headroom
     - pwr_avg
     - 0.031164
     - 
     - 
   * - slow_hot
     - headroom
     - g30_db
     - -3.3743
     - 
     - 
   * - slow_hot
     - headroom
     - g20_db
     - -3.1605
     - 
     - 
   * - slow_hot
     - headroom
     - g17_db
     - -3.4941
     - 
     - 
   * - slow_hot
     - headroom
     - comp17_db
     - -0.11975
     - 
     - 
   * - slow_hot
     - headroom
     - power_mw
     - 31.164
     - 
     - 
   * - slow_hot
     - headroom
     - vce20_max_v
     - 1.0965
     - <= 1.5, row hbt_vce (static, -20 dBm)
     - met
   * - pass_lo_slow
     - sweep
     - rms_phase_deg
     - 2.5289
     - <= 6.0, row rms_phase
     - met
   * - pass_lo_slow
     - sweep
     - rms_gain_db
     - 0.3815
     - <= 1.5, row rms_gain
     - met
   * - pass_lo_slow
     - sweep
     - gain_avg_db
     - 0.1308
     - >= -9.0, row gain_avg
     - met
   * - pass_lo_slow
     - sweep
     - s11_max_db
     - -19.328
     - <= -10.0, row input_match
     - met
   * - pass_lo_slow
     - sweep
     - s22_max_db
     - -11.588
     - <= -10.0, output match (plan, no row)
     - met
   * - pass_lo_slow
     - stability
     - mu_min
     - 1.1013
     - >= 1.0, row stability
     - met
   * - pass_lo_fast
     - stability
     - mu_min
     - 1.1013
     - >= 1.0, row stability
     - met
   * - pass_lo_fast
     - sweep
     - rms_phase_deg
     - 2.3324
     - <= 6.0, row rms_phase
     - met
   * - pass_lo_fast
     - sweep
     - rms_gain_db
     - 0.378
     - <= 1.5, row rms_gain
     - met
   * - pass_lo_fast
     - sweep
     - gain_avg_db
     - 1.264
     - >= -9.0, row gain_avg
     - met
   * - pass_lo_fast
     - sweep
     - s11_max_db
     - -19.17
     - <= -10.0, row input_match
     - met
   * - pass_lo_fast
     - sweep
     - s22_max_db
     - -12.651
     - <= -10.0, output match (plan, no row)
     - met
   * - pass_hi_slow
     - sweep
     - rms_phase_deg
     - 2.3761
     - <= 6.0, row rms_phase
     - met
   * - pass_hi_slow
     - sweep
     - rms_gain_db
     - 0.4142
     - <= 1.5, row rms_gain
     - met
   * - pass_hi_slow
     - sweep
     - gain_avg_db
     - 5.1645
     - >= -9.0, row gain_avg
     - met
   * - pass_hi_slow
     - sweep
     - s11_max_db
     - -21.459
     - <= -10.0, row input_match
     - met
   * - pass_hi_slow
     - sweep
     - s22_max_db
     - -8.6541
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
     - 2.0485
     - <= 6.0, row rms_phase
     - met
   * - pass_hi_fast
     - sweep
     - rms_gain_db
     - 0.3719
     - <= 1.5, row rms_gain
     - met
   * - pass_hi_fast
     - sweep
     - gain_avg_db
     - 3.9361
     - >= -9.0, row gain_avg
     - met
   * - pass_hi_fast
     - sweep
     - s11_max_db
     - -22.519
     - <= -10.0, row input_match
     - met
   * - pass_hi_fast
     - sweep
     - s22_max_db
     - -8.6422
     - <= -10.0, output match (plan, no row)
     - not met
   * - pass_hi_fast
     - stability
     - mu_min
     - 1.0434
     - >= 1.0, row stability
     - met
