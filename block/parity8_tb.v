// Testbench of hushqa_parity8 against its behavioural model: every word in the active mode, then deep sleep.
`timescale 1ns / 1ps
module parity8_tb;
  reg [7:0] d;
  reg slp, slpb;
  wire odd, even, odd_rs;
  wire odd_model, even_model, odd_rs_model;
  integer word, errors, checked;

  hushqa_parity8 dut (.d(d), .slp(slp), .slpb(slpb), .odd(odd), .even(even), .odd_rs(odd_rs));
  hushqa_parity8_model model (.d(d), .slp(slp), .slpb(slpb), .odd(odd_model), .even(even_model),
                              .odd_rs(odd_rs_model));

  task compare(input [8*12-1:0] mode);
    begin
      checked = checked + 1;
      if ({odd, even, odd_rs} !== {odd_model, even_model, odd_rs_model}) begin
        errors = errors + 1;
        if (errors <= 10)
          $display("MISMATCH %0s d=%b: odd even odd_rs = %b%b%b, model %b%b%b", mode, d, odd, even, odd_rs,
                   odd_model, even_model, odd_rs_model);
      end
    end
  endtask

  initial begin
    errors = 0;
    checked = 0;

    // active mode, every word
    slp = 0;
    slpb = 1;
    for (word = 0; word < 256; word = word + 1) begin
      d = word;
      #10 compare("active");
    end

    // deep sleep after an odd and an even word
    d = 8'b0000_0001;
    #10 slp = 1;
    slpb = 0;
    #10 compare("deep sleep");
    slp = 0;
    slpb = 1;
    d = 8'b0000_0011;
    #10 slp = 1;
    slpb = 0;
    #10 compare("deep sleep");
    if (odd !== 1'bz || even !== 1'bz || odd_rs !== 1'bz) begin
      errors = errors + 1;
      $display("MISMATCH deep sleep: odd even odd_rs = %b%b%b, all floating expected", odd, even, odd_rs);
    end

    if (errors == 0)
      $display("BENCH PASS %0d words", checked);
    else
      $display("BENCH FAIL %0d of %0d words", errors, checked);
    $finish;
  end
endmodule
