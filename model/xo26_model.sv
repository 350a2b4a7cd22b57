`timescale 1ns / 1fs

module xo26_model (
    input  real  r1_ohm,
    input  real  rn_scale,
    input  real  start_scale,
    input  logic tm,
    output logic clk,
    output real  amplitude,
    output real  xi_mean,
    output real  vctrl,
    output real  current
);

    // forward Euler at a fixed 5 ns, a twelfth of the detector's 59 ns high-pass, the fastest state;
    // a fit with a time constant under 8 steps is refused
    localparam real STEP = 5e-9;
    localparam real FASTEST = 8 * STEP;
    localparam real NS = 1e-9;
    localparam real PI = 3.14159265358979;
    localparam real BOLTZMANN = 1.380649e-23;

    // the mirror table may reach zero current, so the log of XI's mean is floored at 1 % of the start current
    localparam real MEAN_FLOOR = 0.01;

    // tables
    localparam int DROP = 0;
    localparam int MIRROR = 1;
    localparam int MIRROR_TEST = 2;
    localparam int DETECTOR = 3;
    localparam int TABLES = 4;
    localparam int POINTS = 64;

    real axis [TABLES][POINTS];
    real value [TABLES][POINTS];
    int points [TABLES];

    // grids on core current by XI amplitude
    localparam int RN = 0;
    localparam int LOAD = 1;
    localparam int GRIDS = 2;
    localparam int GRID_POINTS = 16;

    real grid_x [GRIDS][GRID_POINTS];
    real grid_y [GRIDS][GRID_POINTS];
    real grid_value [GRIDS][GRID_POINTS][GRID_POINTS];
    int grid_x_points [GRIDS];
    int grid_y_points [GRIDS];

    // scalars
    real temp_c;
    real l1, c1, c_xi;
    real slope, tau_m;
    real step_gain, step_tau, attack, droop;
    real gm, current_max, r_out, loop_dc, vctrl_min, vctrl_max;
    real r_z, c_int, c_vctrl;
    real amplitude_min;

    // states and their rates
    real highpass, vhold, follower;
    real start_current, rn, load, target_mean, mean_rate, peak, detector, ota_current;
    real amplitude_rate, highpass_rate, hold_rate, vctrl_rate;
    real frequency;
    logic ready = 1'b0;

    function automatic real lookup(input int id, input real x);
        if (x <= axis[id][0]) return value[id][0];
        for (int i = 1; i < points[id]; i++)
            if (x < axis[id][i])
                return value[id][i - 1]
                    + (value[id][i] - value[id][i - 1]) * (x - axis[id][i - 1]) / (axis[id][i] - axis[id][i - 1]);
        return value[id][points[id] - 1];
    endfunction

    // bilinear, held at the edges
    function automatic real lookup2(input int id, input real x, input real y);
        int i, j;
        real u, v;
        i = grid_x_points[id] - 2;
        for (int k = 1; k < grid_x_points[id] - 1; k++)
            if (x < grid_x[id][k]) begin
                i = k - 1;
                break;
            end
        j = grid_y_points[id] - 2;
        for (int k = 1; k < grid_y_points[id] - 1; k++)
            if (y < grid_y[id][k]) begin
                j = k - 1;
                break;
            end
        u = clip((x - grid_x[id][i]) / (grid_x[id][i + 1] - grid_x[id][i]), 0.0, 1.0);
        v = clip((y - grid_y[id][j]) / (grid_y[id][j + 1] - grid_y[id][j]), 0.0, 1.0);
        return (1.0 - u) * (1.0 - v) * grid_value[id][i][j] + u * (1.0 - v) * grid_value[id][i + 1][j]
            + (1.0 - u) * v * grid_value[id][i][j + 1] + u * v * grid_value[id][i + 1][j + 1];
    endfunction

    function automatic real clip(input real x, input real low, input real high);
        return x < low ? low : (x > high ? high : x);
    endfunction

    function automatic real at_least(input real x, input real low);
        return x < low ? low : x;
    endfunction

    // parameter file
    int file;

    task automatic read_scalar(input string name, output real x);
        string found;
        if ($fscanf(file, "%s %f", found, x) != 2 || found != name)
            $fatal(1, "xo26_model: parameter file lacks %s where expected", name);
    endtask

    task automatic read_table(input string name, input int id);
        string found;
        int count;
        real x, y;
        if ($fscanf(file, "%s %d", found, count) != 2 || found != name || count < 2 || count > POINTS)
            $fatal(1, "xo26_model: parameter file lacks table %s where expected", name);
        points[id] = count;
        for (int i = 0; i < count; i++) begin
            if ($fscanf(file, "%f %f", x, y) != 2)
                $fatal(1, "xo26_model: table %s ends after %0d of %0d points", name, i, count);
            axis[id][i] = x;
            value[id][i] = y;
        end
    endtask

    task automatic read_grid(input string name, input int id);
        string found;
        int count_x, count_y;
        real x;
        if ($fscanf(file, "%s %d %d", found, count_x, count_y) != 3 || found != name
                || count_x < 2 || count_x > GRID_POINTS || count_y < 2 || count_y > GRID_POINTS)
            $fatal(1, "xo26_model: parameter file lacks grid %s where expected", name);
        grid_x_points[id] = count_x;
        grid_y_points[id] = count_y;
        for (int i = 0; i < count_x; i++) begin
            if ($fscanf(file, "%f", x) != 1) $fatal(1, "xo26_model: grid %s lacks its axes", name);
            grid_x[id][i] = x;
        end
        for (int j = 0; j < count_y; j++) begin
            if ($fscanf(file, "%f", x) != 1) $fatal(1, "xo26_model: grid %s lacks its axes", name);
            grid_y[id][j] = x;
        end
        for (int i = 0; i < count_x; i++)
            for (int j = 0; j < count_y; j++) begin
                if ($fscanf(file, "%f", x) != 1) $fatal(1, "xo26_model: grid %s ends early", name);
                grid_value[id][i][j] = x;
            end
    endtask

    function automatic real crystal_frequency(input real series_load);
        return 1.0 / (2.0 * PI * $sqrt(l1 * c1 * series_load / (c1 + series_load)));
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "xo26_model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "xo26_model: cannot open %s", path);

        read_scalar("temp_c", temp_c);
        read_scalar("l1_h", l1);
        read_scalar("c1_f", c1);
        read_scalar("c_xi_f", c_xi);
        read_scalar("slope_v", slope);
        read_scalar("tau_s", tau_m);
        read_scalar("step_gain", step_gain);
        read_scalar("step_tau_s", step_tau);
        read_scalar("attack_s", attack);
        read_scalar("droop_v_per_s", droop);
        read_scalar("gm_s", gm);
        read_scalar("current_max_a", current_max);
        read_scalar("r_out_ohm", r_out);
        read_scalar("loop_dc_v", loop_dc);
        read_scalar("vctrl_min_v", vctrl_min);
        read_scalar("vctrl_max_v", vctrl_max);
        read_scalar("r_z_ohm", r_z);
        read_scalar("c_int_f", c_int);
        read_scalar("c_vctrl_f", c_vctrl);
        read_scalar("amplitude_min_v", amplitude_min);
        read_table("drop", DROP);
        read_table("mirror", MIRROR);
        read_table("mirror_test", MIRROR_TEST);
        read_table("detector", DETECTOR);
        read_grid("rn", RN);
        read_grid("load", LOAD);
        $fclose(file);
        if (step_tau < FASTEST || tau_m < FASTEST || c_vctrl * r_z * r_out / (r_z + r_out) < FASTEST)
            $fatal(1, "xo26_model: a time constant is shorter than %.0f ns", FASTEST / NS);

        // thermal start, after the testbench has read its plusargs at time 0
        #0.001;
        amplitude = start_scale * $sqrt(BOLTZMANN * (temp_c + 273.15) * c1) / c_xi;

        // power-up
        xi_mean = 0.0;
        highpass = 0.0;
        vctrl = 0.0;
        vhold = 0.0;
        current = lookup(MIRROR, 0.0);
        frequency = crystal_frequency(lookup2(LOAD, current, amplitude));
        follower = lookup(DETECTOR, amplitude);
        clk = 1'b0;
        ready = 1'b1;
    end

    always begin
        wait (ready);
        #(STEP / NS);

        // mirror
        start_current = tm ? lookup(MIRROR_TEST, 0.0) : lookup(MIRROR, 0.0);
        current = tm ? lookup(MIRROR_TEST, vctrl) : lookup(MIRROR, vctrl);

        // envelope and frequency at the present current and amplitude
        rn = rn_scale * lookup2(RN, current, amplitude);
        amplitude_rate = amplitude * (rn - r1_ohm) / (2.0 * l1);
        frequency = crystal_frequency(lookup2(LOAD, current, amplitude));

        // xi mean
        target_mean = slope * $ln(at_least(current / start_current, MEAN_FLOOR)) - lookup(DROP, amplitude);
        mean_rate = (target_mean - xi_mean) / tau_m;

        // peak follower, charged at once and drooping at the bleed current's rate, with the
        // mean through its coupling high-pass; the attack is integrated exactly, because it
        // can be shorter than a few steps
        peak = lookup(DETECTOR, amplitude);
        if (peak >= follower) follower += (peak - follower) * (1.0 - $exp(-STEP / attack));
        else follower -= (follower - peak < STEP * droop) ? follower - peak : STEP * droop;
        highpass_rate = mean_rate - highpass / step_tau;
        detector = follower + step_gain * highpass;

        // ota into vctrl and the integrator
        ota_current = clip(gm * detector, -current_max, current_max);
        if ((vctrl >= vctrl_max && ota_current > 0.0) || (vctrl <= vctrl_min && ota_current < 0.0))
            ota_current = 0.0;
        vctrl_rate = (ota_current - (vctrl - vhold) / r_z - (vctrl - loop_dc) / r_out) / c_vctrl;
        hold_rate = (vctrl - vhold) / (r_z * c_int);

        // one step
        amplitude += STEP * amplitude_rate;
        xi_mean += STEP * mean_rate;
        highpass += STEP * highpass_rate;
        vhold += STEP * hold_rate;
        vctrl += STEP * vctrl_rate;
    end

    // clock, held below the buffer's smallest squared amplitude
    always begin
        wait (ready);
        #(0.5 / frequency / NS);
        if (amplitude > amplitude_min) clk = ~clk;
    end

endmodule
