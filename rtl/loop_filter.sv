module loop_filter #(
  parameter int CODE_BITS = 6,
  parameter int FRACTION = 10,
  parameter int GAIN_BITS = FRACTION + 3,
  parameter int SLEW_CYCLES = 32,
  parameter int HOP_SLEW_CYCLES = 64,
  parameter int QUIET_CYCLES = 8
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          load,
  input  logic                          enable,
  input  logic [1:0]                    gear,
  input  logic                          early,
  input  logic                          long_run,
  input  logic [CODE_BITS-1:0]          preset,
  input  logic [GAIN_BITS-1:0]          proportional_acquire,
  input  logic [GAIN_BITS-1:0]          integral_acquire,
  input  logic [GAIN_BITS-1:0]          proportional_narrow,
  input  logic [GAIN_BITS-1:0]          integral_narrow,
  input  logic [GAIN_BITS-1:0]          proportional_track,
  input  logic [GAIN_BITS-1:0]          integral_track,
  input  logic                          hop,
  input  logic [CODE_BITS+FRACTION:0]   hop_shift,
  output logic [CODE_BITS+FRACTION-1:0] code,
  output logic [CODE_BITS+FRACTION-1:0] average_code,
  output logic                          slewed,
  output logic                          holding
);

  localparam int WIDTH = CODE_BITS + FRACTION;
  localparam int AVERAGE_SHIFT = 5;
  localparam int SUM_BITS = WIDTH + 2;
  localparam int SLEW_BITS = $clog2(SLEW_CYCLES + HOP_SLEW_CYCLES + 1);
  localparam logic signed [SUM_BITS-1:0] TOP = (1 <<< WIDTH) - 1;
  localparam logic signed [SUM_BITS+AVERAGE_SHIFT-1:0] AVERAGE_TOP = (1 <<< (WIDTH + AVERAGE_SHIFT)) - 1;

  logic [WIDTH-1:0] integral, integral_next;
  logic [WIDTH+AVERAGE_SHIFT-1:0] average;
  logic [1:0] gear_before;
  logic shift;
  logic started, early_before, integrating, integrate, quiet;
  logic [SLEW_BITS-1:0] slew_count, slew_limit;
  logic [GAIN_BITS-1:0] proportional_gain, integral_gain;
  logic signed [SUM_BITS-1:0] integral_step, proportional_step, integral_sum, code_sum, hopped;
  logic signed [SUM_BITS+AVERAGE_SHIFT-1:0] average_sum;

  function automatic logic [WIDTH-1:0] clamp(input logic signed [SUM_BITS-1:0] value);
    if (value < 0)
      return '0;
    else if (value > TOP)
      return TOP[WIDTH-1:0];
    else
      return value[WIDTH-1:0];
  endfunction

  always_comb begin
    case (gear)
      2'd0: begin
        proportional_gain = proportional_acquire;
        integral_gain = integral_acquire;
      end
      2'd1: begin
        proportional_gain = proportional_narrow;
        integral_gain = integral_narrow;
      end
      default: begin
        proportional_gain = proportional_track;
        integral_gain = integral_track;
      end
    endcase
  end

  // the integral waits for the first sign change after closure, or SLEW_CYCLES, so that slewing out the
  // phase error left by realignment does not wind it up into a frequency error. A hop drags the phase
  // while the ring supply settles, so there the integral waits for the first sign change once the
  // drag has set in, after QUIET_CYCLES, for HOP_SLEW_CYCLES, or until a run of one sign says that the drag is a
  // band step that the hop's shift missed
  assign quiet = holding && slew_count < SLEW_BITS'(QUIET_CYCLES);
  assign slew_limit = holding ? SLEW_BITS'(HOP_SLEW_CYCLES) : SLEW_BITS'(SLEW_CYCLES);
  assign integrate = integrating || started && early != early_before && !quiet || slew_count == slew_limit
                     || holding && long_run;

  // early means the dco is fast, so both paths step down
  assign integral_step = !integrate ? '0 :
                         early ? -$signed(SUM_BITS'(integral_gain)) : $signed(SUM_BITS'(integral_gain));
  assign proportional_step = early ? -$signed(SUM_BITS'(proportional_gain)) : $signed(SUM_BITS'(proportional_gain));
  assign integral_sum = $signed(SUM_BITS'(integral)) + integral_step;
  assign integral_next = clamp(integral_sum);
  assign code_sum = $signed(SUM_BITS'(integral_next)) + proportional_step;

  assign code = enable ? clamp(code_sum) : integral;
  assign average_code = average[WIDTH+AVERAGE_SHIFT-1:AVERAGE_SHIFT];

  // a band hop moves the integral and the average together, so the hop's own step never reaches
  // the average that the next gear shift loads
  always_comb begin
    hopped = $signed(SUM_BITS'(integral_next)) + $signed(hop_shift);
    average_sum = $signed((SUM_BITS + AVERAGE_SHIFT)'(average)) + $signed((SUM_BITS + AVERAGE_SHIFT)'(code))
                  - $signed((SUM_BITS + AVERAGE_SHIFT)'(average >> AVERAGE_SHIFT));
    if (hop)
      average_sum = average_sum + ((SUM_BITS + AVERAGE_SHIFT)'($signed(hop_shift)) <<< AVERAGE_SHIFT);
  end

  // each narrower gear starts its integral from the averaged code. In a wide gear's limit cycle the
  // proportional steps are unevenly split between early and late, so the integral alone can sit an LSB
  // away from the code that matches the reference, which a narrow integral takes long to remove
  assign shift = gear > gear_before;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral <= '0;
      average <= '0;
      gear_before <= 2'd0;
      started <= 1'b0;
      early_before <= 1'b0;
      integrating <= 1'b0;
      slew_count <= '0;
      slewed <= 1'b0;
      holding <= 1'b0;
    end else begin
      gear_before <= gear;
      if (load) begin
        integral <= {preset, {FRACTION{1'b0}}};
        average <= {preset, {FRACTION + AVERAGE_SHIFT{1'b0}}};
        started <= 1'b0;
        integrating <= 1'b0;
        slew_count <= '0;
        slewed <= 1'b0;
        holding <= 1'b0;
      end else if (enable) begin
        early_before <= early;
        slewed <= slewed || integrate;
        if (hop) begin
          started <= 1'b0;
          integrating <= 1'b0;
          holding <= 1'b1;
          slew_count <= '0;
        end else begin
          started <= 1'b1;
          integrating <= integrate;
          if (integrate)
            holding <= 1'b0;
          else
            slew_count <= slew_count + 1'b1;
        end

        if (hop)
          integral <= clamp(hopped);
        else
          integral <= shift ? average_code : integral_next;

        // the average leaves out the slews, whose runs of one sign say nothing of the frequency
        if (!integrate && !hop)
          average <= average;
        else if (average_sum < 0)
          average <= '0;
        else if (average_sum > AVERAGE_TOP)
          average <= AVERAGE_TOP[WIDTH+AVERAGE_SHIFT-1:0];
        else
          average <= average_sum[WIDTH+AVERAGE_SHIFT-1:0];
      end
    end
  end

endmodule
