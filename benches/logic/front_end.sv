// ============================================================================
// front_end.sv  -  behavioural ramp and comparator for the logic benches
// ============================================================================

`timescale 1ns / 1ps

module front_end (
    input  logic ramp_rst,
    output logic cmp
);

    // Trip time after the ramp's release, and a comparator that is already
    // high whatever the ramp does (a collapsed threshold).
    realtime trip_ns  = 10650.0;
    logic    held_high = 1'b0;

    realtime released_at = 0.0;
    realtime rose_at     = 0.0;
    realtime fell_at     = 0.0;
    logic    tripped     = 1'b0;

    assign cmp = tripped | held_high;

    // ------------------------------------------------------------------------
    // Ramp
    // ------------------------------------------------------------------------

    always @(negedge ramp_rst) begin
        released_at = $realtime;
        fork
            #(trip_ns) tripped = 1'b1;
            @(posedge ramp_rst);
        join_any
        disable fork;
    end

    always @(posedge ramp_rst) tripped = 1'b0;

    always @(posedge cmp) rose_at = $realtime;
    always @(negedge cmp) fell_at = $realtime;

endmodule
