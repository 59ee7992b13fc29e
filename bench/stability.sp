* rovingbeam stability: Edwards-Sinsky mu of the macro as a two-port, 1 to 200 GHz, 32 states
* Figure: mu_min, the smallest over states and points (bench/meas/stability_post.tcl reads
* stability.txt), and mu_min_10_200, the smallest from 10 to 200 GHz, each with its state and
* frequency (at 1 GHz mu is 1/|S22| of the output balun's loss resistor, design review R26).
* 20 points a decade from 1 to 200 GHz.
* The analog blocks are transistors with the lumped passives. The controller holds still in an
* AC analysis, so its outputs are bench sources per state (bench/lib/logic_static.inc), set from
* the code table through build/bench/states.inc (made by 'make build' from rtl/code_table.svh).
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
.include bench/lib/logic_static.inc
.include $ROOT/build/bench/states.inc
* operating points: plain Newton from the cold start ends at NaN in every state (at 85 C even an
* off npn13G2 does), so each state goes straight to gmin stepping; its steps get 100 iterations,
* as one fold of the fast corner needs on some extractions (doc/failures.rst)
.option noopiter itl2=100

* RF ports: 50 ohm at RFIN (port 1) and RFOUT (port 2)
Vp1 rfin  0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe

.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f stability.txt
* loop vectors live in the const plot, which every later analysis still sees
setplot const
* VDDL from its bench source, without an operating point of its own
let vlv = @vvl[dc]
let k = 0
while k < 32
  let x = st_si[k] * vlv
  alter vsi dc = $&x
  let x = st_sq[k] * vlv
  alter vsq dc = $&x
  let x = st_ci0[k] * vlv
  alter vci0 dc = $&x
  let x = st_ci1[k] * vlv
  alter vci1 dc = $&x
  let x = st_ci2[k] * vlv
  alter vci2 dc = $&x
  let x = st_cq0[k] * vlv
  alter vcq0 dc = $&x
  let x = st_cq1[k] * vlv
  alter vcq1 dc = $&x
  let x = st_cq2[k] * vlv
  alter vcq2 dc = $&x
  sp dec 20 1g 200g
  wrdata stability.txt s_1_1 s_1_2 s_2_1 s_2_2
  let k = k + 1
end
.endc
.end
