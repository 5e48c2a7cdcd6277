module beiquad_freq_counter #(
  parameter int WIDTH = 12,
  parameter int SETTLE_CLOCKS = 2
) (
  input  logic             ck_ref8,
  input  logic             ref_rst_n,
  input  logic             clk,
  input  logic             rst_n,
  input  logic             restart,
  input  logic             measure_start,
  input  logic             measure_abort,
  input  logic [1:0]       measure_length,
  output logic [WIDTH-1:0] count,
  output logic [WIDTH-1:0] previous,
  output logic             valid,
  output logic             previous_valid,
  output logic             strobe,
  output logic [WIDTH-1:0] measure_count,
  output logic             measure_done
);

  // reference side
  logic [WIDTH-1:0] ref_binary;
  logic [WIDTH-1:0] ref_gray;

  always_ff @(posedge ck_ref8 or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_binary <= '0;
      ref_gray   <= '0;
    end else begin
      ref_binary <= ref_binary + 1'b1;
      ref_gray   <= (ref_binary + 1'b1) ^ ((ref_binary + 1'b1) >> 1);
    end

  // logic side
  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] current;
  logic [WIDTH-1:0] current_before;

  beiquad_sync #(.WIDTH(WIDTH)) gray_synchroniser (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (ref_gray),
    .q    (gray_sync)
  );

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
    logic [WIDTH-1:0] binary;
    binary[WIDTH-1] = gray[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current        <= '0;
      current_before <= '0;
    end else begin
      current        <= gray_to_binary(gray_sync);
      current_before <= current;
    end

  // Each window's count is registered a clock ahead of its use, so it ends on current_before and
  // the next window starts there.
  logic [WIDTH-1:0] monitor_span;
  logic [WIDTH-1:0] measure_span;
  logic [WIDTH-1:0] measure_base;

  // monitor windows of 32 clocks
  logic [WIDTH-1:0] monitor_base;
  logic [4:0]       monitor_timer;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      monitor_span <= '0;
      measure_span <= '0;
    end else begin
      monitor_span <= current - monitor_base;
      measure_span <= current - measure_base;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      monitor_timer  <= '0;
      monitor_base   <= '0;
      count          <= '0;
      previous       <= '0;
      valid          <= 1'b0;
      previous_valid <= 1'b0;
      strobe         <= 1'b0;
    end else if (restart) begin
      monitor_timer  <= '0;
      monitor_base   <= current_before;
      valid          <= 1'b0;
      previous_valid <= 1'b0;
      strobe         <= 1'b0;
    end else begin
      monitor_timer <= monitor_timer + 1'b1;
      strobe        <= 1'b0;
      if (monitor_timer == 5'd31) begin
        count          <= monitor_span;
        previous       <= count;
        monitor_base   <= current_before;
        valid          <= 1'b1;
        previous_valid <= valid;
        strobe         <= 1'b1;
      end
    end

  // one-shot measurement of 8, 16, 32 or 128 clocks
  // The base is taken 4 + SETTLE_CLOCKS clocks after the start, since current_before
  // lags the reference by the synchroniser's three clocks and one more, so every counted
  // reference edge falls after the ring has settled on its new code.
  localparam int DELAY = 4 + SETTLE_CLOCKS;

  logic [7:0]       measure_timer;
  logic             measure_delaying;
  logic             measure_counting;
  logic             measure_last;

  function automatic logic [7:0] window_clocks(input logic [1:0] length);
    case (length)
      2'd0:    return 8'd8;
      2'd1:    return 8'd16;
      2'd2:    return 8'd32;
      default: return 8'd128;
    endcase
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      measure_base     <= '0;
      measure_timer    <= '0;
      measure_delaying <= 1'b0;
      measure_counting <= 1'b0;
      measure_last     <= 1'b0;
      measure_count    <= '0;
      measure_done     <= 1'b0;
    end else begin
      // last clock flagged ahead, since every load is at least one
      measure_done <= 1'b0;
      measure_last <= 1'b0;
      if (measure_abort) begin
        measure_delaying <= 1'b0;
        measure_counting <= 1'b0;
      end else if (measure_start) begin
        measure_delaying <= 1'b1;
        measure_counting <= 1'b0;
        measure_timer    <= 8'(DELAY - 2);
      end else if (measure_delaying) begin
        measure_timer <= measure_timer - 1'b1;
        measure_last  <= measure_timer == 8'd1;
        if (measure_last) begin
          measure_delaying <= 1'b0;
          measure_counting <= 1'b1;
          measure_base     <= current_before;
          measure_timer    <= window_clocks(measure_length) - 1'b1;
        end
      end else if (measure_counting) begin
        measure_timer <= measure_timer - 1'b1;
        measure_last  <= measure_timer == 8'd1;
        if (measure_last) begin
          measure_counting <= 1'b0;
          measure_count    <= measure_span;
          measure_done     <= 1'b1;
        end
      end
    end

endmodule
