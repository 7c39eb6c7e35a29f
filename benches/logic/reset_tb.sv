// ============================================================================
// reset_tb.sv  -  unknown outputs of the sequencer after reset
// ============================================================================

`timescale 1ns / 1fs

module reset_tb;

    localparam realtime PERIOD = 15.625;

    logic        clk;
    logic        clock_on = 1'b0;
    logic        rst_n;
    logic        start_pin = 1'b0;
    logic        pins_driven = 1'b0;
    logic        start, cmp, analog_cmp;
    logic        ramp_rst, done, busy, overflow, early_trip;
    logic [10:0] count;

    int unknowns = 0;
    int checks   = 0;
    int stage    = 0;

    // Pins float until the supplies are up, and they must not reach the
    // outputs while rst_n is low.
    assign start = pins_driven ? start_pin  : 1'bx;
    assign cmp   = pins_driven ? analog_cmp : 1'bx;

    initial begin
        clk = 1'bx;
        #3 clk = 1'b0;
        forever begin
            #(PERIOD / 2);
            if (clock_on) clk = ~clk;
        end
    end

    wurl_ramp_seq dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .cmp        (cmp),
        .ramp_rst   (ramp_rst),
        .count      (count),
        .done       (done),
        .busy       (busy),
        .overflow   (overflow),
        .early_trip (early_trip)
    );

    front_end analog (
        .ramp_rst (ramp_rst),
        .cmp      (analog_cmp)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    string       names[6] = '{"ramp_rst", "count", "done", "busy", "overflow", "early_trip"};
    logic [10:0] outputs[6];

    always @* begin
        outputs[0] = ramp_rst;
        outputs[1] = count;
        outputs[2] = done;
        outputs[3] = busy;
        outputs[4] = overflow;
        outputs[5] = early_trip;
    end

    task automatic check_known();
        checks++;
        foreach (outputs[index]) begin
            if ($isunknown(outputs[index])) begin
                unknowns++;
                if (unknowns <= 40)
                    $display("%0.3f ns  stage %0d: %s is unknown", $realtime, stage, names[index]);
            end
        end
    endtask

    // once rst_n has gone low, every half cycle of a running clock
    logic armed = 1'b0;

    always @(clk) if (armed && clock_on) begin
        #1;
        check_known();
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic assert_reset();
        rst_n = 1'b0;
        #1;
        armed = 1'b1;
        check_known();
    endtask

    task automatic release_reset(realtime phase_ns);
        @(posedge clk);
        #(phase_ns) rst_n = 1'b1;
    endtask

    task automatic convert(realtime trip);
        analog.trip_ns = trip;
        @(negedge clk) start_pin = 1'b1;
        repeat (3) @(negedge clk);
        start_pin = 1'b0;
        fork
            @(posedge done);
            repeat (2300) @(negedge clk);
        join_any
        disable fork;
        repeat (4) @(negedge clk);
    endtask

    task automatic hold_and_convert(realtime trip);
        wait (!busy);
        repeat (4) @(negedge clk);
        convert(trip);
    endtask

    initial begin

        // stage 1: power-up, clock stopped, reset asserted
        stage = 1;
        rst_n = 1'bx;
        #5 assert_reset();
        #40 check_known();

        // stage 2: clock started under reset, pins still floating
        stage = 2;
        clock_on = 1'b1;
        repeat (6) @(posedge clk);
        pins_driven = 1'b1;
        repeat (2) @(posedge clk);
        release_reset(2.0);
        hold_and_convert(3000.3);

        // stage 3: reset in a conversion, clock running
        stage = 3;
        analog.trip_ns = 9000.3;
        @(negedge clk) start_pin = 1'b1;
        repeat (3) @(negedge clk);
        start_pin = 1'b0;
        repeat (150) @(negedge clk);
        #3 assert_reset();
        repeat (3) @(negedge clk);
        release_reset(11.0);
        hold_and_convert(2000.3);

        // stage 4: reset with the clock stopped high, then low
        stage = 4;
        @(posedge clk) clock_on = 1'b0;
        #4 assert_reset();
        #30 check_known();
        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        release_reset(6.0);
        repeat (20) @(negedge clk);
        clock_on = 1'b0;
        #4 assert_reset();
        #30 check_known();
        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        release_reset(14.0);
        hold_and_convert(1.0e6);

        // stage 5: release at several phases, one conversion each
        stage = 5;
        for (int step = 0; step < 5; step++) begin
            @(negedge clk) assert_reset();
            repeat (2) @(negedge clk);
            release_reset(0.5 + 3.5 * step);
            hold_and_convert(500.3 + 700.0 * step);
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #20ms;
        $display("reset_tb: timed out");
        $fatal(1);
    end

endmodule
