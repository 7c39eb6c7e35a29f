// ============================================================================
// wurl_ramp_seq.sv  -  ramp sequencer and conversion counter
// ============================================================================

`timescale 1ns / 1ps

module wurl_ramp_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cmp,
    output logic        ramp_rst,
    output logic [10:0] count,
    output logic        done,
    output logic        busy,
    output logic        overflow,
    output logic        early_trip
);

    localparam logic [1:0] HOLD  = 2'd0;
    localparam logic [1:0] IDLE  = 2'd1;
    localparam logic [1:0] RESET = 2'd2;
    localparam logic [1:0] COUNT = 2'd3;

    localparam logic [10:0] HOLD_LAST  = 11'd127;
    localparam logic [10:0] RESET_LAST = 11'd63;
    localparam logic [10:0] COUNT_MAX  = 11'd2047;

    // ------------------------------------------------------------------------
    // Reset and input synchronisers
    // ------------------------------------------------------------------------

    // Asynchronous assert, synchronous release
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    logic start_meta, start_sync, start_last;
    logic cmp_meta, cmp_sync;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
            cmp_meta   <= 1'b0;
            cmp_sync   <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
            cmp_meta   <= cmp;
            cmp_sync   <= cmp_meta;
        end
    end

    logic start_edge;
    assign start_edge = start_sync & ~start_last;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    logic [1:0] state, state_next;
    logic       pending, pending_next;
    logic       ramp_rst_next, done_next, overflow_next;
    logic       clear, advance;

    always_comb begin
        state_next    = state;
        pending_next  = pending;
        ramp_rst_next = ramp_rst;
        done_next     = done;
        overflow_next = overflow;
        clear         = 1'b0;
        advance       = 1'b0;

        case (state)
            HOLD: begin
                if (start_edge) pending_next = 1'b1;
                if (count == HOLD_LAST) begin
                    clear        = 1'b1;
                    pending_next = 1'b0;
                    state_next   = (pending || start_edge) ? RESET : IDLE;
                end else begin
                    advance = 1'b1;
                end
            end

            IDLE: begin
                if (start_edge) begin
                    clear         = 1'b1;
                    done_next     = 1'b0;
                    overflow_next = 1'b0;
                    state_next    = RESET;
                end
            end

            RESET: begin
                if (count == RESET_LAST) begin
                    clear         = 1'b1;
                    ramp_rst_next = 1'b0;
                    state_next    = COUNT;
                end else begin
                    advance = 1'b1;
                end
            end

            COUNT: begin
                if (cmp_sync || count == COUNT_MAX) begin
                    ramp_rst_next = 1'b1;
                    done_next     = 1'b1;
                    overflow_next = !cmp_sync;
                    state_next    = IDLE;
                end else begin
                    advance = 1'b1;
                end
            end
        endcase
    end

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state    <= HOLD;
            pending  <= 1'b0;
            ramp_rst <= 1'b1;
            done     <= 1'b0;
            overflow <= 1'b0;
        end else begin
            state    <= state_next;
            pending  <= pending_next;
            ramp_rst <= ramp_rst_next;
            done     <= done_next;
            overflow <= overflow_next;
        end
    end

    assign busy = (state != IDLE);

    // ------------------------------------------------------------------------
    // Counter
    // ------------------------------------------------------------------------

    // Only the three low bits run on the full-rate clock. The upper eight are
    // clocked through the kit's clock gate when the low bits wrap or clear.
    logic [2:0] count_low;
    logic [7:0] count_high;
    logic       high_enable, high_clk;

    assign count       = {count_high, count_low};
    assign high_enable = clear | (advance & (count_low == 3'd7));

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)  count_low <= 3'd0;
        else if (clear)     count_low <= 3'd0;
        else if (advance)   count_low <= count_low + 3'd1;
    end

    sg13g2_lgcp_1 high_gate (
        .GCLK (high_clk),
        .CLK  (clk),
        .GATE (high_enable)
    );

    always_ff @(posedge high_clk or negedge reset_sync_n) begin
        if (!reset_sync_n)  count_high <= 8'd0;
        else if (clear)     count_high <= 8'd0;
        else                count_high <= count_high + 8'd1;
    end

    // ------------------------------------------------------------------------
    // Early trip flag
    // ------------------------------------------------------------------------

    // The flag is clocked through the clock gate, which passes an edge on
    // every clear. It takes the synchronised comparator on the clear that
    // ends the ramp reset, and zero on the clears at a start and at the end
    // of the hold. This keeps one more flop off the full-rate clock.
    always_ff @(posedge high_clk or negedge reset_sync_n) begin
        if (!reset_sync_n)  early_trip <= 1'b0;
        else if (clear)     early_trip <= (state == RESET) & cmp_sync;
    end

endmodule
