module small(clk, rst_n, t, code);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [3:1] t;
  wire [3:1] t;
  output [1:0] code;
  wire [1:0] code;
  wire _0_;
  wire \held[2] ;
  wire high;
  sg13g2_and2_1 _1_ (
    .B(t[2]),
    .A(\held[2] ),
    .X(_0_)
  );
  sg13g2_dfrbpq_1 \held_reg[2]  (
    .RESET_B(rst_n),
    .D(t[3]),
    .CLK(clk),
    .Q(\held[2] )
  );
  sg13g2_dfrbp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(code[1]),
    .RESET_B(high)
  );
  sg13g2_tiehi _3_ (
    .L_HI(high)
  );
  sg13g2_inv_1 _4_ (
    .A(t[1]),
    .Y(code[0])
  );
endmodule
