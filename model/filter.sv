// Loop filter: R in series with C1, C2 across, solved exactly for a constant current between events.
`timescale 1ns / 1fs
module filter (
    input  logic pd,                // anything but 0 empties both capacitors
    input  real  current,
    input  real  r_ohm,
    input  real  c1_f,
    input  real  c2_f,
    input  real  refresh_ns,
    output real  vctrl
);

    real mean_v = 0.0;              // charge over C1 + C2
    real split_v = 0.0;             // VCTRL minus the C1 node
    real held_a = 0.0;
    real last_ns = 0.0;

    // The split decays with tau = R C1 C2 / (C1 + C2) towards I R C1 / (C1 + C2), while the mean
    // ramps at I / (C1 + C2).
    task automatic advance;
        real total_f, tau_s, final_v, span_s;
        begin
            total_f = c1_f + c2_f;
            tau_s = r_ohm * c1_f * c2_f / total_f;
            final_v = held_a * r_ohm * c1_f / total_f;
            span_s = ($realtime - last_ns) * 1e-9;
            mean_v = mean_v + held_a * span_s / total_f;
            split_v = final_v + (split_v - final_v) * $exp(-span_s / tau_s);
            last_ns = $realtime;
            vctrl = mean_v + split_v * c1_f / total_f;
        end
    endtask

    initial vctrl = 0.0;

    always @(current or pd) begin
        if (c1_f > 0.0) advance();
        if (pd !== 1'b0) begin
            mean_v = 0.0;
            split_v = 0.0;
            vctrl = 0.0;
        end
        held_a = (pd === 1'b0) ? current : 0.0;
    end

    // The vco reads VCTRL between events too, so the output is refreshed on a fixed grid.
    initial begin
        wait (refresh_ns > 0.0 && c1_f > 0.0);
        forever begin
            #(refresh_ns);
            advance();
        end
    end

endmodule
