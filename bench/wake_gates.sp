* rovingbeam wake with the controller as its gate netlist (design bench, outside CI; the
* crossings run, make crossings, runs it at ss, 85 C, 2.375 V, where the bias lines are slowest
* and the synthesized controller releases the codes latest).
* The whole macro as transistors (cells/top: the controller as the kit's standard cells), so the
* codes are released as the synthesized controller releases them at the corner.
* Sequence: every supply ramped from 0 V in 1 ns with PD high; reset released at 2 ns; PD falls
* at its source 0.2 ns after the 12 ns rising CLK edge there, so about 0.23 ns after it at the
* pins (each line's two inverters), as from a rising-edge flop; word 4 (I and Q codes 5 and 5).
* The run ends about 80.7 ns after the PD edge (the measurement refuses a run under 80 ns or 3
* times the figure).
* Figure (bench/meas/wake_post.tcl, the wake bench's definition): wake_ns, from PD's fall at the
* pin. Printed beside it: pd_after_clk_ns (PD's fall after the last rising CLK edge, at the pins)
* and release_ns (the RF enable's rise at the controller's pin after PD's fall).
* Maximum time step T/10 = 1.64 ps, trapezoidal at reltol 1e-2, as the wake bench.
.include bench/lib/includes.inc

* supplies from 0 V in 1 ns, behind the wake bench's 0.2 ohm and 100 pH; the reference on its own
* supply, as bench/lib/supplies.inc
Vdda  vdda_s 0 pwl(0 0 1n {vdd})
Rdda  vdda_s vdda_r 0.2
Ldda  vdda_r vdda 100p
Vddl  vddl_s 0 pwl(0 0 1n {vddl})
Rddl  vddl_s vddl_r 0.2
Lddl  vddl_r vddl 100p
Vrsup vref_sup 0 pwl(0 0 1n {vdd})
Xiref iref_o vref_sup 0 iref_src
Viref iref_o iref dc 0
* VDDL/2, for the edges' thresholds
Vvl   vl_ref 0 dc {vddl}

* every logic input from an ideal edge through two of the kit's inverters on VDDL (the radar's
* logic); CLK from the benches' smooth 250 MHz wave (bench/lib/clocking.inc), rising at 0.025 +
* 4k ns at the source
Bclk  clk_s 0 v = {vddl}/2*(1 + tanh(28*sin(2*3.14159265358979*250e6*(time - 25p))))
Xclk1 clk_m clk_s vddl 0 sg13g2_inv_1
Xclk2 clk clk_m vddl 0 sg13g2_inv_1
Vrst  rst_s 0 pwl(0 0 2n 0 2.05n {vddl})
Xrst1 rst_m rst_s vddl 0 sg13g2_inv_1
Xrst2 rst_n rst_m vddl 0 sg13g2_inv_1
Vpd   pd_s 0 pwl(0 {vddl} 12.2n {vddl} 12.25n 0)
Xpd1  pd_m pd_s vddl 0 sg13g2_inv_1
Xpd2  pd pd_m vddl 0 sg13g2_inv_1
* phase word 4 (binary 00100)
Vph0  ph0_s 0 dc 0
Xph01 ph0_m ph0_s vddl 0 sg13g2_inv_1
Xph02 ph0 ph0_m vddl 0 sg13g2_inv_1
Vph1  ph1_s 0 dc 0
Xph11 ph1_m ph1_s vddl 0 sg13g2_inv_1
Xph12 ph1 ph1_m vddl 0 sg13g2_inv_1
Vph2  ph2_s 0 pwl(0 0 1n {vddl})
Xph21 ph2_m ph2_s vddl 0 sg13g2_inv_1
Xph22 ph2 ph2_m vddl 0 sg13g2_inv_1
Vph3  ph3_s 0 dc 0
Xph31 ph3_m ph3_s vddl 0 sg13g2_inv_1
Xph32 ph3 ph3_m vddl 0 sg13g2_inv_1
Vph4  ph4_s 0 dc 0
Xph41 ph4_m ph4_s vddl 0 sg13g2_inv_1
Xph42 ph4 ph4_m vddl 0 sg13g2_inv_1

* RF: -20 dBm available from a 50 ohm source (incident wave v(rf_s)/2, 31.6 mV peak), 50 ohm load
Vrf   rf_s  0 sin(0 63.25m 61g)
Rrf   rf_s  rfin 50
Rout  rfout 0 50

Xdut rfin rfout clk rst_n pd ph0 ph1 ph2 ph3 ph4 iref vdda vddl 0 top

.control
shell rm -f wake.txt wake_edges.txt wake_lines.txt
set wr_singlescale
set wr_vecnames
save v(rfout) v(rf_s) v(pd) v(clk) v(xdut.rfen) v(vl_ref)
+ v(xdut.xafe.vbn) v(xdut.xafe.vcn) v(xdut.xafe.vb1) v(xdut.xafe.ena)
option method=trap reltol=1e-2
tran 0.41p 93n 0 1.64p
let vh = v(vl_ref)[0]/2
meas tran tpd1 when v(pd)=$&vh fall=1
meas tran tclk when v(clk)=$&vh rise=1 td=11n
meas tran trf when v(xdut.rfen)=$&vh rise=1
echo "$&tpd1" > wake_edges.txt
let pdclk = (tpd1 - tclk)*1e9
let rel = (trf - tpd1)*1e9
echo "pd_after_clk_ns = $&pdclk"
echo "release_ns = $&rel"
wrdata wake.txt v(rfout) v(rf_s)
wrdata wake_lines.txt v(xdut.xafe.vbn) v(xdut.xafe.vcn) v(xdut.xafe.vb1) v(xdut.xafe.ena)
.endc
.end
