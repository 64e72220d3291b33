module loop_filter #(
  parameter int CODE_BITS = 6,
  parameter int FRACTION = 10,
  parameter int GAIN_BITS = FRACTION + 3,
  parameter int SLEW_CYCLES = 32,
  parameter int HOP_SLEW_CYCLES = 64,
  parameter int QUIET_CYCLES = 8,
  parameter int MEAN_CYCLES = 32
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
  output logic                          holding,
  output logic                          handover_ready,
  // the delta-sigma modulator's carried fraction, so that a window's mean is that of the fine codes applied
  input  logic [FRACTION-1:0]           residue
);

  localparam int WIDTH = CODE_BITS + FRACTION;
  localparam int AVERAGE_SHIFT = 5;
  localparam int SUM_BITS = WIDTH + 2;
  localparam int SLEW_BITS = $clog2(SLEW_CYCLES + HOP_SLEW_CYCLES + 1);
  localparam logic signed [SUM_BITS-1:0] TOP = (1 <<< WIDTH) - 1;
  localparam logic signed [SUM_BITS+AVERAGE_SHIFT-1:0] AVERAGE_TOP = (1 <<< (WIDTH + AVERAGE_SHIFT)) - 1;
  // a window of whole limit cycles holds MEAN_CYCLES to 4 * MEAN_CYCLES - 1 cycles
  localparam int COUNT_BITS = $clog2(4 * MEAN_CYCLES);
  localparam int WINDOW_BITS = WIDTH + COUNT_BITS;
  localparam int DIVIDE_STEPS = WIDTH / 2;

  logic [WIDTH-1:0] integral, integral_next;
  logic [WIDTH+AVERAGE_SHIFT-1:0] average;
  logic [1:0] gear_before;
  logic shift;
  logic started, early_before, integrating, integrate, quiet;
  logic [SLEW_BITS-1:0] slew_count, slew_limit;
  logic [GAIN_BITS-1:0] proportional_gain, integral_gain;
  logic signed [SUM_BITS-1:0] integral_step, proportional_step, integral_sum, code_sum, hopped;
  logic signed [SUM_BITS+AVERAGE_SHIFT-1:0] average_sum;
  logic changed, turn, turned, window_open, dividing, mean_valid;
  logic [COUNT_BITS-1:0] window_count, divisor;
  logic [WINDOW_BITS-1:0] window_sum, rounded;
  logic [WIDTH-1:0] dividend;
  logic [COUNT_BITS-1:0] remainder, remainder_half, remainder_next;
  logic [WIDTH-1:0] quotient, mean_code, handover_code;
  logic [$clog2(DIVIDE_STEPS + 1)-1:0] divide_steps;
  logic quotient_high, quotient_low;

  // one step of a restoring division: the remainder takes the next dividend bit and gives back the divisor
  // where it can
  function automatic logic [COUNT_BITS:0] divide_step(input logic [COUNT_BITS-1:0] rest, input logic bit_in,
                                                      input logic [COUNT_BITS-1:0] by);
    logic [COUNT_BITS:0] trial;
    trial = {rest, bit_in};
    if (trial >= {1'b0, by})
      return {1'b1, COUNT_BITS'(trial - {1'b0, by})};
    else
      return {1'b0, trial[COUNT_BITS-1:0]};
  endfunction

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

  // Each narrower gear starts its integral from the code that matched the reference in the gear before. In a
  // gear's limit cycle the proportional steps are unevenly split between early and late wherever the integral is
  // off, so the integral alone can sit a fraction of an LSB away from that code, and the narrow gears' integrals
  // take long to remove it. Over whole limit cycles, from one turn of the decisions from late to early to a later
  // one, the spine end returns to where it was, so the mean code there is the code that matches the reference
  // whatever the split. The mean is taken over the last window of at least MEAN_CYCLES cycles that the gear
  // finished, by a restoring division two bits a cycle; before the first one the exponential average stands in.
  // The spine end at each turn lies anywhere within one cycle's step of the reference, and the fine code that the
  // ring gets is whole, so a step is up to one LSB-cycle and the mean is off by up to one LSB over the window's
  // cycles: 32 cycles keep it within 0.03 LSB, where the tracking gear's proportional step (0.04 LSB) ends the
  // entry's run within a few cycles (16-cycle windows read up to 0.07 LSB off in the logic bench's preset runs at
  // the tt fit, and the run that followed shifted the gear). The modulator's carried fraction at the window's two
  // ends makes the sum that of the whole codes applied.
  // The sequencer shifts into the tracking gear at a sign change once the mean is ready, where the spine end is
  // near the reference.
  assign shift = gear > gear_before;
  assign changed = gear != gear_before;
  assign turn = started && early && !early_before;
  assign handover_code = mean_valid ? mean_code : average_code;
  assign handover_ready = mean_valid && started && early != early_before;
  assign rounded = window_sum - WINDOW_BITS'(residue) + WINDOW_BITS'(window_count >> 1);
  assign {quotient_high, remainder_half} = divide_step(remainder, dividend[WIDTH-1], divisor);
  assign {quotient_low, remainder_next} = divide_step(remainder_half, dividend[WIDTH-2], divisor);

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
      window_open <= 1'b0;
      turned <= 1'b0;
      window_count <= '0;
      window_sum <= '0;
      dividing <= 1'b0;
      divide_steps <= '0;
      divisor <= '0;
      dividend <= '0;
      remainder <= '0;
      quotient <= '0;
      mean_valid <= 1'b0;
      mean_code <= '0;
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
        window_open <= 1'b0;
        turned <= 1'b0;
        dividing <= 1'b0;
        mean_valid <= 1'b0;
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
          integral <= shift ? handover_code : integral_next;

        // windows of whole limit cycles in this gear, from a turn to the first turn at least MEAN_CYCLES later,
        // closed by a slew, a hop or a gear change, or when one grows past its count. The gear's first turn opens
        // none: the spine end there still swings by the wider gear's steps, ten picoseconds in the acquisition
        // gear against two in the narrowing gear, and a window from it reads a tenth of an LSB off.
        if (changed || hop || !integrate) begin
          window_open <= 1'b0;
          turned <= 1'b0;
        end else if (turn && !turned) begin
          turned <= 1'b1;
        end else if (turn && (!window_open || window_count >= COUNT_BITS'(MEAN_CYCLES))) begin
          window_open <= 1'b1;
          window_sum <= WINDOW_BITS'(code) + WINDOW_BITS'(residue);
          window_count <= COUNT_BITS'(1);
        end else if (window_open) begin
          window_open <= window_count != '1;
          window_sum <= window_sum + WINDOW_BITS'(code);
          window_count <= window_count + 1'b1;
        end

        // the window's mean, rounded: the top COUNT_BITS of the sum lie below the count, since the mean fits
        // WIDTH bits, and each step brings down two more
        if (changed || hop) begin
          dividing <= 1'b0;
          mean_valid <= 1'b0;
        end else if (turn && window_open && window_count >= COUNT_BITS'(MEAN_CYCLES) && !dividing) begin
          dividing <= 1'b1;
          divide_steps <= '0;
          divisor <= window_count;
          {remainder, dividend} <= rounded;
          quotient <= '0;
        end else if (dividing) begin
          remainder <= remainder_next;
          dividend <= dividend << 2;
          quotient <= {quotient[WIDTH-3:0], quotient_high, quotient_low};
          divide_steps <= divide_steps + 1'b1;
          if (divide_steps == $bits(divide_steps)'(DIVIDE_STEPS - 1)) begin
            dividing <= 1'b0;
            mean_valid <= 1'b1;
            mean_code <= {quotient[WIDTH-3:0], quotient_high, quotient_low};
          end
        end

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
