// Length of the present run of same-sign detector decisions while the loop is closed. The settled limit cycle of
// every gear reverses the sign within a few cycles, so a run of LIMIT decisions is a disturbance that drags the
// phase: a supply or frequency step, or a hop whose band step was wrong.
module run_length #(
  parameter int LIMIT = 32
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic early,
  output logic long_run
);

  localparam int BITS = $clog2(LIMIT + 1);

  logic [BITS-1:0] length;
  logic early_before;

  assign long_run = length == BITS'(LIMIT);

  // the first decision after closure starts a run of one; the count stops at LIMIT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      length <= '0;
      early_before <= 1'b0;
    end else if (!enable) begin
      length <= '0;
    end else begin
      early_before <= early;
      if (length == '0 || early != early_before)
        length <= BITS'(1);
      else if (!long_run)
        length <= length + 1'b1;
    end
  end

endmodule
