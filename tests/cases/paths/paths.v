// one sg13g2_inv_1 driving one sg13g2_inv_1 receiver, for the whole-path OpenSTA tests
module paths (in, out);
  input in;
  output out;
  wire n1;

  sg13g2_inv_1 drv (.A(in), .Y(n1));
  sg13g2_inv_1 ld1 (.A(n1), .Y(out));
endmodule
