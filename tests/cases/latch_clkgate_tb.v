// tests/test_synth_latch.tcl: the RTL (ref) and the synthesized netlist
// (dut, module renamed latch_clkgate_syn) side by side, random stimulus,
// outputs compared after every change. Prints "PASS/FAIL latch_sim".
`timescale 1ns/1ps
module latch_clkgate_tb;
    reg clk = 0, le = 0, le_n = 1, we = 0;
    reg [3:0] d = 0, wd = 0;
    wire [3:0] lq_r, lnq_r, bank_r, lq_s, lnq_s, bank_s;
    latch_clkgate     u_ref (.clk(clk), .le(le), .le_n(le_n), .d(d), .we(we), .wd(wd), .lq(lq_r), .lnq(lnq_r), .bank(bank_r));
    latch_clkgate_syn dut (.clk(clk), .le(le), .le_n(le_n), .d(d), .we(we), .wd(wd), .lq(lq_s), .lnq(lnq_s), .bank(bank_s));
    integer i, bad = 0, seen_bank = 0;
    initial begin
        // set every storage bit once through its open path
        le = 1; le_n = 0; we = 1; #1 clk = 1; #1 clk = 0; #1;
        for (i = 0; i < 400; i = i + 1) begin
            // inputs change while clk is low (the gate's latch is open), then an edge
            {le, le_n, we} = $random; d = $random; wd = $random;
            #1 clk = 1; #1;
            if (we) seen_bank = seen_bank + 1;
            if ({lq_r, lnq_r, bank_r} !== {lq_s, lnq_s, bank_s}) begin
                bad = bad + 1;
                if (bad < 5) $display("mismatch at %0d: ref %h %h %h syn %h %h %h", i, lq_r, lnq_r, bank_r, lq_s, lnq_s, bank_s);
            end
            clk = 0; #1;
        end
        if (bad == 0 && seen_bank > 50) $display("PASS latch_sim (400 random steps: latches, gated bank equal to the RTL)");
        else $display("FAIL latch_sim: %0d mismatches of 400 steps", bad);
        $finish;
    end
endmodule
