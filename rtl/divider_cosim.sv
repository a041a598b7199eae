// Divider as seen by the d_cosim bridge of the loop testbenches.
`timescale 1ps / 1ps
module divider_cosim (
    input  logic       clk,
    input  logic       pd,
    input  logic [4:0] n,
    output logic       fb
);

    // The bridge sets PD before the core's processes wait on it, so a PD already high at time 0
    // would never reset the counter. One picosecond of delay turns it into an edge they see.
    wire pd_delayed;
    assign #1 pd_delayed = pd;

    divider core (.clk(clk), .pd(pd_delayed), .n(n), .fb(fb));

endmodule
