module band_search #(
  parameter int COUNT_BITS = 13,
  parameter int BAND_BITS = 5
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  step,
  input  logic [COUNT_BITS-1:0] count,
  input  logic [COUNT_BITS-1:0] target,
  output logic [BAND_BITS-1:0]  trial,
  output logic                  counting,
  output logic                  done,
  output logic                  failed,
  output logic                  too_slow,
  output logic [BAND_BITS-1:0]  chosen
);

  localparam logic [BAND_BITS-1:0] TOP = '1;

  typedef enum logic [1:0] {APPROXIMATE, BOTTOM, DECIDE, FINISHED} phase_t;

  phase_t phase;
  logic [$clog2(BAND_BITS)-1:0] position;
  logic [BAND_BITS-1:0] result, accepted;
  logic [COUNT_BITS-1:0] below, above;
  logic at_or_below;

  assign trial = phase == BOTTOM ? '0 : result | (BAND_BITS'(1) << position);
  assign at_or_below = count <= target;
  assign accepted = at_or_below ? trial : result;
  assign counting = phase == APPROXIMATE || phase == BOTTOM;
  assign done = phase == FINISHED;

  // successive approximation keeps the highest band counted at or below the target. The band above it
  // was the last one rejected, so both bracketing counts are known at the end, except for band 0, which
  // no trial visits and which gets a count of its own
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= FINISHED;
      position <= '0;
      result <= '0;
      below <= '0;
      above <= '0;
      failed <= 1'b0;
      too_slow <= 1'b0;
      chosen <= '0;
    end else if (start) begin
      phase <= APPROXIMATE;
      position <= ($bits(position))'(BAND_BITS - 1);
      result <= '0;
      failed <= 1'b0;
      too_slow <= 1'b0;
    end else begin
      case (phase)
        APPROXIMATE: if (step) begin
          result <= accepted;
          if (at_or_below)
            below <= count;
          else
            above <= count;
          if (position != 0)
            position <= position - 1'b1;
          else if (accepted == '0)
            phase <= BOTTOM;
          else
            phase <= DECIDE;
        end
        BOTTOM: if (step) begin
          below <= count;
          phase <= DECIDE;
          if (!at_or_below) begin
            failed <= 1'b1;
            phase <= FINISHED;
            chosen <= '0;
          end
        end
        DECIDE: begin
          phase <= FINISHED;
          if (result == TOP) begin
            chosen <= TOP;
            if (below != target) begin
              failed <= 1'b1;
              too_slow <= 1'b1;
            end
          end else if (target - below <= above - target) begin
            chosen <= result;
          end else begin
            chosen <= result + 1'b1;
          end
        end
        default: ;
      endcase
    end
  end

endmodule
