// Oscillator alone with an instant V-to-I: 100 MHz at 0.3 V to 300 MHz at 0.7 V, rising edges printed at three VCTRL levels.
`timescale 1ns / 1fs
module vco_tb;

    logic pd = 1'b1, clk;
    real  vctrl = 0.5, step_ns = 0.02, pole_hz = 1e18;

    vco dut (.pd(pd), .vctrl(vctrl), .step_ns(step_ns), .pole_hz(pole_hz), .clk(clk));

    always @(posedge clk) $display("edge %.6f", $realtime);

    initial begin
        dut.add_point(0.3, 100e6);
        dut.add_point(0.7, 300e6);
        #10.01 pd = 1'b0;           // 200 MHz from 10.01 ns
        #100.005 vctrl = 0.9;       // above the table: held at 300 MHz
        #100 vctrl = 0.6;           // 250 MHz
        #100 $finish;
    end

endmodule
