`timescale 1ns / 1ps

module beiquad_logic_tb;

  // stand-in ring and input
  real fin = 1.4e9;
  real dac_centre = 32.4;
  real dac_gain = 0.0041;
  real lock_range = 0.08;
  real fring_centre = 0.7e9;

  logic clk = 1'b0;
  logic ck_ref8 = 1'b0;
  logic rst_n = 1'b0;
  logic samp_q = 1'b0;
  logic det_q = 1'b0;

  logic [3:0]  band;
  logic [5:0]  dac;
  logic [15:0] tu;
  logic [15:0] td;
  logic [3:0]  off;
  logic [2:0]  det_sel;
  logic        det_swap;
  logic [1:0]  samp_quad;
  logic [4:0]  samp_code;
  logic        lock;
  logic        ready;
  logic        cal_fail;
  logic        rail;
  logic        reg_req = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_ack;
  logic [7:0]  reg_rdata;

  beiquad_logic dut (.*);

  int failures = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  function automatic real free_running();
    return fring_centre * (1.0 + dac_gain * (real'(dac) - dac_centre));
  endfunction

  function automatic bit in_lock();
    real detune;
    detune = free_running() - fin / 2.0;
    return detune < lock_range * free_running() && detune > -lock_range * free_running();
  endfunction

  // ring output divided by eight, pulled to fin/2 inside the locking range
  real beat_phase = 0.0;

  always begin
    real fring;
    fring = in_lock() ? fin / 2.0 : free_running();
    #(4.0e9 / fring) clk = ~clk;
  end

  always #(4.0e9 / fin) ck_ref8 = ~ck_ref8;

  // sampler: 1 while the ring runs fast in lock, the beat outside
  always @(posedge ck_ref8) begin
    if (in_lock())
      samp_q <= free_running() > fin / 2.0;
    else begin
      beat_phase = beat_phase + (free_running() - fin / 2.0) * 8.0 / fin;
      beat_phase = beat_phase - $floor(beat_phase);
      samp_q <= beat_phase > 0.5;
    end
  end

  // host on its own clock
  logic host_clk = 1'b0;
  always #15.3 host_clk = ~host_clk;

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(posedge host_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(posedge host_clk);
    reg_req = 1'b1;
    wait (reg_ack);
    @(posedge host_clk);
    reg_req = 1'b0;
    wait (!reg_ack);
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(posedge host_clk);
    reg_addr = address;
    reg_we   = 1'b0;
    @(posedge host_clk);
    reg_req = 1'b1;
    wait (reg_ack);
    @(posedge host_clk);
    data = reg_rdata;
    reg_req = 1'b0;
    wait (!reg_ack);
  endtask

  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_ready(input int limit, output int clocks);
    clocks = 0;
    while (!ready && clocks < limit) begin
      @(posedge clk);
      clocks++;
    end
  endtask

  logic [7:0] value;
  int clocks;
  logic [5:0] dac_before;

  initial begin
    // reset values, held from time zero while the clocks run
    #50;
    // xor reduction rather than $isunknown, which Icarus 13 gets wrong under !
    check((^{band, dac, tu, td, off, det_sel, det_swap, samp_quad, samp_code,
             lock, ready, cal_fail, rail, reg_ack, reg_rdata}) !== 1'bx, "unknown output in reset");
    check(band == 4'd8 && dac == 6'd32, "band or dac not at reset codes");
    check(tu == 16'h8888 && td == 16'h8888 && off == 4'd8, "trims not at reset codes");
    check(samp_quad == 2'd0 && samp_code == 5'd16, "sampler phase not at its reset code");
    rst_n = 1'b1;

    // start-up from reset into tracking
    wait_ready(4000, clocks);
    check(ready && lock, "no lock from reset");
    check(dac == 6'd32 || dac == 6'd33, "dac not at the centre after lock");
    $display("reset_to_ready_clocks = %0d", clocks);
    read_register(4'h1, value);
    check(value[1:0] == 2'b11 && value[6:4] == 3'd6, "status does not show tracking");

    // register port
    write_register(4'h5, 8'h7A);
    read_register(4'h5, value);
    check(value == 8'h7A && tu[7:0] == 8'h7A, "tu write and read back");
    write_register(4'h5, 8'h88);

    // sampler phase register
    read_register(4'hE, value);
    check(value == 8'h10, "phase register does not read its reset code");
    write_register(4'hE, 8'hEB);
    read_register(4'hE, value);
    check(value == 8'h6B && samp_quad == 2'd3 && samp_code == 5'd11, "phase write and read back");
    write_register(4'hA, 8'h0D);
    read_register(4'hA, value);
    check(value == 8'h0D && det_sel == 3'd5 && det_swap && samp_quad == 2'd3, "sel write disturbs the phase");
    write_register(4'hA, 8'h00);

    // entry from presets, 4 LSB fast
    write_register(4'h2, 8'd5);
    write_register(4'h3, 8'd36);
    write_register(4'h4, 8'h01);
    check(band == 4'd5 && !lock && !ready, "entry did not load the presets");
    wait_clocks(20);
    check(dac < 6'd36, "acquisition moved the dac the wrong way");
    wait_ready(400, clocks);
    check(ready && lock, "no lock after entry");
    check(dac == 6'd32 || dac == 6'd33, "dac not at the centre after entry");

    // tracking gear moves one LSB in 64 updates
    dac_before = dac;
    dac_centre = 36.4;
    wait_clocks(8 * 60);
    check(dac <= dac_before + 6'd1, "tracking gear too fast");
    wait_clocks(8 * 200);
    check(dac >= 6'd34 && lock, "tracking gear does not follow");

    // loss of lock on a count disagreement, then recalibration
    fin = 1.4e9 * 1.12;
    wait_clocks(100);
    check(!lock && !ready, "lock kept with the input 12 % off");
    fin = 1.4e9;
    dac_centre = 32.4;
    wait_ready(2000, clocks);
    check(ready && lock, "no relock after recalibration");

    // input beyond the dac span: rail and cal_fail
    dac_centre = 80.0;
    write_register(4'h3, 8'd62);
    write_register(4'h4, 8'h01);
    wait_clocks(8 * 120);
    check(rail && cal_fail && !lock && dac == 6'd63, "no cal_fail at the rail");
    read_register(4'h1, value);
    check(value[6:4] == 3'd7, "sequencer not in fail");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL: timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
