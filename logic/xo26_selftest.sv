// 1664 +- 0.5 % is 1655.7 to 1672.3, so whole counts 1656 to 1672 pass. The band is a
// parameter so that a transistor bench with a faster ref_clk can scale it.
module xo26_selftest #(
    parameter logic [10:0] COUNT_LOW = 11'd1656,
    parameter logic [10:0] COUNT_HIGH = 11'd1672
) (
    input  logic clk_xo,
    input  logic ref_clk,
    input  logic rst_n,
    output logic clk_good
);

    // a count is back within 3 clk_xo and 4 ref_clk cycles of its window's end, well inside the gap
    localparam int WINDOW = 64;
    localparam int GAP = 8;
    localparam int PERIOD = WINDOW + GAP;

    // reset synchronisers
    logic [1:0] ref_reset;
    logic [1:0] xo_reset;
    logic ref_rst_n;
    logic xo_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset <= 2'b00;
        else ref_reset <= {ref_reset[0], 1'b1};

    always_ff @(posedge clk_xo or negedge rst_n)
        if (!rst_n) xo_reset <= 2'b00;
        else xo_reset <= {xo_reset[0], 1'b1};

    assign ref_rst_n = ref_reset[1];
    assign xo_rst_n = xo_reset[1];

    // window gate
    logic [6:0] phase;
    logic [6:0] phase_next;
    logic gate;

    assign phase_next = (phase == 7'(PERIOD - 1)) ? 7'd0 : phase + 7'd1;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            phase <= 7'd0;
            gate <= 1'b0;
        end else begin
            phase <= phase_next;
            gate <= phase_next >= 7'(GAP);
        end

    // edge counter
    logic gate_meta;
    logic gate_sync;
    logic gate_last;
    logic [10:0] count;
    logic [10:0] held;
    logic done_toggle;

    always_ff @(posedge clk_xo or negedge xo_rst_n)
        if (!xo_rst_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            gate_last <= 1'b0;
            count <= 11'd0;
            held <= 11'd0;
            done_toggle <= 1'b0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
            gate_last <= gate_sync;

            // saturate, so 58 MHz or 90 MHz cannot wrap onto 1664
            if (!gate_sync) count <= 11'd0;
            else if (count != 11'h7ff) count <= count + 11'd1;

            if (gate_last && !gate_sync) begin
                held <= count;
                done_toggle <= ~done_toggle;
            end
        end

    // count return and verdict
    logic done_meta;
    logic done_sync;
    logic done_last;
    logic returned;
    logic window_start;
    logic window_end;
    logic in_band;
    logic pending;
    logic stale;
    logic missed;

    assign returned = done_sync ^ done_last;
    assign window_start = phase == 7'(GAP - 1);
    assign window_end = phase == 7'(PERIOD - 1);
    assign in_band = (held >= COUNT_LOW) && (held <= COUNT_HIGH);

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            done_meta <= 1'b0;
            done_sync <= 1'b0;
            done_last <= 1'b0;
            pending <= 1'b0;
            stale <= 1'b0;
            missed <= 1'b0;
            clk_good <= 1'b0;
        end else begin
            done_meta <= done_toggle;
            done_sync <= done_meta;
            done_last <= done_sync;

            // held is read only after the toggle has crossed, and it changes again only at the next window end
            if (returned) begin
                clk_good <= pending && !stale && in_band;
                pending <= 1'b0;
                stale <= 1'b0;
                missed <= 1'b0;
            end else if (window_start && pending) begin
                // no count by the next window, so the counter may hold edges from before a stop
                pending <= 1'b0;
                stale <= 1'b1;
                missed <= 1'b1;
                if (missed) clk_good <= 1'b0;
            end

            if (window_end) pending <= 1'b1;
        end

endmodule
