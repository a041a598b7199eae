// Filter alone: 20 uA for 50 ns into R = 10 kOhm, C1 = 50 pF, C2 = 2 pF, VCTRL printed at set times.
`timescale 1ns / 1fs
module filter_tb;

    logic pd;
    real  current = 0.0, vctrl, r_ohm = 10e3, c1_f = 50e-12, c2_f = 2e-12, refresh_ns = 0.02;

    filter dut (.pd(pd), .current(current), .r_ohm(r_ohm), .c1_f(c1_f), .c2_f(c2_f),
                .refresh_ns(refresh_ns), .vctrl(vctrl));

    initial begin
        pd = 1'b1;
        #1 pd = 1'b0;
        #9 current = 20e-6;
        #50 current = 0.0;
    end

    // Each sample lands 0.1 ps after a refresh of the 20 ps grid, so it reads the filter at the grid time.
    real at [0:5] = '{20.0001, 40.0001, 59.9801, 80.0001, 120.0001, 300.0001};

    initial begin
        foreach (at[k]) begin
            #(at[k] - $realtime);
            $display("vctrl %.6f %.9e", $realtime, vctrl);
        end
        $finish;
    end

endmodule
