module count_window #(
  parameter int COUNT_BITS = 13,
  parameter int SETTLE_CYCLES = 20,
  parameter int SHORT_CYCLES = 256,
  parameter int LONG_CYCLES = 1024
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  cancel,
  input  logic                  long,
  input  logic [COUNT_BITS-1:0] count,
  output logic                  done,
  output logic [COUNT_BITS-1:0] result
);

  localparam int TIMER_BITS = $clog2(LONG_CYCLES + SETTLE_CYCLES + 1);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

  phase_t phase;
  logic [TIMER_BITS-1:0] timer, length;
  logic [COUNT_BITS-1:0] first;
  logic counting, opening, closing;

  // the window opens SETTLE_CYCLES after start, so that the ring supply has settled from the code
  // change made on the same edge as start
  assign counting = phase == COUNT;
  assign opening = phase == SETTLE && timer == TIMER_BITS'(SETTLE_CYCLES - 1);
  assign closing = counting && timer == length - 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      timer <= '0;
      length <= TIMER_BITS'(SHORT_CYCLES);
      first <= '0;
      done <= 1'b0;
      result <= '0;
    end else begin
      done <= 1'b0;
      if (cancel) begin
        phase <= IDLE;
      end else if (start) begin
        phase <= SETTLE;
        timer <= '0;
        length <= long ? TIMER_BITS'(LONG_CYCLES) : TIMER_BITS'(SHORT_CYCLES);
      end else if (opening) begin
        phase <= COUNT;
        timer <= '0;
        first <= count;
      end else if (closing) begin
        phase <= IDLE;
        done <= 1'b1;
        result <= count - first;
      end else if (phase != IDLE) begin
        timer <= timer + 1'b1;
      end
    end
  end

endmodule
