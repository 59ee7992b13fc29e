// rovingbeam controller: reset test (Icarus, iverilog -g2012), run on the RTL and on the gate
// netlist by bench/logic/run.tcl. Every register starts unknown, as a flip-flop does at power-up
// (4-state simulation: the RTL's variables and the kit's flip-flop primitives start at X).
// Six copies of the controller run side by side, one for each case: CLK running, CLK stopped
// low, CLK stopped high, each with PD high and with PD low. Each copy sees RST_N high
// (inactive) from time 0, RST_N asserted at 9 ns, released at 31 ns, and its clock running
// from 41 ns at the latest (250 MHz, rising edges at multiples of 4 ns, high for 2 ns); a copy in power-down
// then wakes (PD falls at 81 ns, CLK high).
// Every output bit that is X or Z counts one unknown, read in reset (20 ns), just after the
// release (35 ns), with the clock running after the release (60 ns), and after the wake
// (100 ns). Last line: "RESULT reset_unknowns = N checks = M".
`timescale 1ns/1ps
module ctrl_reset_tb;
    localparam int NC = 6;
    // case c: clock mode c / 2 (0 running, 1 stopped low, 2 stopped high), PD = c % 2
    logic [NC-1:0] clk;
    // PD high from its declaration (no edge at time 0) in the odd cases: the reset must clear
    // the registers with PD held high throughout (design review R27)
    logic [NC-1:0] pd = 6'b101010;
    logic          rst_n = 1'b1;
    logic    [4:0] phase = 5'd21;
    logic          run_all = 1'b0;   // every clock runs from 40 ns
    logic          clk_free = 1'b0;
    wire  [NC-1:0] bias_en, rf_en, si, sq;
    wire     [2:0] ci [NC];
    wire     [2:0] cq [NC];

    initial forever begin clk_free = 1'b1; #2 clk_free = 1'b0; #2; end

    for (genvar c = 0; c < NC; c++) begin : g
        localparam int MODE = c / 2;
        always @* clk[c] = (MODE == 0 || run_all) ? clk_free : (MODE == 2);
        ctrl_dut dut (.clk(clk[c]), .rst_n, .pd(pd[c]), .phase,
                      .bias_en(bias_en[c]), .rf_en(rf_en[c]), .si(si[c]), .sq(sq[c]),
                      .ci(ci[c]), .cq(cq[c]));
    end

    int unknowns = 0, checks = 0;
    string casename [NC] = '{"CLK running, PD low", "CLK running, PD high",
                             "CLK stopped low, PD low", "CLK stopped low, PD high",
                             "CLK stopped high, PD low", "CLK stopped high, PD high"};

    task automatic read_all(input string when);
        logic [9:0] o;
        for (int c = 0; c < NC; c++) begin
            o = {bias_en[c], rf_en[c], si[c], sq[c], ci[c], cq[c]};
            checks += $bits(o);
            for (int b = 0; b < $bits(o); b++)
                if (o[b] !== 1'b0 && o[b] !== 1'b1) begin
                    unknowns++;
                    $display("UNKNOWN t=%0.2f ns %s, %s: bias_en rf_en si sq ci cq = %b %b %b %b %b %b",
                             $realtime, when, casename[c], bias_en[c], rf_en[c], si[c], sq[c],
                             ci[c], cq[c]);
                    break;
                end
        end
    endtask

    initial begin
        // the test stands only if the registers do start unknown: the copy with CLK stopped
        // low and PD low has every register at X before the reset
        #1;
        if (!$isunknown(g[2].dut.flop_q) || g[2].dut.flop_q !== {$bits(g[2].dut.flop_q){1'bx}}) begin
            $display("BENCH ERROR: the registers do not start unknown (%b)", g[2].dut.flop_q);
            $finish;
        end
        #8   rst_n = 1'b0;          // 9 ns: asserted (CLK high for the running copies)
        #11  read_all("in reset");  // 20 ns
        #11  rst_n = 1'b1;          // 31 ns: released (CLK low)
        #4   read_all("just after the release, before any edge of a stopped clock");  // 35 ns
        #6   run_all = 1'b1;        // 41 ns (CLK high)
        #19  read_all("after the release, CLK running");  // 60 ns
        #21  for (int c = 1; c < NC; c += 2) pd[c] = 1'b0;  // 81 ns (CLK high)
        #19  read_all("after the wake");  // 100 ns
        $display("RESULT reset_unknowns = %0d checks = %0d", unknowns, checks);
        $finish;
    end
endmodule
