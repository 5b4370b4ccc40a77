// Written by hushqa verilog from build/lib/hushqa_hs__tt_025C_1v80.lib, do not edit.
`timescale 1ns / 1ps
module hushqa_hs__srinv_2 (A, SLP, SLPB, Y);
  input A, SLP, SLPB;
  output Y;
  reg held;

  // the retention modes hold the last active value
  always @(*) if (!SLP && SLPB) held = !A;
  assign Y = (SLP && !SLPB) ? 1'bz : (!SLP && SLPB) ? !A : held;

  // middle entry of each table at tt_025C_1v80, the slowest side state where there are several
  specify
    (A => Y) = (0.1582, 0.1553);  // 0.1317 ns slew, 0.01854 pF load
    (SLP => Y) = (0.1916, 0.1951, 0, 0.1916, 0.009045, 0.1951);  // enable at 0.2881 ns slew, 0.01854 pF load, disable at 0.1317 ns slew, negative entries as 0
    (SLPB => Y) = (0.1916, 0.1951, 0, 0.1916, 0.009045, 0.1951);  // enable at 0.2881 ns slew, 0.01854 pF load, disable at 0.1317 ns slew, negative entries as 0
  endspecify
endmodule
