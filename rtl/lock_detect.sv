module lock_detect #(
  parameter int SHORTEST = 16,
  parameter int WINDOWS = 2,
  parameter int RAIL_CYCLES = 8,
  parameter int CODE_BITS = 6,
  parameter int COUNT_BITS = 8
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  enable,
  input  logic [1:0]            length,
  input  logic                  early,
  input  logic [CODE_BITS-1:0]  fine,
  input  logic [COUNT_BITS-1:0] fb_count,
  output logic                  locked,
  output logic                  slipped,
  output logic                  window_ended,
  output logic [7:0]            window_early
);

  localparam int LONGEST = SHORTEST << 3;
  localparam int POSITION_BITS = $clog2(LONGEST);
  localparam int TALLY_BITS = $clog2(LONGEST + 1);
  localparam int RAIL_BITS = $clog2(RAIL_CYCLES + 1);
  localparam int GOOD_BITS = $clog2(WINDOWS + 1);

  logic [TALLY_BITS-1:0] window, early_count, early_total;
  logic [POSITION_BITS-1:0] position;
  logic [COUNT_BITS-1:0] window_start;
  logic [RAIL_BITS-1:0] rail_count;
  logic [GOOD_BITS-1:0] good_windows;
  logic window_end, balanced, slip, railed;
  logic signed [TALLY_BITS+1:0] imbalance, balance;

  // a window of 16, 32, 64 or 128 cycles, balanced when early and late decisions differ by at most a quarter of it
  assign window = TALLY_BITS'(SHORTEST) << length;
  assign balance = $signed({2'b0, window >> 2});
  assign window_end = position == POSITION_BITS'(window - 1'b1);
  assign early_total = early_count + TALLY_BITS'(early);
  assign imbalance = $signed({1'b0, early_total, 1'b0}) - $signed({2'b0, window});
  assign balanced = imbalance <= balance && imbalance >= -balance;
  assign slip = window_end && fb_count - window_start != COUNT_BITS'(window);
  assign railed = rail_count == RAIL_BITS'(RAIL_CYCLES);
  assign slipped = enable && slip;
  assign window_ended = enable && window_end;
  assign window_early = 8'(early_total);

  // window tally
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      position <= '0;
      early_count <= '0;
      window_start <= '0;
    end else if (!enable || window_end) begin
      position <= '0;
      early_count <= '0;
      window_start <= fb_count;
    end else begin
      position <= position + 1'b1;
      early_count <= early_total;
    end
  end

  // rail watch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rail_count <= '0;
    else if (!enable || (fine != '0 && fine != '1))
      rail_count <= '0;
    else if (!railed)
      rail_count <= rail_count + 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      good_windows <= '0;
      locked <= 1'b0;
    end else if (!enable || slip || railed) begin
      good_windows <= '0;
      locked <= 1'b0;
    end else if (window_end) begin
      if (!balanced)
        good_windows <= '0;
      else if (good_windows != GOOD_BITS'(WINDOWS))
        good_windows <= good_windows + 1'b1;
      if (balanced && good_windows == GOOD_BITS'(WINDOWS - 1))
        locked <= 1'b1;
    end
  end

endmodule
