module beiquad_trim #(
  parameter int FILTER_TAU_PS = 72000,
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

  // Filter waits in clocks at the fastest logic clock, scaled to the step of each decision:
  // 1.4 tau for a half step, 0.7 tau more for each doubling, 4.2 tau for 16 half steps.
  function automatic int wait_clocks(input int step_bit);
    return ((14 + 7 * step_bit) * FILTER_TAU_PS + 10 * CLOCK_PS - 1) / (10 * CLOCK_PS);
  endfunction

  // four more clocks, one for the codes' second register, one for the comparator's edge and two
  // for the synchroniser
  localparam logic [6:0] WAIT_0 = 7'(wait_clocks(0) + 4);
  localparam logic [6:0] WAIT_1 = 7'(wait_clocks(1) + 4);
  localparam logic [6:0] WAIT_2 = 7'(wait_clocks(2) + 4);
  localparam logic [6:0] WAIT_3 = 7'(wait_clocks(3) + 4);
  localparam logic [6:0] WAIT_4 = 7'(wait_clocks(4) + 4);
  localparam logic [6:0] WAIT_5 = 7'(wait_clocks(5) + 4);

  function automatic logic [6:0] decision_wait(input logic [2:0] step_bit, input logic closing_search);
    logic [6:0] clocks;
    case (step_bit)
      3'd0:    clocks = WAIT_0;
      3'd1:    clocks = WAIT_1;
      3'd2:    clocks = WAIT_2;
      3'd3:    clocks = WAIT_3;
      3'd4:    clocks = WAIT_4;
      default: clocks = WAIT_5;
    endcase
    return clocks + {6'd0, closing_search};
  endfunction

  // search state
  logic [2:0]        target;
  logic              second;
  logic [2:0]        step_bit;
  logic [5:0]        kept;
  logic [5:0]        kept_next;
  logic [5:0]        step_mask;
  logic signed [6:0] base;
  logic signed [6:0] first;
  logic [6:0]        timer;
  logic signed [6:0] trial;
  logic signed [6:0] result;
  logic signed [6:0] second_result;
  logic signed [6:0] final_value;
  logic [1:0]        closing;
  logic signed [6:0] trial_kept;
  logic signed [6:0] trial_cleared;
  logic              above;
  logic              keep;

  // results in half steps: duty of each phase, position of each phase against ph0, closing shift
  logic signed [7:0] duty_step [4];
  logic signed [7:0] position_step [4];
  logic signed [6:0] closure_step;

  assign step_mask = 6'b000001 << step_bit;
  assign kept_next = keep ? kept | step_mask : kept;
  assign result    = keep ? trial : trial - 7'sd1;

  // next trial of the search for either decision, so that det_q only selects
  assign trial_kept    = base + $signed({1'b0, kept | step_mask | (step_mask >> 1)});
  assign trial_cleared = base + $signed({1'b0, kept | (step_mask >> 1)});

  // det_q is high when the XOR average is the higher with swap low, and the XNOR average with swap high
  assign above = det_sync ^ det_swap;
  assign keep  = target == 3'd7 ? above : !above;

  // The closing shift moves ph90, ph180 and ph270 by a third, two thirds and all of it. The shares
  // take a register of their own, so the closing search waits a clock longer.
  logic signed [6:0]  share_input;
  logic signed [14:0] third_scaled;
  logic signed [14:0] two_thirds_scaled;
  logic signed [7:0]  shares [4];

  assign share_input       = closing != 2'd0 ? final_value : trial;
  assign third_scaled      = 15'(share_input) * 15'sd43 + 15'sd64;
  assign two_thirds_scaled = 15'(share_input) * 15'sd85 + 15'sd64;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      for (int p = 0; p < 4; p++)
        shares[p] <= '0;
    else begin
      shares[0] <= '0;
      shares[1] <= 8'(third_scaled >>> 7);
      shares[2] <= 8'(two_thirds_scaled >>> 7);
      shares[3] <= 8'(share_input);
    end

  // edge codes of one phase from its duty and position in half steps; a higher code is an earlier edge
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

  // Duty and position in force, with the trial of the running search. A spacing search moves its
  // phase from where the phase before it ended, so that spacing errors of one sign do not add up
  // against the search's range.
  logic signed [7:0] duty_now [4];
  logic signed [7:0] position_now [4];

  always_comb
    for (int p = 0; p < 4; p++) begin
      duty_now[p]     = duty_step[p];
      position_now[p] = position_step[p];
      if (busy && target == 3'(p))
        duty_now[p] = 8'(trial);
      if (busy && p != 0 && target == 3'(p + 3))
        position_now[p] = position_step[(p + 3) % 4] + 8'(trial);
      if (busy && p != 0 && target == 3'd7)
        position_now[p] = position_step[p] + shares[p];
    end

  // two registers from a trial to the codes, for the logic clock's 175 MHz
  logic signed [7:0] duty_held [4];
  logic signed [7:0] position_held [4];
  logic              busy_held;
  logic              busy_late;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy_held <= 1'b0;
      busy_late <= 1'b0;
      for (int p = 0; p < 4; p++) begin
        duty_held[p]     <= '0;
        position_held[p] <= '0;
      end
    end else begin
      busy_held <= busy;
      busy_late <= busy_held;
      if (busy || busy_held)
        for (int p = 0; p < 4; p++) begin
          duty_held[p]     <= duty_now[p];
          position_held[p] <= position_now[p];
        end
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tu <= {4{5'd16}};
      td <= {4{5'd16}};
    end else if (busy_held || busy_late) begin
      for (int p = 0; p < 4; p++)
        {tu[5*p +: 5], td[5*p +: 5]} <= edge_codes(duty_held[p], position_held[p]);
    end else if (code_write) begin
      if (code_index[2])
        td[5*code_index[1:0] +: 5] <= code_data;
      else
        tu[5*code_index[1:0] +: 5] <= code_data;
    end

  // Searches: duty of ph0 to ph270, spacing to ph90, ph180 and ph270, then the closing shift. Each
  // runs first with swap low over its whole range (six bits for a duty, five for the rest) and
  // then with swap high four codes either side of the first result.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy          <= 1'b0;
      done          <= 1'b0;
      target        <= '0;
      second        <= 1'b0;
      step_bit      <= '0;
      kept          <= '0;
      base          <= '0;
      first         <= '0;
      trial         <= '0;
      second_result <= '0;
      final_value   <= '0;
      closing       <= '0;
      timer         <= '0;
      det_sel       <= '0;
      det_swap      <= 1'b0;
      closure_step  <= '0;
      for (int p = 0; p < 4; p++) begin
        duty_step[p]     <= '0;
        position_step[p] <= '0;
      end
    end else begin
      done <= 1'b0;
      if (stop) begin
        busy     <= 1'b0;
        closing  <= '0;
        det_sel  <= '0;
        det_swap <= 1'b0;
      end else if (select_write && !busy && !start) begin
        det_sel  <= select_data[2:0];
        det_swap <= select_data[3];
      end else if (start) begin
        busy         <= 1'b1;
        closing      <= '0;
        target       <= '0;
        second       <= 1'b0;
        step_bit     <= 3'd5;
        kept         <= '0;
        base         <= -7'sd32;
        trial        <= '0;
        timer        <= WAIT_5;
        det_sel      <= '0;
        det_swap     <= 1'b0;
        closure_step <= '0;
        for (int p = 0; p < 4; p++) begin
          duty_step[p]     <= '0;
          position_step[p] <= '0;
        end
      end else if (busy && closing == 2'd1) begin
        // the mean of the two results, to the nearer half step below, and then its shares
        final_value <= 7'((8'(first) + 8'(second_result) + 8'sd1) >>> 1);
        closing     <= 2'd2;
      end else if (busy && closing == 2'd2) begin
        closing <= 2'd3;
      end else if (busy && closing == 2'd3) begin
        case (target)
          3'd0, 3'd1, 3'd2, 3'd3:
            duty_step[target[1:0]] <= 8'(final_value);
          3'd4, 3'd5, 3'd6:
            position_step[target[1:0] + 2'd1] <= position_step[target[1:0]] + 8'(final_value);
          default: begin
            closure_step <= final_value;
            for (int p = 1; p < 4; p++)
              position_step[p] <= position_step[p] + shares[p];
          end
        endcase
        closing  <= 2'd0;
        second   <= 1'b0;
        kept     <= '0;
        trial    <= '0;
        base     <= target[2] || target == 3'd3 ? -7'sd16 : -7'sd32;
        step_bit <= target[2] || target == 3'd3 ? 3'd4 : 3'd5;
        det_swap <= 1'b0;
        timer    <= target == 3'd6 ? WAIT_4 + 1'b1 : target[2] || target == 3'd3 ? WAIT_4 : WAIT_5;
        if (target == 3'd7) begin
          busy    <= 1'b0;
          done    <= 1'b1;
          det_sel <= '0;
        end else begin
          target  <= target + 1'b1;
          det_sel <= target + 1'b1;
        end
      end else if (busy) begin
        timer <= timer - 1'b1;
        if (timer == '0) begin
          kept <= kept_next;
          if (step_bit != 3'd0) begin
            step_bit <= step_bit - 1'b1;
            trial    <= keep ? trial_kept : trial_cleared;
            timer    <= decision_wait(step_bit - 1'b1, target == 3'd7);
          end else if (!second) begin
            // The second search's first trial lies within a half step of the last, and swap acts
            // behind the filters, so a half step's wait is enough.
            first    <= result;
            base     <= keep ? trial - 7'sd8 : trial - 7'sd9;
            trial    <= result;
            kept     <= '0;
            second   <= 1'b1;
            step_bit <= 3'd3;
            det_swap <= 1'b1;
            timer    <= WAIT_0 + {6'd0, target == 3'd7};
          end else begin
            second_result <= result;
            closing       <= 2'd1;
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
