`timescale 1ns / 1ps

module reset_test;

  logic [14:0] din;
  logic [19:0] dout;
  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic rst_n = 1'b0;
  int unknown_bits = 0;
  int samples = 0;

  menhir_cosim logic_under_test (.din(din), .dout(dout));

  assign din = {6'd37, 5'd22, 1'b0, rst_n, fb_clk, ref_clk};

  always #2.0 ref_clk = ~ref_clk;

  initial begin
    #1.3;
    forever #2.0 fb_clk = ~fb_clk;
  end

  // every output bit must be known from the first edge in reset on
  always @(negedge ref_clk) begin
    samples++;
    for (int index = 0; index < 20; index++)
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
