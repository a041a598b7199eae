// Oscillator alone with a 15.9 MHz V-to-I pole: VCTRL steps from 0.3 to 0.5 V, rising edges printed.
`timescale 1ns / 1fs
module vco_lag_tb;

    logic pd = 1'b1, clk;
    real  vctrl = 0.3, step_ns = 0.02;
    real  pole_hz = 1.0 / (2.0 * 3.14159265358979 * 10e-9);   // tau of 10 ns

    vco dut (.pd(pd), .vctrl(vctrl), .step_ns(step_ns), .pole_hz(pole_hz), .clk(clk));

    always @(posedge clk) $display("edge %.6f", $realtime);

    initial begin
        dut.add_point(0.3, 100e6);
        dut.add_point(0.7, 300e6);
        #10.01 pd = 1'b0;           // held at 100 MHz while the lag rises from VSS to the table's end
        #190.01 vctrl = 0.5;        // 200 MHz once the lag has passed the step
        #200 $finish;
    end

endmodule
