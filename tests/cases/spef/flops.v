// a flop, Yosys-style escaped names and a bus port, for the reduce and OpenSTA tests
module flops (clk, rst_n, d, out, y);
  input clk;
  input rst_n;
  input [1:0] d;
  output out;
  output y;
  wire \count[3] ;
  wire n3;

  sg13g2_dfrbp_1 \u.count[3]$_DFFE_PP_  (.CLK(clk), .D(d[0]), .RESET_B(rst_n), .Q(\count[3] ), .Q_N());
  sg13g2_inv_1 \blk/u2  (.A(\count[3] ), .Y(out));
  sg13g2_nand2_1 u3 (.A(d[1]), .B(\count[3] ), .Y(n3));
  sg13g2_inv_1 \p{q  (.A(n3), .Y(y));
endmodule
