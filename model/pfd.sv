// Phase detector: two edge-set latches reset together after the measured reset pulse.
`timescale 1ns / 1fs
module pfd (
    input  logic ref_clk,
    input  logic fb,
    input  logic pd,                // anything but 0 holds both latches in reset
    input  real  t_reset_up_s,
    input  real  t_reset_dn_s,
    output logic up,
    output logic dn
);

    logic resetting = 1'b0;

    initial begin
        up = 1'b0;
        dn = 1'b0;
    end

    // Edges that arrive while the reset line is high are lost, as in the latch pair.
    always @(posedge ref_clk)
        if (pd === 1'b0 && !resetting) up = 1'b1;

    always @(posedge fb)
        if (pd === 1'b0 && !resetting) dn = 1'b1;

    always @(up or dn)
        if (up && dn && !resetting) begin
            resetting = 1'b1;
            fork
                #(t_reset_up_s * 1e9) up = 1'b0;
                #(t_reset_dn_s * 1e9) dn = 1'b0;
            join
            resetting = 1'b0;
        end

    always @(pd)
        if (pd !== 1'b0) begin
            up = 1'b0;
            dn = 1'b0;
        end

endmodule
