// First form of the 8-bit parity and compare unit: the parity of d over a tree of retention XOR cells.
// odd is high for an odd count of ones, even is its complement, and odd_rs is odd at the reduced swing of
// slpinv_1, which therefore drives nothing but its port. slp and slpb select the mode of every cell.
module hushqa_parity8 (d, slp, slpb, odd, even, odd_rs);
  input [7:0] d;
  input slp, slpb;
  output odd, even, odd_rs;

  wire [3:0] pair;
  wire [1:0] quad;
  wire parity;

  // first level; pair[3] is inverted
  hushqa_hs__srxor2_1 u_pair0 (.A(d[0]), .B(d[1]), .SLP(slp), .SLPB(slpb), .Y(pair[0]));
  hushqa_hs__srxor2_1 u_pair1 (.A(d[2]), .B(d[3]), .SLP(slp), .SLPB(slpb), .Y(pair[1]));
  hushqa_hs__srxor2_1 u_pair2 (.A(d[4]), .B(d[5]), .SLP(slp), .SLPB(slpb), .Y(pair[2]));
  hushqa_hs__srxnor2_1 u_pair3 (.A(d[6]), .B(d[7]), .SLP(slp), .SLPB(slpb), .Y(pair[3]));

  // second level; the XNOR takes the inversion of pair[3] back out
  hushqa_hs__srxor2_1 u_quad0 (.A(pair[0]), .B(pair[1]), .SLP(slp), .SLPB(slpb), .Y(quad[0]));
  hushqa_hs__srxnor2_1 u_quad1 (.A(pair[2]), .B(pair[3]), .SLP(slp), .SLPB(slpb), .Y(quad[1]));

  hushqa_hs__srxor2_1 u_parity (.A(quad[0]), .B(quad[1]), .SLP(slp), .SLPB(slpb), .Y(parity));

  // outputs
  hushqa_hs__srinv_1 u_even (.A(parity), .SLP(slp), .SLPB(slpb), .Y(even));
  hushqa_hs__srinv_2 u_odd (.A(even), .SLP(slp), .SLPB(slpb), .Y(odd));
  hushqa_hs__slpinv_1 u_odd_rs (.A(even), .SLP(slp), .SLPB(slpb), .Y(odd_rs));
endmodule
