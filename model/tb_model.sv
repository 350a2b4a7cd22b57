`timescale 1ns / 1fs

module tb_model;

    real r1_ohm, rn_scale, start_scale, stop_ms, sample_us, step_ms, r1_step_ohm;
    int tm_level;
    string trace_path, events_path;
    int trace, events;

    logic tm;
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

    xo26_selftest selftest (
        .clk_xo(clk),
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .clk_good(clk_good)
    );

    // a product of $realtime comes out in whole nanoseconds from Verilator 5.046, so the time is read into a variable first
    function automatic real seconds();
        real now;
        now = $realtime;
        return now * 1e-9;
    endfunction

    task automatic sample();
        $fdisplay(trace, "%.9e,%.6e,%.6e,%.6e,%.6e,%.3f,%b", seconds(), amplitude, xi_mean, vctrl, current,
                  model.frequency, clk_good);
    endtask

    // 1 MHz reference, its phase unrelated to the model's step and clock
    initial begin
        #137.25;
        forever #500 ref_clk = ~ref_clk;
    end

    // reset falls after time 0, so that both simulators see the edge, and before the first sample
    initial begin
        #0.5 rst_n = 1'b0;
        #2000 rst_n = 1'b1;
    end

    always @(clk_good)
        if (!$isunknown(clk_good)) $fdisplay(events, "clk_good %b at %.9e s", clk_good, seconds());

    // scenario
    initial begin
        if (!$value$plusargs("r1_ohm=%f", r1_ohm)) $fatal(1, "tb_model: no +r1_ohm");
        if (!$value$plusargs("rn_scale=%f", rn_scale)) $fatal(1, "tb_model: no +rn_scale");
        if (!$value$plusargs("start_scale=%f", start_scale)) $fatal(1, "tb_model: no +start_scale");
        if (!$value$plusargs("step_ms=%f", step_ms)) $fatal(1, "tb_model: no +step_ms");
        if (!$value$plusargs("r1_step_ohm=%f", r1_step_ohm)) $fatal(1, "tb_model: no +r1_step_ohm");
        if (!$value$plusargs("tm=%d", tm_level)) $fatal(1, "tb_model: no +tm");
        if (!$value$plusargs("stop_ms=%f", stop_ms)) $fatal(1, "tb_model: no +stop_ms");
        if (!$value$plusargs("sample_us=%f", sample_us)) $fatal(1, "tb_model: no +sample_us");
        if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "tb_model: no +trace");
        if (!$value$plusargs("events=%s", events_path)) $fatal(1, "tb_model: no +events");
        tm = tm_level != 0;
        trace = $fopen(trace_path, "w");
        events = $fopen(events_path, "w");
        if (trace == 0 || events == 0) $fatal(1, "tb_model: cannot write %s or %s", trace_path, events_path);
        $fdisplay(trace, "time_s,amplitude_v,xi_mean_v,vctrl_v,current_a,frequency_hz,clk_good");

        // the trace starts after the model's first step, which applies tm to the mirror
        fork
            begin
                #10;
                forever begin
                    sample();
                    #(sample_us * 1e3);
                end
            end
        join_none

        // the crystal's resistance steps once, when step_ms lies inside the run
        if (step_ms > 0 && step_ms < stop_ms) begin
            #(step_ms * 1e6);
            r1_ohm = r1_step_ohm;
            #((stop_ms - step_ms) * 1e6);
        end else
            #(stop_ms * 1e6);
        sample();
        $fdisplay(events, "clock at %.9e Hz", model.frequency);
        $fdisplay(events, "end at %.9e s clk_good %b", seconds(), clk_good);
        $fclose(trace);
        $fclose(events);
        $finish;
    end

endmodule
