rovingbeam outseq: the output stage through a cold wake, a -20 dBm tone and a power-down entry
* Design bench (no row): design review R16 (the output cascodes' base up before their tail
* conducts) and R17 (every tail off before any base falls, or each base at its own emitter).
* The analog part (afe) as transistors with the lumped passives; the controller's outputs are
* bench sources behind 200 ohm with 50 ps edges, in the order the controller gives them:
*   0 ns      power-down operating point (BEN = RFEN = 0, codes 0): the cold case
*   1.0 ns    BEN rises (PD falls): the bias block wakes every line from 0 V
*   5.0 ns    RFEN (ENA) and the codes of phase word 0 rise: the second clock edge after PD,
*             4 ns, the earliest the controller releases them
*   10 ns     a 61 GHz tone, -20 dBm available from 50 ohm, into RFIN (50 ohm load at RFOUT)
*   14.0 ns   BEN and RFEN fall together, the codes clear: power-down entry from the biased state
* Figures: the HBT probe (build/bench/hbt_afe.inc: the largest VCE of any HBT whose collector
* current is over 1 uA) over three windows: wake_vce_max_v (0 to 10 ns), rf_vce_max_v (10.5 to
* 14 ns), pde_vce_max_v (14 to 18 ns); and, for the output stage, cb_at_ena_v (its cascode base
* when ENA crosses half VDDA), ena_ns (that time), cb_entry_v (cb 2 ns after the entry: it
* stays near VDDA by design) and tail_off_ns (the tail's gate gc falls through 0.3 V after the
* entry).
.include bench/lib/includes.inc
.include bench/lib/supplies.inc

* controller outputs (VDDL logic), phase word 0: SI SQ CI2..0 = 1, CQ2..0 = 0
Vben  ben_s  0 pwl(0 0 1n 0 1.05n {vddl} 14n {vddl} 14.05n 0)
Rben  ben_s  ben  200
Vrfen rfen_s 0 pwl(0 0 5n 0 5.05n {vddl} 14n {vddl} 14.05n 0)
Rrfen rfen_s rfen 200
Vcd1  cd1_s  0 pwl(0 0 5n 0 5.05n {vddl} 14n {vddl} 14.05n 0)
Rsi   cd1_s  si   200
Rsq   cd1_s  sq   200
Rci0  cd1_s  ci0  200
Rci1  cd1_s  ci1  200
Rci2  cd1_s  ci2  200
Rcq0  cq0 0 200
Rcq1  cq1 0 200
Rcq2  cq2 0 200

* -20 dBm tone from 10 ns (bench source behind 50 ohm)
.param a20={2*sqrt(100*1e-5)}
Brf   rf_s 0 v = (time > 10n ? a20*sin(2*pi*61g*(time - 10n)) : 0)
Rrf   rf_s  rfin 50
Rout  rfout 0 50
Xdut rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe

.include $ROOT/build/bench/hbt_afe_save.inc
.control
save v(xdut.ena) v(xdut.xout.cb) v(xdut.xout.gc) v(xdut.pda) v(vdda)
* trapezoidal at reltol 1e-2, maximum step T/10, as func (the reason is there)
option method=trap reltol=1e-2
tran 0.41p 18n 0 1.64p
let vh = v(vdda)[0]/2
meas tran ena_t when v(xdut.ena)=vh rise=1
meas tran cb_at_ena_v find v(xdut.xout.cb) when v(xdut.ena)=vh rise=1
meas tran cb_entry_v find v(xdut.xout.cb) at=16n
meas tran gcf_t when v(xdut.xout.gc)=0.3 fall=1 from=13n
let ena_ns = ena_t*1e9
let tail_off_ns = gcf_t*1e9 - 14
print ena_ns cb_at_ena_v cb_entry_v tail_off_ns
let hbt_mask = time le 10n
.endc
.include $ROOT/build/bench/hbt_afe.inc
.control
let wake_vce_max_v = hbt_vce_max
echo "wake window worst device: $hbt_vce_worst"
let hbt_mask = (time ge 10.5n) * (time le 14n)
.endc
.include $ROOT/build/bench/hbt_afe.inc
.control
let rf_vce_max_v = hbt_vce_max
echo "tone window worst device: $hbt_vce_worst"
let hbt_mask = time ge 14n
.endc
.include $ROOT/build/bench/hbt_afe.inc
.control
let pde_vce_max_v = hbt_vce_max
echo "entry window worst device: $hbt_vce_worst"
print wake_vce_max_v rf_vce_max_v pde_vce_max_v
rusage all
.endc
.end
