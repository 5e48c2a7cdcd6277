module beiquad_trim #(
  parameter int FILTER_TAU_PS = 86400,
  parameter int CLOCK_PS = 11429
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        stop,
  input  logic        det_sync,

  input  logic        code_write,
  input  logic [2:0]  code_index,
  input  logic [4:0]  code_data,
  input  logic        select_write,
  input  logic [3:0]  select_data,

  output logic [19:0] tu,
  output logic [19:0] td,
  output logic [2:0]  det_sel,
  output logic        det_swap,
  output logic        busy,
  output logic        done,
  output logic [31:0] duty,
  output logic [23:0] position,
  output logic [7:0]  closure
);

  // Filter waits in clocks at the fastest logic clock, 1.4 tau for a half step and 0.7 tau more for
  // each doubling. Two clocks are added for the comparator's edge and the synchroniser.
  function automatic int wait_clocks(input int step_bit);
    return ((14 + 7 * step_bit) * FILTER_TAU_PS + 10 * CLOCK_PS - 1) / (10 * CLOCK_PS) + 2;
  endfunction

  localparam logic [6:0] WAIT_0 = 7'(wait_clocks(0));
  localparam logic [6:0] WAIT_1 = 7'(wait_clocks(1));
  localparam logic [6:0] WAIT_2 = 7'(wait_clocks(2));
  localparam logic [6:0] WAIT_3 = 7'(wait_clocks(3));
  localparam logic [6:0] WAIT_4 = 7'(wait_clocks(4));
  localparam logic [6:0] WAIT_5 = 7'(wait_clocks(5));

  function automatic logic [6:0] decision_wait(input logic [2:0] step_bit);
    case (step_bit)
      3'd0:    return WAIT_0;
      3'd1:    return WAIT_1;
      3'd2:    return WAIT_2;
      3'd3:    return WAIT_3;
      3'd4:    return WAIT_4;
      default: return WAIT_5;
    endcase
  endfunction

  // closing steps: the mean, its shares in two, the sums, the update, then the launch of the next
  // search, whose candidates take five clocks before its first codes are loaded
  localparam logic [3:0] MEAN   = 4'd1;
  localparam logic [3:0] UPDATE = 4'd5;
  localparam logic [3:0] LAUNCH = 4'd6;
  localparam logic [3:0] LOAD   = 4'd11;

  // search state
  logic [2:0]        target;
  logic              second;
  logic              active;
  logic [2:0]        step_bit;
  logic [5:0]        kept;
  logic [5:0]        kept_next;
  logic [5:0]        step_mask;
  logic signed [6:0] base;
  logic signed [6:0] first;
  logic [6:0]        timer;
  logic              timer_done;
  logic signed [6:0] trial;
  logic signed [6:0] result;
  logic signed [6:0] second_result;
  logic signed [6:0] final_value;
  logic [3:0]        closing;
  logic              launching;
  logic signed [6:0] trial_kept;
  logic signed [6:0] trial_cleared;
  logic              above;
  logic              keep;
  logic              measuring;
  logic signed [6:0] skew [2];
  logic signed [6:0] estimate_kept;
  logic signed [6:0] estimate_cleared;
  logic signed [6:0] skew_kept;
  logic signed [6:0] skew_now;
  logic signed [6:0] skew_more;
  logic signed [6:0] skew_cleared;

  // results in half steps: duty of each phase, position of each phase against ph0, closing shift
  logic signed [7:0] duty_step [4];
  logic signed [7:0] position_step [4];
  logic signed [6:0] closure_step;

  assign step_mask = 6'b000001 << step_bit;
  assign kept_next = keep ? kept | step_mask : kept;
  assign result    = keep ? trial : trial - 7'sd1;
  assign launching = closing >= LAUNCH;


  // the next trial for either decision, registered while the filters settle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trial_kept    <= '0;
      trial_cleared <= '0;
    end else begin
      trial_kept    <= base + $signed({1'b0, kept | step_mask | (step_mask >> 1)});
      trial_cleared <= base + $signed({1'b0, kept | (step_mask >> 1)});
    end

  // det_q is high when the XOR average is the higher with swap low, and the XNOR average with swap high
  assign above = det_sync ^ det_swap;
  assign keep  = target == 3'd7 ? above : !above;

  // The comparator's offset, as the code difference between the two swap states' results, is
  // measured by the first search of each kind, a duty and a spacing, and taken off the others.
  // The closing search decides the other way round, so its offset enters with the other sign.
  assign measuring = target[1:0] == 2'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      estimate_kept    <= '0;
      estimate_cleared <= '0;
      skew_kept        <= '0;
      skew_now         <= '0;
      skew_more        <= '0;
      skew_cleared     <= '0;
    end else begin
      skew_now         <= target == 3'd7 ? -skew[1] : skew[target[2]];
      skew_more        <= target == 3'd7 ? 7'sd1 - skew[1] : skew[target[2]] + 7'sd1;
      estimate_kept    <= trial - skew_now;
      estimate_cleared <= trial - skew_more;
      skew_kept        <= first - trial;
      skew_cleared     <= first - trial + 7'sd1;
    end

  // edge codes of one phase from its duty and position in half steps, a higher code an earlier edge
  function automatic logic [9:0] edge_codes(input logic signed [7:0] duty_half, input logic signed [7:0] position_half);
    logic signed [8:0] duty_full;
    logic signed [8:0] position_full;
    logic signed [8:0] rising;
    logic signed [8:0] falling;
    duty_full     = 9'(duty_half >>> 1);
    position_full = 9'(position_half >>> 1);
    rising  = 9'sd16 + duty_full + $signed({8'd0, duty_half[0]}) - position_full - $signed({8'd0, position_half[0]});
    falling = 9'sd16 - duty_full - position_full;
    rising  = rising > 9'sd31 ? 9'sd31 : rising < 9'sd0 ? 9'sd0 : rising;
    falling = falling > 9'sd31 ? 9'sd31 : falling < 9'sd0 ? 9'sd0 : falling;
    return {rising[4:0], falling[4:0]};
  endfunction

  // The closing shift moves ph90, ph180 and ph270 by a third, two thirds and all of it.
  // A third is 43/128 and two thirds 85/128, rounded, each summed in two registered halves.
  function automatic logic signed [59:0] share_terms(input logic signed [6:0] value);
    logic signed [14:0] x;
    x = 15'(value);
    return {(x <<< 5) + (x <<< 3) + 15'sd64, (x <<< 1) + x, (x <<< 6) + (x <<< 4) + 15'sd64, (x <<< 2) + x};
  endfunction

  function automatic logic signed [7:0] share(input logic signed [29:0] terms);
    logic signed [14:0] sum;
    sum = $signed(terms[29:15]) + $signed(terms[14:0]);
    return 8'(sum >>> 7);
  endfunction


  // Candidate codes. During a wait the codes of the next trial for either decision are formed in
  // five registered stages, so that the decision only selects them and the codes change on the
  // decision's own edge. While a search is launched both candidates are its present trial.
  logic signed [6:0] candidate_trial [2];
  logic signed [6:0] stage_trial [2];
  logic signed [6:0] stage_later [2][2];
  logic signed [59:0] stage_terms [2];
  logic signed [7:0] stage_shares [2][4];
  logic signed [7:0] stage_duty [2][4];
  logic signed [7:0] stage_position [2][4];
  logic [19:0]       candidate_tu [2];
  logic [19:0]       candidate_td [2];

  assign candidate_trial[0] = launching ? trial : step_bit != 3'd0 ? trial_kept : trial;
  assign candidate_trial[1] = launching ? trial : step_bit != 3'd0 ? trial_cleared : trial - 7'sd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      for (int c = 0; c < 2; c++) begin
        stage_trial[c]    <= '0;
        stage_later[c][0] <= '0;
        stage_later[c][1] <= '0;
        stage_terms[c]    <= '0;
        for (int p = 0; p < 4; p++) begin
          stage_shares[c][p]   <= '0;
          stage_duty[c][p]     <= '0;
          stage_position[c][p] <= '0;
        end
        candidate_tu[c] <= {4{5'd16}};
        candidate_td[c] <= {4{5'd16}};
      end
    else
      for (int c = 0; c < 2; c++) begin
        // trial and its shares
        stage_trial[c]     <= candidate_trial[c];
        stage_terms[c]     <= share_terms(stage_trial[c]);
        stage_later[c][0]  <= stage_trial[c];
        stage_later[c][1]  <= stage_later[c][0];
        stage_shares[c][0] <= '0;
        stage_shares[c][1] <= share(stage_terms[c][59:30]);
        stage_shares[c][2] <= share(stage_terms[c][29:0]);
        stage_shares[c][3] <= 8'(stage_later[c][0]);

        // duty and position of every phase
        for (int p = 0; p < 4; p++) begin
          stage_duty[c][p]     <= active && target == 3'(p) ? 8'(stage_later[c][1]) : duty_step[p];
          stage_position[c][p] <= position_step[p];
          if (active && p != 0 && target == 3'(p + 3))
            stage_position[c][p] <= position_step[(p + 3) % 4] + 8'(stage_later[c][1]);
          if (active && p != 0 && target == 3'd7)
            stage_position[c][p] <= position_step[p] + stage_shares[c][p];
        end

        // codes
        for (int p = 0; p < 4; p++)
          {candidate_tu[c][5*p +: 5], candidate_td[c][5*p +: 5]} <= edge_codes(stage_duty[c][p], stage_position[c][p]);
      end

  // Searches: duty of ph0 to ph270, spacing to ph90, ph180 and ph270, then the closing shift. Each
  // runs with swap low over its whole range (six bits for a duty, five for the rest). The first of
  // each kind runs again with swap high over 32 half steps either side of its result.
  logic decide;
  logic load_codes;

  assign decide     = busy && timer_done;
  assign load_codes = (decide && !(second && step_bit == 3'd0)) || (busy && closing == LOAD);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tu <= {4{5'd16}};
      td <= {4{5'd16}};
    end else if (load_codes) begin
      tu <= keep || launching ? candidate_tu[0] : candidate_tu[1];
      td <= keep || launching ? candidate_td[0] : candidate_td[1];
    end else if (code_write && !busy) begin
      if (code_index[2])
        td[5*code_index[1:0] +: 5] <= code_data;
      else
        tu[5*code_index[1:0] +: 5] <= code_data;
    end

  // the mean's shares and the updated positions, registered while the closing steps wait
  logic signed [59:0] final_terms;
  logic signed [7:0]  final_shares [4];
  logic signed [7:0]  moved_position;
  logic signed [7:0]  target_position;
  logic signed [7:0]  shifted_position [4];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      final_terms    <= '0;
      moved_position <= '0;
      target_position <= '0;
      for (int p = 0; p < 4; p++) begin
        final_shares[p]     <= '0;
        shifted_position[p] <= '0;
      end
    end else begin
      final_terms     <= share_terms(final_value);
      final_shares[0] <= '0;
      final_shares[1] <= share(final_terms[59:30]);
      final_shares[2] <= share(final_terms[29:0]);
      final_shares[3] <= 8'(final_value);
      target_position <= position_step[target[1:0]];
      moved_position  <= target_position + 8'(final_value);
      for (int p = 0; p < 4; p++)
        shifted_position[p] <= position_step[p] + final_shares[p];
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy          <= 1'b0;
      done          <= 1'b0;
      active        <= 1'b0;
      target        <= '0;
      second        <= 1'b0;
      step_bit      <= '0;
      kept          <= '0;
      base          <= '0;
      first         <= '0;
      trial         <= '0;
      second_result <= '0;
      skew[0]       <= '0;
      skew[1]       <= '0;
      final_value   <= '0;
      closing       <= '0;
      timer         <= '0;
      timer_done    <= 1'b0;
      det_sel       <= '0;
      det_swap      <= 1'b0;
      closure_step  <= '0;
      for (int p = 0; p < 4; p++) begin
        duty_step[p]     <= '0;
        position_step[p] <= '0;
      end
    end else begin
      done       <= 1'b0;
      timer_done <= 1'b0;
      if (stop) begin
        busy     <= 1'b0;
        active   <= 1'b0;
        closing  <= '0;
        det_sel  <= '0;
        det_swap <= 1'b0;
      end else if (start) begin
        busy         <= 1'b1;
        active       <= 1'b1;
        closing      <= LAUNCH;
        target       <= '0;
        second       <= 1'b0;
        step_bit     <= 3'd5;
        kept         <= '0;
        base         <= -7'sd32;
        trial        <= '0;
        skew[0]      <= '0;
        skew[1]      <= '0;
        det_sel      <= '0;
        det_swap     <= 1'b0;
        closure_step <= '0;
        for (int p = 0; p < 4; p++) begin
          duty_step[p]     <= '0;
          position_step[p] <= '0;
        end
      end else if (busy && closing == '0) begin
        // the decision is flagged a clock ahead, since every wait is longer than one clock
        timer      <= timer - 1'b1;
        timer_done <= timer == 7'd1;
        if (timer_done) begin
          kept <= kept_next;
          if (step_bit != 3'd0) begin
            step_bit <= step_bit - 1'b1;
            trial    <= keep ? trial_kept : trial_cleared;
            timer    <= decision_wait(step_bit - 1'b1);
          end else if (!second && measuring) begin
            // The second search's first trial lies within a half step of the last, and swap acts
            // behind the filters, so a half step's wait is enough.
            first    <= result;
            base     <= keep ? trial - 7'sd32 : trial - 7'sd33;
            trial    <= result;
            kept     <= '0;
            second   <= 1'b1;
            step_bit <= 3'd5;
            det_swap <= 1'b1;
            timer    <= WAIT_0;
          end else if (!second) begin
            first         <= result;
            second_result <= keep ? estimate_kept : estimate_cleared;
            closing       <= MEAN;
          end else begin
            second_result   <= result;
            skew[target[2]] <= keep ? skew_kept : skew_cleared;
            closing         <= MEAN;
          end
        end
      end else if (select_write && !busy && !start) begin
        det_sel  <= select_data[2:0];
        det_swap <= select_data[3];
      end else if (busy && closing == MEAN) begin
        // Each result is the last value below target, so its crossing lies half a step above it.
        // The mean of the two crossings is rounded to the nearest half step, a tie going down.
        final_value <= 7'((8'(first) + 8'(second_result) + 8'sd1) >>> 1);
        closing     <= MEAN + 1'b1;
      end else if (busy && closing > MEAN && closing < UPDATE) begin
        closing <= closing + 1'b1;
      end else if (busy && closing == UPDATE) begin
        case (target)
          3'd0, 3'd1, 3'd2, 3'd3:
            duty_step[target[1:0]] <= 8'(final_value);
          3'd4, 3'd5, 3'd6:
            position_step[target[1:0] + 2'd1] <= moved_position;
          default: begin
            closure_step <= final_value;
            for (int p = 1; p < 4; p++)
              position_step[p] <= shifted_position[p];
          end
        endcase
        closing  <= LAUNCH;
        second   <= 1'b0;
        kept     <= '0;
        trial    <= '0;
        base     <= target[2] || target == 3'd3 ? -7'sd16 : -7'sd32;
        step_bit <= target[2] || target == 3'd3 ? 3'd4 : 3'd5;
        det_swap <= 1'b0;
        if (target == 3'd7) begin
          active  <= 1'b0;
          det_sel <= '0;
        end else begin
          target  <= target + 1'b1;
          det_sel <= target + 1'b1;
        end
      end else if (busy && launching) begin
        closing <= closing + 1'b1;
        if (closing == LOAD) begin
          closing <= '0;
          timer   <= decision_wait(step_bit);
          if (!active) begin
            busy <= 1'b0;
            done <= 1'b1;
          end
        end
      end
    end

  always_comb begin
    for (int p = 0; p < 4; p++)
      duty[8*p +: 8] = duty_step[p];
    for (int p = 1; p < 4; p++)
      position[8*(p-1) +: 8] = position_step[p];
  end

  assign closure = {closure_step[6], closure_step};

endmodule
