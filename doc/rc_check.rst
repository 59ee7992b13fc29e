.. GENERATED FILE: written by 'make rc-check' (bench/meas/rc_check.tcl); do not edit.

The core's reduced resistive netlist against its full resistive extraction
===========================================================================

The sweep bench at typ (32 states, 57 to 64 GHz) through ``signoff sim`` with the core as
signoff's full resistive extraction, as the reduced netlist of ``layout/reduce.tcl``, and as the
capacitance-only extraction with its fingers merged by the same script (the netlist the benches
simulated before, for reference). Differences are the reduced or capacitance-only run minus
the full one at 61 GHz; the limits are 0.1 dB and 0.5 deg in every state.
CPU is user plus system time of ``signoff sim`` (/usr/bin/time). The reduced and
capacitance-only runs go one after the other, in turn first, five times; the same deck's CPU
varies by tens of per cent from run to run on this shared machine, so the figure is the median
of the five ratios of runs made side by side in time. The full run goes once, beside them.

- Layout: ``build/layout/core.gds``, sha256 ``4bc3b79ff9f2003b42aebcaf21fc3947f6f6530dd3486fa471a3a336dce84d87``, commit ``26effa5-dirty``.
- Verdict: **within the limits**. Worst gain difference +0.0281 dB (state 5), worst phase difference +0.1128 deg (state 19).
- Capacitance only, for reference: +0.143 dB (state 4), +0.11 deg (state 22).
- CPU of the 32-state sweep: full 609.5 s; reduced 43.0 s least, 46.7 s median; capacitance only 36.3 s least, 41.2 s median. Reduced over capacitance only, run beside run: 0.983, 1.084, 1.064, 1.145, 1.201; median **1.084** (least over least 1.183).

========================================  =========  ==========  =====  =============  ===========  ===========  =====  ============================
core                                      resistors  capacitors  nodes  rms_phase deg  rms_gain dB  gain_avg dB  CPU s  CPU s, each run
========================================  =========  ==========  =====  =============  ===========  ===========  =====  ============================
full resistive (signoff/core_rc.toml)     8409       2531        2507   2.215          0.370        3.189        609.5  609.5
reduced (signoff/core.toml)               322        860         157    2.220          0.370        3.212        43.0   46.7, 47.0, 43.0, 47.1, 43.6
capacitance only (signoff/core_cap.toml)  0          807         93     2.210          0.371        3.318        36.3   47.5, 43.3, 40.4, 41.2, 36.3
========================================  =========  ==========  =====  =============  ===========  ===========  =====  ============================

S21 of each state at 61 GHz on the full extraction, and the differences from it:

=====  =======  ========  ==========  ===========  ============  =============
state  full dB  full deg  reduced dB  reduced deg  cap. only dB  cap. only deg
=====  =======  ========  ==========  ===========  ============  =============
0      2.791    157.71    +0.0224     +0.0534      +0.132        +0.02
1      2.999    175.64    +0.0203     +0.0719      +0.125        -0.01
2      3.445    -177.10   +0.0207     +0.0695      +0.134        +0.04
3      3.332    -166.51   +0.0250     +0.0905      +0.126        +0.09
4      3.401    -156.28   +0.0263     +0.0761      +0.143        +0.01
5      3.675    -146.82   +0.0281     +0.0642      +0.128        +0.06
6      2.556    -131.48   +0.0275     +0.0629      +0.128        +0.09
7      3.146    -121.88   +0.0226     +0.0393      +0.133        -0.09
8      2.841    -112.24   +0.0205     +0.0433      +0.133        -0.02
9      3.053    -94.07    +0.0174     +0.0698      +0.125        -0.04
10     3.507    -86.76    +0.0178     +0.0720      +0.134        +0.01
11     3.393    -76.20    +0.0234     +0.0975      +0.126        +0.07
12     3.455    -66.00    +0.0244     +0.0870      +0.142        -0.01
13     3.714    -56.62    +0.0266     +0.0783      +0.127        +0.05
14     2.560    -41.40    +0.0255     +0.0807      +0.125        +0.10
15     3.122    -31.85    +0.0206     +0.0649      +0.130        -0.08
16     2.793    -22.24    +0.0181     +0.0671      +0.130        -0.01
17     3.003    -4.30     +0.0156     +0.0922      +0.122        -0.03
18     3.451    2.96      +0.0159     +0.0945      +0.131        +0.01
19     3.338    13.51     +0.0216     +0.1128      +0.122        +0.08
20     3.410    23.75     +0.0230     +0.1035      +0.138        +0.00
21     3.681    33.19     +0.0261     +0.0890      +0.125        +0.06
22     2.561    48.50     +0.0260     +0.0874      +0.124        +0.11
23     3.154    58.07     +0.0228     +0.0773      +0.129        -0.04
24     2.848    67.69     +0.0214     +0.0768      +0.130        +0.03
25     3.057    85.86     +0.0196     +0.0938      +0.123        +0.01
26     3.511    93.18     +0.0203     +0.0913      +0.133        +0.05
27     3.394    103.75    +0.0239     +0.1055      +0.123        +0.10
28     3.457    113.93    +0.0262     +0.0909      +0.141        +0.03
29     3.712    123.33    +0.0280     +0.0760      +0.126        +0.08
30     2.559    138.58    +0.0277     +0.0712      +0.126        +0.11
31     3.121    148.09    +0.0242     +0.0515      +0.131        -0.06
=====  =======  ========  ==========  ===========  ============  =============
