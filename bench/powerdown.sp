* rovingbeam powerdown (design reviews R3, R4): the macro active, then in power-down with CLK
* running at 250 MHz and the controller as the kit's standard cells at transistor level.
* Reset released at 1 ns, the synchroniser at the 8 ns edge, the codes and RF enable at the 16 ns
* edge: PD rises at 24.5 ns (CLK high, as from the radar's sequencer), with every tail of word 5
* on for several ns (design review R29); the window is 20 ns from 150 ns after the PD edge. No RF
* tone (the input sits at 0 V in 50 ohm).
* Figures: pd_current_ua (mean of |I(VDDA)| + |I(VDDL)| + |I(IREF)| over the window),
* vbe_max_v (largest |V_BE| of every HBT in the window, from build/bench/hbt_top.inc), and beside
* them the IREF pin's voltage and current and each supply's share.
* KLU: 22 % less CPU than Sparse at fast, pd_current within 0.02 % (doc/cpu.rst); the long 61 GHz
* transients and the AC benches keep Sparse, whose cold operating points KLU fails at slow
.option klu
* operating point: straight to gmin stepping, 100 iterations a step (plain Newton ends at NaN
* at 85 C; doc/failures.rst)
.option noopiter itl2=100
.include bench/lib/includes.inc
.include bench/lib/supplies.inc
.include bench/lib/clocking.inc

Vpd   pd_s  0 pwl(0 0 24.5n 0 24.55n {vddl})
Rpd   pd_s  pd 200
* phase word k = 5
Vph0  ph0_s 0 dc {vddl}
Rph0  ph0_s ph0 200
Vph1  ph1_s 0 dc 0
Rph1  ph1_s ph1 200
Vph2  ph2_s 0 dc {vddl}
Rph2  ph2_s ph2 200
Vph3  ph3_s 0 dc 0
Rph3  ph3_s ph3 200
Vph4  ph4_s 0 dc 0
Rph4  ph4_s ph4 200
Rin   rfin  0 50
Rout  rfout 0 50

Xdut rfin rfout clk rst_n pd ph0 ph1 ph2 ph3 ph4 iref vdda vddl 0 top

.include $ROOT/build/bench/hbt_top_save.inc
.control
save v(pd) v(iref) i(vdda) i(vddl) i(viref)
tran 5p 194.5n 0 20p
meas tran tpd when v(pd)=0.5 rise=1
let w0 = tpd + 150n
let w1 = tpd + 170n
let ia = abs(i(vdda))
let il = abs(i(vddl))
let ir = abs(i(viref))
meas tran ia_avg avg ia from=$&w0 to=$&w1
meas tran il_avg avg il from=$&w0 to=$&w1
meas tran ir_avg avg ir from=$&w0 to=$&w1
meas tran viref_avg avg v(iref) from=$&w0 to=$&w1
* the entry's starting point: the supplies' current just before the PD edge, every tail on
let w_on0 = tpd - 2n
let w_on1 = tpd - 1n
meas tran ia_on avg ia from=$&w_on0 to=$&w_on1
meas tran il_on avg il from=$&w_on0 to=$&w_on1
let iaon = ia_on * 1e3
let ilon = il_on * 1e3
echo "before the PD edge: VDDA $&iaon mA, VDDL $&ilon mA"
let pdu = (ia_avg + il_avg + ir_avg) * 1e6
let iau = ia_avg * 1e6
let ilu = il_avg * 1e6
let iru = ir_avg * 1e6
echo "powerdown: VDDA $&iau uA, VDDL $&ilu uA, IREF $&iru uA at $&viref_avg V"
echo "pd_current_ua = $&pdu"
echo "iref_pd_ua = $&iru"
echo "iref_pd_v = $&viref_avg"
let hbt_mask = (time ge w0) * (time le w1)
.endc
.include $ROOT/build/bench/hbt_top.inc
.control
echo "vbe_max_v = $&hbt_vbe_max"
.endc
.end
