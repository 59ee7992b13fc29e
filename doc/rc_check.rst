.. GENERATED FILE: written by 'make rc-check' (bench/meas/rc_check.tcl); do not edit.

The core's reduced resistive netlist against its full resistive extraction
===========================================================================

The sweep bench at typ (32 states, 57 to 64 GHz) through ``signoff sim`` with the core as
signoff's full resistive extraction, as the reduced netlist of ``layout/reduce.tcl``, and as the
capacitance-only extraction with its fingers merged by the same script (the netlist the benches
simulated before, for reference). Differences are the reduced or capacitance-only run minus
the full one at 61 GHz; the limits are 0.1 dB and 0.5 deg in every state.
CPU is user plus system time of ``signoff sim`` (/usr/bin/time): the reduced and
capacitance-only runs one after the other, repeated, the least of each the figure (this
machine is shared); the full run once, beside them.

- Layout: ``build/layout/core.gds``, sha256 ``203ec7248a5db0bc93255f84f14ff7bec56c4bcf178ee8495b4e286d49bcd2d2``, commit ``98ba7fe-dirty``.
- Verdict: **within the limits**. Worst gain difference +0.0286 dB (state 5), worst phase difference +0.1278 deg (state 27).
- Capacitance only, for reference: +5.539 dB (state 9), +17.56 deg (state 5).
- CPU of the 32-state sweep: full 805.9 s, reduced 51.9 s, capacitance only 44.5 s; reduced over capacitance only 1.165.

========================================  =========  ==========  =====  =============  ===========  ===========  =====  ================
core                                      resistors  capacitors  nodes  rms_phase deg  rms_gain dB  gain_avg dB  CPU s  CPU s, each run
========================================  =========  ==========  =====  =============  ===========  ===========  =====  ================
full resistive (signoff/core_rc.toml)     7907       2544        2506   8.921          1.478        0.926        805.9  805.9
reduced (signoff/core.toml)               322        2544        157    8.945          1.481        0.949        51.9   51.9, 55.8, 54.9
capacitance only (signoff/core_cap.toml)  0          820         93     2.208          0.375        3.946        44.5   50.3, 44.5, 45.1
========================================  =========  ==========  =====  =============  ===========  ===========  =====  ================

S21 of each state at 61 GHz on the full extraction, and the differences from it:

=====  =======  ========  ==========  ===========  ============  =============
state  full dB  full deg  reduced dB  reduced deg  cap. only dB  cap. only deg
=====  =======  ========  ==========  ===========  ============  =============
0      1.954    172.98    +0.0243     +0.0555      +1.564        +3.06
1      2.173    -170.45   +0.0218     +0.0600      +1.572        +4.54
2      2.568    -165.82   +0.0216     +0.0515      +1.652        +7.28
3      2.370    -158.73   +0.0253     +0.0589      +1.735        +10.87
4      2.062    -152.16   +0.0259     +0.0493      +2.140        +14.50
5      1.769    -145.79   +0.0286     +0.0326      +2.695        +17.56
6      -0.168   -130.31   +0.0255     +0.0390      +3.475        +17.34
7      -0.748   -119.76   +0.0203     +0.0326      +4.650        +16.12
8      -1.747   -105.25   +0.0165     +0.0393      +5.316        +11.25
9      -1.740   -73.69    +0.0126     +0.0988      +5.539        -2.10
10     -0.849   -62.79    +0.0144     +0.0993      +5.127        -5.60
11     0.151    -51.39    +0.0219     +0.1273      +4.003        -6.37
12     1.087    -42.93    +0.0242     +0.0992      +3.148        -4.70
13     2.005    -36.08    +0.0269     +0.0740      +2.476        -2.10
14     1.653    -24.54    +0.0284     +0.0725      +1.642        +1.61
15     2.272    -16.81    +0.0254     +0.0568      +1.596        +3.21
16     1.953    -7.01     +0.0243     +0.0565      +1.565        +3.06
17     2.172    9.56      +0.0218     +0.0615      +1.573        +4.53
18     2.567    14.19     +0.0216     +0.0534      +1.652        +7.28
19     2.369    21.27     +0.0252     +0.0596      +1.735        +10.86
20     2.062    27.85     +0.0259     +0.0510      +2.140        +14.50
21     1.769    34.22     +0.0286     +0.0336      +2.695        +17.56
22     -0.168   49.69     +0.0253     +0.0413      +3.474        +17.34
23     -0.746   60.24     +0.0204     +0.0361      +4.649        +16.12
24     -1.745   74.75     +0.0167     +0.0415      +5.315        +11.25
25     -1.740   106.30    +0.0130     +0.1005      +5.539        -2.09
26     -0.848   117.20    +0.0150     +0.1001      +5.127        -5.60
27     0.151    128.61    +0.0221     +0.1278      +4.002        -6.37
28     1.088    137.06    +0.0244     +0.0983      +3.148        -4.69
29     2.006    143.92    +0.0270     +0.0741      +2.476        -2.10
30     1.654    155.46    +0.0285     +0.0714      +1.641        +1.61
31     2.273    163.19    +0.0255     +0.0544      +1.595        +3.22
=====  =======  ========  ==========  ===========  ============  =============
