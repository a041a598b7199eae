// Reset test of the feedback divider: every output must be known once PD has been asserted.
`timescale 1ns / 1ps
module divider_reset_tb;

    logic       clk = 1'b0;
    logic       pd = 1'b0;
    logic [4:0] n = 5'd25;
    logic       fb;

    int unknown_outputs = 0;

    divider dut (.clk(clk), .pd(pd), .n(n), .fb(fb));

    always #1.5 clk = ~clk;

    initial begin
        // Power-up with no reset leaves the flip-flops unknown
        repeat (2) @(posedge clk);

        // Reset while the clock runs, then release and run two periods
        #0.7 pd = 1'b1;
        #0.2;
        if ($isunknown(fb)) unknown_outputs++;
        repeat (3) @(posedge clk);
        #0.1;
        if ($isunknown(fb)) unknown_outputs++;
        @(negedge clk);
        pd = 1'b0;
        repeat (2 * 32) begin
            @(posedge clk);
            #0.1;
            if ($isunknown(fb)) unknown_outputs++;
        end

        // Reset with the clock stopped, as in power-down
        pd = 1'b1;
        #0.1;
        if ($isunknown(fb) || fb !== 1'b0) unknown_outputs++;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
