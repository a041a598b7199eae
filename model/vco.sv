// Ring oscillator: phase integrated from the measured tuning table, read through the V-to-I's lag.
`timescale 1ns / 1fs
module vco (
    input  logic pd,                // anything but 0 stops the ring with the clock low
    input  real  vctrl,
    input  real  step_ns,
    input  real  pole_hz,           // V-to-I bandwidth at the lock voltage
    output logic clk
);

    localparam int MAX_POINTS = 64;

    real volts [0:MAX_POINTS-1];
    real hertz [0:MAX_POINTS-1];
    int  points = 0;

    real phase;                     // cycles since PD fell
    real next_edge;                 // phase of the next clock edge
    real hz, left_ns, wait_ns;
    real lagged_v;                  // VCTRL as the V-to-I passes it to the ring

    // TABLE
    function automatic void add_point(input real v, input real f);
        if (points == MAX_POINTS)
            $fatal(1, "vco: more than %0d table points", MAX_POINTS);
        if (points > 0 && v <= volts[points-1])
            $fatal(1, "vco: table voltages must rise, %g V after %g V", v, volts[points-1]);
        if (!(f >= 0.0))
            $fatal(1, "vco: frequency %g Hz at %g V", f, v);
        volts[points] = v;
        hertz[points] = f;
        points++;
    endfunction

    // Linear between points, held at the end values outside the table.
    function automatic real frequency(input real v);
        int k;
        if (v <= volts[0]) return hertz[0];
        if (v >= volts[points-1]) return hertz[points-1];
        k = 0;
        while (volts[k+1] < v) k++;
        return hertz[k] + (hertz[k+1] - hertz[k]) * (v - volts[k]) / (volts[k+1] - volts[k]);
    endfunction

    initial clk = 1'b0;

    // RING
    // The lag is solved exactly for VCTRL held over a step, and the frequency is then read once a
    // step and held over it. Every edge inside the step falls where the phase crosses the next
    // half cycle.
    always begin
        if (pd !== 1'b0 || points < 2 || !(step_ns > 0.0) || !(pole_hz > 0.0)) begin
            clk = 1'b0;
            phase = 0.0;
            next_edge = 0.5;
            lagged_v = 0.0;
            @(pd or points or step_ns or pole_hz);
        end else begin
            lagged_v = lagged_v + (vctrl - lagged_v) * (1.0 - $exp(-2.0 * 3.14159265358979 * pole_hz * step_ns * 1e-9));
            hz = frequency(lagged_v);
            left_ns = step_ns;
            while (hz > 0.0 && phase + hz * left_ns * 1e-9 >= next_edge) begin
                wait_ns = (next_edge - phase) / hz * 1e9;
                #(wait_ns);
                left_ns = left_ns - wait_ns;
                phase = next_edge;
                next_edge = next_edge + 0.5;
                clk = ~clk;
            end
            if (left_ns > 0.0) #(left_ns);
            phase = phase + hz * left_ns * 1e-9;
        end
    end

endmodule
