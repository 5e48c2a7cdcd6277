module beiquad_sequencer #(
  parameter int BIAS_CLOCKS = 64,
  parameter int DAC_GAIN_PPM = 6700,
  parameter int BAND_STEP_PPM = 78000,
  parameter int RAIL_UPDATES = 64,
  parameter int ACQUIRE_UPDATES = 255,
  parameter bit INDEX_LATER = 1'b1
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        samp_sync,

  input  logic [11:0] window_count,
  input  logic [11:0] previous_count,
  input  logic        window_valid,
  input  logic        previous_valid,
  input  logic        window_strobe,
  output logic        window_restart,
  output logic        measure_start,
  output logic [1:0]  measure_length,
  input  logic [11:0] measure_count,
  input  logic        measure_done,

  input  logic        start_request,
  input  logic        acquire_request,
  input  logic        phase_request,
  input  logic        hold,
  input  logic        band_enable,
  input  logic        zero_enable,
  input  logic        phase_enable,
  input  logic        trim_enable,
  input  logic [3:0]  preset_band,
  input  logic [5:0]  preset_dac,
  input  logic [6:0]  preset_phase,

  output logic        trim_start,
  output logic        trim_abort,
  input  logic        trim_done,

  output logic [3:0]  band,
  output logic [5:0]  dac,
  output logic [6:0]  phase_index,
  output logic        inj_en,
  output logic        lock,
  output logic        ready,
  output logic        cal_fail,
  output logic        rail,
  output logic [2:0]  state,
  output logic [5:0]  fraction,
  output logic [5:0]  zero_code,
  output logic [11:0] zero_count
);

  localparam logic [2:0] BIAS    = 3'd0;
  localparam logic [2:0] BAND    = 3'd1;
  localparam logic [2:0] ZERO    = 3'd2;
  localparam logic [2:0] PHASE   = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] TRIM    = 3'd5;
  localparam logic [2:0] TRACK   = 3'd6;
  localparam logic [2:0] FAIL    = 3'd7;

  // dac codes per count of a 32- and a 128-clock window, and one band step in codes, all in 1/64 code
  localparam int GAIN_32    = (64 * 1000000 + 32 * DAC_GAIN_PPM) / (64 * DAC_GAIN_PPM);
  localparam int GAIN_128   = (64 * 1000000 + 128 * DAC_GAIN_PPM) / (256 * DAC_GAIN_PPM);
  localparam int BAND_CODES = (64 * BAND_STEP_PPM + DAC_GAIN_PPM / 2) / DAC_GAIN_PPM;

  // nine bits of gain hold any DAC_GAIN_PPM down to 2500
  localparam logic [8:0]         GAIN_SHORT = 9'(GAIN_32);
  localparam logic [8:0]         GAIN_LONG  = 9'(GAIN_128);
  localparam logic signed [16:0] STEP       = 17'(BAND_CODES);
  localparam logic signed [16:0] HALF_STEP  = 17'(BAND_CODES / 2);

  // A target past the end of the dac at an end band fails only beyond about two counts, since
  // a count is good to one.
  localparam logic signed [10:0] MARGIN_SHORT = 11'sd7;
  localparam logic signed [10:0] MARGIN_LONG  = 11'sd2;

  // count windows, judged a clock after each strobe
  logic windows_agree;
  logic count_near;
  logic previous_near;
  logic windows_valid;
  logic strobe_held;

  function automatic logic near_lock(input logic [11:0] value);
    return value >= 12'd63 && value <= 12'd65;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count_near    <= 1'b0;
      previous_near <= 1'b0;
      windows_valid <= 1'b0;
      strobe_held   <= 1'b0;
    end else begin
      count_near    <= near_lock(window_count);
      previous_near <= near_lock(previous_count);
      windows_valid <= window_valid && previous_valid;
      strobe_held   <= window_strobe;
    end

  assign windows_agree = windows_valid && count_near && previous_near;

  // sequencer registers
  logic        entering;
  logic [6:0]  timer;
  logic [1:0]  band_bit;
  logic [1:0]  zero_step;
  logic [3:0]  zero_pipe;
  logic [2:0]  search_step;
  logic [6:0]  search_index;
  logic [1:0]  quadrant;
  logic [4:0]  fine;
  logic        first_sample;
  logic        last_up;
  logic        last_down;
  logic [7:0]  acquire_updates;
  logic [6:0]  rail_updates;

  // bang-bang decisions, every two clocks before the lock flag and every eight after it
  // samp_q is high while the ring runs ahead of the sampler's crossing, so a majority of ones slows it
  logic [2:0] update_phase;
  logic [3:0] ones;
  logic [3:0] tally;
  logic [3:0] ones_next;
  logic [1:0] up_if;
  logic [1:0] down_if;
  logic       fast_gear;
  logic       fast_last;
  logic       gear_change;
  logic       update;
  logic       step_up;
  logic       step_down;
  logic       integrate_restart;

  // the gear follows the state a clock late, since its decode sits ahead of every update
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      fast_gear <= 1'b0;
    else
      fast_gear <= state == ACQUIRE;

  assign gear_change       = fast_last && !fast_gear;
  assign integrate_restart = (state == ACQUIRE && entering) || gear_change;
  assign tally             = ones + {3'b000, samp_sync};
  assign ones_next         = integrate_restart || update ? 4'd0 : tally;
  assign update            = fast_gear ? update_phase[0] : update_phase == 3'd7;
  assign step_up           = update && up_if[samp_sync];
  assign step_down         = update && down_if[samp_sync];

  // The thresholds are met or not for either next sample, decided a clock ahead, since samp_sync
  // arrives late in the clock.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      up_if   <= '0;
      down_if <= '0;
    end else
      for (int s = 0; s < 2; s++) begin
        up_if[s]   <= state == ACQUIRE ? ones_next + 4'(s) < 4'd1 : ones_next + 4'(s) < 4'd4;
        down_if[s] <= state == ACQUIRE ? ones_next + 4'(s) > 4'd1 : ones_next + 4'(s) > 4'd4;
      end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      update_phase <= '0;
      ones         <= '0;
      fast_last    <= 1'b0;
    end else begin
      fast_last <= fast_gear;
      if (integrate_restart) begin
        update_phase <= '0;
        ones         <= '0;
      end else begin
        update_phase <= update_phase + 1'b1;
        ones         <= ones_next;
      end
    end

  // the tracking gear's next codes, formed between its updates
  logic [11:0] fraction_up;
  logic [11:0] fraction_down;
  logic        fraction_top;
  logic        fraction_bottom;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fraction_up     <= '0;
      fraction_down   <= '0;
      fraction_top    <= 1'b0;
      fraction_bottom <= 1'b0;
    end else begin
      fraction_up     <= {dac, fraction} + 1'b1;
      fraction_down   <= {dac, fraction} - 1'b1;
      fraction_top    <= {dac, fraction} == 12'hFFF;
      fraction_bottom <= {dac, fraction} == 12'h000;
    end

  // rail detection
  logic integrating;
  logic push_out;
  logic push_in;

  assign integrating = state == ACQUIRE || state == TRIM || state == TRACK;
  assign push_out    = (step_up && dac == 6'd63) || (step_down && dac == 6'd0);
  assign push_in     = (step_up && dac != 6'd63) || (step_down && dac != 6'd0);

  // each update's direction at the rail is counted a clock later
  logic outward;
  logic inward;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      outward <= 1'b0;
      inward  <= 1'b0;
    end else begin
      outward <= integrating && push_out;
      inward  <= integrating && push_in;
    end

  // Phase search decisions, a majority of eight samples. The sampler's kept decision remembers the
  // indices set before it, so every index is read after a clock at the index one below it, and
  // each read sees the same history whichever way the search came.
  logic [3:0] decision_timer;
  logic [3:0] decision_ones;
  logic [3:0] decision_tally;
  logic       decision_ready;
  logic       decision;

  assign decision_tally = decision_ones + {3'b000, samp_sync};
  assign decision_ready = decision_timer == 4'd10;
  assign decision       = decision_tally >= 4'd4;

  function automatic logic [6:0] sampler_index(input logic [6:0] index);
    return INDEX_LATER ? index : ~index;
  endfunction

  // next index of the search: the quadrant from indices 0 and 32, five bits of the code, then the
  // one-code test
  logic [6:0] next_index;
  logic [1:0] next_quadrant;
  logic [4:0] kept_fine;

  function automatic logic [6:0] index_after(input logic reads_one, input logic [2:0] step,
                                              input logic [6:0] index, input logic [1:0] quadrant_kept,
                                              input logic [4:0] fine_code, input logic first_read);
    logic [4:0] code;
    code = reads_one ? index[4:0] : fine_code;
    case (step)
      3'd0:    return 7'd32;
      3'd1:    return {!first_read, !(first_read ^ reads_one), 5'b10000};
      3'd6:    return {quadrant_kept, code};
      3'd7:    return reads_one ? index + 1'b1 : index;
      default: return {quadrant_kept, code | (5'b01000 >> (step - 3'd2))};
    endcase
  endfunction

  assign next_quadrant = {!first_sample, !(first_sample ^ decision)};
  assign kept_fine     = decision ? search_index[4:0] : fine;
  assign next_index    = index_after(decision, search_step, search_index, quadrant, fine, first_sample);

  // the sampler's next index for either decision, and the index below it, formed while a read runs
  logic [6:0] sampler_next [2];
  logic [6:0] sampler_lead [2];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sampler_next[0] <= '0;
      sampler_next[1] <= '0;
      sampler_lead[0] <= '0;
      sampler_lead[1] <= '0;
    end else begin
      sampler_next[0] <= sampler_index(index_after(1'b0, search_step, search_index, quadrant, fine, first_sample));
      sampler_next[1] <= sampler_index(index_after(1'b1, search_step, search_index, quadrant, fine, first_sample));
      sampler_lead[0] <= sampler_index(index_after(1'b0, search_step, search_index, quadrant, fine, first_sample)) - 1'b1;
      sampler_lead[1] <= sampler_index(index_after(1'b1, search_step, search_index, quadrant, fine, first_sample)) - 1'b1;
    end

  // Secant gain for the second correction, in 1/64 code per count of a 128-clock window, from the
  // code moved and the count changed by the first. A move under two codes, or a count that changed
  // by nothing or the wrong way, keeps the nominal gain. The quotient is clamped to half and twice
  // the nominal, and found one bit a clock while the result waits. The division does not restore:
  // the remainder's sign picks whether the count is added or taken off next, so no step waits for
  // its own carry. Its operands are formed in three registered stages after the count.
  localparam logic [8:0] GAIN_LOW  = GAIN_LONG >> 1;
  localparam logic [8:0] GAIN_HIGH = GAIN_LONG << 1;

  logic [11:0]        count_before;
  logic [5:0]         code_before;
  logic signed [12:0] count_change;
  logic signed [6:0]  code_change;
  logic [7:0]         count_moved;
  logic [5:0]         code_moved;
  logic               secant_valid;
  logic               secant_start;
  logic [2:0]         secant_load;
  logic               secant_busy;
  logic               secant_clamp;
  logic [2:0]         secant_bit;
  logic [12:0]        numerator;
  logic               overflow;
  logic signed [9:0]  remainder;
  logic [7:0]         dividend;
  logic [7:0]         divisor;
  logic signed [9:0]  shifted;
  logic signed [9:0]  difference;
  logic               fits;
  logic [7:0]         quotient;
  logic [8:0]         secant_gain;

  assign secant_start = state == ZERO && !entering && measure_done && zero_step == 2'd2;

  // Quotients of 256 and more lie above the clamp, so eight bits are divided. The remainder stays
  // within the divisor either side, so ten bits hold it.
  assign shifted    = {remainder[8:0], dividend[7]};
  assign difference = remainder[9] ? shifted + $signed({2'b00, divisor}) : shifted - $signed({2'b00, divisor});
  assign fits       = !difference[9];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count_change <= '0;
      code_change  <= '0;
      count_moved  <= '0;
      code_moved   <= '0;
      secant_valid <= 1'b0;
      numerator    <= '0;
      overflow     <= 1'b0;
    end else begin
      count_change <= $signed({1'b0, measure_count}) - $signed({1'b0, count_before});
      code_change  <= $signed({1'b0, dac}) - $signed({1'b0, code_before});
      count_moved  <= count_change < 0 ? (-count_change > 13'sd255 ? 8'd255 : 8'(-count_change))
                                       : (count_change > 13'sd255 ? 8'd255 : 8'(count_change));
      code_moved   <= code_change < 0 ? 6'(-code_change) : 6'(code_change);
      secant_valid <= code_change != 0 && code_change != 7'sd1 && code_change != -7'sd1
                      && count_change != 0 && (count_change < 0) != (code_change < 0);
      numerator    <= {1'b0, code_moved, 6'd0} + {6'd0, count_moved[7:1]};
      overflow     <= {4'b0000, code_moved, 6'd0} + {9'd0, count_moved[7:1]} >= {count_moved, 8'd0};
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count_before <= '0;
      code_before  <= '0;
      secant_load  <= '0;
      secant_busy  <= 1'b0;
      secant_clamp <= 1'b0;
      secant_bit   <= '0;
      remainder    <= '0;
      dividend     <= '0;
      divisor      <= '0;
      quotient     <= '0;
      secant_gain  <= '0;
    end else begin
      if (state == ZERO && !entering && measure_done && zero_step == 2'd1) begin
        count_before <= measure_count;
        code_before  <= dac;
      end

      secant_load <= {secant_load[1:0], secant_start};
      if (secant_load[2]) begin
        secant_busy <= secant_valid && !overflow;
        secant_gain <= secant_valid && overflow ? GAIN_HIGH : GAIN_LONG;
        secant_bit  <= 3'd7;
        remainder   <= {5'b00000, numerator[12:8]};
        dividend    <= numerator[7:0];
        divisor     <= count_moved;
        quotient    <= '0;
      end else if (secant_clamp) begin
        secant_clamp <= 1'b0;
        secant_busy  <= 1'b0;
        secant_gain  <= {1'b0, quotient} < GAIN_LOW ? GAIN_LOW
                      : {1'b0, quotient} > GAIN_HIGH ? GAIN_HIGH : {1'b0, quotient};
      end else if (secant_busy) begin
        remainder  <= difference;
        dividend   <= dividend << 1;
        quotient   <= {quotient[6:0], fits};
        secant_bit <= secant_bit - 1'b1;
        if (secant_bit == 3'd0)
          secant_clamp <= 1'b1;
      end
    end

  // Zero detuning: the count error and the gain, three times the error, the products with three
  // slices of the gain, two sums, the band pick, the offset, the target code, and its check, a
  // clock each for the logic clock's 175 MHz.
  logic signed [12:0] wide_error;
  logic signed [7:0]  count_error;
  logic [8:0]         gain;
  logic [8:0]         gain_held;
  logic signed [7:0]  error_held;
  logic signed [10:0] error_triple;
  logic signed [10:0] product_slice [3];
  logic signed [13:0] product_low;
  logic signed [10:0] product_high;
  logic signed [16:0] product;
  logic signed [16:0] product_held;
  logic signed [16:0] product_less;
  logic signed [16:0] product_more;
  logic               up_held;
  logic               down_held;
  logic signed [16:0] offset;
  logic signed [16:0] offset_held;
  logic [3:0]         band_held;
  logic signed [10:0] base_code;
  logic signed [10:0] base_held;
  logic signed [10:0] target;
  logic               take_up;
  logic               take_down;
  logic [3:0]         new_band;
  logic               fail_high;
  logic               fail_low;
  logic [5:0]         target_code;
  logic               fail_high_held;
  logic               fail_low_held;
  logic [5:0]         code_held;

  // the error times three bits of the gain, from the error and its triple
  function automatic logic signed [10:0] slice_product(input logic signed [7:0] error,
                                                       input logic signed [10:0] triple,
                                                       input logic [2:0] digit);
    logic signed [10:0] low;
    case (digit[1:0])
      2'd0:    low = '0;
      2'd1:    low = 11'(error);
      2'd2:    low = 11'(error) <<< 1;
      default: low = triple;
    endcase
    return low + (digit[2] ? 11'(error) <<< 2 : 11'sd0);
  endfunction

  assign wide_error  = $signed({1'b0, zero_count}) - (zero_step == 2'd0 ? 13'sd64 : 13'sd256);
  assign base_code   = zero_step == 2'd0 ? 11'sd32 : $signed({5'b00000, dac});
  assign take_up     = zero_step == 2'd0 && band_enable && band != 4'd15 && product > HALF_STEP;
  assign take_down   = zero_step == 2'd0 && band_enable && band != 4'd0 && product < -HALF_STEP;
  // half a code is added to each for the rounding of the target
  assign offset      = up_held ? product_less : down_held ? product_more : product_held;
  assign gain        = zero_step == 2'd0 ? GAIN_SHORT : zero_step == 2'd2 ? secant_gain : GAIN_LONG;
  assign new_band    = up_held ? band + 1'b1 : down_held ? band - 1'b1 : band;
  assign fail_high   = band_held == 4'd15 && target > 11'sd63 + (zero_step == 2'd0 ? MARGIN_SHORT : MARGIN_LONG);
  assign fail_low    = band_held == 4'd0 && target < -(zero_step == 2'd0 ? MARGIN_SHORT : MARGIN_LONG);
  assign target_code = target > 11'sd63 ? 6'd63 : target < 11'sd0 ? 6'd0 : 6'(target);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count_error  <= '0;
      error_held   <= '0;
      error_triple <= '0;
      fail_high_held <= 1'b0;
      fail_low_held  <= 1'b0;
      code_held      <= '0;
      gain_held    <= '0;
      product_held <= '0;
      product_less <= '0;
      product_more <= '0;
      up_held      <= 1'b0;
      down_held    <= 1'b0;
      for (int i = 0; i < 3; i++)
        product_slice[i] <= '0;
      product_low  <= '0;
      product_high <= '0;
      product      <= '0;
      offset_held  <= '0;
      band_held    <= '0;
      target       <= '0;
      base_held    <= '0;
    end else begin
      count_error  <= wide_error > 13'sd127 ? 8'sd127 : wide_error < -13'sd128 ? -8'sd128 : 8'(wide_error);
      gain_held    <= gain;
      error_held   <= count_error;
      error_triple <= (11'(count_error) <<< 1) + 11'(count_error);
      for (int i = 0; i < 3; i++)
        product_slice[i] <= slice_product(error_held, error_triple, gain_held[3*i +: 3]);
      product_low  <= (14'(product_slice[1]) <<< 3) + 14'(product_slice[0]);
      product_high <= product_slice[2];
      product      <= (17'(product_high) <<< 6) + 17'(product_low);
      product_held <= product + 17'sd32;
      product_less <= product - STEP + 17'sd32;
      product_more <= product + STEP + 17'sd32;
      up_held      <= take_up;
      down_held    <= take_down;
      offset_held  <= offset;
      band_held    <= new_band;
      base_held    <= base_code;
      target       <= base_held + 11'(offset_held >>> 6);
      fail_high_held <= fail_high;
      fail_low_held  <= fail_low;
      code_held      <= target_code;
    end

  // sequencer
  logic reversal;
  logic lost;
  logic trim_owed;

  assign reversal = (step_up && last_down) || (step_down && last_up);
  assign lost     = rail || (strobe_held && !count_near);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= BIAS;
      entering        <= 1'b0;
      timer           <= '0;
      band            <= 4'd8;
      dac             <= 6'd32;
      phase_index     <= 7'd16;
      inj_en          <= 1'b0;
      fraction        <= '0;
      lock            <= 1'b0;
      ready           <= 1'b0;
      cal_fail        <= 1'b0;
      last_up         <= 1'b0;
      last_down       <= 1'b0;
      rail_updates    <= '0;
      rail            <= 1'b0;
      acquire_updates <= '0;
      band_bit        <= '0;
      zero_step       <= '0;
      zero_pipe       <= '0;
      zero_code       <= 6'd32;
      zero_count      <= '0;
      search_step     <= '0;
      search_index    <= '0;
      quadrant        <= '0;
      fine            <= '0;
      first_sample    <= 1'b0;
      decision_timer  <= '0;
      decision_ones   <= '0;
      window_restart  <= 1'b0;
      measure_start   <= 1'b0;
      measure_length  <= '0;
      trim_start      <= 1'b0;
      trim_abort      <= 1'b0;
      trim_owed       <= 1'b0;
    end else begin
      window_restart <= 1'b0;
      measure_start  <= 1'b0;
      trim_start     <= 1'b0;
      trim_abort     <= 1'b0;

      if (outward && !rail) begin
        rail_updates <= rail_updates + 1'b1;
        rail         <= rail_updates == 7'(RAIL_UPDATES - 1);
      end else if (inward) begin
        rail_updates <= '0;
        rail         <= 1'b0;
      end

      if (acquire_request || phase_request) begin
        band           <= preset_band;
        dac            <= preset_dac;
        zero_code      <= preset_dac;
        phase_index    <= preset_phase;
        inj_en         <= 1'b1;
        lock           <= 1'b0;
        ready          <= 1'b0;
        cal_fail       <= 1'b0;
        rail_updates   <= '0;
        rail           <= 1'b0;
        trim_abort     <= 1'b1;
        trim_owed      <= 1'b0;
        entering       <= 1'b1;
        // the count windows run on through an acquisition entry, so lock can follow the first reversal
        window_restart <= phase_request && !inj_en;
        state          <= acquire_request ? ACQUIRE : PHASE;
      end else if (start_request) begin
        inj_en       <= 1'b0;
        lock         <= 1'b0;
        ready        <= 1'b0;
        cal_fail     <= 1'b0;
        rail_updates <= '0;
        rail         <= 1'b0;
        trim_abort   <= 1'b1;
        trim_owed    <= 1'b0;
        entering     <= 1'b1;
        state        <= BAND;
      end else begin
        case (state)
          BIAS: begin
            timer <= timer + 1'b1;
            if (timer == 7'(BIAS_CLOCKS - 1)) begin
              entering <= 1'b1;
              state    <= BAND;
            end
          end

          // band search, four binary decisions on counts with injection held
          BAND: begin
            if (entering) begin
              entering     <= 1'b0;
              inj_en       <= 1'b0;
              rail_updates <= '0;
              rail         <= 1'b0;
              if (band_enable) begin
                band           <= 4'b1000;
                dac            <= 6'd32;
                band_bit       <= 2'd3;
                measure_start  <= 1'b1;
                measure_length <= 2'd0;
              end else begin
                band     <= preset_band;
                entering <= 1'b1;
                state    <= ZERO;
              end
            end else if (measure_done) begin
              // a count below twice the window means a fast ring, so the band bit is cleared
              if (measure_count < (band_bit[1] ? 12'd16 : 12'd32))
                band[band_bit] <= 1'b0;
              if (band_bit != 2'd0) begin
                band[band_bit - 1'b1] <= 1'b1;
                band_bit              <= band_bit - 1'b1;
                measure_start         <= 1'b1;
                measure_length        <= band_bit == 2'd3 ? 2'd0 : 2'd1;
              end else begin
                entering <= 1'b1;
                state    <= ZERO;
              end
            end
          end

          // zero detuning, one 32-clock count at dac 32 and two 128-clock counts
          ZERO: begin
            if (entering) begin
              entering  <= 1'b0;
              zero_pipe <= '0;
              if (zero_enable) begin
                dac            <= 6'd32;
                zero_step      <= 2'd0;
                measure_start  <= 1'b1;
                measure_length <= 2'd2;
              end else begin
                dac       <= preset_dac;
                zero_code <= preset_dac;
                entering  <= 1'b1;
                state     <= PHASE;
              end
            end else if (measure_done) begin
              zero_count <= measure_count;
              zero_pipe  <= 4'd1;
            end else if (zero_pipe != 4'd0 && zero_pipe != 4'd10 && !secant_busy && secant_load == '0) begin
              zero_pipe <= zero_pipe + 1'b1;
            end else if (zero_pipe == 4'd10) begin
              zero_pipe <= '0;
              if (fail_high_held || fail_low_held) begin
                band     <= fail_high_held ? 4'd15 : 4'd0;
                dac      <= fail_high_held ? 6'd63 : 6'd0;
                cal_fail <= 1'b1;
                state    <= FAIL;
              end else begin
                band <= band_held;
                dac  <= code_held;
                if (zero_step != 2'd2) begin
                  zero_step      <= zero_step + 1'b1;
                  measure_start  <= 1'b1;
                  measure_length <= 2'd3;
                end else begin
                  zero_code <= code_held;
                  entering  <= 1'b1;
                  state     <= PHASE;
                end
              end
            end
          end

          // sampler phase search with injection on at the zero-detuning code
          PHASE: begin
            if (entering) begin
              entering <= 1'b0;
              inj_en   <= 1'b1;
              dac      <= zero_code;
              if (!inj_en)
                window_restart <= 1'b1;
              if (phase_enable) begin
                search_index   <= 7'd0;
                phase_index    <= sampler_index(7'd0) - 1'b1;
                search_step    <= 3'd0;
                decision_timer <= '0;
                decision_ones  <= '0;
              end else begin
                phase_index <= preset_phase;
                entering    <= 1'b1;
                state       <= ACQUIRE;
              end
            end else begin
              decision_timer <= decision_timer + 1'b1;
              if (decision_timer == 4'd0)
                phase_index <= sampler_index(search_index);
              if (decision_timer >= 4'd3)
                decision_ones <= decision_tally;
              if (decision_ready) begin
                decision_timer <= '0;
                decision_ones  <= '0;
                search_step    <= search_step + 1'b1;
                search_index   <= next_index;
                phase_index    <= sampler_lead[decision];
                case (search_step)
                  3'd0: first_sample <= decision;
                  3'd1: begin
                    quadrant <= next_quadrant;
                    fine     <= 5'd0;
                  end
                  3'd2, 3'd3, 3'd4, 3'd5: fine <= kept_fine;
                  3'd6: begin
                    if (zero_code == 6'd0) begin
                      phase_index <= sampler_next[decision];
                      entering    <= 1'b1;
                      state       <= ACQUIRE;
                    end else
                      dac <= zero_code - 1'b1;
                  end
                  // one code slower still reads fast, so the crossing lies nearer the next index
                  default: begin
                    dac         <= zero_code;
                    phase_index <= sampler_next[decision];
                    entering    <= 1'b1;
                    state       <= ACQUIRE;
                  end
                endcase
              end
            end
          end

          ACQUIRE: begin
            if (entering) begin
              entering        <= 1'b0;
              inj_en          <= 1'b1;
              last_up         <= 1'b0;
              last_down       <= 1'b0;
              rail_updates    <= '0;
              rail            <= 1'b0;
              acquire_updates <= '0;
              if (!inj_en)
                window_restart <= 1'b1;
            end else begin
              if (step_up && dac != 6'd63)
                dac <= dac + 1'b1;
              else if (step_down && dac != 6'd0)
                dac <= dac - 1'b1;
              if (step_up || step_down) begin
                last_up   <= step_up;
                last_down <= step_down;
              end
              if (update)
                acquire_updates <= acquire_updates + 1'b1;

              if (rail) begin
                inj_en   <= 1'b0;
                cal_fail <= 1'b1;
                state    <= FAIL;
              end else if (reversal && windows_agree) begin
                lock      <= 1'b1;
                fraction  <= 6'd32;
                trim_owed <= 1'b0;
                if (trim_enable) begin
                  trim_start <= 1'b1;
                  state      <= TRIM;
                end else
                  state <= TRACK;
              end else if (acquire_updates == 8'(ACQUIRE_UPDATES)) begin
                inj_en   <= 1'b0;
                entering <= 1'b1;
                state    <= BAND;
              end
            end
          end

          // trim and tracking run the integrator's tracking gear
          TRIM, TRACK: begin
            if (step_up && !fraction_top)
              {dac, fraction} <= fraction_up;
            else if (step_down && !fraction_bottom)
              {dac, fraction} <= fraction_down;

            if (lost) begin
              lock       <= 1'b0;
              ready      <= 1'b0;
              trim_abort <= 1'b1;
              if (state == TRIM)
                trim_owed <= 1'b1;
              if (!hold) begin
                inj_en   <= 1'b0;
                entering <= 1'b1;
                state    <= BAND;
              end else
                state <= TRACK;
            end else if (state == TRIM) begin
              if (trim_done) begin
                trim_owed <= 1'b0;
                state     <= TRACK;
              end
            end else if (!lock && strobe_held && windows_agree) begin
              // a trim cut short by a loss under hold runs again once lock returns, so ready
              // always follows a finished trim
              lock <= 1'b1;
              if (trim_owed && trim_enable) begin
                trim_owed  <= 1'b0;
                trim_start <= 1'b1;
                state      <= TRIM;
              end else
                ready <= 1'b1;
            end else begin
              ready <= lock;
            end
          end

          FAIL: ;
        endcase
      end
    end

endmodule
