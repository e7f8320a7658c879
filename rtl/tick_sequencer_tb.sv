`timescale 1ns / 1ps

module tick_sequencer_tb;

    // every stimulus time is a whole number of ns, so edge times compare exactly
    localparam int PERIOD = 100;
    localparam int REFRESH = 100;
    localparam int TRACKING = 2;
    localparam int REPORTED = 20;

    logic clock = 1'b0;
    logic rst_n;
    wire  enable;
    wire  sample;
    wire  tick;

    tick_sequencer dut (
        .clock(clock),
        .rst_n(rst_n),
        .enable(enable),
        .sample(sample),
        .tick(tick)
    );

    int  checks = 0;
    int  failures = 0;
    bit  armed = 1'b0;
    int  edges = 0;
    time last_rise = 0;
    time last_fall = 0;
    bit  [1:0] release_levels = 2'b00;

    task automatic expect_true(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= REPORTED)
                $display("fail: %0d ns: %s (edges %0d, clock %b, enable %b, sample %b, tick %b)",
                         $time, message, edges, clock, enable, sample, tick);
        end
    endtask

    // clock and reference edge count
    // edges is bumped before clock rises, so every process woken by the edge sees the new count
    always begin
        #(PERIOD / 2);
        if (rst_n === 1'b1) edges++;
        last_rise = $time;
        clock = 1'b1;
        #(PERIOD / 2);
        last_fall = $time;
        clock = 1'b0;
    end

    // reference outputs
    function automatic bit tracking_now();
        return rst_n !== 1'b1 || edges < TRACKING;
    endfunction

    function automatic bit refresh_now();
        return rst_n === 1'b1 && edges >= REFRESH && edges % REFRESH == 0;
    endfunction

    function automatic logic [2:0] expected();
        logic expected_enable, expected_sample, expected_tick;
        expected_enable = tracking_now() || refresh_now();
        expected_sample = tracking_now() || (refresh_now() && !clock);
        expected_tick = rst_n === 1'b1 && (edges % 4 == 1 || edges % 4 == 2);
        return {expected_enable, expected_sample, expected_tick};
    endfunction

    // levels a quarter period after every clock edge
    logic [2:0] reference;

    always @(clock) if (armed) begin
        #(PERIOD / 4);
        reference = expected();
        expect_true(enable === reference[2], "enable level");
        expect_true(sample === reference[1], "sample level");
        expect_true(tick === reference[0], "tick level");
    end

    // no unknown output
    // $isunknown of a concatenation returns 1 in Icarus 13 with every bit known, so the XOR
    // reduction is compared with x instead
    always @(enable, sample, tick) if (armed)
        expect_true((^{enable, sample, tick}) !== 1'bx, "unknown output");

    // tick edges and duty
    time tick_rose = 0;
    bit  tick_seen = 1'b0;

    always @(tick) if (armed && rst_n === 1'b1) begin
        expect_true(clock === 1'b1 && $time == last_rise, "tick moved off a rising clock edge");
        if (tick === 1'b1) begin
            if (tick_seen) expect_true($time - tick_rose == 4 * PERIOD, "tick period");
            tick_rose = $time;
            tick_seen = 1'b1;
        end else if (tick_seen) begin
            expect_true($time - tick_rose == 2 * PERIOD, "tick high time");
        end
    end

    // enable edges, refresh length and spacing
    time tracking_ended = 0;
    time refresh_began = 0;
    time enable_fell = 0;
    bit  tracking_done = 1'b0;
    bit  refresh_seen = 1'b0;

    always @(enable) if (armed && rst_n === 1'b1) begin
        expect_true(clock === 1'b1 && $time == last_rise, "enable moved off a rising clock edge");
        if (enable === 1'b1) begin
            expect_true(tracking_done, "enable rose before tracking ended");
            if (refresh_seen)
                expect_true($time - refresh_began == REFRESH * PERIOD, "refresh spacing");
            else
                expect_true($time - tracking_ended == (REFRESH - TRACKING) * PERIOD, "first hold");
            refresh_began = $time;
            refresh_seen = 1'b1;
        end else if (enable === 1'b0) begin
            enable_fell = $time;
            if (refresh_seen) begin
                expect_true($time - refresh_began == PERIOD, "refresh length");
            end else begin
                expect_true(edges == TRACKING, "tracking length");
                tracking_ended = $time;
                tracking_done = 1'b1;
            end
        end
    end

    // sample rises at the falling edge inside a refresh and falls with enable
    time sample_fell = 0;

    always @(sample) if (armed && rst_n === 1'b1) begin
        if (sample === 1'b1) begin
            expect_true(clock === 1'b0 && $time == last_fall, "sample rose off a falling clock edge");
            expect_true(enable === 1'b1, "sample rose outside enable");
        end else if (sample === 1'b0) begin
            // enable can fall a delta later, so its time is read once the edge has settled
            sample_fell = $time;
            #(PERIOD / 8);
            expect_true(enable_fell == sample_fell, "sample fell apart from enable");
        end
    end

    // reset control
    task automatic assert_reset();
        rst_n = 1'b0;
        edges = 0;
    endtask

    task automatic release_reset();
        tracking_done = 1'b0;
        refresh_seen = 1'b0;
        tick_seen = 1'b0;
        release_levels[clock] = 1'b1;
        rst_n = 1'b1;
    endtask

    // wait for the given rising edge after release, then for offset ns
    task automatic reach(input int edge_count, input int offset);
        while (edges != edge_count) @(posedge clock);
        #offset;
    endtask

    task automatic hold_reset(input int periods, input int offset);
        repeat (periods) @(posedge clock);
        #offset;
        release_reset();
    endtask

    initial begin
        assert_reset();
        #1 armed = 1'b1;

        // from power-up, released with clock high, then reset in a refresh with clock low
        hold_reset(3, 30);
        reach(1200, 70);
        expect_true(enable === 1'b1 && sample === 1'b1, "refresh before the reset");
        assert_reset();

        // released with clock low, then reset in a hold
        hold_reset(2, 80);
        reach(650, 20);
        assert_reset();

        // released just after the falling clock edge, then reset in a refresh with clock high
        hold_reset(5, 55);
        reach(800, 10);
        expect_true(enable === 1'b1 && sample === 1'b0, "refresh before the reset");
        assert_reset();

        // released just before the falling clock edge, then reset while tracking
        hold_reset(1, 45);
        reach(1, 40);
        assert_reset();

        // released just before the rising clock edge, then a 20 ns pulse in a hold
        hold_reset(1, 95);
        reach(1537, 62);
        assert_reset();
        #20 release_reset();
        reach(1100, 0);

        expect_true(release_levels == 2'b11, "releases at both clock levels");
        $display("summary checks %0d failures %0d", checks, failures);
        $display("end of run");
        // $stop makes vvp -N exit with 1 on a failure, and vvp -n finish as usual
        if (failures != 0) $stop;
        $finish;
    end

endmodule
