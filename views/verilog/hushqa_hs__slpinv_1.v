// Written by hushqa verilog from build/lib/hushqa_hs_rs__tt_025C_1v80.lib, do not edit.
`timescale 1ns / 1ps
module hushqa_hs__slpinv_1 (A, SLP, SLPB, Y);
  input A, SLP, SLPB;
  output Y;

  // SLP equal to SLPB is no mode of this cell, where one virtual rail is cut and the other kept, so Y
  // is unknown there.
  assign Y = (SLP && !SLPB) ? 1'bz : (!SLP && SLPB) ? !A : 1'bx;

  // every table of tt_025C_1v80 at 0.2881 ns input slew and 0.01102 pF on Y's net,
  // the slowest side state where there are several
  specify
    (A => Y) = (0.3565, 0.4662);
    (SLP => Y) = (0.6116, 0.6466, 0, 0.6116, 0, 0.6466);  // negative entries as 0
    (SLPB => Y) = (0.6116, 0.6466, 0, 0.6116, 0, 0.6466);  // negative entries as 0
  endspecify
endmodule
