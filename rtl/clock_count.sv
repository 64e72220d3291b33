module clock_count #(
  parameter int BITS = 6
) (
  input  logic            clock,
  input  logic            clock_rst_n,
  input  logic            ref_clk,
  input  logic            rst_n,
  output logic [BITS-1:0] count
);

  logic [BITS-1:0] binary, binary_next, gray, sampled, synchronized;

  assign binary_next = binary + 1'b1;

  always_ff @(posedge clock or negedge clock_rst_n) begin
    if (!clock_rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end
  end

  // in lock the feedback edge sits on the rising reference edge, so the
  // first stage samples on the falling edge to read a settled count
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      sampled <= '0;
    else
      sampled <= gray;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      synchronized <= '0;
    else
      synchronized <= sampled;
  end

  for (genvar i = 0; i < BITS; i++) begin : gray_to_binary
    assign count[i] = ^(synchronized >> i);
  end

endmodule
