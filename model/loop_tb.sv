// Real-number model of the clock multiplier, woken from power-down, with the divider RTL in the loop.
`timescale 1ns / 1fs
module loop_tb;

    // RUN SETTINGS
    string params_path, edges_path, vctrl_path;
    int    ratio;
    real   stop_us;
    real   pd_fall_ns = 100.25;
    real   step_ps = 20.0;
    real   ref_period_ns = 100.0;
    real   ref_step_us = -1.0;      // time at which the reference period changes, none if negative
    real   ref_period_after_ns = 100.0;

    // MEASURED PARAMETERS
    real i_up_a, i_dn_a, t_reset_up_s, t_reset_dn_s, r_ohm, c1_f, c2_f, vtoi_pole_hz;

    // Pump currents after PD falls, as shares of their final values, each held until the next time
    localparam int MAX_WAKE = 512;
    real wake_s [0:MAX_WAKE-1];
    real wake_up [0:MAX_WAKE-1];
    real wake_dn [0:MAX_WAKE-1];
    int  wake_points = 0;

    logic       ref_clk = 1'b0;
    logic       pd;
    logic       up, dn, clk, fb;
    logic [4:0] n;
    real        current, vctrl, step_ns, refresh_ns;
    real        up_share = 0.0, dn_share = 0.0;

    pfd u_pfd (.ref_clk(ref_clk), .fb(fb), .pd(pd), .t_reset_up_s(t_reset_up_s),
               .t_reset_dn_s(t_reset_dn_s), .up(up), .dn(dn));

    pump u_pump (.up(up), .dn(dn), .i_up_a(i_up_a), .i_dn_a(i_dn_a), .up_share(up_share),
                 .dn_share(dn_share), .current(current));

    filter u_filter (.pd(pd), .current(current), .r_ohm(r_ohm), .c1_f(c1_f), .c2_f(c2_f),
                     .refresh_ns(refresh_ns), .vctrl(vctrl));

    vco u_vco (.pd(pd), .vctrl(vctrl), .step_ns(step_ns), .pole_hz(vtoi_pole_hz), .clk(clk));

    divider u_divider (.clk(clk), .pd(pd), .n(n), .fb(fb));

    // PARAMETER FILE
    // Lines of "name value", "vco volts hertz" for each point of the tuning table in rising order,
    // and "wake seconds up down" for the pump's wake-up from 0 s on. Anything else stops the run.
    // The V-to-I's pole in Hz lies beyond the range of the other values and is checked on its own.
    task automatic read_params(input string path);
        int  fd, got, seen;
        reg  [8*32-1:0] key;
        real value, hertz;
        seen = 0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open the parameter file %s", path);
        forever begin
            got = $fscanf(fd, "%s", key);
            if (got != 1) break;
            if (key == "vco") begin
                if ($fscanf(fd, "%f %f", value, hertz) != 2)
                    $fatal(1, "model: garbled vco line in %s", path);
                u_vco.add_point(value, hertz);
                continue;
            end
            if (key == "wake") begin
                if (wake_points == MAX_WAKE) $fatal(1, "model: more than %0d wake lines in %s", MAX_WAKE, path);
                if ($fscanf(fd, "%f %f %f", wake_s[wake_points], wake_up[wake_points], wake_dn[wake_points]) != 3)
                    $fatal(1, "model: garbled wake line in %s", path);
                if (wake_points == 0 ? wake_s[0] != 0.0 : !(wake_s[wake_points] > wake_s[wake_points-1]))
                    $fatal(1, "model: wake times must start at 0 and rise in %s", path);
                if (!(wake_up[wake_points] > -1e3 && wake_up[wake_points] < 1e3 &&
                      wake_dn[wake_points] > -1e3 && wake_dn[wake_points] < 1e3))
                    $fatal(1, "model: wake shares out of range in %s", path);
                wake_points++;
                continue;
            end
            if ($fscanf(fd, "%f", value) != 1)
                $fatal(1, "model: no number after %0s in %s", key, path);
            if (key == "vtoi_pole_hz") begin
                if (!(value >= 1.0e3 && value <= 1.0e12))
                    $fatal(1, "model: vtoi_pole_hz = %g is out of range", value);
                vtoi_pole_hz = value;
                seen |= 1 << 7;
                continue;
            end
            if (!(value > 0.0) || value > 1.0e6)
                $fatal(1, "model: %0s = %g is out of range", key, value);
            case (key)
                "i_up_a":       begin i_up_a = value;       seen |= 1 << 0; end
                "i_dn_a":       begin i_dn_a = value;       seen |= 1 << 1; end
                "t_reset_up_s": begin t_reset_up_s = value; seen |= 1 << 2; end
                "t_reset_dn_s": begin t_reset_dn_s = value; seen |= 1 << 3; end
                "r_ohm":        begin r_ohm = value;        seen |= 1 << 4; end
                "c1_f":         begin c1_f = value;         seen |= 1 << 5; end
                "c2_f":         begin c2_f = value;         seen |= 1 << 6; end
                default: $fatal(1, "model: unknown parameter %0s in %s", key, path);
            endcase
        end
        $fclose(fd);
        if (seen != 8'hff) $fatal(1, "model: %s lacks parameters (mask %b)", path, seen);
        if (u_vco.points < 2) $fatal(1, "model: %s has %0d vco points, two or more needed", path, u_vco.points);
        if (wake_points < 1) $fatal(1, "model: %s has no wake lines", path);
    endtask

    // SEQUENCE
    int edges_fd, vctrl_fd = 0;

    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model: no +params=FILE");
        if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "model: no +edges=FILE");
        if (!$value$plusargs("n=%d", ratio)) $fatal(1, "model: no +n=N");
        if (!$value$plusargs("stop_us=%f", stop_us)) $fatal(1, "model: no +stop_us=T");
        void'($value$plusargs("step_ps=%f", step_ps));
        void'($value$plusargs("ref_step_us=%f", ref_step_us));
        void'($value$plusargs("ref_period_after_ns=%f", ref_period_after_ns));
        if (ratio < 3 || ratio > 31) $fatal(1, "model: N = %0d is outside 3 to 31", ratio);
        n = ratio[4:0];

        read_params(params_path);
        edges_fd = $fopen(edges_path, "w");
        if (edges_fd == 0) $fatal(1, "model: cannot write %s", edges_path);
        if ($value$plusargs("vctrl=%s", vctrl_path)) begin
            vctrl_fd = $fopen(vctrl_path, "w");
            if (vctrl_fd == 0) $fatal(1, "model: cannot write %s", vctrl_path);
        end

        // The filter's refresh grid starts half a step before PD falls and the vco's steps at PD
        // falling, so the vco reads VCTRL between refreshes and neither races the other.
        #1e-3 pd = 1'b1;
        #(pd_fall_ns - 1e-3 - step_ps * 0.5e-3);
        refresh_ns = step_ps * 1e-3;
        step_ns = step_ps * 1e-3;
        #(step_ps * 0.5e-3) pd = 1'b0;

        // PUMP WAKE-UP
        for (int k = 0; k < wake_points; k++) begin
            if (k > 0) #((wake_s[k] - wake_s[k-1]) * 1e9);
            up_share = wake_up[k];
            dn_share = wake_dn[k];
        end
        if (wake_points > 0) #((wake_s[wake_points-1] - (wake_points > 1 ? wake_s[wake_points-2] : 0.0)) * 1e9);
        up_share = 1.0;
        dn_share = 1.0;
    end

    initial begin
        wait (stop_us > 0.0);
        #(stop_us * 1e3);
        $fclose(edges_fd);
        if (vctrl_fd != 0) $fclose(vctrl_fd);
        $finish;
    end

    // REFERENCE
    // 10 MHz with its first rising edge at 20.25 ns, as in the transistor bench.
    initial begin
        #20.25;
        forever begin
            ref_clk = 1'b1;
            if (vctrl_fd != 0) $fwrite(vctrl_fd, "%.9e %.9e\n", $realtime * 1e-9, vctrl);
            if (ref_step_us >= 0.0 && $realtime >= ref_step_us * 1e3) ref_period_ns = ref_period_after_ns;
            #(ref_period_ns / 2) ref_clk = 1'b0;
            #(ref_period_ns / 2);
        end
    end

    // OUTPUT
    always @(posedge clk) $fwrite(edges_fd, "%.9e\n", $realtime * 1e-9);

endmodule
