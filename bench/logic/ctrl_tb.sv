// rovingbeam controller: self-checking bench (Icarus, iverilog -g2012), run on the RTL and on
// the gate netlist by bench/logic/run.tcl. It holds the controller (bench/logic/ctrl_dut.sv) to
// a reference model of its contract, written from the contract and not from rtl/ctrl.sv:
//   - phase word k = 8q + m; the code table (rtl/code_table.svh, the contract's data) gives
//     (nI, nQ) for m; quadrant q turns the vector by q x 90 deg: q=0 (+nI,+nQ), 1 (-nQ,+nI),
//     2 (-nI,-nQ), 3 (+nQ,-nI); a sign bit high means a positive weight;
//   - BIAS_EN = not PD at once, once reset is released (no clock edge);
//   - PD high clears rf_en, signs and codes at once; PD changes while CLK is high;
//   - rf_en and the codes are released at the WAKE_EDGES-th (2nd) rising CLK edge after PD falls,
//     with the word present at that edge, and then follow the word at every rising edge;
//   - RST_N low holds BIAS_EN, rf_en and the codes low at once (asynchronous assert) and
//     dominates PD; its release passes a two-flop synchroniser: BIAS_EN may rise at the
//     RST_EDGES-th (2nd) rising edge after RST_N rises, and the wake counts from there;
//   - no register toggles in power-down with CLK running (design review R3).
// Clock: 250 MHz, rising edges at 4, 8, 12 ... ns, high for the first 2 ns of each period
// (bench/lib/clocking.inc); PD changes 1 ns after a rising edge (CLK high), the phase word and
// a reset release 3 ns after it (CLK low).
// Every output is compared with the model every 0.5 ns (0.25 ns after each input change and
// each edge); directed checks with hand-written expectations stand beside the model at the
// contract's points. Each mismatch counts one failure. Last line: "RESULT failures = N ...".
`timescale 1ns/1ps
module ctrl_tb;
`include "code_table.svh"

    localparam int WAKE_EDGES = 2;  // architecture, "Wake and sleep": codes two edges after PD falls
    localparam int RST_EDGES  = 2;  // two-flop reset synchroniser
    localparam real TCK = 4.0;      // 250 MHz

    logic       clk = 1'b0;
    logic       rst_n;          // X, then low from 0.1 ns (an edge for the registers' reset)
    logic       pd = 1'b0;
    logic [4:0] phase = 5'd0;
    wire        bias_en, rf_en, si, sq;
    wire  [2:0] ci, cq;

    ctrl_dut dut (.clk, .rst_n, .pd, .phase, .bias_en, .rf_en, .si, .sq, .ci, .cq);

    initial begin
        #(TCK);
        forever begin clk = 1'b1; #(TCK / 2); clk = 1'b0; #(TCK / 2); end
    end

    // ---- reference model ----------------------------------------------------------------
    // ref_map: the contract's mapping as a sign-magnitude vector turned q times by +90 deg,
    // (I, Q) -> (-Q, I). Returns {si, sq, ci, cq}.
    function automatic logic [7:0] ref_map(input logic [4:0] k);
        logic [5:0] t;
        logic [2:0] mi, mq, tm;
        logic       pi, pq, tp;
        t  = code_table(k[2:0]);
        mi = t[5:3]; mq = t[2:0]; pi = 1'b1; pq = 1'b1;
        for (int r = 0; r < k[4:3]; r++) begin
            tm = mi; tp = pi;
            mi = mq; pi = ~pq;
            mq = tm; pq = tp;
        end
        return {pi, pq, mi, mq};
    endfunction

    int         r_sync = 0;    // rising edges seen since RST_N rose (saturates at RST_EDGES)
    int         r_wake = 0;    // rising edges seen released and awake (saturates at WAKE_EDGES)
    logic [4:0] r_word = '0;   // the word at the last such edge
    realtime    t_quiet = 0;   // from when no register may toggle (power-down, reset complete)

    always @(negedge rst_n) begin r_sync = 0; r_wake = 0; end
    always @(posedge pd) begin r_wake = 0; t_quiet = $realtime; end
    always @(posedge clk)
        if (rst_n === 1'b1) begin
            if (r_sync >= RST_EDGES && pd === 1'b0) begin
                if (r_wake < WAKE_EDGES) r_wake++;
                r_word = phase;
            end
            if (r_sync < RST_EDGES) begin
                r_sync++;
                if (r_sync == RST_EDGES && pd === 1'b1) t_quiet = $realtime;
            end
        end

    function automatic logic exp_bias();
        return rst_n === 1'b1 && r_sync >= RST_EDGES && pd === 1'b0;
    endfunction
    function automatic logic exp_rel();
        return exp_bias() && r_wake >= WAKE_EDGES;
    endfunction
    function automatic logic [7:0] exp_codes();
        return exp_rel() ? ref_map(r_word) : 8'd0;
    endfunction

    // ---- counting -------------------------------------------------------------------------
    int    failures = 0, checks = 0, shown = 0;
    string scen = "start";

    task automatic fail(input string what);
        failures++;
        if (shown < 40) begin
            shown++;
            $display("FAIL t=%0.2f ns [%s] %s", $realtime, scen, what);
        end
    endtask

    task automatic expect1(input string name, input logic got, input logic want);
        checks++;
        if (got !== want) fail($sformatf("%s = %b, expected %b", name, got, want));
    endtask

    task automatic expect_codes(input string name, input logic [7:0] want);
        checks++;
        if ({si, sq, ci, cq} !== want)
            fail($sformatf("%s: si sq ci cq = %b %b %0d %0d, expected %b %b %0d %0d", name,
                           si, sq, ci, cq, want[7], want[6], want[5:3], want[2:0]));
    endtask

    // continuous comparison with the model, 0.25 ns after every change the bench makes
    bit sampling = 1'b0;
    initial begin
        #0.25;
        forever begin
            if (sampling) begin
                expect1("bias_en", bias_en, exp_bias());
                expect1("rf_en", rf_en, exp_rel());
                expect_codes("codes", exp_codes());
            end
            #0.5;
        end
    end

    // R3: no register's clock pin or state moves in power-down once reset is complete
    int pd_toggles = 0, run_toggles = 0;
    always @(dut.flop_clk or dut.flop_q) begin
        if (pd === 1'b1 && rst_n === 1'b1 && r_sync >= RST_EDGES && $realtime > t_quiet + 0.1) begin
            pd_toggles++;
            fail($sformatf("register toggle in power-down: clk pins %b, state %b",
                           dut.flop_clk, dut.flop_q));
        end
        if (pd === 1'b0) run_toggles++;
    end

    // ---- time helpers: the next instant 'off' ns after a rising edge ------------------------
    task automatic at(input real off);
        realtime t, nt;
        t  = $realtime;
        nt = ($floor((t - off) / TCK) + 1.0) * TCK + off;
        #(nt - t);
    endtask
    task automatic hi(); at(1.0); endtask    // CLK high: PD changes here
    task automatic lo(); at(3.0); endtask    // CLK low: the word and a reset release change here
    task automatic cycles(input int n); repeat (n) @(posedge clk); endtask

    // wake: PD falls at CLK high; checks BIAS_EN at once, nothing at the first edge, release
    // with the given word at the second
    task automatic wake_check(input logic [4:0] k);
        hi(); pd = 1'b0;
        #0.25 expect1("bias_en at once after PD falls", bias_en, 1'b1);
        expect1("rf_en before the first edge", rf_en, 1'b0);
        lo(); phase = k;
        at(0.5); expect1("rf_en after the first edge", rf_en, 1'b0);
        expect_codes("codes after the first edge", 8'd0);
        at(0.5); expect1("rf_en after the second edge", rf_en, 1'b1);
        expect_codes("codes after the second edge", ref_map(k));
    endtask

    task automatic sleep_check();
        hi(); pd = 1'b1;
        #0.25 expect1("bias_en at once after PD rises", bias_en, 1'b0);
        expect1("rf_en at once after PD rises", rf_en, 1'b0);
        expect_codes("codes at once after PD rises", 8'd0);
    endtask

    // ---- the scenarios ---------------------------------------------------------------------
    initial begin
        logic [5:0] t;
        #0.1 rst_n = 1'b0;
        sampling = 1'b1;

        // the model's mapping against the contract's table, written out by quadrant
        scen = "reference";
        for (int m = 0; m < 8; m++) begin
            t = code_table(m[2:0]);
            checks += 4;
            if (ref_map(5'(m))      !== {1'b1, 1'b1, t[5:3], t[2:0]}) fail($sformatf("model q=0 m=%0d", m));
            if (ref_map(5'(8 + m))  !== {1'b0, 1'b1, t[2:0], t[5:3]}) fail($sformatf("model q=1 m=%0d", m));
            if (ref_map(5'(16 + m)) !== {1'b0, 1'b0, t[5:3], t[2:0]}) fail($sformatf("model q=2 m=%0d", m));
            if (ref_map(5'(24 + m)) !== {1'b1, 1'b0, t[2:0], t[5:3]}) fail($sformatf("model q=3 m=%0d", m));
        end

        // reset released at 1 ns with CLK running, PD low: BIAS_EN at the 2nd edge (8 ns),
        // codes at the 2nd edge after that (16 ns)
        scen = "reset release";
        phase = 5'd5;
        #0.9 rst_n = 1'b1;
        at(0.5); expect1("bias_en after the first edge", bias_en, 1'b0);
        at(0.5); expect1("bias_en after the second edge", bias_en, 1'b1);
        expect1("rf_en after the second edge", rf_en, 1'b0);
        at(0.5); expect1("rf_en after the third edge", rf_en, 1'b0);
        at(0.5); expect1("rf_en after the fourth edge", rf_en, 1'b1);
        expect_codes("codes after the fourth edge", ref_map(5'd5));

        // every word, each held for one period
        scen = "every word";
        for (int k = 0; k < 32; k++) begin
            lo(); phase = 5'(k);
            at(0.5); expect_codes($sformatf("word %0d", k), ref_map(5'(k)));
        end
        // the words in another order (each bit and quadrant changing together)
        for (int k = 0; k < 32; k++) begin
            lo(); phase = 5'((k * 13 + 7) % 32);
        end

        // power-down with CLK running for 12 periods while the word changes (R3)
        scen = "power-down, CLK running";
        sleep_check();
        for (int k = 0; k < 12; k++) begin lo(); phase = 5'((k * 11) % 32); end
        scen = "wake";
        wake_check(5'd19);
        cycles(3);

        // the word changing during the wake: between PD falling and the first edge, and
        // between the first and the second edge
        scen = "word changing during wake";
        sleep_check();
        cycles(4);
        hi(); pd = 1'b0; phase = 5'd9;
        lo(); phase = 5'd30;
        at(0.5); expect1("rf_en after the first edge", rf_en, 1'b0);
        lo(); phase = 5'd12;
        at(0.5); expect1("rf_en after the second edge", rf_en, 1'b1);
        expect_codes("codes after the second edge: the word at that edge", ref_map(5'd12));
        cycles(3);

        // PD high for one clock period
        scen = "PD high for one clock";
        sleep_check();
        wake_check(5'd26);
        cycles(3);

        // PD high for less than the high phase of CLK (no edge inside)
        scen = "PD pulse inside CLK high";
        at(0.5); pd = 1'b1;
        #0.25 expect1("bias_en during the pulse", bias_en, 1'b0);
        expect_codes("codes during the pulse", 8'd0);
        at(1.5); pd = 1'b0;
        at(0.5); expect1("rf_en after the first edge", rf_en, 1'b0);
        at(0.5); expect1("rf_en after the second edge", rf_en, 1'b1);
        cycles(2);

        // reset dominance: RST_N low while awake clears everything at once, whatever PD does;
        // asserted at CLK high and at CLK low
        scen = "reset dominance";
        at(1.5); rst_n = 1'b0;
        #0.25 expect1("bias_en at once after RST_N falls", bias_en, 1'b0);
        expect1("rf_en at once after RST_N falls", rf_en, 1'b0);
        expect_codes("codes at once after RST_N falls", 8'd0);
        hi(); pd = 1'b1;
        hi(); pd = 1'b0;
        at(0.5); expect1("bias_en with PD low and RST_N low", bias_en, 1'b0);
        cycles(3);

        // PD toggling while RST_N is low: nothing may come out
        scen = "PD toggling in reset";
        for (int k = 0; k < 6; k++) begin hi(); pd = ~pd; lo(); phase = 5'(k * 5); end
        hi(); pd = 1'b1;
        hi(); pd = 1'b0;
        at(0.5); pd = 1'b1;
        at(1.5); pd = 1'b0;
        cycles(2);

        // reset released in power-down: the synchroniser completes with CLK running, then no
        // register toggles; BIAS_EN rises at once when PD falls
        scen = "reset release in power-down";
        hi(); pd = 1'b1;
        lo(); rst_n = 1'b1;
        cycles(8);
        wake_check(5'd7);
        cycles(2);

        // reset asserted during a wake (between the edges) and released: no early release
        scen = "reset during wake";
        sleep_check();
        cycles(2);
        hi(); pd = 1'b0;
        lo(); rst_n = 1'b0;
        lo(); rst_n = 1'b1;
        at(0.5); expect1("bias_en after the first edge of the release", bias_en, 1'b0);
        at(0.5); expect1("bias_en after the second edge of the release", bias_en, 1'b1);
        expect1("rf_en after the second edge of the release", rf_en, 1'b0);
        cycles(4);

        // PD falling before the reset synchroniser completes
        scen = "PD falling during the reset release";
        hi(); pd = 1'b1;
        lo(); rst_n = 1'b0;
        lo(); rst_n = 1'b1;
        hi(); pd = 1'b0;
        #0.25 expect1("bias_en after one edge of the release", bias_en, 1'b0);
        cycles(6);

        // a long run in power-down (R3), then the wake with the last word
        scen = "long power-down";
        sleep_check();
        for (int k = 0; k < 40; k++) begin lo(); phase = 5'(31 - (k % 32)); end
        wake_check(5'd31);
        cycles(4);

        sampling = 1'b0;
        #1;
        if (run_toggles == 0) begin
            $display("BENCH ERROR: no register toggle seen while awake: the toggle probe is broken");
            $finish;
        end
        $display("pd_toggles = %0d", pd_toggles);
        $display("RESULT failures = %0d checks = %0d", failures, checks);
        $finish;
    end
endmodule
