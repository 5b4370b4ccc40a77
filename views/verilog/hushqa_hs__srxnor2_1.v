// Written by hushqa verilog from build/lib/hushqa_hs__tt_025C_1v80.lib, do not edit.
`timescale 1ns / 1ps
module hushqa_hs__srxnor2_1 (A, B, SLP, SLPB, Y);
  input A, B, SLP, SLPB;
  output Y;
  reg held;

  // the retention modes hold the last active value
  always @(*) if (!SLP && SLPB) held = !(A ^ B);
  assign Y = (SLP && !SLPB) ? 1'bz : (!SLP && SLPB) ? !(A ^ B) : held;

  // middle entry of each table at tt_025C_1v80, the slowest side state where there are several
  specify
    (A => Y) = (0.4043, 0.8734);  // 0.1317 ns slew, 0.01854 pF load
    (B => Y) = (0.7457, 0.8084);  // 0.1317 ns slew, 0.04614 pF load
    (SLP => Y) = (0.3972, 0.8105, 0.03004, 0.3972, 0.07528, 0.8105);  // enable at 0.1317 ns slew, 0.01854 pF load, disable at 0.08537 ns slew
    (SLPB => Y) = (0.3972, 0.8105, 0.03004, 0.3972, 0.07528, 0.8105);  // enable at 0.1317 ns slew, 0.01854 pF load, disable at 0.08537 ns slew
  endspecify
endmodule
