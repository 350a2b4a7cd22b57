`timescale 1ns / 1fs

// the self-test on the real-number model's clock, from rest: a good start raises clk_good once,
// a whole window after the clock starts, and a weak die in test mode never does
module tb_model_clock;

    localparam real US = 1.0e3;
    localparam real WINDOW = 64.0;
    localparam real PERIOD = 72.0;
    localparam real HANDSHAKE = 8.0;

    real r1_ohm = 60.0;
    real start_scale = 1.0;
    real rn_scale;
    real stop_us;
    logic tm;
    int tm_level;
    string which;

    logic clk;
    logic ref_clk = 1'b0;
    logic rst_n = 1'b1;
    logic clk_good;
    real amplitude, xi_mean, vctrl, current;

    xo26_model model (
        .r1_ohm(r1_ohm),
        .rn_scale(rn_scale),
        .start_scale(start_scale),
        .tm(tm),
        .clk(clk),
        .amplitude(amplitude),
        .xi_mean(xi_mean),
        .vctrl(vctrl),
        .current(current)
    );

    xo26_selftest dut (
        .clk_xo(clk),
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .clk_good(clk_good)
    );

    // 1 MHz, at a phase unrelated to the model's step
    initial begin
        #(0.2173 * US);
        forever #(0.5 * US) ref_clk = ~ref_clk;
    end

    int checks = 0;
    int failures = 0;
    int rises = 0;
    int falls = 0;
    real first_clock = -1.0;
    real first_rise = -1.0;

    always @(posedge clk) if (first_clock < 0.0) first_clock = $realtime;

    always @(posedge clk_good) begin
        rises = rises + 1;
        if (first_rise < 0.0) first_rise = $realtime;
    end

    always @(negedge clk_good) if (rst_n) falls = falls + 1;

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL model %s: %s (clock from %0.1f us, XI %0.4g V, clk_good %b, %0d rises, %0d falls)",
                     which, what, first_clock / US, amplitude, clk_good, rises, falls);
        end
    endtask

    initial begin
        if (!$value$plusargs("case=%s", which)) $fatal(1, "tb_model_clock: no +case");
        if (!$value$plusargs("rn_scale=%f", rn_scale)) $fatal(1, "tb_model_clock: no +rn_scale");
        if (!$value$plusargs("tm=%d", tm_level)) $fatal(1, "tb_model_clock: no +tm");
        if (!$value$plusargs("stop_us=%f", stop_us)) $fatal(1, "tb_model_clock: no +stop_us");
        tm = tm_level[0];

        // a power-on reset pulse: a level held low from time 0 has no edge for the flops to see
        #0.5 rst_n = 1'b0;
        #(2.0 * US);
        rst_n = 1'b1;
        #(stop_us * US - $realtime);

        if (which == "start") begin
            check(first_clock > 0.0, "the clock starts");
            check(clk_good === 1'b1 && falls == 0, "high at the end, never fell");
            check(first_rise >= first_clock + WINDOW * US, "first rise a whole window after the clock starts");
            check(first_rise <= first_clock + (2 * PERIOD + HANDSHAKE) * US, "first rise within two periods");
        end else begin
            check(first_clock < 0.0, "no clock");
            check(clk_good === 1'b0 && rises == 0, "never high");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
