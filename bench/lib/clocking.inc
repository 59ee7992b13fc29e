* rovingbeam bench fragment: the radar's logic into the macro, through a real source impedance
* (200 ohm, a standard cell's output) with 50 ps edges.
*   CLK  250 MHz; rising edges at 0, 4, 8 ... ns, high from 0.05 to 2.0 ns of each period
*   RST_N low until 1 ns (reset released while the clock runs)
* PD and PHASE0..4 are the deck's own (PD changes while CLK is high).
Vclk  clk_s  0 pulse(0 {vddl} 0 50p 50p 1.95n 4n)
Rclk  clk_s  clk 200
Vrst  rst_s  0 pwl(0 0 1n 0 1.05n {vddl})
Rrst  rst_s  rst_n 200
