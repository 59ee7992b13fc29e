// rovingbeam controller: the datasheet's timing run (doc/datasheet.tcl ctrl; Icarus, iverilog
// -g2012). Not a check: the controller's self-checking bench is bench/logic/ctrl_tb.sv. It drives
// rtl/ctrl.sv through one wake and sleep and prints its pins as a table, one line at each time
// step at which one of them changed ("ROW t_ns CLK RST_N PD PHASE BIAS_EN RF_EN SI SQ CI CQ",
// buses in decimal). Clock as bench/lib/clocking.inc: 250 MHz, rising edges at 4, 8, 12 ... ns,
// high for the first 2 ns of each period; PD changes 1 ns after a rising edge (CLK high), the
// phase word and the reset release 3 ns after one (CLK low):
//    0.1 ns  RST_N low and PD high together (PD low before them, so that the registers' asynchronous
//            clear sees an edge in Icarus; before 0.1 ns nothing is printed), phase word 5
//    7 ns    RST_N released; the two-flop synchroniser completes at the edge at 12 ns
//   17 ns    PD falls: BIAS_EN rises at once; the codes follow at the 2nd rising edge (24 ns)
//   27 ns    phase word 22: the codes follow at the edge at 28 ns
//   33 ns    PD rises: BIAS_EN, RF_EN, signs and codes clear at once (no clock edge)
`timescale 1ns/1ps
module ctrl_timing_tb;
    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd = 1'b0;
    logic [4:0] phase = 5'd5;
    wire        bias_en, rf_en, si, sq;
    wire  [2:0] ci, cq;

    ctrl dut (.clk, .rst_n, .pd, .phase, .bias_en, .rf_en, .si, .sq, .ci, .cq);

    initial begin
        #4.0;
        forever begin clk = 1'b1; #2.0; clk = 1'b0; #2.0; end
    end

    initial begin
        $display("T CLK RST_N PD PHASE BIAS_EN RF_EN SI SQ CI CQ");
        #0.1  begin rst_n = 1'b0; pd = 1'b1; end
        #6.9  rst_n = 1'b1;     // 7 ns
        #10.0 pd = 1'b0;        // 17 ns
        #10.0 phase = 5'd22;    // 27 ns
        #6.0  pd = 1'b1;        // 33 ns
        #7.5  $finish;          // 40.5 ns: the plot shows 0 to 40 ns
    end

    // one line at each time step with a change, from the reset on (before it the registers are
    // unknown)
    always @(clk, rst_n, pd, phase, bias_en, rf_en, si, sq, ci, cq)
        if ($realtime >= 0.1)
            $strobe("ROW %0.3f %b %b %b %0d %b %b %b %b %0d %0d", $realtime, clk, rst_n, pd, phase,
                    bias_en, rf_en, si, sq, ci, cq);
endmodule
