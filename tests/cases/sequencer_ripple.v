// divide by two, then by two again on the falling edge of the first stage
module ripple(clock, rst_n, first, second, mixed);
  input clock;
  wire clock;
  input rst_n;
  wire rst_n;
  output first;
  wire first;
  output second;
  wire second;
  output mixed;
  wire mixed;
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
  tiny_inv _4_ (
    .A(stage[1]),
    .Y(_1_)
  );
  tiny_dff _5_ (
    .D(_1_),
    .RESET_B(rst_n),
    .CLK(_0_),
    .Q(stage[1])
  );
  tiny_nand2b _6_ (
    .A_N(stage[0]),
    .B(stage[1]),
    .Y(mixed)
  );
  assign first = stage[0];
  assign second = stage[1];
endmodule
