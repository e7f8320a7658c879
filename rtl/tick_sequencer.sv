`timescale 1ns / 1ps

module tick_sequencer (
    input  logic clock,
    input  logic rst_n,
    output logic enable,
    output logic sample,
    output logic tick
);

    logic [1:0] phase;
    logic [4:0] count;
    logic       settled;
    logic       quiet;
    logic       feedback;
    logic       refresh;

    // divide by four as a two-bit johnson counter: 00, 10, 11, 01
    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) phase <= 2'b00;
        else        phase <= {~phase[0], phase[1]};

    assign tick = phase[1];

    // 25 states, one step per falling tick, as a five-bit feedback shift register through 00000:
    // 00000 00001 00010 00101 01010 10100 01001 10011 00110 01101 11011 10110 01100
    // 11001 10010 00100 01000 10001 00011 00111 01111 11110 11100 11000 10000.
    // The seven unused states lead into this cycle. The count moves on the 11 to 01 step of the
    // divider, two ring periods away from the refresh at 00, so the refresh decode cannot glitch.
    assign quiet    = count[3:0] == 4'b0000;
    assign feedback = !(count[1] || count[3] || quiet) ^ !((count[1] && count[3]) || count[4]);

    always_ff @(negedge tick or negedge rst_n)
        if (!rst_n) count <= 5'd0;
        else        count <= {count[3:0], feedback};

    // tracking ends on the second rising clock edge after reset, the first edge that sees phase 10
    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) settled <= 1'b0;
        else        settled <= settled || phase[1];

`ifndef SYNTHESIS
    // The flip-flops' reset is level-sensitive (sg13g2_dfrbpq_1), but d_cosim starts the Icarus
    // inputs at 0, so a simulation that starts in reset sees no falling rst_n edge. The reset state
    // is applied at time zero when rst_n is not high then; a run that starts with rst_n high keeps
    // the unknown state, as the hardware would.
    initial begin
        #0;
        if (rst_n !== 1'b1) begin
            phase   = 2'b00;
            count   = 5'd0;
            settled = 1'b0;
        end
    end
`endif

    // enable and sample are high while tracking after reset, and in the refresh period
    assign refresh = phase == 2'b00 && count == 5'd0;
    assign enable  = !settled || refresh;
    assign sample  = !settled || (refresh && !clock);

endmodule
