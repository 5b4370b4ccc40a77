// Written by hushqa verilog from build/lib/hushqa_hs_rs__tt_025C_1v80.lib, do not edit.
`timescale 1ns / 1ps
module hushqa_hs__slpinv_1 (A, SLP, SLPB, Y);
  input A, SLP, SLPB;
  output Y;

  assign Y = (SLP && !SLPB) ? 1'bz : !A;

  // middle entry of each table at tt_025C_1v80, the slowest side state where there are several
  specify
    (A => Y) = (0.3565, 0.192);  // 0.2881 ns slew, 0.01102 pF load
    (SLP => Y) = (0.4101, 0.7976, 0, 0.4101, 0, 0.7976);  // enable at 0.1317 ns slew, 0.01102 pF load, disable at 0.1317 ns slew, negative entries as 0
    (SLPB => Y) = (0.4101, 0.7976, 0, 0.4101, 0, 0.7976);  // enable at 0.1317 ns slew, 0.01102 pF load, disable at 0.1317 ns slew, negative entries as 0
  endspecify
endmodule
