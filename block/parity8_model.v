// Behavioural model of hushqa_parity8: parity of d in the active mode, every output floating in deep sleep.
module hushqa_parity8_model (d, slp, slpb, odd, even, odd_rs);
  input [7:0] d;
  input slp, slpb;
  output odd, even, odd_rs;

  wire asleep = slp & ~slpb;

  assign odd = asleep ? 1'bz : ^d;
  assign even = asleep ? 1'bz : ~^d;
  assign odd_rs = asleep ? 1'bz : ^d;
endmodule
