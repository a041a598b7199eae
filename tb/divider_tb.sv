// Self-checking testbench of the feedback divider over every division ratio.
`timescale 1ns / 1ps
module divider_tb;

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    logic [4:0] n = 5'd0;
    logic       fb;

    int failures = 0;
    int ratios = 0;

    divider dut (.clk(clk), .pd(pd), .n(n), .fb(fb));

    always #1.5 clk = ~clk;

    // REFERENCE
    // Period and high time of fb in clocks. N of 0, 1 and 2 lie outside the range in use, and the
    // counter then divides by 32, 33 and 2.
    function automatic int reference_period(input int ratio);
        if (ratio == 0) return 32;
        if (ratio == 1) return 33;
        return ratio;
    endfunction

    localparam int REFERENCE_HIGH = 1;
    localparam int PERIODS = 4;

    // One ratio: reset, then time fb over several periods in clocks
    task automatic check_ratio(input int ratio);
        int edges[PERIODS + 1];
        int highs[PERIODS + 1];
        int rises;
        int falls;
        int cycle;
        int high;
        logic last;
        int expected;

        expected = reference_period(ratio);
        @(negedge clk);
        pd = 1'b1;
        n = ratio[4:0];
        @(negedge clk);
        pd = 1'b0;
        cycle = 0;
        high = 0;
        rises = 0;
        falls = 0;
        last = fb;
        while (rises < PERIODS + 1 && cycle < 40 * (PERIODS + 2)) begin
            @(posedge clk);
            #0.1;
            cycle++;
            if ($isunknown(fb)) begin
                $display("N = %0d: fb unknown at cycle %0d", ratio, cycle);
                failures++;
                return;
            end
            if (fb) high++;
            if (fb && !last) begin
                edges[rises] = cycle;
                rises++;
            end
            if (!fb && last && falls < PERIODS + 1) begin
                highs[falls] = high;
                falls++;
                high = 0;
            end
            last = fb;
        end
        if (rises < PERIODS + 1) begin
            $display("N = %0d: %0d rising edges of fb in %0d cycles", ratio, rises, cycle);
            failures++;
            return;
        end
        if (edges[0] != 31) begin
            $display("N = %0d: first fb edge at cycle %0d after reset, not 31", ratio, edges[0]);
            failures++;
        end
        for (int k = 1; k <= PERIODS; k++) begin
            if (edges[k] - edges[k - 1] != expected) begin
                $display("N = %0d: period of %0d clocks, reference %0d", ratio, edges[k] - edges[k - 1], expected);
                failures++;
            end
        end
        for (int k = 0; k < falls; k++) begin
            if (highs[k] != REFERENCE_HIGH) begin
                $display("N = %0d: fb high for %0d clocks, reference %0d", ratio, highs[k], REFERENCE_HIGH);
                failures++;
            end
        end
    endtask

    initial begin
        repeat (3) @(negedge clk);
        for (int ratio = 3; ratio <= 31; ratio++) begin
            check_ratio(ratio);
            ratios++;
        end
        for (int ratio = 0; ratio <= 2; ratio++) check_ratio(ratio);
        $display("failures = %0d", failures);
        $display("ratios = %0d", ratios);
        $finish;
    end

endmodule
