Crossings
=========

GENERATED FILE: written by bench/crossings.tcl (`make crossings`); do not edit by hand.

Each block's shortest bench, run once outside CI with `signoff sim` at the crossings that the
specification's ranges allow, on the netlists of this commit (the core as its extracted layout,
every other block as its schematic). A figure with a target is marked met or not met; the
others are recorded. Run on 2026-12-23.

Cases:

- ``slow_cold_hi``: ss, -40 C, VDDA 2.625 V, VDDL 1.32 V (slow and cold at high supply)
- ``fast_hot_lo``: ff, 85 C, VDDA 2.375 V, VDDL 1.08 V (fast and hot at low supply)
- ``fast_cold``: ff, -40 C, VDDA 2.625 V (the highest-gain point of the ranges)
- ``slow_hot``: ss, 85 C, VDDA 2.375 V, VDDL 1.08 V (the lowest-gain point of the ranges; the slowest bias lines and the latest release of the codes)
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
     - t_rel
     - 2.008676e-07
     - 
     - 
   * - slow_cold_hi
     - bias
     - t_ena
     - 2.083792e-07
     - 
     - 
   * - slow_cold_hi
     - bias
     - ena_after_rel_ns
     - 7.5116
     - 
     - 
   * - slow_cold_hi
     - bias
     - vbn_v
     - 1.021176e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - vcn_v
     - 1.329959e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - vb1_v
     - 1.654094e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - vqh_v
     - 2.351704e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - vql_v
     - 2.006481e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - vbo_v
     - 1.630355e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vbn
     - 1.021176e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - vp_vbn
     - 1.022035e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vbn
     - 9.89586
     - 
     - 
   * - slow_cold_hi
     - bias
     - tp_vbn
     - 5.20486
     - 
     - 
   * - slow_cold_hi
     - bias
     - tw_vbn
     - 2.56346
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vcn
     - 1.329959e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - vp_vcn
     - 1.314908e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vcn
     - 9.89586
     - 
     - 
   * - slow_cold_hi
     - bias
     - tp_vcn
     - 6.20486
     - 
     - 
   * - slow_cold_hi
     - bias
     - tw_vcn
     - 2.56346
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vb1
     - 1.654094e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - vp_vb1
     - 1.675679e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vb1
     - 8.27929
     - 
     - 
   * - slow_cold_hi
     - bias
     - tp_vb1
     - 5.40486
     - 
     - 
   * - slow_cold_hi
     - bias
     - tw_vb1
     - 0.946894
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vqh
     - 2.351704e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - vp_vqh
     - 2.360084e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vqh
     - 9.79586
     - 
     - 
   * - slow_cold_hi
     - bias
     - tp_vqh
     - 4.40486
     - 
     - 
   * - slow_cold_hi
     - bias
     - tw_vqh
     - 2.46346
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vql
     - 2.006481e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - vp_vql
     - 2.010727e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vql
     - 9.79586
     - 
     - 
   * - slow_cold_hi
     - bias
     - tp_vql
     - 5.60486
     - 
     - 
   * - slow_cold_hi
     - bias
     - tw_vql
     - 2.46346
     - 
     - 
   * - slow_cold_hi
     - bias
     - vf_vbo
     - 1.630355e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - vp_vbo
     - 1.624034e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - ts_vbo
     - 6.20486
     - 
     - 
   * - slow_cold_hi
     - bias
     - tp_vbo
     - 5.60486
     - 
     - 
   * - slow_cold_hi
     - bias
     - tw_vbo
     - 0
     - 
     - 
   * - slow_cold_hi
     - bias
     - settle_ns
     - 9.89586
     - <= 5.0, bias lines from 0 V, the word's disturbance included (plan, revision 2)
     - not met
   * - slow_cold_hi
     - bias
     - settle_pre_ns
     - 6.20486
     - <= 5.0, bias lines from 0 V to the word (plan, revision 2)
     - not met
   * - slow_cold_hi
     - bias
     - settle_word_ns
     - 2.56346
     - 
     - 
   * - slow_cold_hi
     - bias
     - ivdd_pd
     - -4.404047e-10
     - 
     - 
   * - slow_cold_hi
     - bias
     - iref_pd
     - 7.055271e-13
     - 
     - 
   * - slow_cold_hi
     - bias
     - iref_pd_v
     - 2.625000e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - pd_ua
     - 0.00044111
     - 
     - 
   * - slow_cold_hi
     - bias
     - iref_pd_na
     - 0.000705527
     - 
     - 
   * - slow_cold_hi
     - bias
     - vbe_qcn
     - 4.358772e-12
     - 
     - 
   * - slow_cold_hi
     - bias
     - vbe_qcr
     - 7.936486e-12
     - 
     - 
   * - slow_cold_hi
     - bias
     - vce_qcn_v
     - 1.295041e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - ivdd_on
     - -3.731355e-03
     - 
     - 
   * - slow_cold_hi
     - bias
     - iref_on
     - 5.015352e-05
     - 
     - 
   * - slow_cold_hi
     - bias
     - iu
     - -6.275064e-04
     - 
     - 
   * - slow_cold_hi
     - bias
     - iunit_ma
     - -0.627506
     - 
     - 
   * - slow_cold_hi
     - bias
     - active_ma
     - 3.73136
     - 
     - 
   * - slow_cold_hi
     - bias
     - iref_on_ua
     - 50.1535
     - 
     - 
   * - slow_cold_hi
     - bias
     - ibb1
     - 3.622718e-07
     - 
     - 
   * - slow_cold_hi
     - bias
     - ibqh
     - 3.658278e-07
     - 
     - 
   * - slow_cold_hi
     - bias
     - ib_vb1_ua
     - 10.1436
     - 
     - 
   * - slow_cold_hi
     - bias
     - ib_vqh_ua
     - 10.2432
     - 
     - 
   * - slow_cold_hi
     - bias
     - ivbo
     - 1.237355e-05
     - 
     - 
   * - slow_cold_hi
     - bias
     - vbo_load_ua
     - 12.3736
     - 
     - 
   * - slow_cold_hi
     - bias
     - vbn_hi
     - 1.047138e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - vbn_lo
     - 1.020993e+00
     - 
     - 
   * - slow_cold_hi
     - bias
     - vbn_dev_pct
     - 2.54236
     - 
     - 
   * - slow_cold_hi
     - bias
     - iu_hi
     - -6.274019e-04
     - 
     - 
   * - slow_cold_hi
     - bias
     - iu_lo
     - -6.285209e-04
     - 
     - 
   * - slow_cold_hi
     - bias
     - iunit_dev_pct
     - 0.161672
     - 
     - 
   * - slow_cold_hi
     - lshift
     - ta1r
     - 5.154152e-09
     - 
     - 
   * - slow_cold_hi
     - lshift
     - ty1r
     - 5.938283e-09
     - 
     - 
   * - slow_cold_hi
     - lshift
     - tb1r
     - 6.242076e-09
     - 
     - 
   * - slow_cold_hi
     - lshift
     - ta1f
     - 1.519619e-08
     - 
     - 
   * - slow_cold_hi
     - lshift
     - ty1f
     - 1.629914e-08
     - 
     - 
   * - slow_cold_hi
     - lshift
     - tb1f
     - 1.598762e-08
     - 
     - 
   * - slow_cold_hi
     - lshift
     - ta2r
     - 5.121138e-09
     - 
     - 
   * - slow_cold_hi
     - lshift
     - ty2r
     - 5.802846e-09
     - 
     - 
   * - slow_cold_hi
     - lshift
     - tb2r
     - 5.993648e-09
     - 
     - 
   * - slow_cold_hi
     - lshift
     - ta2f
     - 1.513447e-08
     - 
     - 
   * - slow_cold_hi
     - lshift
     - ty2f
     - 1.601001e-08
     - 
     - 
   * - slow_cold_hi
     - lshift
     - tb2f
     - 1.581545e-08
     - 
     - 
   * - slow_cold_hi
     - lshift
     - pda_delay_rise_ns
     - 1.08792
     - <= 2.0, level shifter (design review R6)
     - met
   * - slow_cold_hi
     - lshift
     - pda_delay_fall_ns
     - 1.10295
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
     - 4.682123e-13
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s1_y1
     - 2.625000e+00
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s2_y1
     - 4.683580e-13
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s0_yb1
     - 2.625000e+00
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s1_yb1
     - 4.683466e-13
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s2_yb1
     - 2.625000e+00
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s0_y2
     - 1.795216e-12
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s1_y2
     - 2.625000e+00
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s2_y2
     - 1.795446e-12
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s0_yb2
     - 2.625000e+00
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s1_yb2
     - 1.795362e-12
     - 
     - 
   * - slow_cold_hi
     - lshift
     - s2_yb2
     - 2.625000e+00
     - 
     - 
   * - slow_cold_hi
     - lshift
     - flips
     - 1
     - 
     - 
   * - slow_cold_hi
     - lshift
     - idd_st
     - -1.181536e-10
     - 
     - 
   * - slow_cold_hi
     - lshift
     - iddl_st
     - -2.679731e-11
     - 
     - 
   * - slow_cold_hi
     - lshift
     - static_na
     - 0.144951
     - 
     - 
   * - slow_cold_hi
     - outstage
     - v1
     - 1.0805981323e+00
     - 
     - 
   * - slow_cold_hi
     - outstage
     - v3
     - 9.5003288312e-01
     - 
     - 
   * - slow_cold_hi
     - outstage
     - tail_ma
     - 7.3450095266e+00
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_dc_max_v
     - 1.0805981323e+00
     - 
     - 
   * - slow_cold_hi
     - outstage
     - gain_db
     - -3.153604119e+00
     - 
     - 
   * - slow_cold_hi
     - outstage
     - s22_db
     - -2.802042219e+01
     - 
     - 
   * - slow_cold_hi
     - outstage
     - s22_band_db
     - -1.383470579e+01
     - 
     - 
   * - slow_cold_hi
     - outstage
     - f_res_ghz
     - 6.4000000000e+01
     - 
     - 
   * - slow_cold_hi
     - outstage
     - zd_ohm
     - 1.6139287825e+02
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vin_pk
     - 2.2897760000e-01
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_q1
     - 1.145611e+00
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_q2
     - 1.145659e+00
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_q3
     - 1.066105e+00
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_q4
     - 1.066149e+00
     - 
     - 
   * - slow_cold_hi
     - outstage
     - pbe1
     - 5.181348e-06
     - 
     - 
   * - slow_cold_hi
     - outstage
     - pbe2
     - 5.181348e-06
     - 
     - 
   * - slow_cold_hi
     - outstage
     - pbe3
     - 2.291239e-02
     - 
     - 
   * - slow_cold_hi
     - outstage
     - pbe4
     - 2.291239e-02
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vce_max_v
     - 1.1456590000e+00
     - 
     - 
   * - slow_cold_hi
     - outstage
     - vbe_max_v
     - 2.2912390000e-02
     - 
     - 
   * - slow_cold_hi
     - sweep
     - rms_phase_deg
     - 2.2971
     - <= 6.0, row rms_phase
     - met
   * - slow_cold_hi
     - sweep
     - rms_gain_db
     - 0.3793
     - <= 1.5, row rms_gain
     - met
   * - slow_cold_hi
     - sweep
     - gain_avg_db
     - 3.2587
     - >= -9.0, row gain_avg
     - met
   * - slow_cold_hi
     - sweep
     - s11_max_db
     - -21.5602
     - <= -10.0, row input_match
     - met
   * - slow_cold_hi
     - sweep
     - s22_max_db
     - -14.0389
     - <= -10.0, output match (plan, no row)
     - met
   * - slow_cold_hi
     - sweep
     - gain_57_db
     - 4.5102
     - 
     - 
   * - slow_cold_hi
     - sweep
     - gain_61_db
     - 3.2587
     - 
     - 
   * - slow_cold_hi
     - sweep
     - gain_64_db
     - 1.1771
     - 
     - 
   * - slow_cold_hi
     - headroom
     - so30
     - 2.354325e-02
     - 
     - 
   * - slow_cold_hi
     - headroom
     - si30
     - 3.999999e-02
     - 
     - 
   * - slow_cold_hi
     - headroom
     - so20
     - 7.336771e-02
     - 
     - 
   * - slow_cold_hi
     - headroom
     - si20
     - 1.221965e-01
     - 
     - 
   * - slow_cold_hi
     - headroom
     - so17
     - 1.034963e-01
     - 
     - 
   * - slow_cold_hi
     - headroom
     - si17
     - 1.788852e-01
     - 
     - 
   * - slow_cold_hi
     - headroom
     - pwr_avg
     - 4.058656e-02
     - 
     - 
   * - slow_cold_hi
     - headroom
     - g30_db
     - 1.4167305444e+00
     - 
     - 
   * - slow_cold_hi
     - headroom
     - g20_db
     - 1.5895238524e+00
     - 
     - 
   * - slow_cold_hi
     - headroom
     - g17_db
     - 1.2676081763e+00
     - 
     - 
   * - slow_cold_hi
     - headroom
     - comp17_db
     - -1.491223682e-01
     - 
     - 
   * - slow_cold_hi
     - headroom
     - power_mw
     - 4.0586560000e+01
     - 
     - 
   * - slow_cold_hi
     - headroom
     - vce20_max_v
     - 1.20196
     - <= 1.5, row hbt_vce (static, -20 dBm)
     - met
   * - slow_cold_hi
     - headroom
     - Stack
     - 0
     - 
     - 
   * - fast_hot_lo
     - bias
     - t_rel
     - 2.010004e-07
     - 
     - 
   * - fast_hot_lo
     - bias
     - t_ena
     - 2.085164e-07
     - 
     - 
   * - fast_hot_lo
     - bias
     - ena_after_rel_ns
     - 7.516
     - 
     - 
   * - fast_hot_lo
     - bias
     - vbn_v
     - 8.943931e-01
     - 
     - 
   * - fast_hot_lo
     - bias
     - vcn_v
     - 1.134234e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - vb1_v
     - 1.449875e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - vqh_v
     - 2.143486e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - vql_v
     - 1.834027e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - vbo_v
     - 1.417475e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vbn
     - 8.943931e-01
     - 
     - 
   * - fast_hot_lo
     - bias
     - vp_vbn
     - 8.985964e-01
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vbn
     - 10.7964
     - 
     - 
   * - fast_hot_lo
     - bias
     - tp_vbn
     - 5.12987
     - 
     - 
   * - fast_hot_lo
     - bias
     - tw_vbn
     - 3.59684
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vcn
     - 1.134234e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - vp_vcn
     - 1.111631e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vcn
     - 10.4964
     - 
     - 
   * - fast_hot_lo
     - bias
     - tp_vcn
     - 6.22987
     - 
     - 
   * - fast_hot_lo
     - bias
     - tw_vcn
     - 3.29684
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vb1
     - 1.449875e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - vp_vb1
     - 1.461600e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vb1
     - 8.05041
     - 
     - 
   * - fast_hot_lo
     - bias
     - tp_vb1
     - 4.32987
     - 
     - 
   * - fast_hot_lo
     - bias
     - tw_vb1
     - 0.850806
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vqh
     - 2.143486e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - vp_vqh
     - 2.150118e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vqh
     - 9.29644
     - 
     - 
   * - fast_hot_lo
     - bias
     - tp_vqh
     - 3.92987
     - 
     - 
   * - fast_hot_lo
     - bias
     - tw_vqh
     - 2.09684
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vql
     - 1.834027e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - vp_vql
     - 1.831575e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vql
     - 9.59644
     - 
     - 
   * - fast_hot_lo
     - bias
     - tp_vql
     - 4.92987
     - 
     - 
   * - fast_hot_lo
     - bias
     - tw_vql
     - 2.39684
     - 
     - 
   * - fast_hot_lo
     - bias
     - vf_vbo
     - 1.417475e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - vp_vbo
     - 1.418245e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - ts_vbo
     - 5.12987
     - 
     - 
   * - fast_hot_lo
     - bias
     - tp_vbo
     - 5.22987
     - 
     - 
   * - fast_hot_lo
     - bias
     - tw_vbo
     - 0
     - 
     - 
   * - fast_hot_lo
     - bias
     - settle_ns
     - 10.7964
     - <= 5.0, bias lines from 0 V, the word's disturbance included (plan, revision 2)
     - not met
   * - fast_hot_lo
     - bias
     - settle_pre_ns
     - 6.22987
     - <= 5.0, bias lines from 0 V to the word (plan, revision 2)
     - not met
   * - fast_hot_lo
     - bias
     - settle_word_ns
     - 3.59684
     - 
     - 
   * - fast_hot_lo
     - bias
     - ivdd_pd
     - -8.980068e-09
     - 
     - 
   * - fast_hot_lo
     - bias
     - iref_pd
     - 3.262547e-11
     - 
     - 
   * - fast_hot_lo
     - bias
     - iref_pd_v
     - 2.375000e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - pd_ua
     - 0.00901269
     - 
     - 
   * - fast_hot_lo
     - bias
     - iref_pd_na
     - 0.0326255
     - 
     - 
   * - fast_hot_lo
     - bias
     - vbe_qcn
     - -1.514408e-06
     - 
     - 
   * - fast_hot_lo
     - bias
     - vbe_qcr
     - 1.486558e-07
     - 
     - 
   * - fast_hot_lo
     - bias
     - vce_qcn_v
     - 1.240766e+00
     - 
     - 
   * - fast_hot_lo
     - bias
     - ivdd_on
     - -3.797987e-03
     - 
     - 
   * - fast_hot_lo
     - bias
     - iref_on
     - 5.017225e-05
     - 
     - 
   * - fast_hot_lo
     - bias
     - iu
     - -6.251714e-04
     - 
     - 
   * - fast_hot_lo
     - bias
     - iunit_ma
     - -0.625171
     - 
     - 
   * - fast_hot_lo
     - bias
     - active_ma
     - 3.79799
     - 
     - 
   * - fast_hot_lo
     - bias
     - iref_on_ua
     - 50.1723
     - 
     - 
   * - fast_hot_lo
     - bias
     - ibb1
     - 2.966088e-07
     - 
     - 
   * - fast_hot_lo
     - bias
     - ibqh
     - 2.975183e-07
     - 
     - 
   * - fast_hot_lo
     - bias
     - ib_vb1_ua
     - 8.30505
     - 
     - 
   * - fast_hot_lo
     - bias
     - ib_vqh_ua
     - 8.33051
     - 
     - 
   * - fast_hot_lo
     - bias
     - ivbo
     - 9.633716e-06
     - 
     - 
   * - fast_hot_lo
     - bias
     - vbo_load_ua
     - 9.63372
     - 
     - 
   * - fast_hot_lo
     - bias
     - vbn_hi
     - 9.261336e-01
     - 
     - 
   * - fast_hot_lo
     - bias
     - vbn_lo
     - 8.939872e-01
     - 
     - 
   * - fast_hot_lo
     - bias
     - vbn_dev_pct
     - 3.54883
     - 
     - 
   * - fast_hot_lo
     - bias
     - iu_hi
     - -6.250547e-04
     - 
     - 
   * - fast_hot_lo
     - bias
     - iu_lo
     - -6.300994e-04
     - 
     - 
   * - fast_hot_lo
     - bias
     - iunit_dev_pct
     - 0.788264
     - 
     - 
   * - fast_hot_lo
     - lshift
     - ta1r
     - 5.161071e-09
     - 
     - 
   * - fast_hot_lo
     - lshift
     - ty1r
     - 5.949137e-09
     - 
     - 
   * - fast_hot_lo
     - lshift
     - tb1r
     - 6.330608e-09
     - 
     - 
   * - fast_hot_lo
     - lshift
     - ta1f
     - 1.520498e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - ty1f
     - 1.639810e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - tb1f
     - 1.600942e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - ta2r
     - 5.122418e-09
     - 
     - 
   * - fast_hot_lo
     - lshift
     - ty2r
     - 5.785600e-09
     - 
     - 
   * - fast_hot_lo
     - lshift
     - tb2r
     - 6.047346e-09
     - 
     - 
   * - fast_hot_lo
     - lshift
     - ta2f
     - 1.513705e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - ty2f
     - 1.606611e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - tb2f
     - 1.580224e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - pda_delay_rise_ns
     - 1.16954
     - <= 2.0, level shifter (design review R6)
     - met
   * - fast_hot_lo
     - lshift
     - pda_delay_fall_ns
     - 1.19312
     - <= 2.0, level shifter (design review R6)
     - met
   * - fast_hot_lo
     - lshift
     - code_delay_rise_ns
     - 0.924928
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
     - 4.953593e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s1_y1
     - 2.375000e+00
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s2_y1
     - 4.953593e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s0_yb1
     - 2.375000e+00
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s1_yb1
     - 4.953593e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s2_yb1
     - 2.375000e+00
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s0_y2
     - 4.957236e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s1_y2
     - 2.375000e+00
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s2_y2
     - 4.957236e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s0_yb2
     - 2.375000e+00
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s1_yb2
     - 4.957236e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - s2_yb2
     - 2.375000e+00
     - 
     - 
   * - fast_hot_lo
     - lshift
     - flips
     - 1
     - 
     - 
   * - fast_hot_lo
     - lshift
     - idd_st
     - -1.007456e-09
     - 
     - 
   * - fast_hot_lo
     - lshift
     - iddl_st
     - -1.121805e-08
     - 
     - 
   * - fast_hot_lo
     - lshift
     - static_na
     - 12.2255
     - 
     - 
   * - fast_hot_lo
     - outstage
     - v1
     - 1.0234898428e+00
     - 
     - 
   * - fast_hot_lo
     - outstage
     - v3
     - 8.2193184564e-01
     - 
     - 
   * - fast_hot_lo
     - outstage
     - tail_ma
     - 7.1738508449e+00
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_dc_max_v
     - 1.0234898428e+00
     - 
     - 
   * - fast_hot_lo
     - outstage
     - gain_db
     - -2.631787046e+00
     - 
     - 
   * - fast_hot_lo
     - outstage
     - s22_db
     - -2.739462223e+01
     - 
     - 
   * - fast_hot_lo
     - outstage
     - s22_band_db
     - -1.320394925e+01
     - 
     - 
   * - fast_hot_lo
     - outstage
     - f_res_ghz
     - 6.4000000000e+01
     - 
     - 
   * - fast_hot_lo
     - outstage
     - zd_ohm
     - 1.6370275191e+02
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vin_pk
     - 2.3379850000e-01
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_q1
     - 1.088372e+00
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_q2
     - 1.088377e+00
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_q3
     - 9.243921e-01
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_q4
     - 9.243864e-01
     - 
     - 
   * - fast_hot_lo
     - outstage
     - pbe1
     - 7.397456e-06
     - 
     - 
   * - fast_hot_lo
     - outstage
     - pbe2
     - 7.397456e-06
     - 
     - 
   * - fast_hot_lo
     - outstage
     - pbe3
     - 5.426944e-02
     - 
     - 
   * - fast_hot_lo
     - outstage
     - pbe4
     - 5.426944e-02
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vce_max_v
     - 1.0883770000e+00
     - 
     - 
   * - fast_hot_lo
     - outstage
     - vbe_max_v
     - 5.4269440000e-02
     - 
     - 
   * - fast_hot_lo
     - sweep
     - rms_phase_deg
     - 2.0945
     - <= 6.0, row rms_phase
     - met
   * - fast_hot_lo
     - sweep
     - rms_gain_db
     - 0.3572
     - <= 1.5, row rms_gain
     - met
   * - fast_hot_lo
     - sweep
     - gain_avg_db
     - 3.1047
     - >= -9.0, row gain_avg
     - met
   * - fast_hot_lo
     - sweep
     - s11_max_db
     - -21.8323
     - <= -10.0, row input_match
     - met
   * - fast_hot_lo
     - sweep
     - s22_max_db
     - -13.2900
     - <= -10.0, output match (plan, no row)
     - met
   * - fast_hot_lo
     - sweep
     - gain_57_db
     - 2.8351
     - 
     - 
   * - fast_hot_lo
     - sweep
     - gain_61_db
     - 3.1047
     - 
     - 
   * - fast_hot_lo
     - sweep
     - gain_64_db
     - 1.7735
     - 
     - 
   * - fast_hot_lo
     - headroom
     - so30
     - 2.489258e-02
     - 
     - 
   * - fast_hot_lo
     - headroom
     - si30
     - 3.999999e-02
     - 
     - 
   * - fast_hot_lo
     - headroom
     - so20
     - 7.621090e-02
     - 
     - 
   * - fast_hot_lo
     - headroom
     - si20
     - 1.221965e-01
     - 
     - 
   * - fast_hot_lo
     - headroom
     - so17
     - 1.090846e-01
     - 
     - 
   * - fast_hot_lo
     - headroom
     - si17
     - 1.788852e-01
     - 
     - 
   * - fast_hot_lo
     - headroom
     - pwr_avg
     - 3.648372e-02
     - 
     - 
   * - fast_hot_lo
     - headroom
     - g30_db
     - 1.9008004890e+00
     - 
     - 
   * - fast_hot_lo
     - headroom
     - g20_db
     - 1.9197663840e+00
     - 
     - 
   * - fast_hot_lo
     - headroom
     - g17_db
     - 1.7243805653e+00
     - 
     - 
   * - fast_hot_lo
     - headroom
     - comp17_db
     - -1.764199237e-01
     - 
     - 
   * - fast_hot_lo
     - headroom
     - power_mw
     - 3.6483720000e+01
     - 
     - 
   * - fast_hot_lo
     - headroom
     - vce20_max_v
     - 1.02731
     - <= 1.5, row hbt_vce (static, -20 dBm)
     - met
   * - fast_hot_lo
     - headroom
     - Stack
     - 0
     - 
     - 
   * - fast_cold
     - bias
     - t_rel
     - 2.006644e-07
     - 
     - 
   * - fast_cold
     - bias
     - t_ena
     - 2.082176e-07
     - 
     - 
   * - fast_cold
     - bias
     - ena_after_rel_ns
     - 7.5532
     - 
     - 
   * - fast_cold
     - bias
     - vbn_v
     - 8.907845e-01
     - 
     - 
   * - fast_cold
     - bias
     - vcn_v
     - 1.202740e+00
     - 
     - 
   * - fast_cold
     - bias
     - vb1_v
     - 1.552514e+00
     - 
     - 
   * - fast_cold
     - bias
     - vqh_v
     - 2.394977e+00
     - 
     - 
   * - fast_cold
     - bias
     - vql_v
     - 2.079703e+00
     - 
     - 
   * - fast_cold
     - bias
     - vbo_v
     - 1.527106e+00
     - 
     - 
   * - fast_cold
     - bias
     - vf_vbn
     - 8.907845e-01
     - 
     - 
   * - fast_cold
     - bias
     - vp_vbn
     - 8.910555e-01
     - 
     - 
   * - fast_cold
     - bias
     - ts_vbn
     - 9.62194
     - 
     - 
   * - fast_cold
     - bias
     - tp_vbn
     - 3.49595
     - 
     - 
   * - fast_cold
     - bias
     - tw_vbn
     - 2.08634
     - 
     - 
   * - fast_cold
     - bias
     - vf_vcn
     - 1.202740e+00
     - 
     - 
   * - fast_cold
     - bias
     - vp_vcn
     - 1.195970e+00
     - 
     - 
   * - fast_cold
     - bias
     - ts_vcn
     - 12.1219
     - 
     - 
   * - fast_cold
     - bias
     - tp_vcn
     - 7.52781
     - 
     - 
   * - fast_cold
     - bias
     - tw_vcn
     - 4.58634
     - 
     - 
   * - fast_cold
     - bias
     - vf_vb1
     - 1.552514e+00
     - 
     - 
   * - fast_cold
     - bias
     - vp_vb1
     - 1.556051e+00
     - 
     - 
   * - fast_cold
     - bias
     - ts_vb1
     - 8.58062
     - 
     - 
   * - fast_cold
     - bias
     - tp_vb1
     - 3.59595
     - 
     - 
   * - fast_cold
     - bias
     - tw_vb1
     - 1.04502
     - 
     - 
   * - fast_cold
     - bias
     - vf_vqh
     - 2.394977e+00
     - 
     - 
   * - fast_cold
     - bias
     - vp_vqh
     - 2.396911e+00
     - 
     - 
   * - fast_cold
     - bias
     - ts_vqh
     - 9.32194
     - 
     - 
   * - fast_cold
     - bias
     - tp_vqh
     - 3.39595
     - 
     - 
   * - fast_cold
     - bias
     - tw_vqh
     - 1.78634
     - 
     - 
   * - fast_cold
     - bias
     - vf_vql
     - 2.079703e+00
     - 
     - 
   * - fast_cold
     - bias
     - vp_vql
     - 2.075215e+00
     - 
     - 
   * - fast_cold
     - bias
     - ts_vql
     - 9.42194
     - 
     - 
   * - fast_cold
     - bias
     - tp_vql
     - 4.09595
     - 
     - 
   * - fast_cold
     - bias
     - tw_vql
     - 1.88634
     - 
     - 
   * - fast_cold
     - bias
     - vf_vbo
     - 1.527106e+00
     - 
     - 
   * - fast_cold
     - bias
     - vp_vbo
     - 1.530118e+00
     - 
     - 
   * - fast_cold
     - bias
     - ts_vbo
     - 4.39595
     - 
     - 
   * - fast_cold
     - bias
     - tp_vbo
     - 4.59595
     - 
     - 
   * - fast_cold
     - bias
     - tw_vbo
     - 0
     - 
     - 
   * - fast_cold
     - bias
     - settle_ns
     - 12.1219
     - <= 5.0, bias lines from 0 V, the word's disturbance included (plan, revision 2)
     - not met
   * - fast_cold
     - bias
     - settle_pre_ns
     - 7.52781
     - <= 5.0, bias lines from 0 V to the word (plan, revision 2)
     - not met
   * - fast_cold
     - bias
     - settle_word_ns
     - 4.58634
     - 
     - 
   * - fast_cold
     - bias
     - ivdd_pd
     - -4.856706e-10
     - 
     - 
   * - fast_cold
     - bias
     - iref_pd
     - 2.336875e-13
     - 
     - 
   * - fast_cold
     - bias
     - iref_pd_v
     - 2.625000e+00
     - 
     - 
   * - fast_cold
     - bias
     - pd_ua
     - 0.000485904
     - 
     - 
   * - fast_cold
     - bias
     - iref_pd_na
     - 0.000233688
     - 
     - 
   * - fast_cold
     - bias
     - vbe_qcn
     - 9.504068e-09
     - 
     - 
   * - fast_cold
     - bias
     - vbe_qcr
     - 4.909552e-09
     - 
     - 
   * - fast_cold
     - bias
     - vce_qcn_v
     - 1.422260e+00
     - 
     - 
   * - fast_cold
     - bias
     - ivdd_on
     - -4.196286e-03
     - 
     - 
   * - fast_cold
     - bias
     - iref_on
     - 5.026566e-05
     - 
     - 
   * - fast_cold
     - bias
     - iu
     - -6.719289e-04
     - 
     - 
   * - fast_cold
     - bias
     - iunit_ma
     - -0.671929
     - 
     - 
   * - fast_cold
     - bias
     - active_ma
     - 4.19629
     - 
     - 
   * - fast_cold
     - bias
     - iref_on_ua
     - 50.2657
     - 
     - 
   * - fast_cold
     - bias
     - ibb1
     - 1.106866e-07
     - 
     - 
   * - fast_cold
     - bias
     - ibqh
     - 1.107575e-07
     - 
     - 
   * - fast_cold
     - bias
     - ib_vb1_ua
     - 3.09922
     - 
     - 
   * - fast_cold
     - bias
     - ib_vqh_ua
     - 3.10121
     - 
     - 
   * - fast_cold
     - bias
     - ivbo
     - 4.164392e-06
     - 
     - 
   * - fast_cold
     - bias
     - vbo_load_ua
     - 4.16439
     - 
     - 
   * - fast_cold
     - bias
     - vbn_hi
     - 9.217274e-01
     - 
     - 
   * - fast_cold
     - bias
     - vbn_lo
     - 8.901979e-01
     - 
     - 
   * - fast_cold
     - bias
     - vbn_dev_pct
     - 3.47367
     - 
     - 
   * - fast_cold
     - bias
     - iu_hi
     - -6.713924e-04
     - 
     - 
   * - fast_cold
     - bias
     - iu_lo
     - -6.719485e-04
     - 
     - 
   * - fast_cold
     - bias
     - iunit_dev_pct
     - 0.0798448
     - 
     - 
   * - fast_cold
     - lshift
     - ta1r
     - 5.132764e-09
     - 
     - 
   * - fast_cold
     - lshift
     - ty1r
     - 5.607219e-09
     - 
     - 
   * - fast_cold
     - lshift
     - tb1r
     - 5.867332e-09
     - 
     - 
   * - fast_cold
     - lshift
     - ta1f
     - 1.516557e-08
     - 
     - 
   * - fast_cold
     - lshift
     - ty1f
     - 1.592837e-08
     - 
     - 
   * - fast_cold
     - lshift
     - tb1f
     - 1.566242e-08
     - 
     - 
   * - fast_cold
     - lshift
     - ta2r
     - 5.107026e-09
     - 
     - 
   * - fast_cold
     - lshift
     - ty2r
     - 5.518729e-09
     - 
     - 
   * - fast_cold
     - lshift
     - tb2r
     - 5.691708e-09
     - 
     - 
   * - fast_cold
     - lshift
     - ta2f
     - 1.511798e-08
     - 
     - 
   * - fast_cold
     - lshift
     - ty2f
     - 1.571512e-08
     - 
     - 
   * - fast_cold
     - lshift
     - tb2f
     - 1.553796e-08
     - 
     - 
   * - fast_cold
     - lshift
     - pda_delay_rise_ns
     - 0.734568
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
     - 0.584682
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
     - 3.925321e-10
     - 
     - 
   * - fast_cold
     - lshift
     - s1_y1
     - 2.625000e+00
     - 
     - 
   * - fast_cold
     - lshift
     - s2_y1
     - 3.925320e-10
     - 
     - 
   * - fast_cold
     - lshift
     - s0_yb1
     - 2.625000e+00
     - 
     - 
   * - fast_cold
     - lshift
     - s1_yb1
     - 3.925322e-10
     - 
     - 
   * - fast_cold
     - lshift
     - s2_yb1
     - 2.625000e+00
     - 
     - 
   * - fast_cold
     - lshift
     - s0_y2
     - 3.937084e-10
     - 
     - 
   * - fast_cold
     - lshift
     - s1_y2
     - 2.625000e+00
     - 
     - 
   * - fast_cold
     - lshift
     - s2_y2
     - 3.937086e-10
     - 
     - 
   * - fast_cold
     - lshift
     - s0_yb2
     - 2.625000e+00
     - 
     - 
   * - fast_cold
     - lshift
     - s1_yb2
     - 3.937083e-10
     - 
     - 
   * - fast_cold
     - lshift
     - s2_yb2
     - 2.625000e+00
     - 
     - 
   * - fast_cold
     - lshift
     - flips
     - 1
     - 
     - 
   * - fast_cold
     - lshift
     - idd_st
     - -1.220841e-10
     - 
     - 
   * - fast_cold
     - lshift
     - iddl_st
     - -2.582689e-10
     - 
     - 
   * - fast_cold
     - lshift
     - static_na
     - 0.380353
     - 
     - 
   * - fast_cold
     - outstage
     - v1
     - 1.1602509797e+00
     - 
     - 
   * - fast_cold
     - outstage
     - v3
     - 9.1968028147e-01
     - 
     - 
   * - fast_cold
     - outstage
     - tail_ma
     - 7.8250815718e+00
     - 
     - 
   * - fast_cold
     - outstage
     - vce_dc_max_v
     - 1.1602509797e+00
     - 
     - 
   * - fast_cold
     - outstage
     - gain_db
     - -1.594977189e+00
     - 
     - 
   * - fast_cold
     - outstage
     - s22_db
     - -2.649715829e+01
     - 
     - 
   * - fast_cold
     - outstage
     - s22_band_db
     - -1.288749414e+01
     - 
     - 
   * - fast_cold
     - outstage
     - f_res_ghz
     - 6.5000000000e+01
     - 
     - 
   * - fast_cold
     - outstage
     - zd_ohm
     - 1.6090717910e+02
     - 
     - 
   * - fast_cold
     - outstage
     - vin_pk
     - 2.3634220000e-01
     - 
     - 
   * - fast_cold
     - outstage
     - vce_q1
     - 1.220384e+00
     - 
     - 
   * - fast_cold
     - outstage
     - vce_q2
     - 1.220383e+00
     - 
     - 
   * - fast_cold
     - outstage
     - vce_q3
     - 1.055139e+00
     - 
     - 
   * - fast_cold
     - outstage
     - vce_q4
     - 1.055149e+00
     - 
     - 
   * - fast_cold
     - outstage
     - pbe1
     - 2.540847e-06
     - 
     - 
   * - fast_cold
     - outstage
     - pbe2
     - 2.540847e-06
     - 
     - 
   * - fast_cold
     - outstage
     - pbe3
     - 1.435084e-02
     - 
     - 
   * - fast_cold
     - outstage
     - pbe4
     - 1.435084e-02
     - 
     - 
   * - fast_cold
     - outstage
     - vce_max_v
     - 1.2203840000e+00
     - 
     - 
   * - fast_cold
     - outstage
     - vbe_max_v
     - 1.4350840000e-02
     - 
     - 
   * - fast_cold
     - sweep
     - rms_phase_deg
     - 2.0612
     - <= 6.0, row rms_phase
     - met
   * - fast_cold
     - sweep
     - rms_gain_db
     - 0.3524
     - <= 1.5, row rms_gain
     - met
   * - fast_cold
     - sweep
     - gain_avg_db
     - 8.9690
     - >= -9.0, row gain_avg
     - met
   * - fast_cold
     - sweep
     - s11_max_db
     - -21.3069
     - <= -10.0, row input_match
     - met
   * - fast_cold
     - sweep
     - s22_max_db
     - -12.9623
     - <= -10.0, output match (plan, no row)
     - met
   * - fast_cold
     - sweep
     - gain_57_db
     - 8.0451
     - 
     - 
   * - fast_cold
     - sweep
     - gain_61_db
     - 8.9690
     - 
     - 
   * - fast_cold
     - sweep
     - gain_64_db
     - 8.0000
     - 
     - 
   * - fast_cold
     - headroom
     - so30
     - 5.025041e-02
     - 
     - 
   * - fast_cold
     - headroom
     - si30
     - 3.999999e-02
     - 
     - 
   * - fast_cold
     - headroom
     - so20
     - 1.539882e-01
     - 
     - 
   * - fast_cold
     - headroom
     - si20
     - 1.221965e-01
     - 
     - 
   * - fast_cold
     - headroom
     - so17
     - 2.151654e-01
     - 
     - 
   * - fast_cold
     - headroom
     - si17
     - 1.788852e-01
     - 
     - 
   * - fast_cold
     - headroom
     - pwr_avg
     - 4.388688e-02
     - 
     - 
   * - fast_cold
     - headroom
     - g30_db
     - 8.0021944497e+00
     - 
     - 
   * - fast_cold
     - headroom
     - g20_db
     - 8.0291734253e+00
     - 
     - 
   * - fast_cold
     - headroom
     - g17_db
     - 7.6245604005e+00
     - 
     - 
   * - fast_cold
     - headroom
     - comp17_db
     - -3.776340492e-01
     - 
     - 
   * - fast_cold
     - headroom
     - power_mw
     - 4.3886880000e+01
     - 
     - 
   * - fast_cold
     - headroom
     - vce20_max_v
     - 1.16007
     - <= 1.5, row hbt_vce (static, -20 dBm)
     - met
   * - fast_cold
     - headroom
     - Stack
     - 0
     - 
     - 
   * - slow_hot
     - bias
     - t_rel
     - 2.013634e-07
     - 
     - 
   * - slow_hot
     - bias
     - t_ena
     - 2.087935e-07
     - 
     - 
   * - slow_hot
     - bias
     - ena_after_rel_ns
     - 7.4301
     - 
     - 
   * - slow_hot
     - bias
     - vbn_v
     - 1.032807e+00
     - 
     - 
   * - slow_hot
     - bias
     - vcn_v
     - 1.208814e+00
     - 
     - 
   * - slow_hot
     - bias
     - vb1_v
     - 1.521627e+00
     - 
     - 
   * - slow_hot
     - bias
     - vqh_v
     - 2.084946e+00
     - 
     - 
   * - slow_hot
     - bias
     - vql_v
     - 1.759829e+00
     - 
     - 
   * - slow_hot
     - bias
     - vbo_v
     - 1.500360e+00
     - 
     - 
   * - slow_hot
     - bias
     - vf_vbn
     - 1.032807e+00
     - 
     - 
   * - slow_hot
     - bias
     - vp_vbn
     - 1.055435e+00
     - 
     - 
   * - slow_hot
     - bias
     - ts_vbn
     - 11.7298
     - 
     - 
   * - slow_hot
     - bias
     - tp_vbn
     - 5.6908
     - 
     - 
   * - slow_hot
     - bias
     - tw_vbn
     - 4.89318
     - 
     - 
   * - slow_hot
     - bias
     - vf_vcn
     - 1.208814e+00
     - 
     - 
   * - slow_hot
     - bias
     - vp_vcn
     - 1.162846e+00
     - 
     - 
   * - slow_hot
     - bias
     - ts_vcn
     - 11.5298
     - 
     - 
   * - slow_hot
     - bias
     - tp_vcn
     - 6.80789
     - 
     - 
   * - slow_hot
     - bias
     - tw_vcn
     - 4.69318
     - 
     - 
   * - slow_hot
     - bias
     - vf_vb1
     - 1.521627e+00
     - 
     - 
   * - slow_hot
     - bias
     - vp_vb1
     - 1.582323e+00
     - 
     - 
   * - slow_hot
     - bias
     - ts_vb1
     - 7.01185
     - 
     - 
   * - slow_hot
     - bias
     - tp_vb1
     - 5.3908
     - 
     - 
   * - slow_hot
     - bias
     - tw_vb1
     - 0.175249
     - 
     - 
   * - slow_hot
     - bias
     - vf_vqh
     - 2.084946e+00
     - 
     - 
   * - slow_hot
     - bias
     - vp_vqh
     - 2.115506e+00
     - 
     - 
   * - slow_hot
     - bias
     - ts_vqh
     - 9.72978
     - 
     - 
   * - slow_hot
     - bias
     - tp_vqh
     - 4.8908
     - 
     - 
   * - slow_hot
     - bias
     - tw_vqh
     - 2.89318
     - 
     - 
   * - slow_hot
     - bias
     - vf_vql
     - 1.759829e+00
     - 
     - 
   * - slow_hot
     - bias
     - vp_vql
     - 1.781560e+00
     - 
     - 
   * - slow_hot
     - bias
     - ts_vql
     - 9.92978
     - 
     - 
   * - slow_hot
     - bias
     - tp_vql
     - 5.6908
     - 
     - 
   * - slow_hot
     - bias
     - tw_vql
     - 3.09318
     - 
     - 
   * - slow_hot
     - bias
     - vf_vbo
     - 1.500360e+00
     - 
     - 
   * - slow_hot
     - bias
     - vp_vbo
     - 1.488746e+00
     - 
     - 
   * - slow_hot
     - bias
     - ts_vbo
     - 6.27235
     - 
     - 
   * - slow_hot
     - bias
     - tp_vbo
     - 6.80789
     - 
     - 
   * - slow_hot
     - bias
     - tw_vbo
     - 0
     - 
     - 
   * - slow_hot
     - bias
     - settle_ns
     - 11.7298
     - <= 5.0, bias lines from 0 V, the word's disturbance included (plan, revision 2)
     - not met
   * - slow_hot
     - bias
     - settle_pre_ns
     - 6.80789
     - <= 5.0, bias lines from 0 V to the word (plan, revision 2)
     - not met
   * - slow_hot
     - bias
     - settle_word_ns
     - 4.89318
     - 
     - 
   * - slow_hot
     - bias
     - ivdd_pd
     - -1.043889e-09
     - 
     - 
   * - slow_hot
     - bias
     - iref_pd
     - 2.314358e-12
     - 
     - 
   * - slow_hot
     - bias
     - iref_pd_v
     - 2.375000e+00
     - 
     - 
   * - slow_hot
     - bias
     - pd_ua
     - 0.0010462
     - 
     - 
   * - slow_hot
     - bias
     - iref_pd_na
     - 0.00231436
     - 
     - 
   * - slow_hot
     - bias
     - vbe_qcn
     - -3.036377e-08
     - 
     - 
   * - slow_hot
     - bias
     - vbe_qcr
     - 1.433186e-08
     - 
     - 
   * - slow_hot
     - bias
     - vce_qcn_v
     - 1.166186e+00
     - 
     - 
   * - slow_hot
     - bias
     - ivdd_on
     - -3.416076e-03
     - 
     - 
   * - slow_hot
     - bias
     - iref_on
     - 5.003236e-05
     - 
     - 
   * - slow_hot
     - bias
     - iu
     - -5.864785e-04
     - 
     - 
   * - slow_hot
     - bias
     - iunit_ma
     - -0.586478
     - 
     - 
   * - slow_hot
     - bias
     - active_ma
     - 3.41608
     - 
     - 
   * - slow_hot
     - bias
     - iref_on_ua
     - 50.0324
     - 
     - 
   * - slow_hot
     - bias
     - ibb1
     - 9.812200e-07
     - 
     - 
   * - slow_hot
     - bias
     - ibqh
     - 9.864761e-07
     - 
     - 
   * - slow_hot
     - bias
     - ib_vb1_ua
     - 27.4742
     - 
     - 
   * - slow_hot
     - bias
     - ib_vqh_ua
     - 27.6213
     - 
     - 
   * - slow_hot
     - bias
     - ivbo
     - 2.918436e-05
     - 
     - 
   * - slow_hot
     - bias
     - vbo_load_ua
     - 29.1844
     - 
     - 
   * - slow_hot
     - bias
     - vbn_hi
     - 1.082938e+00
     - 
     - 
   * - slow_hot
     - bias
     - vbn_lo
     - 1.032795e+00
     - 
     - 
   * - slow_hot
     - bias
     - vbn_dev_pct
     - 4.85386
     - 
     - 
   * - slow_hot
     - bias
     - iu_hi
     - -5.864637e-04
     - 
     - 
   * - slow_hot
     - bias
     - iu_lo
     - -6.010025e-04
     - 
     - 
   * - slow_hot
     - bias
     - iunit_dev_pct
     - 2.47648
     - 
     - 
   * - slow_hot
     - lshift
     - ta1r
     - 5.210123e-09
     - 
     - 
   * - slow_hot
     - lshift
     - ty1r
     - 6.579326e-09
     - 
     - 
   * - slow_hot
     - lshift
     - tb1r
     - 7.020309e-09
     - 
     - 
   * - slow_hot
     - lshift
     - ta1f
     - 1.525182e-08
     - 
     - 
   * - slow_hot
     - lshift
     - ty1f
     - 1.704882e-08
     - 
     - 
   * - slow_hot
     - lshift
     - tb1f
     - 1.660149e-08
     - 
     - 
   * - slow_hot
     - lshift
     - ta2r
     - 5.152914e-09
     - 
     - 
   * - slow_hot
     - lshift
     - ty2r
     - 6.287332e-09
     - 
     - 
   * - slow_hot
     - lshift
     - tb2r
     - 6.574533e-09
     - 
     - 
   * - slow_hot
     - lshift
     - ta2f
     - 1.516315e-08
     - 
     - 
   * - slow_hot
     - lshift
     - ty2f
     - 1.656945e-08
     - 
     - 
   * - slow_hot
     - lshift
     - tb2f
     - 1.627985e-08
     - 
     - 
   * - slow_hot
     - lshift
     - pda_delay_rise_ns
     - 1.81019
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
     - 1.42162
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
     - 5.563082e-09
     - 
     - 
   * - slow_hot
     - lshift
     - s1_y1
     - 2.375000e+00
     - 
     - 
   * - slow_hot
     - lshift
     - s2_y1
     - 5.565949e-09
     - 
     - 
   * - slow_hot
     - lshift
     - s0_yb1
     - 2.375000e+00
     - 
     - 
   * - slow_hot
     - lshift
     - s1_yb1
     - 5.565734e-09
     - 
     - 
   * - slow_hot
     - lshift
     - s2_yb1
     - 2.375000e+00
     - 
     - 
   * - slow_hot
     - lshift
     - s0_y2
     - 5.604606e-09
     - 
     - 
   * - slow_hot
     - lshift
     - s1_y2
     - 2.375000e+00
     - 
     - 
   * - slow_hot
     - lshift
     - s2_y2
     - 5.605237e-09
     - 
     - 
   * - slow_hot
     - lshift
     - s0_yb2
     - 2.375000e+00
     - 
     - 
   * - slow_hot
     - lshift
     - s1_yb2
     - 5.605249e-09
     - 
     - 
   * - slow_hot
     - lshift
     - s2_yb2
     - 2.375000e+00
     - 
     - 
   * - slow_hot
     - lshift
     - flips
     - 1
     - 
     - 
   * - slow_hot
     - lshift
     - idd_st
     - -2.061379e-10
     - 
     - 
   * - slow_hot
     - lshift
     - iddl_st
     - -2.070755e-10
     - 
     - 
   * - slow_hot
     - lshift
     - static_na
     - 0.413213
     - 
     - 
   * - slow_hot
     - outstage
     - v1
     - 9.8916522360e-01
     - 
     - 
   * - slow_hot
     - outstage
     - v3
     - 8.5465256006e-01
     - 
     - 
   * - slow_hot
     - outstage
     - tail_ma
     - 6.7057755988e+00
     - 
     - 
   * - slow_hot
     - outstage
     - vce_dc_max_v
     - 9.8916522360e-01
     - 
     - 
   * - slow_hot
     - outstage
     - gain_db
     - -4.043707306e+00
     - 
     - 
   * - slow_hot
     - outstage
     - s22_db
     - -2.506596950e+01
     - 
     - 
   * - slow_hot
     - outstage
     - s22_band_db
     - -1.352401234e+01
     - 
     - 
   * - slow_hot
     - outstage
     - f_res_ghz
     - 6.3000000000e+01
     - 
     - 
   * - slow_hot
     - outstage
     - zd_ohm
     - 1.5178375414e+02
     - 
     - 
   * - slow_hot
     - outstage
     - vin_pk
     - 2.0951120000e-01
     - 
     - 
   * - slow_hot
     - outstage
     - vce_q1
     - 1.052608e+00
     - 
     - 
   * - slow_hot
     - outstage
     - vce_q2
     - 1.052608e+00
     - 
     - 
   * - slow_hot
     - outstage
     - vce_q3
     - 9.454770e-01
     - 
     - 
   * - slow_hot
     - outstage
     - vce_q4
     - 9.458201e-01
     - 
     - 
   * - slow_hot
     - outstage
     - pbe1
     - 1.307852e-05
     - 
     - 
   * - slow_hot
     - outstage
     - pbe2
     - 1.307852e-05
     - 
     - 
   * - slow_hot
     - outstage
     - pbe3
     - 7.525576e-02
     - 
     - 
   * - slow_hot
     - outstage
     - pbe4
     - 7.525576e-02
     - 
     - 
   * - slow_hot
     - outstage
     - vce_max_v
     - 1.0526080000e+00
     - 
     - 
   * - slow_hot
     - outstage
     - vbe_max_v
     - 7.5255760000e-02
     - 
     - 
   * - slow_hot
     - sweep
     - rms_phase_deg
     - 2.4114
     - <= 6.0, row rms_phase
     - met
   * - slow_hot
     - sweep
     - rms_gain_db
     - 0.3752
     - <= 1.5, row rms_gain
     - met
   * - slow_hot
     - sweep
     - gain_avg_db
     - -2.8898
     - >= -9.0, row gain_avg
     - met
   * - slow_hot
     - sweep
     - s11_max_db
     - -21.6731
     - <= -10.0, row input_match
     - met
   * - slow_hot
     - sweep
     - s22_max_db
     - -14.0529
     - <= -10.0, output match (plan, no row)
     - met
   * - slow_hot
     - sweep
     - gain_57_db
     - -1.1588
     - 
     - 
   * - slow_hot
     - sweep
     - gain_61_db
     - -2.8898
     - 
     - 
   * - slow_hot
     - sweep
     - gain_64_db
     - -5.0399
     - 
     - 
   * - slow_hot
     - headroom
     - so30
     - 1.126948e-02
     - 
     - 
   * - slow_hot
     - headroom
     - si30
     - 3.999999e-02
     - 
     - 
   * - slow_hot
     - headroom
     - so20
     - 3.644885e-02
     - 
     - 
   * - slow_hot
     - headroom
     - si20
     - 1.221965e-01
     - 
     - 
   * - slow_hot
     - headroom
     - so17
     - 5.063876e-02
     - 
     - 
   * - slow_hot
     - headroom
     - si17
     - 1.788852e-01
     - 
     - 
   * - slow_hot
     - headroom
     - pwr_avg
     - 3.380557e-02
     - 
     - 
   * - slow_hot
     - headroom
     - g30_db
     - -4.982520199e+00
     - 
     - 
   * - slow_hot
     - headroom
     - g20_db
     - -4.486898815e+00
     - 
     - 
   * - slow_hot
     - headroom
     - g17_db
     - -4.941227054e+00
     - 
     - 
   * - slow_hot
     - headroom
     - comp17_db
     - 4.1293144726e-02
     - 
     - 
   * - slow_hot
     - headroom
     - power_mw
     - 3.3805570000e+01
     - 
     - 
   * - slow_hot
     - headroom
     - vce20_max_v
     - 1.09118
     - <= 1.5, row hbt_vce (static, -20 dBm)
     - met
   * - slow_hot
     - headroom
     - Stack
     - 0
     - 
     - 
   * - slow_hot
     - wake_gates
     - tpd1
     - 1.233975e-08
     - 
     - 
   * - slow_hot
     - wake_gates
     - tclk
     - 1.210635e-08
     - 
     - 
   * - slow_hot
     - wake_gates
     - trf
     - 2.104217e-08
     - 
     - 
   * - slow_hot
     - wake_gates
     - pd_after_clk_ns
     - 0.2334
     - 
     - 
   * - slow_hot
     - wake_gates
     - release_ns
     - 8.70242
     - 
     - 
   * - slow_hot
     - wake_gates
     - wake_ns
     - 12.345
     - <= 15.0, stretch row wake_stretch
     - met
   * - pass_lo_slow
     - sweep
     - rms_phase_deg
     - 2.5234
     - <= 6.0, row rms_phase
     - met
   * - pass_lo_slow
     - sweep
     - rms_gain_db
     - 0.3683
     - <= 1.5, row rms_gain
     - met
   * - pass_lo_slow
     - sweep
     - gain_avg_db
     - -1.2133
     - >= -9.0, row gain_avg
     - met
   * - pass_lo_slow
     - sweep
     - s11_max_db
     - -19.4741
     - <= -10.0, row input_match
     - met
   * - pass_lo_slow
     - sweep
     - s22_max_db
     - -11.6093
     - <= -10.0, output match (plan, no row)
     - met
   * - pass_lo_slow
     - sweep
     - gain_57_db
     - 0.9820
     - 
     - 
   * - pass_lo_slow
     - sweep
     - gain_61_db
     - -1.2133
     - 
     - 
   * - pass_lo_slow
     - sweep
     - gain_64_db
     - -3.3461
     - 
     - 
   * - pass_lo_slow
     - stability
     - mu_min
     - 1.10129
     - >= 1.0, row stability
     - met
   * - pass_lo_slow
     - stability
     - mu_min_10_200
     - 1.10582
     - 
     - 
   * - pass_lo_fast
     - sweep
     - rms_phase_deg
     - 2.3365
     - <= 6.0, row rms_phase
     - met
   * - pass_lo_fast
     - sweep
     - rms_gain_db
     - 0.3690
     - <= 1.5, row rms_gain
     - met
   * - pass_lo_fast
     - sweep
     - gain_avg_db
     - 0.3014
     - >= -9.0, row gain_avg
     - met
   * - pass_lo_fast
     - sweep
     - s11_max_db
     - -19.2753
     - <= -10.0, row input_match
     - met
   * - pass_lo_fast
     - sweep
     - s22_max_db
     - -12.6622
     - <= -10.0, output match (plan, no row)
     - met
   * - pass_lo_fast
     - sweep
     - gain_57_db
     - 1.4201
     - 
     - 
   * - pass_lo_fast
     - sweep
     - gain_61_db
     - 0.3014
     - 
     - 
   * - pass_lo_fast
     - sweep
     - gain_64_db
     - -1.4276
     - 
     - 
   * - pass_lo_fast
     - stability
     - mu_min
     - 1.10130
     - >= 1.0, row stability
     - met
   * - pass_lo_fast
     - stability
     - mu_min_10_200
     - 1.10678
     - 
     - 
   * - pass_hi_slow
     - sweep
     - rms_phase_deg
     - 2.4026
     - <= 6.0, row rms_phase
     - met
   * - pass_hi_slow
     - sweep
     - rms_gain_db
     - 0.4060
     - <= 1.5, row rms_gain
     - met
   * - pass_hi_slow
     - sweep
     - gain_avg_db
     - 5.0469
     - >= -9.0, row gain_avg
     - met
   * - pass_hi_slow
     - sweep
     - s11_max_db
     - -21.5523
     - <= -10.0, row input_match
     - met
   * - pass_hi_slow
     - sweep
     - s22_max_db
     - -8.6743
     - <= -10.0, output match (plan, no row)
     - not met
   * - pass_hi_slow
     - sweep
     - gain_57_db
     - 4.1323
     - 
     - 
   * - pass_hi_slow
     - sweep
     - gain_61_db
     - 5.0469
     - 
     - 
   * - pass_hi_slow
     - sweep
     - gain_64_db
     - 3.6926
     - 
     - 
   * - pass_hi_slow
     - stability
     - mu_min
     - 1.04341
     - >= 1.0, row stability
     - met
   * - pass_hi_slow
     - stability
     - mu_min_10_200
     - 1.04653
     - 
     - 
   * - pass_hi_fast
     - sweep
     - rms_phase_deg
     - 2.0558
     - <= 6.0, row rms_phase
     - met
   * - pass_hi_fast
     - sweep
     - rms_gain_db
     - 0.3689
     - <= 1.5, row rms_gain
     - met
   * - pass_hi_fast
     - sweep
     - gain_avg_db
     - 4.7676
     - >= -9.0, row gain_avg
     - met
   * - pass_hi_fast
     - sweep
     - s11_max_db
     - -22.6436
     - <= -10.0, row input_match
     - met
   * - pass_hi_fast
     - sweep
     - s22_max_db
     - -8.6483
     - <= -10.0, output match (plan, no row)
     - not met
   * - pass_hi_fast
     - sweep
     - gain_57_db
     - 2.4961
     - 
     - 
   * - pass_hi_fast
     - sweep
     - gain_61_db
     - 4.7676
     - 
     - 
   * - pass_hi_fast
     - sweep
     - gain_64_db
     - 4.9381
     - 
     - 
   * - pass_hi_fast
     - stability
     - mu_min
     - 1.04341
     - >= 1.0, row stability
     - met
   * - pass_hi_fast
     - stability
     - mu_min_10_200
     - 1.04714
     - 
     - 
