/* two inverters, one nand2 and one flip-flop: 2 * 0.5 + 1.25 + 3 = 5.25 nW */
module top(clock, a, b, q);
  input clock;
  wire clock;
  input a;
  input b;
  output q;
  wire _0_;
  wire \state[0] ;
  tiny_inv _1_ (
    .A(a),
    .Y(_0_)
  );
  tiny_inv \u_inv[1]  (.A(_0_), .Y(\state[0] ));
  tiny_nor2 _2_ (
    .A(\state[0] ),
    .B(b),
    .Y(d)
  );
  tiny_dff _3_ (.CLK(clock), .D(d), .Q(q));
  assign unused = a;
endmodule
