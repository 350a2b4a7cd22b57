`timescale 1ns / 1fs

module xo26_model (
    input  real  r1_ohm,
    input  real  rn_scale,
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
    localparam int RN = 0;
    localparam int COMPRESSION = 1;
    localparam int DROP = 2;
    localparam int MIRROR = 3;
    localparam int MIRROR_TEST = 4;
    localparam int DETECTOR = 5;
    localparam int TABLES = 6;
    localparam int POINTS = 64;

    real axis [TABLES][POINTS];
    real value [TABLES][POINTS];
    int points [TABLES];

    // scalars
    real temp_c;
    real l1, c1, c0, cl, c_xi;
    real slope, tau_m;
    real step_gain, step_tau;
    real gm, current_max, r_out, vctrl_min, vctrl_max;
    real r_z, c_int, c_vctrl;
    real amplitude_min;

    // states and their rates
    real highpass, vhold;
    real start_current, rn, target_mean, mean_rate, detector, ota_current;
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

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "xo26_model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "xo26_model: cannot open %s", path);

        read_scalar("temp_c", temp_c);
        read_scalar("l1_h", l1);
        read_scalar("c1_f", c1);
        read_scalar("c0_f", c0);
        read_scalar("cl_f", cl);
        read_scalar("c_xi_f", c_xi);
        read_scalar("slope_v", slope);
        read_scalar("tau_s", tau_m);
        read_scalar("step_gain", step_gain);
        read_scalar("step_tau_s", step_tau);
        read_scalar("gm_s", gm);
        read_scalar("current_max_a", current_max);
        read_scalar("r_out_ohm", r_out);
        read_scalar("vctrl_min_v", vctrl_min);
        read_scalar("vctrl_max_v", vctrl_max);
        read_scalar("r_z_ohm", r_z);
        read_scalar("c_int_f", c_int);
        read_scalar("c_vctrl_f", c_vctrl);
        read_scalar("amplitude_min_v", amplitude_min);
        read_table("rn", RN);
        read_table("compression", COMPRESSION);
        read_table("drop", DROP);
        read_table("mirror", MIRROR);
        read_table("mirror_test", MIRROR_TEST);
        read_table("detector", DETECTOR);
        $fclose(file);
        if (step_tau < FASTEST || tau_m < FASTEST || c_vctrl * r_z * r_out / (r_z + r_out) < FASTEST)
            $fatal(1, "xo26_model: a time constant is shorter than %.0f ns", FASTEST / NS);

        // crystal at the core's load, thermal start
        frequency = 1.0 / (2.0 * PI * $sqrt(l1 * c1 * (c0 + cl) / (c1 + c0 + cl)));
        amplitude = $sqrt(BOLTZMANN * (temp_c + 273.15) * c1) / c_xi;

        // power-up
        xi_mean = 0.0;
        highpass = 0.0;
        vctrl = 0.0;
        vhold = 0.0;
        current = lookup(MIRROR, 0.0);
        clk = 1'b0;
        ready = 1'b1;
    end

    always begin
        wait (ready);
        #(STEP / NS);

        // mirror
        start_current = tm ? lookup(MIRROR_TEST, 0.0) : lookup(MIRROR, 0.0);
        current = tm ? lookup(MIRROR_TEST, vctrl) : lookup(MIRROR, vctrl);

        // envelope
        rn = rn_scale * lookup(RN, current) * lookup(COMPRESSION, amplitude);
        amplitude_rate = amplitude * (rn - r1_ohm) / (2.0 * l1);

        // xi mean
        target_mean = slope * $ln(at_least(current / start_current, MEAN_FLOOR)) - lookup(DROP, amplitude);
        mean_rate = (target_mean - xi_mean) / tau_m;

        // detector, with the mean through its coupling high-pass
        highpass_rate = mean_rate - highpass / step_tau;
        detector = lookup(DETECTOR, amplitude) + step_gain * highpass;

        // ota into vctrl and the integrator
        ota_current = clip(gm * detector, -current_max, current_max);
        if ((vctrl >= vctrl_max && ota_current > 0.0) || (vctrl <= vctrl_min && ota_current < 0.0))
            ota_current = 0.0;
        vctrl_rate = (ota_current - (vctrl - vhold) / r_z - vctrl / r_out) / c_vctrl;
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
