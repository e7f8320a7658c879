`timescale 1ns / 1ps

module tick_sequencer_reset_tb;

    // clock is high from 50 to 100 ns of every period, and no input moves on a clock edge
    localparam int PERIOD = 100;
    localparam int RUNS = 4;
    localparam int ASSERT_AT = 510;
    localparam int CLOCK_AT = 825;
    localparam int HIGH_RELEASE_AT = 1270;
    localparam int LOW_RELEASE_AT = 1320;
    localparam int AFTER_RELEASE = 400;
    localparam int REPORTED = 20;

    // Runs 0 and 1 start with every input unknown, runs 2 and 3 with rst_n high and a running clock.
    // Runs 0 and 2 are released with clock low, runs 1 and 3 with clock high.
    logic [RUNS-1:0] clock;
    logic [RUNS-1:0] rst_n;
    wire  [RUNS-1:0] enable;
    wire  [RUNS-1:0] sample;
    wire  [RUNS-1:0] tick;

    for (genvar run = 0; run < RUNS; run++) begin : runs
        tick_sequencer dut (
            .clock(clock[run]),
            .rst_n(rst_n[run]),
            .enable(enable[run]),
            .sample(sample[run]),
            .tick(tick[run])
        );
    end

    int checks = 0;
    int failures = 0;
    bit armed = 1'b0;

    task automatic expect_true(input bit condition, input int run, input string message);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= REPORTED)
                $display("fail: %0d ns: run %0d: %s (rst_n %b, clock %b, enable %b, sample %b, tick %b)",
                         $time, run, message, rst_n[run], clock[run], enable[run], sample[run], tick[run]);
        end
    endtask

    // the XOR reduction stands in for $isunknown, which returns 1 for a concatenation in Icarus 13
    task automatic check_known(input int run);
        expect_true((^{enable[run], sample[run], tick[run]}) !== 1'bx, run, "unknown output");
        if (rst_n[run] === 1'b0)
            expect_true({enable[run], sample[run], tick[run]} === 3'b110, run, "outputs in reset");
    endtask

    // clocks
    bit clock_running = 1'b0;

    initial begin
        clock = {2'b00, 2'bxx};
        #CLOCK_AT;
        clock[1:0] = 2'b00;
        clock_running = 1'b1;
    end

    always #(PERIOD / 2) begin
        clock[3:2] = ~clock[3:2];
        if (clock_running) clock[1:0] = ~clock[1:0];
    end

    // between clock edges, and on every output change, once rst_n has been asserted
    initial begin
        #(PERIOD / 4);
        forever begin
            if (armed)
                for (int run = 0; run < RUNS; run++) check_known(run);
            #(PERIOD / 2);
        end
    end

    for (genvar run = 0; run < RUNS; run++) begin : monitors
        always @(enable[run], sample[run], tick[run]) if (armed) check_known(run);
    end

    initial begin
        rst_n = {2'b11, 2'bxx};
        #ASSERT_AT;
        rst_n = '0;
        #1 armed = 1'b1;

        #(HIGH_RELEASE_AT - ASSERT_AT - 1);
        expect_true(clock[1] === 1'b1 && clock[3] === 1'b1, 1, "clock high at release");
        rst_n[1] = 1'b1;
        rst_n[3] = 1'b1;

        #(LOW_RELEASE_AT - HIGH_RELEASE_AT);
        expect_true(clock[0] === 1'b0 && clock[2] === 1'b0, 0, "clock low at release");
        rst_n[0] = 1'b1;
        rst_n[2] = 1'b1;

        #(AFTER_RELEASE * PERIOD);
        $display("summary checks %0d failures %0d", checks, failures);
        $display("end of run");
        // $stop makes vvp -N exit with 1 on a failure, and vvp -n finish as usual
        if (failures != 0) $stop;
        $finish;
    end

endmodule
