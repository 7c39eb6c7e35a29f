// ============================================================================
// seq_tb.sv  -  self-checking sequencer testbench against the reference model
// ============================================================================

`timescale 1ns / 1fs

module seq_tb;

    localparam realtime PERIOD = 15.625;
    localparam int      LIMIT  = 2047;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        cmp;
    logic        ramp_rst, done, busy, overflow, early_trip;
    logic [10:0] count;

    logic        model_ramp_rst, model_done, model_busy, model_overflow, model_early_trip;
    logic [10:0] model_count;

    int mismatches  = 0;
    int checks      = 0;
    int conversions = 0;
    int flagged     = 0;
    int saturated   = 0;

    always #(PERIOD / 2) clk = ~clk;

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
        .cmp      (cmp)
    );

    seq_model model (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .cmp        (cmp),
        .ramp_rst   (model_ramp_rst),
        .count      (model_count),
        .done       (model_done),
        .busy       (model_busy),
        .overflow   (model_overflow),
        .early_trip (model_early_trip)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    string scene = "power-up";

    task automatic check(string name, logic [10:0] seen, logic [10:0] expected);
        checks++;
        if (seen !== expected) begin
            mismatches++;
            if (mismatches <= 40)
                $display("%0.3f ns  %s: %s is %0d, expected %0d", $realtime, scene, name, seen, expected);
        end
    endtask

    task automatic compare_model();
        check("ramp_rst",   ramp_rst,   model_ramp_rst);
        check("done",       done,       model_done);
        check("busy",       busy,       model_busy);
        check("overflow",   overflow,   model_overflow);
        check("early_trip", early_trip, model_early_trip);
        if (model_done) check("count", count, model_count);
    endtask

    // every cycle, half a period after the sampling edge
    always @(negedge clk) compare_model();

    // asynchronous assertion, before the next edge
    always @(negedge rst_n) begin
        #1;
        compare_model();
    end

    // Each result is also checked against the trip time. The synchroniser
    // adds two counts. A comparator that rose two or more cycles ahead of the
    // release is seen in the last reset cycle and raises the flag; one that
    // rose one to two cycles ahead still gives count 0, but no flag.
    always @(posedge done) begin
        int      raw, expected;
        logic    expect_overflow, tripped;
        realtime edge_at;
        edge_at = $realtime;
        #1;
        tripped = (analog.rose_at > analog.fell_at) || (analog.fell_at >= edge_at);
        raw = tripped ? $floor((analog.rose_at - analog.released_at) / PERIOD) + 2 : LIMIT + 1;
        expect_overflow = (raw > LIMIT);
        expected = expect_overflow ? LIMIT : (raw < 0 ? 0 : raw);
        check("count against trip", count, expected);
        check("overflow against trip", overflow, expect_overflow);
        check("early_trip against trip", early_trip, raw < 0);
        conversions++;
        if (early_trip) flagged++;
        if (overflow) saturated++;
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic cycles(int number);
        repeat (number) @(negedge clk);
    endtask

    task automatic pulse_start(int width = 3);
        @(negedge clk);
        start = 1'b1;
        cycles(width);
        start = 1'b0;
    endtask

    task automatic wait_done();
        fork
            @(posedge done);
            cycles(LIMIT + 200);
        join_any
        disable fork;
        cycles(1);
    endtask

    task automatic wait_idle();
        fork
            wait (!busy);
            cycles(LIMIT + 400);
        join_any
        disable fork;
    endtask

    // a conversion that may begin only once the hold has ended
    task automatic wait_conversion();
        wait_idle();
        cycles(5);
        wait_idle();
        cycles(4);
    endtask

    task automatic convert(realtime trip, int gap = 4);
        analog.trip_ns = trip;
        pulse_start();
        wait_done();
        cycles(gap);
    endtask

    // rst_n rises this far after a rising clock edge
    task automatic release_reset(realtime phase_ns);
        @(posedge clk);
        #(phase_ns) rst_n = 1'b1;
    endtask

    task automatic assert_reset(realtime phase_ns);
        @(posedge clk);
        #(phase_ns) rst_n = 1'b0;
    endtask

    // A start edge that the sequencer sees on the given edge of the hold,
    // numbered from the synchronised release (edge 0). Edge 3 is the first
    // that the start synchroniser can reach, so a start pulse aimed at edge 1
    // ends while the synchroniser is still in reset and is lost.
    task automatic start_in_hold(int edge_number, realtime phase_ns);
        assert_reset(3.0);
        cycles(3);
        start = 1'b0;
        release_reset(phase_ns);
        repeat (edge_number - 1) @(posedge clk);
        @(negedge clk) start = 1'b1;
        cycles(2);
        start = 1'b0;
        wait_conversion();
    endtask

    // cmp rises half a cycle after edge (66 - lead) of the start, so that
    // it leads the release by lead + 0.5 cycles
    task automatic held_before_release(int lead);
        analog.trip_ns = 1.0e6;
        @(negedge clk) start = 1'b1;
        repeat (66 - lead) @(posedge clk);
        #(PERIOD / 2) analog.held_high = 1'b1;
        start = 1'b0;
        wait_done();
        analog.held_high = 1'b0;
        cycles(4);
    endtask

    int      seed = 1;
    int      hold_edges[7] = '{1, 3, 60, 126, 127, 128, 129};
    realtime first_trips[6] = '{0.3, 5.0, 16.0, 25.0, 40.0, 60.0};

    initial begin
        set_defaults();

        scene = "reset release and hold";
        #40 release_reset(1.0);
        wait_idle();
        cycles(10);

        scene = "mid-scale conversion";
        convert(10650.0);
        convert(6350.0);
        convert(15600.0);

        scene = "trip on the first counts";
        foreach (first_trips[index]) convert(first_trips[index]);

        scene = "trip before saturation";
        convert((2044 + 0.5) * PERIOD);
        convert((2045 + 0.5) * PERIOD);

        scene = "overflow";
        convert((2046 + 0.5) * PERIOD);
        convert(1.0e6);
        convert(10650.0);

        scene = "back-to-back";
        for (int index = 0; index < 6; index++) begin
            analog.trip_ns = 400.0 + 900.0 * index + 0.3;
            pulse_start(1);
            wait_done();
        end
        cycles(4);

        scene = "start while busy";
        analog.trip_ns = 8000.3;
        pulse_start();
        cycles(20);
        pulse_start();
        cycles(200);
        pulse_start(5);
        wait_done();
        cycles(4);
        analog.trip_ns = 3000.3;
        pulse_start();
        cycles(250);
        start = 1'b1;
        wait_done();
        cycles(10);
        start = 1'b0;
        cycles(4);

        scene = "comparator high before the count";
        analog.held_high = 1'b1;
        convert(1.0e6);
        analog.held_high = 1'b0;
        convert(5000.3);
        for (int lead = 0; lead <= 3; lead++) held_before_release(lead);
        convert(5000.3);

        scene = "reset during a conversion";
        analog.trip_ns = 12000.3;
        pulse_start();
        cycles(30);
        assert_reset(5.0);
        cycles(4);
        release_reset(9.0);
        wait_idle();
        analog.trip_ns = 12000.3;
        pulse_start();
        cycles(300);
        assert_reset(11.0);
        cycles(1);
        release_reset(14.0);
        cycles(60);
        assert_reset(2.0);
        cycles(2);
        release_reset(6.0);
        wait_idle();
        convert(4000.3);

        scene = "start during the hold";
        foreach (hold_edges[index]) start_in_hold(hold_edges[index], 1.0 + 1.2 * index);
        assert_reset(3.0);
        start = 1'b1;
        cycles(3);
        release_reset(8.0);
        cycles(20);
        start = 1'b0;
        wait_conversion();

        scene = "random conversions";
        for (int index = 0; index < 30; index++) begin
            analog.trip_ns = $urandom_range(2100 * 16, 0) * PERIOD / 16 + 0.3;
            analog.held_high = (index % 6 == 5);
            pulse_start($urandom_range(6, 1));
            if ($urandom_range(3, 0) == 0) begin
                cycles($urandom_range(600, 1));
                pulse_start(2);
            end
            wait_done();
            analog.held_high = 1'b0;
            cycles($urandom_range(8, 1));
        end

        cycles(4);
        $display("checks = %0d", checks);
        $display("conversions = %0d", conversions);
        $display("flagged = %0d", flagged);
        $display("saturated = %0d", saturated);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

    task automatic set_defaults();
        void'($urandom(seed));
        analog.trip_ns   = 10650.0;
        analog.held_high = 1'b0;
    endtask

    initial begin
        #50ms;
        $display("seq_tb: timed out");
        $fatal(1);
    end

endmodule
