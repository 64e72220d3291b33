`timescale 1ns / 1ps

module reset_test;

  logic [17:0] din;
  logic [21:0] dout;
  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic count_clk = 1'b0;
  logic rst_n = 1'b0;
  int unknown_bits = 0;
  int samples = 0;

  menhir_cosim logic_under_test (.din(din), .dout(dout));

  // no register write, early low
  assign din = {8'd0, 4'd0, 1'b0, count_clk, 1'b0, rst_n, fb_clk, ref_clk};

  always #2.0 ref_clk = ~ref_clk;

  initial begin
    #1.3;
    forever #2.0 fb_clk = ~fb_clk;
  end

  initial begin
    #0.7;
    forever #0.5 count_clk = ~count_clk;
  end

  // every output bit must be known from the first edge in reset on
  always @(negedge ref_clk) begin
    samples++;
    for (int index = 0; index < 22; index++)
      if (dout[index] !== 1'b0 && dout[index] !== 1'b1)
        unknown_bits++;
  end

  initial begin
    rst_n = 1'bx;
    #0.5 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    #400;
    $display("unknown_outputs = %0d", unknown_bits);
    $display("samples = %0d", samples);
    $finish;
  end

endmodule
