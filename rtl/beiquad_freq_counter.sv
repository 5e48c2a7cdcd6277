module beiquad_freq_counter #(
  parameter int WIDTH = 9
) (
  input  logic             ck_ref8,
  input  logic             ref_rst_n,
  input  logic             clk,
  input  logic             rst_n,
  input  logic             restart,
  output logic [WIDTH-1:0] count,
  output logic [WIDTH-1:0] previous,
  output logic             valid,
  output logic             previous_valid,
  output logic             strobe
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
  logic [WIDTH-1:0] base;
  logic [4:0]       timer;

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
    if (!rst_n)
      current <= '0;
    else
      current <= gray_to_binary(gray_sync);

  // windows of 32 clocks
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer          <= '0;
      base           <= '0;
      count          <= '0;
      previous       <= '0;
      valid          <= 1'b0;
      previous_valid <= 1'b0;
      strobe         <= 1'b0;
    end else if (restart) begin
      timer          <= '0;
      base           <= current;
      valid          <= 1'b0;
      previous_valid <= 1'b0;
      strobe         <= 1'b0;
    end else begin
      timer  <= timer + 1'b1;
      strobe <= 1'b0;
      if (timer == 5'd31) begin
        count          <= current - base;
        previous       <= count;
        base           <= current;
        valid          <= 1'b1;
        previous_valid <= valid;
        strobe         <= 1'b1;
      end
    end

endmodule
