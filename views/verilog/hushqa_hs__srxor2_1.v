// Written by hushqa verilog from build/lib/hushqa_hs__tt_025C_1v80.lib, do not edit.
`timescale 1ns / 1ps
module hushqa_hs__srxor2_1 (A, B, SLP, SLPB, Y);
  input A, B, SLP, SLPB;
  output Y;
  reg held, was_active;

  // Inner stages sit on the virtual rails too, so a retention mode keeps only the strong level that Y had
  // when the mode was entered straight from active, and only while the inputs stay. Y is unknown
  // otherwise, because a level that a weak rail holds, or that a stage on the weak rail gates, is slow.
  always @(A or B) held = (!SLP && SLPB) ? A ^ B : 1'bx;
  always @(SLP or SLPB) begin
    held = (!SLP && SLPB) ? A ^ B : was_active ? held : 1'bx;
    was_active = !SLP && SLPB;
  end
  assign Y = (SLP && !SLPB) ? 1'bz : (!SLP && SLPB) ? A ^ B :
             !SLP ? ((held === 1'b1) ? 1'b1 : 1'bx) : ((held === 1'b0) ? 1'b0 : 1'bx);

  // every table of tt_025C_1v80 at 0.1317 ns input slew and 0.05487 pF on Y's net,
  // the slowest side state where there are several
  specify
    (A => Y) = (0.7544, 0.8329);
    (B => Y) = (0.7518, 0.8162);
    (SLP => Y) = (0.7702, 0.7946, 0.02746, 0.7702, 0.0646, 0.7946);
    (SLPB => Y) = (0.7702, 0.7946, 0.02746, 0.7702, 0.0646, 0.7946);
  endspecify
endmodule
