module beiquad_logic #(
  parameter int DAC_GAIN_PPM = 6700,
  parameter int BAND_STEP_PPM = 78000,
  parameter int FILTER_TAU_PS = 86400,
  parameter bit INDEX_LATER = 1'b1
) (
  input  logic        clk,
  input  logic        ck_ref8,
  input  logic        rst_n,
  input  logic        samp_q,
  input  logic        det_q,
  output logic [3:0]  band,
  output logic [5:0]  dac,
  output logic [19:0] tu,
  output logic [19:0] td,
  output logic [3:0]  off,
  output logic [2:0]  det_sel,
  output logic        det_swap,
  output logic [1:0]  samp_quad,
  output logic [4:0]  samp_code,
  output logic        inj_en,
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

  localparam logic [3:0] ADDR_CTRL   = 4'h0;
  localparam logic [3:0] ADDR_STATUS = 4'h1;
  localparam logic [3:0] ADDR_BAND   = 4'h2;
  localparam logic [3:0] ADDR_DAC    = 4'h3;
  localparam logic [3:0] ADDR_ENTRY  = 4'h4;
  localparam logic [3:0] ADDR_PHASE  = 4'h5;
  localparam logic [3:0] ADDR_OFF    = 4'h6;
  localparam logic [3:0] ADDR_SEL    = 4'h7;
  localparam logic [3:0] ADDR_ZCODE  = 4'h8;
  localparam logic [3:0] ADDR_ZLOW   = 4'h9;
  localparam logic [3:0] ADDR_ZHIGH  = 4'hA;
  localparam logic [3:0] ADDR_COUNT  = 4'hB;
  localparam logic [3:0] ADDR_FRAC   = 4'hC;
  localparam logic [3:0] ADDR_INDEX  = 4'hD;
  localparam logic [3:0] ADDR_DATA   = 4'hE;
  localparam logic [3:0] ADDR_INPUTS = 4'hF;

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
  logic        window_restart;
  logic [11:0] window_count;
  logic [11:0] previous_count;
  logic        window_valid;
  logic        previous_valid;
  logic        window_strobe;
  logic        measure_start;
  logic        measure_abort;
  logic [1:0]  measure_length;
  logic [11:0] measure_count;
  logic        measure_done;

  beiquad_freq_counter #(.WIDTH(12)) counter (
    .ck_ref8       (ck_ref8),
    .ref_rst_n     (ref_rst_n),
    .clk           (clk),
    .rst_n         (rst_sync_n),
    .restart       (window_restart),
    .measure_start (measure_start),
    .measure_abort (measure_abort),
    .measure_length(measure_length),
    .count         (window_count),
    .previous      (previous_count),
    .valid         (window_valid),
    .previous_valid(previous_valid),
    .strobe        (window_strobe),
    .measure_count (measure_count),
    .measure_done  (measure_done)
  );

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

  // control and preset registers
  logic       hold;
  logic       band_enable;
  logic       zero_enable;
  logic       phase_enable;
  logic       trim_enable;
  logic [3:0] preset_band;
  logic [5:0] preset_dac;
  logic [6:0] preset_phase;
  logic [3:0] index;
  logic       start_request;
  logic       acquire_request;
  logic       phase_request;

  // requests a clock after their write, from the presets already written
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      start_request   <= 1'b0;
      acquire_request <= 1'b0;
      phase_request   <= 1'b0;
    end else begin
      start_request   <= write && addr == ADDR_CTRL && wdata[0];
      acquire_request <= write && addr == ADDR_ENTRY && wdata[0];
      phase_request   <= write && addr == ADDR_ENTRY && wdata[1] && !wdata[0];
    end

  // a start or an entry drops a count in progress, so its result never reaches the new sequence
  assign measure_abort = start_request || acquire_request || phase_request;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      hold         <= 1'b0;
      band_enable  <= 1'b1;
      zero_enable  <= 1'b1;
      phase_enable <= 1'b1;
      trim_enable  <= 1'b1;
      preset_band  <= 4'd8;
      preset_dac   <= 6'd32;
      preset_phase <= 7'd16;
      off          <= 4'd8;
      index        <= '0;
    end else if (write) begin
      case (addr)
        ADDR_CTRL: begin
          hold         <= wdata[1];
          band_enable  <= wdata[2];
          zero_enable  <= wdata[3];
          phase_enable <= wdata[4];
          trim_enable  <= wdata[5];
        end
        ADDR_BAND:  preset_band  <= wdata[3:0];
        ADDR_DAC:   preset_dac   <= wdata[5:0];
        ADDR_PHASE: preset_phase <= wdata[6:0];
        ADDR_OFF:   off          <= wdata[3:0];
        ADDR_INDEX: index        <= wdata[3:0];
        default: ;
      endcase
    end

  // sequencer
  logic        trim_start;
  logic        trim_stop;
  logic        trim_done;
  logic [6:0]  phase_index;
  logic [2:0]  state;
  logic [5:0]  fraction;
  logic [5:0]  zero_code;
  logic [11:0] zero_count;

  beiquad_sequencer #(
    .DAC_GAIN_PPM (DAC_GAIN_PPM),
    .BAND_STEP_PPM(BAND_STEP_PPM),
    .INDEX_LATER  (INDEX_LATER)
  ) sequencer (
    .clk            (clk),
    .rst_n          (rst_sync_n),
    .samp_sync      (samp_sync),
    .window_count   (window_count),
    .previous_count (previous_count),
    .window_valid   (window_valid),
    .previous_valid (previous_valid),
    .window_strobe  (window_strobe),
    .window_restart (window_restart),
    .measure_start  (measure_start),
    .measure_length (measure_length),
    .measure_count  (measure_count),
    .measure_done   (measure_done),
    .start_request  (start_request),
    .acquire_request(acquire_request),
    .phase_request  (phase_request),
    .hold           (hold),
    .band_enable    (band_enable),
    .zero_enable    (zero_enable),
    .phase_enable   (phase_enable),
    .trim_enable    (trim_enable),
    .preset_band    (preset_band),
    .preset_dac     (preset_dac),
    .preset_phase   (preset_phase),
    .trim_start     (trim_start),
    .trim_abort     (trim_stop),
    .trim_done      (trim_done),
    .band           (band),
    .dac            (dac),
    .phase_index    (phase_index),
    .inj_en         (inj_en),
    .lock           (lock),
    .ready          (ready),
    .cal_fail       (cal_fail),
    .rail           (rail),
    .state          (state),
    .fraction       (fraction),
    .zero_code      (zero_code),
    .zero_count     (zero_count)
  );

  assign {samp_quad, samp_code} = phase_index;

  // trim
  logic        trim_busy;
  logic [31:0] duty;
  logic [23:0] position;
  logic [7:0]  closure;

  beiquad_trim #(.FILTER_TAU_PS(FILTER_TAU_PS)) trim (
    .clk         (clk),
    .rst_n       (rst_sync_n),
    .start       (trim_start),
    .stop        (trim_stop),
    .det_sync    (det_sync),
    .code_write  (write && addr == ADDR_DATA && !index[3]),
    .code_index  (index[2:0]),
    .code_data   (wdata[4:0]),
    .select_write(write && addr == ADDR_SEL),
    .select_data (wdata[3:0]),
    .tu          (tu),
    .td          (td),
    .det_sel     (det_sel),
    .det_swap    (det_swap),
    .busy        (trim_busy),
    .done        (trim_done),
    .duty        (duty),
    .position    (position),
    .closure     (closure)
  );

  // indexed view: trim codes, then the searches' results in half steps, each a byte so that Icarus
  // sees no part selects inside always_comb
  logic [7:0] entries [16];
  logic [7:0] indexed;

  for (genvar p = 0; p < 4; p++) begin : phase_entries
    assign entries[p]     = {3'b000, tu[5*p +: 5]};
    assign entries[p + 4] = {3'b000, td[5*p +: 5]};
    assign entries[p + 8] = duty[8*p +: 8];
  end

  for (genvar p = 0; p < 3; p++) begin : position_entries
    assign entries[p + 12] = position[8*p +: 8];
  end

  assign entries[15] = closure;
  assign indexed     = entries[index];

  logic [7:0] count_byte;
  logic [7:0] zero_low;
  logic [7:0] zero_high;

  assign count_byte = window_count > 12'd255 ? 8'hFF : window_count[7:0];
  assign zero_low   = zero_count[7:0];
  assign zero_high  = {4'b0000, zero_count[11:8]};

  always_comb
    case (addr)
      ADDR_CTRL:   read_value = {2'b00, trim_enable, phase_enable, zero_enable, band_enable, hold, 1'b0};
      ADDR_STATUS: read_value = {state, inj_en, rail, cal_fail, ready, lock};
      ADDR_BAND:   read_value = {4'b0000, band};
      ADDR_DAC:    read_value = {2'b00, dac};
      ADDR_PHASE:  read_value = {1'b0, phase_index};
      ADDR_OFF:    read_value = {4'b0000, off};
      ADDR_SEL:    read_value = {3'b000, trim_busy, det_swap, det_sel};
      ADDR_ZCODE:  read_value = {2'b00, zero_code};
      ADDR_ZLOW:   read_value = zero_low;
      ADDR_ZHIGH:  read_value = zero_high;
      ADDR_COUNT:  read_value = count_byte;
      ADDR_FRAC:   read_value = {2'b00, fraction};
      ADDR_INDEX:  read_value = {4'b0000, index};
      ADDR_DATA:   read_value = indexed;
      ADDR_INPUTS: read_value = {6'b000000, det_sync, samp_sync};
      default:     read_value = '0;
    endcase

endmodule
