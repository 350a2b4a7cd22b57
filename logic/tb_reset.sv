`timescale 1ps/1ps

module tb_reset;

    logic clk_xo = 1'b0;
    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    wire clk_good;

    xo26_selftest dut (
        .clk_xo(clk_xo),
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .clk_good(clk_good)
    );

    // 25.9605 MHz and 1 MHz, started out of phase
    initial begin
        #7919;
        forever #19260 clk_xo = ~clk_xo;
    end

    initial begin
        #211037;
        forever #500000 ref_clk = ~ref_clk;
    end

    int unknown = 0;

    task automatic probe(input string name, input bit is_unknown);
        if (is_unknown) begin
            unknown = unknown + 1;
            $display("unknown after reset: %s", name);
        end
    endtask

    // the output and every flop of the design
    task automatic probe_all();
        probe("clk_good", $isunknown(clk_good));
        probe("ref_reset", $isunknown(dut.ref_reset));
        probe("xo_reset", $isunknown(dut.xo_reset));
        probe("phase", $isunknown(dut.phase));
        probe("gate", $isunknown(dut.gate));
        probe("gate_meta", $isunknown(dut.gate_meta));
        probe("gate_sync", $isunknown(dut.gate_sync));
        probe("gate_last", $isunknown(dut.gate_last));
        probe("count", $isunknown(dut.count));
        probe("held", $isunknown(dut.held));
        probe("done_toggle", $isunknown(dut.done_toggle));
        probe("done_meta", $isunknown(dut.done_meta));
        probe("done_sync", $isunknown(dut.done_sync));
        probe("done_last", $isunknown(dut.done_last));
        probe("pending", $isunknown(dut.pending));
        probe("stale", $isunknown(dut.stale));
        probe("missed", $isunknown(dut.missed));
    endtask

    initial begin
        #20_000_000;
        probe_all();

        // released between edges of both clocks, then four ref_clk cycles
        #613_777;
        rst_n = 1'b1;
        #4_000_000;
        probe_all();

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
