module sequencer #(
  parameter int BAND_BITS = 5,
  parameter int COUNT_BITS = 13,
  parameter int STEP_BITS = 14,
  parameter int NUMERATOR_BITS = 22,
  parameter int SETTLE_CYCLES = 8,
  parameter int START_CYCLES = 16,
  parameter int BAND_SETTLE_CYCLES = 20,
  parameter int SEARCH_CYCLES = 256,
  parameter int COUNT_CYCLES = 1024,
  parameter int LOAD_CYCLES = 3,
  parameter int ALIGN_CYCLES = 2,
  parameter int SHORTEST_NARROW = 16,
  parameter int HOP_CYCLES = 64,
  parameter int HANDOVER_WAIT = 96,
  parameter int LOW_CODE = 16,
  parameter int HIGH_CODE = 48,
  parameter int MIDDLE_CODE = 32,
  parameter int SMALLEST_SPAN = 12,
  parameter int GAIN_STEPS = 6,
  parameter int INITIAL_BAND = 16,
  parameter int INITIAL_RATIO = 16,
  parameter int INITIAL_WINDOW = 1,
  parameter int INITIAL_NARROW = 0
) (
  input  logic                      clk,
  input  logic                      rst_n,

  input  logic                      restart,
  input  logic                      skip_search,
  input  logic                      skip_span,
  input  logic                      skip_steps,
  input  logic                      count_preset,
  input  logic [4:0]                ratio_setting,
  input  logic [BAND_BITS-1:0]      stored_band,
  input  logic [5:0]                stored_fine,
  input  logic [7:0]                stored_span,
  input  logic [1:0]                window_setting,
  input  logic [1:0]                narrow_setting,

  input  logic [COUNT_BITS-1:0]     count,
  input  logic                      locked,
  input  logic                      slipped,
  input  logic                      hop,
  input  logic                      hop_up,
  input  logic                      holding,
  input  logic [STEP_BITS-1:0]      learned_step,
  input  logic [STEP_BITS-1:0]      step_up,
  input  logic [STEP_BITS-1:0]      step_down,
  input  logic [5:0]                average_fine,
  input  logic                      long_run,
  input  logic                      handover_ready,
  input  logic                      window_end,
  input  logic [7:0]                window_early,
  input  logic [NUMERATOR_BITS-1:0] gain_numerator,
  input  logic [7:0]                gain_head,

  output logic [BAND_BITS-1:0]      band,
  output logic [BAND_BITS-1:0]      home,
  output logic [5:0]                fine_code,
  output logic [4:0]                ratio,
  output logic [1:0]                lock_window,
  output logic                      mmd_rst,
  output logic                      loop_closed,
  output logic [1:0]                gear,
  output logic                      tracking,
  output logic                      calibrated,
  output logic                      failed,

  output logic [NUMERATOR_BITS-1:0] quotient,
  output logic                      store_gain,
  output logic                      store_band,
  output logic                      store_fine,
  output logic [5:0]                fine_value,
  output logic                      store_span,
  output logic [7:0]                span_value,
  output logic                      store_up,
  output logic [STEP_BITS-1:0]      up_value,
  output logic                      store_down,
  output logic [STEP_BITS-1:0]      down_value,
  output logic                      hop_start,
  output logic                      hopped,
  output logic                      learn,
  output logic                      bias_start
);

  typedef enum logic [3:0] {
    SETTLE, SEARCH, FINE_LOW, FINE_HIGH, STEP_UP, STEP_DOWN, MIDDLE, COMPUTE,
    LOAD, ALIGN, ACQUIRE, NARROW, TRACK, HOP, FAIL
  } state_t;

  typedef enum logic [1:0] {GAIN, UP, DOWN, PRESET} job_t;

  localparam logic [BAND_BITS-1:0] TOP = '1;
  localparam logic [BAND_BITS-1:0] FIRST_TRIAL = BAND_BITS'(1) << (BAND_BITS - 1);
  localparam int WAIT_BITS = $clog2(HOP_CYCLES + (SHORTEST_NARROW << 3) + HANDOVER_WAIT + SETTLE_CYCLES + ALIGN_CYCLES
                                   + 1);
  localparam int STEP_STEPS = NUMERATOR_BITS;
  localparam int PRESET_STEPS = COUNT_BITS + $clog2(HIGH_CODE - LOW_CODE) + 1;

  state_t state, state_next;
  job_t job;
  logic [WAIT_BITS-1:0] wait_count, narrow_cycles;
  logic [1:0] narrow_length;
  logic [COUNT_BITS-1:0] low_count, up_count, down_count, middle_count, short_target, long_target;
  logic up_counted, down_counted, middle_counted, middle_alone, middle_short, gain_ready, searched;
  logic hop_pending, hop_direction, learning, run_seen, learn_point, window_balanced, last_balanced, balanced_before;
  logic [7:0] early_before, early_second, early_third;
  logic [1:0] span_windows;
  logic [8:0] window_length, window_early_twice, window_imbalance;
  logic window_even, track_window, armed, run_shift, disturbed, disturbed_next, settled, returning, handed_over;
  logic [1:0] disturbed_windows;
  logic step_close, clamped, clamp_up, clamp_blocked, clamp_moved, clamp_moved_up;
  logic [9:0] span_length, span_early;
  logic [10:0] imbalance;
  logic [STEP_BITS-1:0] counted_step;
  logic [STEP_BITS-1:0] step_difference;

  logic window_start, window_long, window_done;
  logic ring_stopped;
  logic [$clog2(START_CYCLES)-1:0] start_count;
  logic [COUNT_BITS-1:0] window_result;
  logic [COUNT_BITS:0] span_difference;

  logic search_start, search_counting, search_done, search_failed, search_too_slow;
  logic [BAND_BITS-1:0] search_trial, search_chosen;

  logic divide_start, divide_busy, divide_done;
  logic [NUMERATOR_BITS-1:0] numerator, step_numerator_value, preset_numerator;
  logic [$clog2(NUMERATOR_BITS+1)-1:0] divide_steps;
  logic [5:0] preset_fine;
  logic [STEP_BITS-1:0] step_result;
  logic lost, more, span_short;
  logic [BAND_BITS-1:0] next_home;
  state_t first_step;
  job_t job_after;

  assign short_target = COUNT_BITS'(SEARCH_CYCLES) * COUNT_BITS'(ratio[4:2]);
  assign long_target = COUNT_BITS'(COUNT_CYCLES) * COUNT_BITS'(ratio[4:2]);
  assign narrow_cycles = WAIT_BITS'(SHORTEST_NARROW) << (returning && narrow_length < 2'd2 ? 2'd2 : narrow_length);

  count_window #(
    .COUNT_BITS(COUNT_BITS),
    .SETTLE_CYCLES(BAND_SETTLE_CYCLES),
    .SHORT_CYCLES(SEARCH_CYCLES),
    .LONG_CYCLES(COUNT_CYCLES)
  ) count_window (
    .clk(clk),
    .rst_n(rst_n),
    .start(window_start),
    .cancel(restart),
    .long(window_long),
    .count(count),
    .done(window_done),
    .result(window_result)
  );

  band_search #(
    .COUNT_BITS(COUNT_BITS),
    .BAND_BITS(BAND_BITS)
  ) band_search (
    .clk(clk),
    .rst_n(rst_n),
    .start(search_start),
    .step(window_done && state == SEARCH),
    .count(window_result),
    .target(short_target),
    .trial(search_trial),
    .counting(search_counting),
    .done(search_done),
    .failed(search_failed),
    .too_slow(search_too_slow),
    .chosen(search_chosen)
  );

  freq_preset #(
    .COUNT_BITS(COUNT_BITS),
    .NUMERATOR_BITS(NUMERATOR_BITS),
    .SPAN_CODES(HIGH_CODE - LOW_CODE),
    .MIDDLE(MIDDLE_CODE),
    .SHORT_SHIFT($clog2(COUNT_CYCLES / SEARCH_CYCLES)),
    .STEPS(PRESET_STEPS)
  ) freq_preset (
    .target(middle_short ? short_target : long_target),
    .count(middle_count),
    .short(middle_short),
    .span(stored_span),
    .quotient(quotient),
    .numerator(preset_numerator),
    .fine(preset_fine)
  );

  // band steps in 1/256 LSB: the count difference to a neighbour over the counted span, rounded
  function automatic logic [NUMERATOR_BITS-1:0] step_numerator(input logic [COUNT_BITS-1:0] neighbour,
                                                               input logic [COUNT_BITS-1:0] middle,
                                                               input logic [7:0] span);
    logic signed [COUNT_BITS:0] difference;
    logic [7:0] size;
    difference = $signed({1'b0, neighbour}) - $signed({1'b0, middle});
    size = difference < 0 ? 8'd0 : difference > 255 ? 8'd255 : difference[7:0];
    return NUMERATOR_BITS'(size) * NUMERATOR_BITS'((HIGH_CODE - LOW_CODE) * 256) + NUMERATOR_BITS'(span >> 1);
  endfunction

  assign step_numerator_value = job == UP ? step_numerator(up_count, middle_count, stored_span)
                                          : step_numerator(middle_count, down_count, stored_span);
  assign step_result = quotient >= NUMERATOR_BITS'(1 << STEP_BITS) ? '1 : quotient[STEP_BITS-1:0];

  always_comb begin
    case (job)
      GAIN: begin
        numerator = gain_numerator;
        divide_steps = ($bits(divide_steps))'(GAIN_STEPS);
      end
      UP, DOWN: begin
        numerator = step_numerator_value;
        divide_steps = ($bits(divide_steps))'(STEP_STEPS);
      end
      default: begin
        numerator = preset_numerator;
        divide_steps = ($bits(divide_steps))'(PRESET_STEPS);
      end
    endcase
  end

  divider #(
    .NUMERATOR_BITS(NUMERATOR_BITS)
  ) divider (
    .clk(clk),
    .rst_n(rst_n),
    .start(divide_start),
    .numerator(numerator),
    .steps(divide_steps),
    .denominator(stored_span),
    .head(job == GAIN ? gain_head : 8'd0),
    .busy(divide_busy),
    .done(divide_done),
    .quotient(quotient)
  );

  // divisions after the counts: the gain always, then each band step counted, then the preset
  always_comb begin
    more = 1'b1;
    if (job == GAIN && up_counted)
      job_after = UP;
    else if ((job == GAIN || job == UP) && down_counted)
      job_after = DOWN;
    else if (job != PRESET && middle_counted)
      job_after = PRESET;
    else begin
      job_after = job;
      more = 1'b0;
    end
  end

  // next state
  assign lost = (state == NARROW || state == TRACK || state == HOP) && (slipped || !locked);

  // A run of 32 same-sign decisions in the narrowing or tracking gear is a supply or frequency step that only the
  // acquisition gear can follow, so the loop shifts straight into it, with the lock flag kept and no preset. The
  // shift is armed where the acquisition gear steps to the narrowing gear, where the narrowing gear hands over to
  // tracking on the mean of whole limit cycles, and by a balanced lock window lying wholly in the tracking gear,
  // because the settling of a gear can give runs of 32 itself. A slip, a restart, an open loop or the shift itself
  // disarms it, and a hop leaves it as it was, though a run inside the hop belongs to the hop's hold.
  assign window_length = 9'(16) << lock_window;
  assign window_early_twice = {window_early, 1'b0};
  assign window_imbalance = window_early_twice > window_length ? window_early_twice - window_length
                                                                : window_length - window_early_twice;
  assign window_even = window_end && window_imbalance <= window_length >> 2;
  assign run_shift = armed && long_run && (state == NARROW || state == TRACK) && !lost && !hop;

  // The loop returns once two windows that started in the acquisition gear have balanced in a row, as at closure,
  // and the narrowing gear then lasts at least 64 cycles. After a 16-cycle one the tracking integral can start
  // 0.2 LSB off, which the tracking gear turns into another run of 32.
  assign settled = disturbed && disturbed_windows == 2'd2 && window_even;

  // The narrowing gear lasts its cycles and then hands over to the tracking gear at the first sign change once the
  // loop filter holds the mean code of whole limit cycles in it, so that the tracking gear starts at the code that
  // matches the reference with the spine end near it. The narrowing gear follows an error of a fraction of an LSB
  // within a few cycles, so it is armed from its start, at lock and at the return from the disturbance gear: a
  // supply step during the return's narrowing gear (which on transistors at ss_hot came 60 cycles into it) would
  // otherwise walk the spine end past a slip. The hand-over with the mean keeps the tracking gear armed; a
  // narrowing gear that finds no whole limit cycle within HANDOVER_WAIT cycles more hands over its averaged code,
  // unarmed.
  assign handed_over = wait_count >= narrow_cycles - 1'b1
                       && (handover_ready || wait_count == narrow_cycles - 1'b1 + WAIT_BITS'(HANDOVER_WAIT));

  assign span_difference = {1'b0, window_result} - {1'b0, low_count};
  assign span_value = span_difference > 255 ? 8'd255 : span_difference[7:0];

  // first count at the chosen band once the fine step is known: its neighbours, the preset alone, or none
  always_comb begin
    if (skip_steps && count_preset)
      first_step = MIDDLE;
    else if (skip_steps)
      first_step = COMPUTE;
    else if (next_home != TOP)
      first_step = STEP_UP;
    else
      first_step = STEP_DOWN;
  end

  // A preset that would close the loop on a fine rail could never hold it there, and a slip would bring it back to
  // the same preset, so the home band moves one band towards the target and the preset is counted again. At the
  // end band, or straight back to the band that a move has just left, the target is out of reach.
  assign clamped = job == PRESET && middle_counted && (preset_fine == 6'd63 || preset_fine == 6'd0);
  assign clamp_up = preset_fine == 6'd63;
  assign clamp_blocked = (clamp_up ? home == TOP : home == '0) || clamp_moved && clamp_moved_up != clamp_up;

  assign next_home = state == SEARCH ? search_chosen : state == SETTLE ? stored_band
                   : state == COMPUTE && clamped && !clamp_blocked ? (clamp_up ? home + 1'b1 : home - 1'b1) : home;
  assign span_short = span_difference[COUNT_BITS] || span_difference < (COUNT_BITS + 1)'(SMALLEST_SPAN);

  // A stopped ring, as a brown-out leaves it with the bias's gate at the supply, counts fewer than one edge of the
  // counting tap (a quarter of the ring's rate) a reference cycle, a ring below 1 GHz, where the lowest band starts
  // at 2.27 GHz or more at every corner (ring bench). Such a count starts the bias again and the calibration from
  // its settling.
  assign ring_stopped = window_done && window_result < (window_long ? COUNT_BITS'(COUNT_CYCLES) : COUNT_BITS'(SEARCH_CYCLES))
                        && (state == SEARCH || state == FINE_LOW || state == FINE_HIGH || state == STEP_UP
                            || state == STEP_DOWN || state == MIDDLE);

  // the band steps are differences against the middle count, so it takes their long window only beside them
  assign middle_alone = state != STEP_UP && state != STEP_DOWN;

  always_comb begin
    state_next = state;
    case (state)
      // a stored span below the smallest that a count accepts would put every preset on a rail
      SETTLE:
        if (!bias_start && wait_count >= WAIT_BITS'(SETTLE_CYCLES - 1) && gain_ready) begin
          if (skip_span && stored_span < 8'(SMALLEST_SPAN))
            state_next = FAIL;
          else if (!skip_search)
            state_next = SEARCH;
          else if (!skip_span)
            state_next = FINE_LOW;
          else if (!skip_steps || count_preset)
            state_next = first_step;
          else
            state_next = ALIGN;
        end
      SEARCH:
        if (search_done) begin
          if (search_failed)
            state_next = FAIL;
          else if (!skip_span)
            state_next = FINE_LOW;
          else
            state_next = first_step;
        end
      FINE_LOW:
        if (window_done)
          state_next = FINE_HIGH;
      FINE_HIGH:
        if (window_done) begin
          if (span_short)
            state_next = FAIL;
          else
            state_next = first_step;
        end
      STEP_UP:
        if (window_done) begin
          if (home != '0)
            state_next = STEP_DOWN;
          else
            state_next = MIDDLE;
        end
      STEP_DOWN:
        if (window_done)
          state_next = MIDDLE;
      MIDDLE:
        if (window_done)
          state_next = COMPUTE;
      COMPUTE:
        if (divide_done && !more) begin
          if (!clamped)
            state_next = LOAD;
          else if (clamp_blocked)
            state_next = FAIL;
          else
            state_next = MIDDLE;
        end
      // the preset takes two edges through the filter and the modulator, so the divider stays in reset until
      // the fine lines carry it
      LOAD:
        if (wait_count == WAIT_BITS'(LOAD_CYCLES - 1))
          state_next = ALIGN;
      ALIGN:
        if (wait_count == WAIT_BITS'(ALIGN_CYCLES - 1))
          state_next = ACQUIRE;
      // the hop is taken in every closed gear, so that a code pushed towards a rail out of tracking changes band
      // rather than slipping back to a preset in the same band
      ACQUIRE:
        if (slipped)
          state_next = MIDDLE;
        else if (locked && (!disturbed || settled))
          state_next = NARROW;
        else if (hop)
          state_next = HOP;
      NARROW, TRACK, HOP:
        if (lost) begin
          if (slipped)
            state_next = MIDDLE;
          else
            state_next = ACQUIRE;
        end else if (state != HOP && hop) begin
          state_next = HOP;
        end else if (run_shift) begin
          state_next = ACQUIRE;
        end else if (state == NARROW && handed_over) begin
          state_next = TRACK;
        end else if (state == HOP && wait_count == WAIT_BITS'(HOP_CYCLES - 1)) begin
          state_next = NARROW;
        end
      default: ;
    endcase
    if (restart || ring_stopped)
      state_next = SETTLE;
  end

  assign hop_start = state != HOP && state_next == HOP;
  assign disturbed_next = state_next == ACQUIRE && (run_shift || disturbed && locked);

  // The step of a hop is learned where the loop shifts into the tracking gear after it. It is kept only if the four
  // lock windows that ended last before the hop's edge balanced, by the lock detector's test over their sum (early
  // and late within a quarter of the decisions; the tracking gear's limit cycle wanders so that one window reads 8
  // to 23 early of 32 and a pair 21 of 64 in the logic bench's learning case at the tt fit), no run of same-sign decisions as long as a disturbance gives was seen between the end of the hop's
  // hold and the shift, and it lies within a tenth of the step that the hop used. After the hop the windows are not
  // judged by their balance: a stored step that is off, which learning is there to correct, unbalances them itself
  // until the tracking integral has taken up the error. In the acquisition and narrowing gears of the hop a wrong
  // step of a few LSB is followed within a few cycles, so a run of 32 there is a supply or frequency step, which
  // moves the averaged code by more than the band step; no step is learned from it, and the step of the last clean
  // hop, or the counted one, stays. The fine register takes the averaged code at the shift either way.
  assign span_length = 10'(64) << lock_window;
  assign span_early = 10'(window_early) + 10'(early_before) + 10'(early_second) + 10'(early_third);
  assign imbalance = {span_early, 1'b0} > 11'(span_length) ? {span_early, 1'b0} - 11'(span_length)
                                                           : 11'(span_length) - {span_early, 1'b0};
  assign window_balanced = span_windows == 2'd3 && imbalance <= 11'(span_length >> 2);
  assign learn_point = learning && state == NARROW && state_next == TRACK;

  // band search
  assign search_start = state != SEARCH && state_next == SEARCH;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      searched <= 1'b0;
    else
      searched <= state == SEARCH && window_done;
  end

  // counts and divisions
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      job <= GAIN;
      gain_ready <= 1'b0;
      low_count <= '0;
      up_count <= '0;
      down_count <= '0;
      middle_count <= '0;
      up_counted <= 1'b0;
      down_counted <= 1'b0;
      middle_counted <= 1'b0;
      divide_start <= 1'b1;
    end else begin
      divide_start <= 1'b0;
      if (restart || state_next == COMPUTE && state != COMPUTE) begin
        job <= GAIN;
        gain_ready <= 1'b0;
        divide_start <= 1'b1;
      end else if (divide_done) begin
        gain_ready <= gain_ready || job == GAIN;
        if (state == COMPUTE && more) begin
          job <= job_after;
          divide_start <= 1'b1;
        end
      end

      if (restart || state == COMPUTE && state_next != COMPUTE) begin
        up_counted <= 1'b0;
        down_counted <= 1'b0;
        middle_counted <= 1'b0;
      end else if (window_done) begin
        case (state)
          FINE_LOW: low_count <= window_result;
          STEP_UP: begin
            up_count <= window_result;
            up_counted <= 1'b1;
          end
          STEP_DOWN: begin
            down_count <= window_result;
            down_counted <= 1'b1;
          end
          MIDDLE: begin
            middle_count <= window_result;
            middle_counted <= 1'b1;
          end
          default: ;
        endcase
      end
    end
  end

  // A learned band step is kept only within a tenth of the step that the hop used
  assign counted_step = hop_direction ? step_up : step_down;
  assign step_difference = learned_step > counted_step ? learned_step - counted_step : counted_step - learned_step;
  assign step_close = (STEP_BITS + 4)'(step_difference) * (STEP_BITS + 4)'(10) <= (STEP_BITS + 4)'(counted_step);

  // register block updates
  always_comb begin
    store_gain = divide_done && job == GAIN;
    store_up = state == COMPUTE && divide_done && (job == UP || job == DOWN && !up_counted) || learn && step_close;
    store_down = state == COMPUTE && divide_done && (job == DOWN || job == UP && !down_counted) || learn && step_close;
    up_value = learn ? learned_step : step_result;
    down_value = learn ? learned_step : step_result;
    store_span = state == FINE_HIGH && window_done && state_next != FAIL && state_next != SETTLE;
  end

  // outputs and codes, registered so that no code line or divider reset glitches
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SETTLE;
      bias_start <= 1'b1;
      start_count <= '0;
      wait_count <= '0;
      band <= BAND_BITS'(INITIAL_BAND);
      fine_code <= 6'(MIDDLE_CODE);
      home <= BAND_BITS'(INITIAL_BAND);
      ratio <= 5'(INITIAL_RATIO);
      lock_window <= 2'(INITIAL_WINDOW);
      narrow_length <= 2'(INITIAL_NARROW);
      mmd_rst <= 1'b1;
      loop_closed <= 1'b0;
      gear <= 2'd0;
      tracking <= 1'b0;
      calibrated <= 1'b0;
      failed <= 1'b0;
      window_start <= 1'b0;
      window_long <= 1'b0;
      middle_short <= 1'b0;
      store_band <= 1'b0;
      store_fine <= 1'b0;
      hop_pending <= 1'b0;
      hop_direction <= 1'b0;
      learning <= 1'b0;
      hopped <= 1'b0;
      learn <= 1'b0;
      run_seen <= 1'b0;
      track_window <= 1'b0;
      armed <= 1'b0;
      disturbed <= 1'b0;
      disturbed_windows <= '0;
      returning <= 1'b0;
      last_balanced <= 1'b0;
      balanced_before <= 1'b0;
      early_before <= '0;
      early_second <= '0;
      early_third <= '0;
      span_windows <= '0;
      clamp_moved <= 1'b0;
      clamp_moved_up <= 1'b0;
      fine_value <= 6'(MIDDLE_CODE);
    end else begin
      state <= state_next;
      // The bias's fast start is high while reset is low and for START_CYCLES edges after, and again from a count
      // that reads a stopped ring; the settling counts from its fall.
      if (ring_stopped) begin
        bias_start <= 1'b1;
        start_count <= '0;
      end else if (bias_start) begin
        start_count <= start_count + 1'b1;
        bias_start <= start_count != $bits(start_count)'(START_CYCLES - 1);
      end
      wait_count <= state_next != state || restart || state == HOP && holding || state == SETTLE && bias_start
                    ? '0 : wait_count + 1'b1;
      mmd_rst <= state_next == SETTLE || state_next == COMPUTE || state_next == LOAD;
      loop_closed <= state_next == ACQUIRE || state_next == NARROW || state_next == TRACK || state_next == HOP;
      gear <= state_next == TRACK ? 2'd2 : state_next == NARROW ? 2'd1 : 2'd0;
      tracking <= state_next == TRACK;
      window_start <= 1'b0;
      store_band <= 1'b0;
      // the fine register takes the counted preset, and after a hop the averaged code once the loop tracks again,
      // so that a start from the stored codes closes near the lock code of the band in use
      store_fine <= state == COMPUTE && state_next == LOAD && middle_counted
                    || learn_point;
      if (state == COMPUTE && state_next == LOAD)
        fine_value <= preset_fine;
      else if (learn_point)
        fine_value <= average_fine;
      hopped <= 1'b0;
      learn <= learn_point && !run_seen && !long_run && balanced_before;

      if (state_next == SETTLE) begin
        ratio <= ratio_setting;
        lock_window <= window_setting;
        narrow_length <= narrow_setting;
        band <= stored_band;
        home <= stored_band;
        fine_code <= stored_fine;
        calibrated <= 1'b0;
        failed <= 1'b0;
      end

      // each count starts on the edge that sets its codes
      if (state_next != state && (state_next == SEARCH || state_next == FINE_LOW || state_next == FINE_HIGH
                                  || state_next == STEP_UP || state_next == STEP_DOWN || state_next == MIDDLE)) begin
        window_start <= 1'b1;
        window_long <= state_next != SEARCH && !(state_next == MIDDLE && middle_alone);
      end
      if (state_next == MIDDLE && state != MIDDLE)
        middle_short <= middle_alone;

      if (state == SEARCH && state_next != SEARCH && state_next != SETTLE) begin
        home <= search_chosen;
        store_band <= 1'b1;
      end
      if (state == COMPUTE && state_next == MIDDLE) begin
        home <= next_home;
        store_band <= 1'b1;
        clamp_moved <= 1'b1;
        clamp_moved_up <= clamp_up;
      end else if (state_next == SETTLE || state_next == TRACK) begin
        clamp_moved <= 1'b0;
      end

      case (state_next)
        SEARCH:
          if (state != SEARCH) begin
            band <= FIRST_TRIAL;
            fine_code <= 6'(MIDDLE_CODE);
          end else if (searched && search_counting) begin
            band <= search_trial;
            window_start <= 1'b1;
          end
        FINE_LOW: begin
          band <= next_home;
          fine_code <= 6'(LOW_CODE);
        end
        FINE_HIGH:
          fine_code <= 6'(HIGH_CODE);
        STEP_UP: begin
          band <= next_home + 1'b1;
          fine_code <= 6'(MIDDLE_CODE);
        end
        STEP_DOWN: begin
          band <= next_home - 1'b1;
          fine_code <= 6'(MIDDLE_CODE);
        end
        MIDDLE: begin
          band <= next_home;
          fine_code <= 6'(MIDDLE_CODE);
        end
        COMPUTE:
          band <= next_home;
        LOAD:
          if (state == COMPUTE)
            fine_code <= middle_counted ? preset_fine : stored_fine;
        ALIGN:
          if (state == LOAD || state == SETTLE)
            calibrated <= 1'b1;
        FAIL:
          if (state != FAIL) begin
            failed <= 1'b1;
            band <= next_home;
            if (state == COMPUTE)
              fine_code <= preset_fine;
            else if (state != SEARCH)
              fine_code <= 6'(MIDDLE_CODE);
            else if (search_too_slow)
              fine_code <= 6'd63;
            else
              fine_code <= 6'd0;
          end
        default: ;
      endcase

      // learning runs from the hop to the shift into the tracking gear, through a disturbance, and ends where the
      // loop leaves the closed gears
      if (hop_start)
        learning <= 1'b1;
      else if (state_next != NARROW && state_next != HOP && !disturbed_next)
        learning <= 1'b0;

      // disturbance gear, with the windows since the shift counted from the first that starts after it
      track_window <= state_next == TRACK && (track_window || window_end);
      if (!locked || run_shift)
        armed <= 1'b0;
      else if (state == NARROW && state_next == TRACK)
        armed <= handover_ready;
      else if (state == ACQUIRE && state_next == NARROW || state == TRACK && track_window && window_even)
        armed <= 1'b1;
      disturbed <= disturbed_next;
      returning <= state_next == NARROW && (returning || disturbed);
      if (!disturbed_next)
        disturbed_windows <= '0;
      else if (window_end && disturbed_windows == '0)
        disturbed_windows <= 2'd1;
      else if (window_end)
        disturbed_windows <= window_even ? disturbed_windows + 1'b1 : 2'd1;
      if (hop_start)
        run_seen <= 1'b0;
      else if (long_run && !holding)
        run_seen <= 1'b1;
      // window_balanced judges a window with the three before it, whose tallies early_before, early_second and
      // early_third keep, once three have ended since closure
      if (window_end) begin
        early_before <= window_early;
        early_second <= early_before;
        early_third <= early_second;
      end
      if (!loop_closed)
        span_windows <= '0;
      else if (window_end && span_windows != 2'd3)
        span_windows <= span_windows + 1'b1;
      if (!loop_closed)
        last_balanced <= 1'b0;
      else if (window_end)
        last_balanced <= window_balanced;
      if (hop_start)
        balanced_before <= last_balanced;

      // a hop moves the integral on one edge and the band on the next, which is the edge on which the
      // shifted code leaves the modulator
      hop_pending <= hop_start;
      if (hop_start)
        hop_direction <= hop_up;
      if (hop_pending && state_next != SETTLE) begin
        band <= hop_direction ? band + 1'b1 : band - 1'b1;
        home <= hop_direction ? home + 1'b1 : home - 1'b1;
        store_band <= 1'b1;
        hopped <= 1'b1;
      end
    end
  end

endmodule
