module beiquad_logic (
  input  logic        clk,
  input  logic        ck_ref8,
  input  logic        rst_n,
  input  logic        samp_q,
  input  logic        det_q,
  output logic [3:0]  band,
  output logic [5:0]  dac,
  output logic [15:0] tu,
  output logic [15:0] td,
  output logic [3:0]  off,
  output logic [2:0]  det_sel,
  output logic        det_swap,
  output logic [1:0]  samp_quad,
  output logic [4:0]  samp_code,
  output logic        lock,
  output logic        ready,
  output logic        cal_fail,
  output logic        rail,
  input  logic        reg_req,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic        reg_ack,
  output logic [7:0]  reg_rdata
);

  localparam logic [2:0] BIAS    = 3'd0;
  localparam logic [2:0] SEARCH  = 3'd1;
  localparam logic [2:0] REFINE  = 3'd2;
  localparam logic [2:0] ACQUIRE = 3'd3;
  localparam logic [2:0] CENTRE  = 3'd4;
  localparam logic [2:0] TRIM    = 3'd5;
  localparam logic [2:0] TRACK   = 3'd6;
  localparam logic [2:0] FAIL    = 3'd7;

  localparam logic [3:0] ADDR_CTRL   = 4'h0;
  localparam logic [3:0] ADDR_STATUS = 4'h1;
  localparam logic [3:0] ADDR_BAND   = 4'h2;
  localparam logic [3:0] ADDR_DAC    = 4'h3;
  localparam logic [3:0] ADDR_ENTRY  = 4'h4;
  localparam logic [3:0] ADDR_TU_LOW = 4'h5;
  localparam logic [3:0] ADDR_TU_HIGH = 4'h6;
  localparam logic [3:0] ADDR_TD_LOW = 4'h7;
  localparam logic [3:0] ADDR_TD_HIGH = 4'h8;
  localparam logic [3:0] ADDR_OFF    = 4'h9;
  localparam logic [3:0] ADDR_SEL    = 4'hA;
  localparam logic [3:0] ADDR_WIDTH  = 4'hB;
  localparam logic [3:0] ADDR_COUNT  = 4'hC;
  localparam logic [3:0] ADDR_FRAC   = 4'hD;
  localparam logic [3:0] ADDR_PHASE  = 4'hE;

  localparam int BIAS_CLOCKS = 64;
  localparam int RAIL_UPDATES = 64;

  // resets and synchronisers
  logic rst_sync_n;
  logic ref_rst_n;
  logic samp_sync;
  logic det_sync;

  beiquad_reset_sync logic_reset (
    .clk       (clk),
    .rst_n     (rst_n),
    .rst_sync_n(rst_sync_n)
  );

  beiquad_reset_sync reference_reset (
    .clk       (ck_ref8),
    .rst_n     (rst_n),
    .rst_sync_n(ref_rst_n)
  );

  beiquad_sync #(.WIDTH(2)) decision_synchroniser (
    .clk  (clk),
    .rst_n(rst_sync_n),
    .d    ({samp_q, det_q}),
    .q    ({samp_sync, det_sync})
  );

  // frequency counter
  logic       window_restart;
  logic [8:0] window_count;
  logic [8:0] previous_count;
  logic       window_valid;
  logic       previous_valid;
  logic       window_strobe;
  logic       count_near;
  logic       windows_agree;

  beiquad_freq_counter #(.WIDTH(9)) counter (
    .ck_ref8       (ck_ref8),
    .ref_rst_n     (ref_rst_n),
    .clk           (clk),
    .rst_n         (rst_sync_n),
    .restart       (window_restart),
    .count         (window_count),
    .previous      (previous_count),
    .valid         (window_valid),
    .previous_valid(previous_valid),
    .strobe        (window_strobe)
  );

  function automatic logic near_lock(input logic [8:0] value);
    return value >= 9'd63 && value <= 9'd65;
  endfunction

  assign count_near    = near_lock(window_count);
  assign windows_agree = window_valid && previous_valid && count_near && near_lock(previous_count);

  // register port
  logic       write;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic [7:0] read_value;

  beiquad_reg_port port (
    .clk       (clk),
    .rst_n     (rst_sync_n),
    .reg_req   (reg_req),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .read_value(read_value),
    .write     (write),
    .addr      (addr),
    .wdata     (wdata),
    .reg_ack   (reg_ack),
    .reg_rdata (reg_rdata)
  );

  logic       hold;
  logic       search_enable;
  logic       centre_enable;
  logic       trim_enable;
  logic [3:0] preset_band;
  logic [5:0] preset_dac;
  logic [5:0] range_width;
  logic [2:0] state;
  logic [5:0] fraction;
  logic       start_request;
  logic       entry_request;

  assign start_request = write && addr == ADDR_CTRL && wdata[0];
  assign entry_request = write && addr == ADDR_ENTRY && wdata[0];

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      hold          <= 1'b0;
      search_enable <= 1'b1;
      centre_enable <= 1'b1;
      trim_enable   <= 1'b1;
      preset_band   <= 4'd8;
      preset_dac    <= 6'd32;
      tu            <= {4{4'd8}};
      td            <= {4{4'd8}};
      off           <= 4'd8;
      det_sel       <= '0;
      det_swap      <= 1'b0;
      samp_quad     <= 2'd0;
      samp_code     <= 5'd16;
    end else if (write) begin
      case (addr)
        ADDR_CTRL: begin
          hold          <= wdata[1];
          search_enable <= wdata[2];
          centre_enable <= wdata[3];
          trim_enable   <= wdata[4];
        end
        ADDR_BAND:    preset_band <= wdata[3:0];
        ADDR_DAC:     preset_dac  <= wdata[5:0];
        ADDR_TU_LOW:  tu[7:0]     <= wdata;
        ADDR_TU_HIGH: tu[15:8]    <= wdata;
        ADDR_TD_LOW:  td[7:0]     <= wdata;
        ADDR_TD_HIGH: td[15:8]    <= wdata;
        ADDR_OFF:     off         <= wdata[3:0];
        ADDR_SEL: begin
          det_sel  <= wdata[2:0];
          det_swap <= wdata[3];
        end
        ADDR_PHASE: {samp_quad, samp_code} <= wdata[6:0];
        default: ;
      endcase
    end

  // byte views, so Icarus sees no part selects inside always_comb
  logic [7:0] tu_low;
  logic [7:0] tu_high;
  logic [7:0] td_low;
  logic [7:0] td_high;
  logic [7:0] count_byte;

  assign {tu_high, tu_low} = tu;
  assign {td_high, td_low} = td;
  assign count_byte = window_count > 9'd255 ? 8'hFF : 8'(window_count);

  always_comb
    case (addr)
      ADDR_CTRL:    read_value = {3'b000, trim_enable, centre_enable, search_enable, hold, 1'b0};
      ADDR_STATUS:  read_value = {det_sync, state, rail, cal_fail, ready, lock};
      ADDR_BAND:    read_value = {4'b0000, band};
      ADDR_DAC:     read_value = {2'b00, dac};
      ADDR_TU_LOW:  read_value = tu_low;
      ADDR_TU_HIGH: read_value = tu_high;
      ADDR_TD_LOW:  read_value = td_low;
      ADDR_TD_HIGH: read_value = td_high;
      ADDR_OFF:     read_value = {4'b0000, off};
      ADDR_SEL:     read_value = {4'b0000, det_swap, det_sel};
      ADDR_WIDTH:   read_value = {2'b00, range_width};
      ADDR_COUNT:   read_value = count_byte;
      ADDR_FRAC:    read_value = {2'b00, fraction};
      ADDR_PHASE:   read_value = {1'b0, samp_quad, samp_code};
      default:      read_value = '0;
    endcase

  // centring is not built yet, so no width is found
  assign range_width = '0;

  // bang-bang decisions over eight clocks
  // samp_q is high while the ring runs ahead of the sampler's crossing, so a majority of ones slows it
  logic [2:0] phase;
  logic [3:0] ones;
  logic [3:0] tally;
  logic       update;
  logic       step_up;
  logic       step_down;

  assign tally     = ones + {3'b000, samp_sync};
  assign update    = phase == 3'd7;
  assign step_up   = update && tally < 4'd4;
  assign step_down = update && tally > 4'd4;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      phase <= '0;
      ones  <= '0;
    end else if (window_restart) begin
      phase <= '0;
      ones  <= '0;
    end else begin
      phase <= phase + 1'b1;
      ones  <= update ? 4'd0 : tally;
    end

  // rail detection
  logic [6:0] rail_updates;
  logic       push_out;
  logic       push_in;

  assign push_out = (step_up && dac == 6'd63) || (step_down && dac == 6'd0);
  assign push_in  = (step_up && dac != 6'd63) || (step_down && dac != 6'd0);
  assign rail     = rail_updates == 7'(RAIL_UPDATES);

  // sequencer and integrator
  logic [6:0] bias_timer;
  logic       last_up;
  logic       last_down;
  logic       reversal;
  logic       lost;

  assign reversal = (step_up && last_down) || (step_down && last_up);
  assign lost     = rail || (window_strobe && !count_near);

  assign window_restart = entry_request || (state == REFINE);

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state        <= BIAS;
      bias_timer   <= '0;
      band         <= 4'd8;
      dac          <= 6'd32;
      fraction     <= '0;
      lock         <= 1'b0;
      ready        <= 1'b0;
      cal_fail     <= 1'b0;
      last_up      <= 1'b0;
      last_down    <= 1'b0;
      rail_updates <= '0;
    end else if (entry_request) begin
      state        <= ACQUIRE;
      band         <= preset_band;
      dac          <= preset_dac;
      lock         <= 1'b0;
      ready        <= 1'b0;
      cal_fail     <= 1'b0;
      last_up      <= 1'b0;
      last_down    <= 1'b0;
      rail_updates <= '0;
    end else if (start_request) begin
      state        <= SEARCH;
      lock         <= 1'b0;
      ready        <= 1'b0;
      cal_fail     <= 1'b0;
      rail_updates <= '0;
    end else begin
      if (push_out && !rail)
        rail_updates <= rail_updates + 1'b1;
      else if (push_in)
        rail_updates <= '0;

      case (state)
        BIAS: begin
          bias_timer <= bias_timer + 1'b1;
          if (bias_timer == 7'(BIAS_CLOCKS - 1))
            state <= SEARCH;
        end

        // band search is a stub that keeps the band and parks the dac at 32
        SEARCH: begin
          if (search_enable)
            dac <= 6'd32;
          state <= REFINE;
        end

        REFINE: begin
          last_up      <= 1'b0;
          last_down    <= 1'b0;
          rail_updates <= '0;
          state        <= ACQUIRE;
        end

        ACQUIRE: begin
          if (step_up && dac != 6'd63)
            dac <= dac + 1'b1;
          else if (step_down && dac != 6'd0)
            dac <= dac - 1'b1;
          if (step_up || step_down) begin
            last_up   <= step_up;
            last_down <= step_down;
          end

          if (rail) begin
            cal_fail <= 1'b1;
            state    <= FAIL;
          end else if (reversal && windows_agree) begin
            lock     <= 1'b1;
            fraction <= 6'd32;
            state    <= centre_enable ? CENTRE : trim_enable ? TRIM : TRACK;
          end
        end

        // centring and trim are not built yet and pass straight on
        CENTRE: state <= trim_enable ? TRIM : TRACK;

        TRIM: state <= TRACK;

        TRACK: begin
          if (step_up && {dac, fraction} != 12'hFFF)
            {dac, fraction} <= {dac, fraction} + 1'b1;
          else if (step_down && {dac, fraction} != 12'h000)
            {dac, fraction} <= {dac, fraction} - 1'b1;

          if (lost) begin
            lock  <= 1'b0;
            ready <= 1'b0;
            if (!hold)
              state <= SEARCH;
          end else if (!lock && window_strobe && windows_agree) begin
            lock  <= 1'b1;
            ready <= 1'b1;
          end else begin
            ready <= lock;
          end
        end

        FAIL: ;
      endcase
    end

endmodule
