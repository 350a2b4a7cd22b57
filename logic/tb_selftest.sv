`timescale 1ps/1ps

// behavioural clock with edges on an absolute grid, so a period in fractions of a
// picosecond does not drift by rounding; any module with the same tasks can stand in
// for it, for example one that passes on the real-number model's clock
module tb_clock (
    output logic clk
);

    real period_ps;
    real next_ps;
    logic hold_level;
    event wake;

    // every chatter_every-th cycle the high half is chatter_extra + 1 pulses of chatter_ps
    int chatter_every;
    int chatter_extra;
    real chatter_ps;
    int cycle;

    // stop and start: burst_on_ps running, then burst_off_ps still
    real burst_on_ps;
    real burst_off_ps;
    real burst_origin_ps;

    task automatic wait_until(input real time_ps);
        if (time_ps > $realtime) #(time_ps - $realtime);
    endtask

    task automatic start(input real period, input real delay);
        if (period_ps <= 0.0) begin
            next_ps = $realtime + delay;
            period_ps = period;
            ->wake;
        end else begin
            period_ps = period;
        end
    endtask

    // the clock stops at its next cycle, at level
    task automatic stop(input logic level);
        hold_level = level;
        period_ps = 0.0;
    endtask

    task automatic chatter(input int every, input int extra, input real width);
        chatter_extra = extra;
        chatter_ps = width;
        chatter_every = every;
    endtask

    task automatic bursts(input real on_ps, input real off_ps);
        burst_origin_ps = $realtime;
        burst_off_ps = off_ps;
        burst_on_ps = on_ps;
    endtask

    task automatic plain();
        chatter_every = 0;
        burst_on_ps = 0.0;
    endtask

    function automatic bit burst_still(input real time_ps);
        real span;
        real into;
        if (burst_on_ps <= 0.0) return 1'b0;
        span = burst_on_ps + burst_off_ps;
        into = (time_ps - burst_origin_ps) - span * $floor((time_ps - burst_origin_ps) / span);
        return into >= burst_on_ps;
    endfunction

    task automatic one_cycle(input real begin_ps, input real period);
        cycle = cycle + 1;
        if (chatter_every > 0 && cycle % chatter_every == 0) begin
            for (int pulse = 0; pulse <= chatter_extra; pulse++) begin
                clk = 1'b1;
                wait_until(begin_ps + (2 * pulse + 1) * chatter_ps);
                clk = 1'b0;
                wait_until(begin_ps + (2 * pulse + 2) * chatter_ps);
            end
        end else begin
            clk = 1'b1;
            wait_until(begin_ps + period / 2.0);
            clk = 1'b0;
        end
    endtask

    initial begin
        clk = 1'b0;
        hold_level = 1'b0;
        period_ps = 0.0;
        cycle = 0;
        plain();
        forever begin
            if (period_ps <= 0.0) begin
                clk = hold_level;
                @(wake);
            end else begin
                wait_until(next_ps);
                if (period_ps > 0.0) begin
                    if (!burst_still(next_ps)) one_cycle(next_ps, period_ps);
                    next_ps = next_ps + period_ps;
                end
            end
        end
    end

endmodule

module tb_selftest;

    localparam real US = 1.0e6;
    localparam real REF_PS = 1.0e6;

    // the crystal's own frequency, 25.9605 MHz, reads 1661.5 counts against 1664
    localparam real GOOD_PS = 1.0e12 / 25.9605e6;
    localparam real NOMINAL_PS = 1.0e12 / 26.0e6;

    // design timing in ref_clk cycles: reset release, gap, window, a period of both, and
    // the longest return of a count after its window ends
    localparam real RELEASE = 3.0;
    localparam real GAP = 8.0;
    localparam real WINDOW = 64.0;
    localparam real PERIOD = GAP + WINDOW;
    localparam real HANDSHAKE = 8.0;
    localparam real FIRST_GOOD = RELEASE + PERIOD + HANDSHAKE;

    logic rst_n;
    wire clk_xo;
    wire ref_clk;
    wire clk_good;

    tb_clock xo_source (.clk(clk_xo));
    tb_clock ref_source (.clk(ref_clk));

    xo26_selftest dut (
        .clk_xo(clk_xo),
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .clk_good(clk_good)
    );

    int checks = 0;
    int failures = 0;
    string case_name;
    int seed = 26;

    int rises;
    int falls;
    real last_rise_ps;
    real last_fall_ps;
    real release_ps;

    always @(posedge clk_good) begin
        rises = rises + 1;
        last_rise_ps = $realtime;
    end

    always @(negedge clk_good) begin
        falls = falls + 1;
        last_fall_ps = $realtime;
    end

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL %s: %s (at %0.3f us, clk_good %b, %0d rises, %0d falls)",
                     case_name, what, $realtime / US, clk_good, rises, falls);
        end
    endtask

    task automatic wait_us(input real span);
        #(span * US);
    endtask

    task automatic forget_edges();
        rises = 0;
        falls = 0;
        last_rise_ps = -1.0;
        last_fall_ps = -1.0;
    endtask

    task automatic good_clock(input real delay_ps);
        xo_source.start(GOOD_PS, delay_ps);
    endtask

    // reset with both clocks as the case wants them, at a new phase to each other, released
    // between ref_clk edges
    task automatic begin_case(input string name, input real xo_ps, input real ref_ps);
        real xo_delay;
        xo_delay = 1.0e3 * ($unsigned($random(seed)) % 997);
        case_name = name;
        rst_n = 1'b0;
        xo_source.plain();
        xo_source.stop(1'b0);
        ref_source.stop(1'b0);
        wait_us(2.0);
        ref_source.start(ref_ps, 0.137 * US);
        if (xo_ps > 0.0) xo_source.start(xo_ps, xo_delay);
        wait_us(5.0);
        check(clk_good === 1'b0, "low in reset");
        forget_edges();
        #(0.6137 * US);
        rst_n = 1'b1;
        release_ps = $realtime;
    endtask

    function automatic real since_release(input real span);
        return release_ps + span * US;
    endfunction

    // first rise after a whole window, and high from FIRST_GOOD on
    task automatic expect_first_good();
        #(since_release(FIRST_GOOD) - $realtime);
        check(clk_good === 1'b1, "high after the first window");
        check(rises == 1 && last_rise_ps >= since_release(WINDOW), "first rise after a whole window");
    endtask

    task automatic expect_steady(input logic level, input real span, input string what);
        int rises_before = rises;
        int falls_before = falls;
        check(clk_good === level, {what, ", at the start"});
        wait_us(span);
        check(clk_good === level && rises == rises_before && falls == falls_before, what);
    endtask

    task automatic case_good();
        begin_case("good", GOOD_PS, REF_PS);
        expect_first_good();
        expect_steady(1'b1, 4 * PERIOD, "stays high");
    endtask

    task automatic case_dead();
        begin_case("dead", 0.0, REF_PS);
        expect_steady(1'b0, 5 * PERIOD, "stays low");
    endtask

    task automatic case_slow_start();
        real start_ps;
        begin_case("slow_start", 0.0, REF_PS);
        expect_steady(1'b0, RELEASE + GAP + 3 * PERIOD + 21.3, "low while dead");
        start_ps = $realtime;
        good_clock(0.0);

        // a count after a window with none is dropped, so the first whole window can be lost
        wait_us(2 * PERIOD + GAP + HANDSHAKE);
        check(clk_good === 1'b1, "high after the clock starts");
        check(rises == 1 && last_rise_ps >= start_ps + WINDOW * US, "first rise a whole window after the start");
        expect_steady(1'b1, 2 * PERIOD, "stays high");
    endtask

    // saturated counts; an 11-bit counter would wrap both onto 1664
    task automatic case_fast(input string name, input real megahertz);
        begin_case(name, 1.0e6 / megahertz, REF_PS);
        expect_steady(1'b0, 5 * PERIOD, "stays low");
    endtask

    task automatic case_band(input string name, input real offset, input logic good);
        begin_case(name, NOMINAL_PS / (1.0 + offset), REF_PS);
        wait_us(FIRST_GOOD);
        expect_steady(good, 3 * PERIOD, good ? "high inside the band" : "low outside the band");
    endtask

    // the count is the ratio of clk_xo to ref_clk, so a reference 1 % fast or slow reads a
    // good crystal 1 % off, outside the band, and clk_good must stay low
    task automatic case_reference(input string name, input real scale);
        begin_case(name, GOOD_PS, REF_PS / scale);
        expect_steady(1'b0, 5 * PERIOD, "stays low");
    endtask

    task automatic case_chatter();
        real onset_ps;
        begin_case("chatter", GOOD_PS, REF_PS);
        expect_first_good();
        wait_us(17.0);
        onset_ps = $realtime;

        // two extra 2 ns pulses every 64th cycle, about 52 counts a window
        xo_source.chatter(64, 2, 2000.0);
        wait_us(2 * PERIOD + HANDSHAKE);
        check(clk_good === 1'b0 && falls == 1 && last_fall_ps > onset_ps, "falls");
        expect_steady(1'b0, 2 * PERIOD, "stays low");
    endtask

    task automatic case_stutter();
        real onset_ps;
        begin_case("stutter", GOOD_PS, REF_PS);
        expect_first_good();
        wait_us(29.0);
        onset_ps = $realtime;

        // 20 us running, 3 us still, inside every window
        xo_source.bursts(20.0 * US, 3.0 * US);
        wait_us(2 * PERIOD + HANDSHAKE);
        check(clk_good === 1'b0 && falls == 1 && last_fall_ps > onset_ps, "falls");
        expect_steady(1'b0, 2 * PERIOD, "stays low");
    endtask

    // a stop of exactly one period in mid-window: the edges before and after it add up to a
    // good count, which must not pass as a window
    task automatic case_stall();
        real onset_ps;
        begin_case("stall", GOOD_PS, REF_PS);
        expect_first_good();
        #(since_release(RELEASE + GAP + 2 * PERIOD + 30.0) - $realtime);
        onset_ps = $realtime;
        xo_source.stop(1'b0);
        wait_us(PERIOD);
        good_clock(0.0);
        #(onset_ps + (2 * PERIOD + HANDSHAKE) * US - $realtime);
        check(clk_good === 1'b0 && falls == 1 && last_fall_ps > onset_ps, "falls after the stall");
        wait_us(PERIOD);
        check(clk_good === 1'b1 && rises == 2, "high again after a whole window");
    endtask

    task automatic case_dies(input string name, input logic level);
        real death_ps;
        begin_case(name, GOOD_PS, REF_PS);
        expect_first_good();
        wait_us(41.7);
        death_ps = $realtime;
        xo_source.stop(level);
        check(clk_good === 1'b1 && falls == 0, "high until the clock stops");
        wait_us(2 * PERIOD + HANDSHAKE);
        check(clk_good === 1'b0 && falls == 1 && last_fall_ps > death_ps, "falls within two periods and the handshake");
        expect_steady(1'b0, 2 * PERIOD, "stays low");
    endtask

    task automatic case_reset();
        real second_ps;
        begin_case("reset", GOOD_PS, REF_PS);
        expect_first_good();
        #(since_release(RELEASE + GAP + 2 * PERIOD + 23.4) - $realtime);
        rst_n = 1'b0;
        #1;
        check(clk_good === 1'b0, "low at once in reset");
        wait_us(10.0);
        check(clk_good === 1'b0 && falls == 1, "low through reset");
        forget_edges();
        #(0.381 * US);
        rst_n = 1'b1;
        release_ps = $realtime;
        expect_first_good();
        expect_steady(1'b1, 2 * PERIOD, "stays high");
    endtask

    initial begin
        rst_n = 1'b0;
        forget_edges();

        case_good();
        case_dead();
        case_slow_start();
        case_fast("fast_58", 58.0);
        case_fast("fast_90", 90.0);
        case_band("band_high", 0.0035, 1'b1);
        case_band("band_low", -0.0035, 1'b1);
        case_band("over_band", 0.0065, 1'b0);
        case_band("under_band", -0.0065, 1'b0);
        case_reference("reference_fast", 1.01);
        case_reference("reference_slow", 0.99);
        case_chatter();
        case_stutter();
        case_stall();
        case_dies("dies_low", 1'b0);
        case_dies("dies_high", 1'b1);
        case_reset();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that hangs prints no summary
    initial begin
        #(20000.0 * US);
        $display("tb_selftest: time limit reached");
        $fatal(1);
    end

endmodule
