* rovingbeam bench fragment: the radar's logic into the macro, through a real source impedance
* (200 ohm, a standard cell's output) with 50 ps edges.
*   CLK  250 MHz; rising edges centred at 0.025, 4.025, 8.025 ... ns, falling at 2.025, 6.025 ...
*        (high from about 0.05 to 2.0 ns of each period, as a pulse with 50 ps edges would be)
*   RST_N low until 1 ns (reset released while the clock runs)
* PD and PHASE0..4 are the deck's own (PD changes while CLK is high).
* The clock is a smooth square wave, VDDL/2 (1 + tanh(28 sin(2 pi 250 MHz (t - 25 ps)))), 10 to
* 90 % in 50 ps: a pulse source sets four time-step breakpoints a period, and at the long
* transients' tolerance (trapezoidal, reltol 1e-2, step 1.64 ps) the shortened steps at each
* breakpoint moved single 61 GHz cycles by about 1.3 deg and 0.04 dB, every 2 ns, as the
* demodulation of that time read them (a trapezoid rule that weighted a period's ends by where
* the samples fell, since replaced: doc/failures.rst, wake), which the wake measurement's drift
* check refused in a settled state (wake, typ); without breakpoints the step stays uniform.
Bclk  clk_s  0 v = {vddl}/2*(1 + tanh(28*sin(2*3.14159265358979*250e6*(time - 25p))))
Rclk  clk_s  clk 200
Vrst  rst_s  0 pwl(0 0 1n 0 1.05n {vddl})
Rrst  rst_s  rst_n 200
