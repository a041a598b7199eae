// Phase detector alone: REF leading by 2 ns, then FB leading by 3 ns, reset pulses of 0.4 and 0.5 ns.
`timescale 1ns / 1fs
module pfd_tb;

    logic ref_clk = 1'b0, fb = 1'b0, pd = 1'b1, up, dn;
    real  t_reset_up_s = 0.4e-9, t_reset_dn_s = 0.5e-9;

    pfd dut (.ref_clk(ref_clk), .fb(fb), .pd(pd), .t_reset_up_s(t_reset_up_s),
             .t_reset_dn_s(t_reset_dn_s), .up(up), .dn(dn));

    always @(up or dn) $display("pfd %.6f %b %b", $realtime, up, dn);

    initial begin
        // REF in power-down is ignored
        #5 ref_clk = 1'b1;
        #1 ref_clk = 1'b0;
        #2 pd = 1'b0;
        #2 ref_clk = 1'b1;          // 10 ns
        #2 fb = 1'b1;               // 12 ns
        #0.2 ref_clk = 1'b0;        // a REF edge during the reset pulse is lost
        #0.1 ref_clk = 1'b1;
        #5 ref_clk = 1'b0;
        fb = 1'b0;
        #3 fb = 1'b1;               // 20.3 ns
        #3 ref_clk = 1'b1;          // 23.3 ns
        #5 $finish;
    end

endmodule
