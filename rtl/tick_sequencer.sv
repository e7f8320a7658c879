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
    logic       feedback;
    logic       tracking;
    logic       refresh;

    // divide by four as a two-bit johnson counter: 00, 10, 11, 01
    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) phase <= 2'b00;
        else        phase <= {~phase[0], phase[1]};

    assign tick = phase[1];

    // 25 states, one step per falling tick, as a five-bit feedback shift register:
    // 10000 00001 00011 00111 01111 11111 11110 11101 11010 10101 01011 10110 01100
    // 11001 10010 00100 01001 10011 00110 01101 11011 10111 01110 11100 11000.
    // Reset leaves 00000, which lies outside the cycle and steps to 00001, and the six other unused
    // states lead into the cycle too. The count moves on the 11 to 01 step of the divider, two ring
    // periods away from the refresh at 00, so the decodes below cannot glitch.
    assign feedback = (count[1] && count[3] && !(count[0] && count[2])) == ((count[1] || count[3]) && count[4]);

    always_ff @(negedge tick or negedge rst_n)
        if (!rst_n) count <= 5'b00000;
        else        count <= {count[3:0], feedback};

    // tracking lasts from reset to the second rising clock edge, the first that sets phase[0]
    assign tracking = count == 5'b00000 && !phase[0];

`ifndef SYNTHESIS
    // The flip-flops' reset is level-sensitive (sg13g2_dfrbpq_1), but d_cosim starts the Icarus
    // inputs at 0, so a simulation that starts in reset sees no falling rst_n edge. The reset state
    // is applied at time zero when rst_n is not high then; a run that starts with rst_n high keeps
    // the unknown state, as the hardware would.
    initial begin
        #0;
        if (rst_n !== 1'b1) begin
            phase = 2'b00;
            count = 5'b00000;
        end
    end
`endif

    // enable and sample are high while tracking after reset, and in the refresh period
    assign refresh = phase == 2'b00 && count == 5'b10000;
    assign enable  = tracking || refresh;
    assign sample  = tracking || (refresh && !clock);

endmodule
