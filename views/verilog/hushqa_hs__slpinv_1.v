// Written by hushqa verilog from build/lib/hushqa_hs_rs__tt_025C_1v80.lib, do not edit.
`timescale 1ns / 1ps
module hushqa_hs__slpinv_1 (A, SLP, SLPB, Y);
  input A, SLP, SLPB;
  output Y;

  assign Y = (SLP && !SLPB) ? 1'bz : !A;

  // middle entry of each table at tt_025C_1v80, the slowest side state where there are several
  specify
    (A => Y) = (0.2732, 0.1973);  // 0.1317 ns slew, 0.00252 pF load
    (SLP => Y) = (0.5726, 0.6458, 0, 0.5726, 0, 0.6458);  // enable at 0.2099 ns slew, 0.00252 pF load, disable at 0.1317 ns slew, negative entries as 0
    (SLPB => Y) = (0.5726, 0.6458, 0, 0.5726, 0, 0.6458);  // enable at 0.2099 ns slew, 0.00252 pF load, disable at 0.1317 ns slew, negative entries as 0
  endspecify
endmodule
