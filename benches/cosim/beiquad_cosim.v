`timescale 1ns / 1ps

module beiquad_cosim (
  input  logic [23:0] analog_in,
  output logic [8:0]  port_out,
  output logic [27:0] code_out,
  output logic [19:0] tu_out,
  output logic [19:0] td_out
);

  logic       clk_in;
  logic       ck_ref8;
  logic       samp_q;
  logic       det_q;
  logic       rst_n_in;
  logic [1:0] entry;
  logic [3:0] preset_band;
  logic [5:0] preset_dac;
  logic [6:0] preset_phase;

  assign {clk_in, ck_ref8, samp_q, det_q, rst_n_in, entry, preset_band, preset_dac, preset_phase} = analog_in;

  // preload host
  logic       done = 1'b0;
  logic       handed_back = 1'b0;
  logic       fast = 1'b0;
  logic       host_rst_n = 1'b1;
  logic       req = 1'b0;
  logic       we = 1'b0;
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0;

  logic       clk;
  logic       rst_n;

  assign clk   = handed_back ? clk_in : fast;
  assign rst_n = host_rst_n && (!done || rst_n_in);

  // logic
  logic [3:0]  band;
  logic [5:0]  dac;
  logic [19:0] tu;
  logic [19:0] td;
  logic [3:0]  off;
  logic [2:0]  det_sel;
  logic        det_swap;
  logic [1:0]  samp_quad;
  logic [4:0]  samp_code;
  logic        inj_en;
  logic        lock;
  logic        ready;
  logic        cal_fail;
  logic        rail;
  logic        reg_ack;
  logic [7:0]  reg_rdata;

  beiquad_logic logic_core (
    .clk      (clk),
    .ck_ref8  (ck_ref8),
    .rst_n    (rst_n),
    .samp_q   (samp_q),
    .det_q    (det_q),
    .band     (band),
    .dac      (dac),
    .tu       (tu),
    .td       (td),
    .off      (off),
    .det_sel  (det_sel),
    .det_swap (det_swap),
    .samp_quad(samp_quad),
    .samp_code(samp_code),
    .inj_en   (inj_en),
    .lock     (lock),
    .ready    (ready),
    .cal_fail (cal_fail),
    .rail     (rail),
    .reg_req  (req),
    .reg_we   (we),
    .reg_addr (addr),
    .reg_wdata(wdata),
    .reg_ack  (reg_ack),
    .reg_rdata(reg_rdata)
  );

  // bench stop, lock held for 13 logic clocks (104 output cycles)
  logic [3:0] lock_clocks = '0;
  logic       finish;

  always @(posedge clk_in)
    if (!done || !lock)
      lock_clocks <= '0;
    else if (lock_clocks != 4'd13)
      lock_clocks <= lock_clocks + 1'b1;

  assign finish = lock_clocks == 4'd13;

  // outputs hold the presets until the preload is done
  assign port_out = done ? {reg_ack, reg_rdata} : '0;
  assign code_out = done ? {1'b1, lock, ready, cal_fail, rail, finish, inj_en, band, dac, det_sel, det_swap,
                            samp_quad, samp_code}
                         : {6'b000000, entry != 2'd0, preset_band, preset_dac, 3'd0, 1'b0, preset_phase};

  // The trims take two vectors, because ngspice's Verilator shim reads an output bit through an int
  // shift and loses every bit above 31 of one vector.
  assign tu_out = done ? tu : {4{5'd16}};
  assign td_out = done ? td : {4{5'd16}};

  // preload and host clock, 0.2 ns period, stopped at done
  initial
    while (!done) begin
      #0.1 fast = ~fast;
    end

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge fast);
    addr  = address;
    wdata = data;
    we    = 1'b1;
    req   = 1'b1;
    while (!reg_ack) @(negedge fast);
    req = 1'b0;
    while (reg_ack) @(negedge fast);
  endtask

  // The reset falls after time zero so that both clock domains see an edge on it in either
  // simulator. Entry 0 then hands the logic to the deck's clock and reset. Entries 1 and 2 write
  // the presets on the fast clock, hand the clock back and write ENTRY only after four clocks from
  // the deck: the logic's first window starts on that write, and a counter sample still in flight
  // from the fast clock would make it count short, which costs a whole window before lock.
  initial begin
    #0.05 host_rst_n = 1'b0;
    repeat (3) @(negedge fast);
    host_rst_n = 1'b1;
    if (entry == 2'd0) begin
      handed_back = 1'b1;
      done        = 1'b1;
    end else begin
      repeat (3) @(negedge fast);
      write_register(4'h2, {4'b0000, preset_band});
      write_register(4'h3, {2'b00, preset_dac});
      write_register(4'h5, {1'b0, preset_phase});
      handed_back = 1'b1;
      repeat (4) @(posedge clk_in);

      // entry: outputs pass through from the acknowledge on, and the logic
      // drops ack by itself once req falls
      @(negedge fast);
      addr  = 4'h4;
      wdata = entry == 2'd1 ? 8'h01 : 8'h02;
      we    = 1'b1;
      req   = 1'b1;
      while (!reg_ack) @(negedge fast);
      req  = 1'b0;
      done = 1'b1;
    end
  end

endmodule
