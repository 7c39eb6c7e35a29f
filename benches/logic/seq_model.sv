// ============================================================================
// seq_model.sv  -  cycle reference model of the ramp sequencer
// ============================================================================

`timescale 1ns / 1ps

module seq_model #(
    parameter int HOLD_CYCLES  = 128,
    parameter int RESET_CYCLES = 64,
    parameter int COUNT_LIMIT  = 2047
) (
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

    typedef enum {HOLD, IDLE, RESET, COUNT} phase_t;

    phase_t phase;
    int     cycles;
    logic   queued;
    logic   releasing, released;
    logic   [2:0] start_line;
    logic   [1:0] cmp_line;
    logic   start_seen, cmp_seen;

    assign busy = (phase != IDLE);

    // Inputs are sampled on the rising edge, as the sequencer's synchronisers
    // do. The benches move start and cmp away from that edge.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            releasing  = 1'b0;
            released   = 1'b0;
            start_line = '0;
            cmp_line   = '0;
            phase      = HOLD;
            cycles     = 0;
            queued     = 1'b0;
            ramp_rst   = 1'b1;
            count      = '0;
            done       = 1'b0;
            overflow   = 1'b0;
            early_trip = 1'b0;
        end else if (!released) begin
            released  = releasing;
            releasing = 1'b1;
        end else begin

            // two synchronising stages, and one more for the start edge
            start_seen = start_line[1] & ~start_line[2];
            cmp_seen   = cmp_line[1];
            start_line = {start_line[1:0], start};
            cmp_line   = {cmp_line[0], cmp};

            case (phase)
                HOLD: begin
                    if (start_seen) queued = 1'b1;
                    cycles = cycles + 1;
                    if (cycles == HOLD_CYCLES) begin
                        if (queued) phase = RESET;
                        else        phase = IDLE;
                        cycles = 0;
                        queued = 1'b0;
                    end
                end

                IDLE: begin
                    if (start_seen) begin
                        phase      = RESET;
                        cycles     = 0;
                        done       = 1'b0;
                        overflow   = 1'b0;
                        early_trip = 1'b0;
                    end
                end

                RESET: begin
                    cycles = cycles + 1;
                    if (cycles == RESET_CYCLES) begin
                        early_trip = cmp_seen;
                        ramp_rst   = 1'b0;
                        count      = '0;
                        phase      = COUNT;
                    end
                end

                COUNT: begin
                    if (cmp_seen || count == COUNT_LIMIT) begin
                        overflow = !cmp_seen;
                        done     = 1'b1;
                        ramp_rst = 1'b1;
                        phase    = IDLE;
                    end else begin
                        count = count + 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
