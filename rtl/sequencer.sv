module sequencer #(
  parameter int SETTLE_CYCLES = 8,
  parameter int ALIGN_CYCLES = 2,
  parameter int NARROW_CYCLES = 16,
  parameter int BAND_BITS = 5
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic [BAND_BITS-1:0] preset_band,
  input  logic                 locked,
  output logic [BAND_BITS-1:0] band,
  output logic                 mmd_rst,
  output logic                 loop_closed,
  output logic [1:0]           gear,
  output logic                 tracking
);

  typedef enum logic [2:0] {SETTLE, ALIGN, ACQUIRE, NARROW, TRACK} state_t;

  localparam int LONGEST = SETTLE_CYCLES > ALIGN_CYCLES ? (SETTLE_CYCLES > NARROW_CYCLES ? SETTLE_CYCLES : NARROW_CYCLES)
                          : (ALIGN_CYCLES > NARROW_CYCLES ? ALIGN_CYCLES : NARROW_CYCLES);
  localparam int WAIT_BITS = $clog2(LONGEST + 1);

  state_t state, state_next;
  logic [WAIT_BITS-1:0] wait_count;

  always_comb begin
    state_next = state;
    case (state)
      SETTLE:  if (wait_count == WAIT_BITS'(SETTLE_CYCLES - 1)) state_next = ALIGN;
      ALIGN:   if (wait_count == WAIT_BITS'(ALIGN_CYCLES - 1)) state_next = ACQUIRE;
      ACQUIRE: if (locked) state_next = NARROW;
      NARROW:  if (!locked) state_next = ACQUIRE;
               else if (wait_count == WAIT_BITS'(NARROW_CYCLES - 1)) state_next = TRACK;
      TRACK:   if (!locked) state_next = ACQUIRE;
      default: state_next = SETTLE;
    endcase
  end

  // outputs are registered so the divider reset and code lines never glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SETTLE;
      wait_count <= '0;
      band <= '0;
      mmd_rst <= 1'b1;
      loop_closed <= 1'b0;
      gear <= 2'd0;
      tracking <= 1'b0;
    end else begin
      state <= state_next;
      wait_count <= state_next != state || state_next == ACQUIRE || state_next == TRACK ? '0 : wait_count + 1'b1;
      if (state == SETTLE)
        band <= preset_band;
      mmd_rst <= state_next == SETTLE;
      loop_closed <= state_next == ACQUIRE || state_next == NARROW || state_next == TRACK;
      gear <= state_next == TRACK ? 2'd2 : state_next == NARROW ? 2'd1 : 2'd0;
      tracking <= state_next == TRACK;
    end
  end

endmodule
