// second stage samples a net that moves with its own clock
module ripple(clock, rst_n, first, second);
  input clock;
  wire clock;
  input rst_n;
  wire rst_n;
  output first;
  wire first;
  output second;
  wire second;
  wire _0_;
  wire _1_;
  wire [1:0] stage;
  tiny_inv _2_ (
    .A(stage[0]),
    .Y(_0_)
  );
  tiny_dff _3_ (
    .CLK(clock),
    .D(_0_),
    .Q(stage[0]),
    .RESET_B(rst_n)
  );
  tiny_nand2b _4_ (
    .A_N(stage[1]),
    .B(_0_),
    .Y(_1_)
  );
  tiny_dff _5_ (
    .D(_1_),
    .RESET_B(rst_n),
    .CLK(_0_),
    .Q(stage[1])
  );
  assign first = stage[0];
  assign second = stage[1];
endmodule
