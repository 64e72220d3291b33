module dsm #(
  parameter int CODE_BITS = 6,
  parameter int FRACTION = 8
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic [CODE_BITS+FRACTION-1:0] code,
  output logic [CODE_BITS-1:0]          fine,
  // the fraction carried to the next cycle: the codes given so far, less the fine codes put out, add up to it
  output logic [FRACTION-1:0]           residue
);

  logic [FRACTION:0] sum;
  logic [CODE_BITS:0] rounded;

  assign sum = {1'b0, residue} + {1'b0, code[FRACTION-1:0]};
  assign rounded = {1'b0, code[CODE_BITS+FRACTION-1:FRACTION]} + {{CODE_BITS{1'b0}}, sum[FRACTION]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= '0;
      fine <= '0;
    end else begin
      residue <= sum[FRACTION-1:0];
      fine <= rounded[CODE_BITS] ? '1 : rounded[CODE_BITS-1:0];
    end
  end

endmodule
