// Written by hushqa verilog from build/lib/hushqa_hs__tt_025C_1v80.lib, do not edit.
`timescale 1ns / 1ps
module hushqa_hs__srinv_1 (A, SLP, SLPB, Y);
  input A, SLP, SLPB;
  output Y;

  // Retain 1 keeps VVPWR strong and VVGND weak, and retain 0 the reverse. Y is the function's value
  // where the strong rail drives it, and unknown where only the weak rail holds it.
  assign Y = (SLP && !SLPB) ? 1'bz : (!SLP && SLPB) ? !A :
             !SLP ? ((!A) ? 1'b1 : 1'bx) : ((!A) ? 1'bx : 1'b0);

  // every table of tt_025C_1v80 at 0.1317 ns input slew and 0.02153 pF on Y's net,
  // the slowest side state where there are several
  specify
    (A => Y) = (0.2497, 0.2365);
    (SLP => Y) = (0.2526, 0.2366, 0, 0.2526, 0.005143, 0.2366);  // negative entries as 0
    (SLPB => Y) = (0.2526, 0.2366, 0, 0.2526, 0.005143, 0.2366);  // negative entries as 0
  endspecify
endmodule
