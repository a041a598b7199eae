// Feedback divider of the clock multiplier: a five-bit up-counter that loads 32 - N and counts to all-ones.
module divider (
    input  logic       clk,
    input  logic       pd,  // asynchronous reset, high in power-down
    input  logic [4:0] n,
    output logic       fb
);

    logic [4:0] count;
    logic       tc;

    // Terminal count is decoded at 30 and registered, so the load enable is a flip-flop output
    // and every bit reloads on the same edge.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            count <= 5'd0;
            tc    <= 1'b0;
        end else begin
            tc    <= (count == 5'd30);
            count <= tc ? (5'd0 - n) : (count + 5'd1);
        end
    end

    assign fb = tc;

endmodule
