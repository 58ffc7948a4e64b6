// =====================================================================================================
// tb_tdc_decode: every 8-bit code against its ones count, clean thermometer codes to their level,
// and bubbled codes to within one stage of the level they came from.
// =====================================================================================================
`timescale 1ns/1ps
module tb_tdc_decode;
  logic [7:0] q;
  logic [3:0] n;
  int errors = 0, checks = 0;
  tdc_decode dut (.tdc_q(q), .n(n));

  initial begin
    // exhaustive: n is the count of ones
    for (int c = 0; c < 256; c++) begin
      int ones;
      q = 8'(c); #1;
      ones = $countones(q);
      checks++;
      if (int'(n) != ones) begin errors++; $display("FAIL code %b: n %0d, ones %0d", q, n, ones); end
    end
    // clean thermometers: level L = L ones from stage 0
    for (int l = 0; l <= 8; l++) begin
      q = 8'((1 << l) - 1); #1;
      checks++;
      if (int'(n) != l) begin errors++; $display("FAIL thermometer level %0d: n %0d", l, n); end
    end
    // single bubbles: one bit flipped inside a thermometer of level L moves n by exactly one
    for (int l = 1; l <= 7; l++)
      for (int b = 0; b < 8; b++) begin
        int d;
        q = 8'((1 << l) - 1) ^ 8'(1 << b); #1;
        d = int'(n) - l;
        checks++;
        if (d != 1 && d != -1) begin errors++; $display("FAIL bubble level %0d bit %0d: n %0d", l, b, n); end
      end
    // named cases
    q = 8'b0001_0111; #1; checks++; if (n != 4'd4) begin errors++; $display("FAIL 00010111 -> %0d", n); end
    q = 8'b0000_1101; #1; checks++; if (n != 4'd3) begin errors++; $display("FAIL 00001101 -> %0d", n); end
    q = 8'b1111_1111; #1; checks++; if (n != 4'd8) begin errors++; $display("FAIL 11111111 -> %0d", n); end
    if (errors == 0) $display("PASS tb_tdc_decode: %0d checks", checks);
    else             $display("FAIL tb_tdc_decode: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
