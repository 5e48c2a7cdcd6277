`timescale 1ns / 1ps

module beiquad_logic_tb;

  localparam real PI = 3.14159265358979;

  // analog model, nominal typical values named as the model's parameters and not fitted to any corner
  // Trim steps are in ps, as the buffers give them, and f0 of the other bands follows from band_ratio.
  localparam real f0_b8 = 600.0e6;              // f0 at band 8, DAC 32
  localparam real band_ratio = 1.07;            // f0 from one band to the next
  localparam real g1 = 0.0067;                  // fraction of f0 a DAC code, the logic's nominal
  localparam real lock_range = 0.08;            // one-sided, fraction of f0 (the model's lock)
  localparam real phase_step = 2.0 * PI / 128;  // sampler crossing a phase index, rad of theta
  localparam real rise_step = 4.1;              // ps earlier a tu code
  localparam real fall_step = 4.4;              // ps earlier a td code
  localparam real rise_on_fall = 0.84;          // ps earlier of the falling edge a tu code
  localparam real fall_on_rise = 1.17;          // ps earlier of the rising edge a td code
  localparam real filter_tau = 54.0;            // ns, detector RC filters
  localparam real comparator_offset = 3.0;      // deg, so that one swap state alone leaves a visible error

  // untrimmed edge errors, ps
  function automatic real rise_error(input int phase);
    case (phase)
      0: return 0.0;
      1: return 14.0;
      2: return -6.0;
      default: return 10.0;
    endcase
  endfunction

  function automatic real fall_error(input int phase);
    case (phase)
      0: return 29.0;
      1: return -29.0;
      2: return 8.0;
      default: return -26.0;
    endcase
  endfunction

  // limits of the checks
  localparam real LOCK_LIMIT_US = 10.0;
  localparam real READY_LIMIT_US = 40.0;
  localparam real FAIL_LIMIT_US = 40.0;
  localparam real INDEX_LIMIT = 2.0;
  localparam real CODE_LIMIT = 2.0;
  localparam real ZERO_LIMIT = 1.6;
  localparam real QUAD_LIMIT_DEG = 2.5;
  localparam real DUTY_LIMIT_PCT = 1.5;

  // registers
  localparam logic [3:0] ADDR_CTRL = 4'h0;
  localparam logic [3:0] ADDR_STATUS = 4'h1;
  localparam logic [3:0] ADDR_BAND = 4'h2;
  localparam logic [3:0] ADDR_DAC = 4'h3;
  localparam logic [3:0] ADDR_ENTRY = 4'h4;
  localparam logic [3:0] ADDR_PHASE = 4'h5;
  localparam logic [3:0] ADDR_ZCODE = 4'h8;
  localparam int CTRL_START = 0;
  localparam int CTRL_HOLD = 1;
  localparam int ENTRY_ACQUIRE = 0;
  localparam int ENTRY_PHASE = 1;

  logic        clk = 1'b0;
  logic        ck_ref8 = 1'b0;
  logic        rst_n;
  logic        samp_q = 1'b0;
  logic        det_q = 1'b0;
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
  logic        reg_req = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_ack;
  logic [7:0]  reg_rdata;

  beiquad_logic dut (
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
    .reg_req  (reg_req),
    .reg_we   (reg_we),
    .reg_addr (reg_addr),
    .reg_wdata(reg_wdata),
    .reg_ack  (reg_ack),
    .reg_rdata(reg_rdata)
  );

  logic [78:0] outputs;
  assign outputs = {band, dac, tu, td, off, det_sel, det_swap, samp_quad, samp_code, inj_en,
                    lock, ready, cal_fail, rail, reg_ack, reg_rdata};

  // ring frequency, with the DAC gain of the case
  real dac_gain = g1;

  function automatic int known(input logic [6:0] code);
    return (^code === 1'bx) ? 0 : int'(code);
  endfunction

  function automatic real f0_at(input int band_code, input real dac_code);
    return f0_b8 * (band_ratio ** (band_code - 8)) * (1.0 + dac_gain * (dac_code - 32.0));
  endfunction

  // edge model: each phase's rising and falling edge against its ideal place, in ps
  real tu_value[4];
  real td_value[4];

  function automatic real rise_shift(input int phase);
    return rise_error(phase) - rise_step * (tu_value[phase] - 16.0) - fall_on_rise * (td_value[phase] - 16.0);
  endfunction

  function automatic real fall_shift(input int phase);
    return fall_error(phase) - fall_step * (td_value[phase] - 16.0) - rise_on_fall * (tu_value[phase] - 16.0);
  endfunction

  task automatic take_codes();
    for (int phase = 0; phase < 4; phase++) begin
      tu_value[phase] = real'(known({2'b00, tu[5*phase +: 5]}));
      td_value[phase] = real'(known({2'b00, td[5*phase +: 5]}));
    end
  endtask

  // duty, or spacing to the next phase as the mean of both edges' spacings, less its ideal, in deg;
  // XOR and XNOR averages differ by this much
  function automatic real detector_error(input int selection, input real period_ps);
    int first;
    int second;
    first = selection % 4;
    second = (first + 1) % 4;
    if (selection < 4)
      return (fall_shift(first) - rise_shift(first)) * 360.0 / period_ps;
    return (rise_shift(second) - rise_shift(first) + fall_shift(second) - fall_shift(first)) * 180.0 / period_ps;
  endfunction

  function automatic real quadrature_error(input real period_ps);
    real worst;
    real error;
    worst = 0.0;
    for (int phase = 0; phase < 4; phase++) begin
      error = (rise_shift((phase + 1) % 4) - rise_shift(phase)) * 360.0 / period_ps;
      if (error < 0.0)
        error = -error;
      if (error > worst)
        worst = error;
    end
    return worst;
  endfunction

  function automatic real duty_error(input real period_ps);
    real worst;
    real error;
    worst = 0.0;
    for (int phase = 0; phase < 4; phase++) begin
      error = (fall_shift(phase) - rise_shift(phase)) * 100.0 / period_ps;
      if (error < 0.0)
        error = -error;
      if (error > worst)
        worst = error;
    end
    return worst;
  endfunction

  // ideal codes, continuous: every duty 50 % and every rising edge in its place, with phase 0's tu
  // where the logic left it, since a common shift of all edges is free
  real ideal_tu[4];
  real ideal_td[4];

  task automatic ideal_codes(input real tu0);
    real a;
    real b;
    real target;
    real det;
    real rise;
    real duty;
    a = rise_step - rise_on_fall;
    b = fall_step - fall_on_rise;
    ideal_tu[0] = tu0;
    ideal_td[0] = 16.0 + (a * (tu0 - 16.0) - (rise_error(0) - fall_error(0))) / b;
    target = rise_error(0) - rise_step * (tu0 - 16.0) - fall_on_rise * (ideal_td[0] - 16.0);
    det = -rise_step * b - fall_on_rise * a;
    for (int phase = 1; phase < 4; phase++) begin
      rise = rise_error(phase) - target;
      duty = rise_error(phase) - fall_error(phase);
      ideal_tu[phase] = 16.0 + (-rise * b - fall_on_rise * duty) / det;
      ideal_td[phase] = 16.0 + (rise_step * duty - a * rise) / det;
    end
  endtask

  // ring and clock state
  real fin_hz = 0.0;
  real cross_index = 40.0;
  real theta = 0.3;
  real input_phase = 0.0;
  real ref_edge = 8.0 * PI;
  real ring_edge = 8.0 * PI;
  real model_time = 0.0;
  real ring_f0 = f0_b8;
  real detector_goal = 0.0;
  real detector_level = 0.0;

  always @(band or dac)
    ring_f0 = f0_at(known({3'b000, band}), real'(known({1'b0, dac})));

  always @(band or dac or tu or td or det_sel) begin
    take_codes();
    detector_goal = detector_error(known({4'b0000, det_sel}),
                                   1.0e12 / f0_at(known({3'b000, band}), real'(known({1'b0, dac}))));
  end

  // The hot path below is static and calls $sin inline, since Icarus spends most of its time on
  // automatic frames and function calls there.
  function bit injecting();
    return inj_en === 1'b1 && fin_hz > 0.0;
  endfunction

  function real theta_rate();
    real rate;
    rate = 2.0 * PI * ring_f0 - PI * fin_hz;
    if (injecting())
      rate = rate - 2.0 * PI * ring_f0 * lock_range * $sin(2.0 * theta);
    return rate;
  endfunction

  // theta' = 2 pi f0 - pi fin - 2 pi f0 L sin 2 theta, RK4 in steps of at most 0.8 ns while injected
  task advance(input real dt_ns, input bit inject);
    int steps;
    real h;
    real detune;
    real pull;
    real k1;
    real k2;
    real k3;
    real k4;
    detune = 2.0 * PI * ring_f0 - PI * fin_hz;
    if (inject && dt_ns > 0.0) begin
      steps = int'($ceil(dt_ns / 0.8));
      h = dt_ns * 1.0e-9 / steps;
      pull = 2.0 * PI * ring_f0 * lock_range;
      for (int i = 0; i < steps; i++) begin
        k1 = detune - pull * $sin(2.0 * theta);
        k2 = detune - pull * $sin(2.0 * theta + h * k1);
        k3 = detune - pull * $sin(2.0 * theta + h * k2);
        k4 = detune - pull * $sin(2.0 * theta + 2.0 * h * k3);
        theta = theta + h * (k1 + 2.0 * k2 + 2.0 * k3 + k4) / 6.0;
      end
    end else
      theta = theta + detune * dt_ns * 1.0e-9;
    input_phase = input_phase + 2.0 * PI * fin_hz * dt_ns * 1.0e-9;
    detector_level = detector_level + (detector_goal - detector_level) * (1.0 - $exp(-dt_ns / filter_tau));
  endtask

  // The output phase that keeps one decision in two selects the same half cycle in either lock
  // state, so the kept decision sees theta folded into half a turn.
  function bit sampler_decision(input int index);
    real folded;
    real crossing;
    folded = theta - PI * $floor(theta / PI + 0.5);
    crossing = (real'(index) - cross_index) * phase_step;
    return $sin(folded - crossing) > 0.0;
  endfunction

  // the swap turns the error round but not the comparator's offset
  function bit detector_decision(input bit swap);
    return (swap ? -detector_level : detector_level) + comparator_offset > 0.0;
  endfunction

  // clk is the ring output over 8 and ck_ref8 the forwarded clock over 8, both from the model's phases
  initial
    forever begin
      real wait_ns;
      real ring_rate;
      wait_ns = 2.0;
      if (fin_hz > 0.0 && (ref_edge - input_phase) / (2.0 * PI * fin_hz) * 1.0e9 < wait_ns)
        wait_ns = (ref_edge - input_phase) / (2.0 * PI * fin_hz) * 1.0e9;
      ring_rate = theta_rate() + PI * fin_hz;
      if (ring_rate > 0.0 && (ring_edge - input_phase / 2.0 - theta) / ring_rate * 1.0e9 < wait_ns)
        wait_ns = (ring_edge - input_phase / 2.0 - theta) / ring_rate * 1.0e9;
      if (wait_ns < 0.001)
        wait_ns = 0.001;
      #(wait_ns);
      advance($realtime - model_time, injecting());
      model_time = $realtime;
      if (fin_hz > 0.0 && input_phase >= ref_edge - 0.02) begin
        ck_ref8 = ~ck_ref8;
        ref_edge = ref_edge + 8.0 * PI;
      end
      if (input_phase / 2.0 + theta >= ring_edge - 0.02) begin
        clk = ~clk;
        ring_edge = ring_edge + 8.0 * PI;
        if (!clk) begin
          samp_q = sampler_decision(known({samp_quad, samp_code}));
          det_q = detector_decision(det_swap === 1'b1);
        end
      end
    end

  // case bookkeeping
  string case_name = "";
  string missed = "";
  int failures = 0;
  int cases = 0;
  int case_failures = 0;
  int outband_failures = 0;
  real release_time = 0.0;
  real lock_time = -1.0;
  real ready_time = -1.0;
  real fail_time = -1.0;
  bit lock_seen = 1'b0;
  int lock_drops = 0;
  int slips = 0;
  int slip_turn = 0;
  int unknown_samples = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      case_failures++;
      $display("  miss: %s", what);
    end
  endtask

  task automatic begin_case(input string name, input real fin, input real crossing);
    case_name = name;
    case_failures = 0;
    unknown_samples = 0;
    fin_hz = fin;
    cross_index = crossing;
    dac_gain = g1;
    ring_f0 = f0_at(known({3'b000, band}), real'(known({1'b0, dac})));
    $display("case %s: fin %0.4f GHz, sampler crossing at index %0.1f", name, fin * 1.0e-9, crossing);
  endtask

  task automatic end_case(input bit outband);
    check(unknown_samples == 0, "no unknown output");
    cases++;
    if (outband)
      outband_failures += case_failures;
    if (case_failures == 0)
      $display("case %s: met", case_name);
    else begin
      $display("case %s: MISS, %0d checks", case_name, case_failures);
      missed = {missed, " ", case_name};
    end
  endtask

  // the input that the last calibration counted
  real calibration_fin = 0.0;

  task automatic clear_flags();
    calibration_fin = fin_hz;
    lock_time = -1.0;
    ready_time = -1.0;
    fail_time = -1.0;
    lock_seen = 1'b0;
    lock_drops = 0;
    slips = 0;
  endtask

  task automatic release_reset();
    rst_n = 1'b1;
    release_time = $realtime;
    clear_flags();
  endtask

  task automatic reset_pulse(input real width_ns);
    rst_n = 1'b0;
    #(width_ns);
    release_reset();
  endtask

  always @(posedge lock)
    if (rst_n === 1'b1) begin
      lock_seen = 1'b1;
      if (lock_time < 0.0)
        lock_time = ($realtime - release_time) * 1.0e-3;
    end

  int drop_dac = -1;
  logic drop_rail = 1'b0;
  real drop_detuning = 0.0;

  always @(negedge lock)
    if (rst_n === 1'b1) begin
      lock_drops++;
      drop_dac = known({1'b0, dac});
      drop_rail = rail;
      drop_detuning = ring_f0 / (fin_hz / 2.0) - 1.0;
    end

  always @(posedge ready)
    if (rst_n === 1'b1 && ready_time < 0.0)
      ready_time = ($realtime - release_time) * 1.0e-3;

  always @(posedge cal_fail)
    if (rst_n === 1'b1 && fail_time < 0.0)
      fail_time = ($realtime - release_time) * 1.0e-3;

  // cycle slips while locked, and unknown outputs
  always @(posedge clk) begin
    int turn;
    turn = int'($floor(theta / PI + 0.5));
    if (lock === 1'b1 && injecting() && turn != slip_turn)
      slips++;
    slip_turn = turn;
    if (^outputs === 1'bx && rst_n !== 1'bx)
      unknown_samples++;
  end

  // synchronisers: from the sixth clock after the release of reset, each synchronised input must
  // equal its source as it stood two clock edges earlier; values are read before the edge's updates
  localparam int SAMPLER = 0;
  localparam int DETECTOR = 1;
  localparam int GRAY = 2;
  int clock_count = 0;
  int clocks_since_release = 0;
  int sync_judged[3] = '{0, 0, 0};
  int sync_changes[3] = '{0, 0, 0};
  int sync_off[3] = '{0, 0, 0};
  logic [11:0] source_before[3][2];

  task automatic judge_sync(input int which, input logic [11:0] source, input logic [11:0] synced);
    if (clocks_since_release >= 6) begin
      sync_judged[which]++;
      if (source_before[which][0] !== source_before[which][1])
        sync_changes[which]++;
      if (synced !== source_before[which][1])
        sync_off[which]++;
    end
    source_before[which][1] = source_before[which][0];
    source_before[which][0] = source;
  endtask

  // request port: reg_ack must be seen changed three clock edges after the edge that first saw
  // reg_req changed (two synchroniser flops, then the ack register); a request that changed on a
  // clock edge is not judged
  int request_edge = -1;
  bit request_judged = 1'b0;
  real request_time = -1.0;
  real edge_time = -1.0;
  logic request_seen = 1'b0;
  logic ack_seen = 1'b0;
  int handshake_edges = 0;
  int ack_lag_low = 1000;
  int ack_lag_high = 0;

  always @(reg_req)
    request_time = $realtime;

  task automatic judge_request();
    int lag;
    // an ack seen with the next request's change answers the request before it
    if (reg_ack !== ack_seen) begin
      ack_seen = reg_ack;
      lag = clock_count - request_edge;
      if (request_edge >= 0 && request_judged) begin
        handshake_edges++;
        ack_lag_low = lag < ack_lag_low ? lag : ack_lag_low;
        ack_lag_high = lag > ack_lag_high ? lag : ack_lag_high;
      end
    end
    if (rst_n !== 1'b1) begin
      request_edge = -1;
      request_seen = reg_req;
    end else if (reg_req !== request_seen) begin
      request_seen = reg_req;
      request_edge = clock_count;
      request_judged = request_time != $realtime && request_time != edge_time;
    end
    edge_time = $realtime;
  endtask

  always @(posedge clk) begin
    clock_count++;
    clocks_since_release = rst_n === 1'b1 ? clocks_since_release + 1 : 0;
    judge_sync(SAMPLER, {11'd0, samp_q}, {11'd0, dut.samp_sync});
    judge_sync(DETECTOR, {11'd0, det_q}, {11'd0, dut.det_sync});
    judge_sync(GRAY, dut.counter.ref_gray, dut.counter.gray_sync);
    judge_request();
  end

  // host on its own clock
  logic host_clk = 1'b0;
  always #15.3 host_clk = ~host_clk;

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(posedge host_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(posedge host_clk);
    reg_req = 1'b1;
    wait (reg_ack === 1'b1);
    @(posedge host_clk);
    reg_req = 1'b0;
    wait (reg_ack === 1'b0);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(posedge host_clk);
    reg_addr = address;
    reg_we = 1'b0;
    @(posedge host_clk);
    reg_req = 1'b1;
    wait (reg_ack === 1'b1);
    @(posedge host_clk);
    data = reg_rdata;
    reg_req = 1'b0;
    wait (reg_ack === 1'b0);
  endtask

  task automatic wait_us(input real duration);
    #(duration * 1.0e3);
  endtask

  function automatic real detuning();
    return ring_f0 / (fin_hz / 2.0) - 1.0;
  endfunction

  // the band whose f0 at DAC 32 lies nearest the input, or one within a count (1.6 %) as near
  function automatic bit band_acceptable(input int chosen);
    real best;
    real distance;
    best = 1.0e9;
    for (int candidate = 0; candidate < 16; candidate++) begin
      distance = $ln(f0_at(candidate, 32.0) / (fin_hz / 2.0));
      distance = distance < 0.0 ? -distance : distance;
      if (distance < best)
        best = distance;
    end
    distance = $ln(f0_at(chosen, 32.0) / (fin_hz / 2.0));
    distance = distance < 0.0 ? -distance : distance;
    return distance <= best + 0.016;
  endfunction

  // the continuous DAC code of zero detuning in the present band
  function automatic real zero_detuning_code(input real fin);
    return 32.0 + (fin / 2.0 / f0_at(known({3'b000, band}), 32.0) - 1.0) / dac_gain;
  endfunction

  function automatic real index_distance();
    real distance;
    distance = real'(known({samp_quad, samp_code})) - cross_index;
    distance = distance - 128.0 * $floor(distance / 128.0 + 0.5);
    return distance < 0.0 ? -distance : distance;
  endfunction

  // settled checks: band, detuning, phase index and trim
  // One always block runs them for every caller, because Verilator inlines a task at each call.
  event settled_request;
  bit settled_busy = 1'b0;
  string settled_when = "";

  task automatic check_settled(input string when);
    settled_when = when;
    settled_busy = 1'b1;
    ->settled_request;
    wait (!settled_busy);
  endtask

  always @(settled_request) begin
    settled_checks(settled_when);
    settled_busy = 1'b0;
  end

  task automatic settled_checks(input string when);
    logic [7:0] value;
    real zero;
    real period_ps;
    real quad;
    real duty;
    real worst;
    real error;
    period_ps = 2.0e12 / fin_hz;
    take_codes();
    quad = quadrature_error(period_ps);
    duty = duty_error(period_ps);
    ideal_codes(tu_value[0]);
    worst = 0.0;
    for (int phase = 0; phase < 4; phase++) begin
      error = tu_value[phase] - ideal_tu[phase];
      error = error < 0.0 ? -error : error;
      worst = error > worst ? error : worst;
      error = td_value[phase] - ideal_td[phase];
      error = error < 0.0 ? -error : error;
      worst = error > worst ? error : worst;
    end
    // one literal format, since Verilator prints a concatenated format as a number
    $display("  %s: band %0d, dac %0d, detuning %0.2f %%, index %0d, quad %0.2f deg, duty %0.2f %%, codes %0.1f from ideal",
             when, band, dac, 100.0 * detuning(), {samp_quad, samp_code}, quad, duty, worst);
    check(lock === 1'b1 && ready === 1'b1, {when, ": lock and ready set"});
    check(cal_fail === 1'b0 && rail === 1'b0, {when, ": no cal_fail or rail"});
    check(inj_en === 1'b1, {when, ": injection enabled"});
    check(band_acceptable(known({3'b000, band})), {when, ": band nearest the input"});
    check(detuning() <= CODE_LIMIT * dac_gain && detuning() >= -CODE_LIMIT * dac_gain,
          {when, ": DAC within 2 codes of zero detuning"});
    check(index_distance() <= INDEX_LIMIT, {when, ": phase index within 2 of the model's crossing"});
    read_register(ADDR_ZCODE, value);
    zero = zero_detuning_code(calibration_fin);
    $display("  %s: zero-detuning code %0d, model %0.2f", when, value, zero);
    check(real'(value) - zero <= CODE_LIMIT && zero - real'(value) <= CODE_LIMIT,
          {when, ": zero-detuning code within 2 of the model's"});
    check(worst <= CODE_LIMIT, {when, ": trim codes within 2 of the model's ideal codes"});
    check(quad <= QUAD_LIMIT_DEG, {when, ": quadrature error after trim at most 2.5 deg"});
    check(duty <= DUTY_LIMIT_PCT, {when, ": duty error after trim at most 1.5 %"});
  endtask

  task automatic wait_ready(input real limit_us);
    real limit;
    limit = release_time + limit_us * 1.0e3 + 500.0;
    while (ready !== 1'b1 && $realtime < limit)
      #50;
  endtask

  // lock and ready of the start at 1.0 GHz, printed as figures
  real start_lock_us = -1.0;
  real start_ready_us = -1.0;

  task automatic check_start();
    wait_ready(READY_LIMIT_US);
    $display("  lock at %0.2f us, ready at %0.2f us from release", lock_time, ready_time);
    check(lock_time > 0.0 && lock_time <= LOCK_LIMIT_US, "lock within 10 us");
    check(ready_time > 0.0 && ready_time <= READY_LIMIT_US, "ready within 40 us");
  endtask

  // from reset to ready at 1.0, 1.2 and 1.4 GHz and midway between two band centres, then held
  task automatic case_start(input int which);
    int dac_before;
    int drops_before;
    int slips_before;
    case (which)
      0: begin_case("start_1g0", 1.0e9, 41.3);
      1: begin_case("start_1g2", 1.2e9, 95.6);
      2: begin_case("start_1g4", 1.4e9, 63.7);
      default: begin_case("between_bands", 2.0 * f0_b8 * $sqrt(band_ratio), 10.4);
    endcase
    reset_pulse(200.0);
    check_start();
    if (which == 0) begin
      start_lock_us = lock_time;
      start_ready_us = ready_time;
    end
    check_settled("at ready");
    dac_before = int'(dac);
    drops_before = lock_drops;
    slips_before = slips;
    wait_us(4.0);
    check(lock_drops == drops_before && lock === 1'b1, "lock held in tracking");
    check(slips == slips_before, "no cycle slip in tracking");
    check(int'(dac) - dac_before <= 1 && dac_before - int'(dac) <= 1, "DAC still in tracking");
    check_settled("4 us later");
    end_case(1'b0);
  endtask

  // above and below every band, or no clock: cal_fail without a lock flag, parked at the nearest
  // end band
  task automatic case_outband(input int which);
    real limit;
    int end_band;
    int end_dac;
    logic [5:0] parked_dac;
    logic [3:0] parked_band;
    case (which)
      0: begin_case("above_every_band", 2.6e9, 40.0);
      1: begin_case("below_every_band", 0.5e9, 40.0);
      default: begin_case("no_clock", 0.0, 40.0);
    endcase
    end_band = which == 0 ? 15 : 0;
    end_dac = which == 0 ? 63 : 0;
    reset_pulse(200.0);
    limit = release_time + FAIL_LIMIT_US * 1.0e3;
    while (cal_fail !== 1'b1 && $realtime < limit)
      #50;
    $display("  cal_fail at %0.2f us, band %0d, dac %0d, inj_en %0d", fail_time, band, dac, inj_en);
    check(cal_fail === 1'b1, "cal_fail within 40 us");
    check(inj_en === 1'b0, "injection held at cal_fail");
    parked_band = band;
    parked_dac = dac;
    wait_us(4.0);
    check(!lock_seen && lock === 1'b0 && ready === 1'b0, "no lock flag");
    check(known({3'b000, band}) == end_band && known({1'b0, dac}) == end_dac,
          $sformatf("parked at band %0d, DAC %0d", end_band, end_dac));
    check(cal_fail === 1'b1 && band === parked_band && dac === parked_dac, "cal_fail and the parked codes held");
    check(inj_en === 1'b0, "injection still held 4 us later");
    end_case(1'b1);
  endtask

  // an input step beyond the locking range: loss of lock, recalibration
  task automatic case_loss(input real fin, input real step);
    begin_case("loss_of_lock", fin, 120.2);
    reset_pulse(200.0);
    check_start();
    check_settled("at ready");
    fin_hz = fin * (1.0 + step);
    release_time = $realtime;
    clear_flags();
    while (lock === 1'b1 && $realtime < release_time + 5.0e3)
      #20;
    $display("  input stepped to %0.4f GHz, lock dropped after %0.2f us", fin_hz * 1.0e-9,
             ($realtime - release_time) * 1.0e-3);
    check(lock === 1'b0, "lock dropped within 5 us of the step");
    wait_ready(READY_LIMIT_US);
    $display("  ready again %0.2f us after the step", ready_time);
    check(ready_time > 0.0 && ready_time <= READY_LIMIT_US, "ready again within 40 us of the step");
    check_settled("after recovery");
    end_case(1'b0);
  endtask

  // the forwarded clock stops in tracking: loss of lock, then a clean calibration failure
  task automatic case_clock_lost(input real fin);
    begin_case("clock_lost", fin, 55.5);
    reset_pulse(200.0);
    check_start();
    fin_hz = 0.0;
    release_time = $realtime;
    clear_flags();
    while (cal_fail !== 1'b1 && $realtime < release_time + FAIL_LIMIT_US * 1.0e3)
      #50;
    $display("  clock stopped, lock dropped %0d times, cal_fail at %0.2f us, band %0d, dac %0d", lock_drops,
             fail_time, band, dac);
    check(lock_drops == 1 && !lock_seen, "lock dropped once and not set again");
    check(cal_fail === 1'b1 && band == 4'd0 && dac == 6'd0, "cal_fail within 40 us, parked at band 0");
    check(ready === 1'b0 && inj_en === 1'b0, "ready low and injection held");
    end_case(1'b0);
  endtask

  // an input step while trim runs: trim stops, the sequencer recalibrates and trims afresh
  task automatic case_loss_in_trim(input real fin, input real step);
    begin_case("loss_during_trim", fin, 88.8);
    reset_pulse(200.0);
    while (lock !== 1'b1 && $realtime < release_time + 20.0e3)
      #50;
    wait_us(3.0);
    check(lock === 1'b1 && ready === 1'b0, "locked and trimming when the input steps");
    fin_hz = fin * (1.0 + step);
    release_time = $realtime;
    clear_flags();
    while (lock === 1'b1 && $realtime < release_time + 5.0e3)
      #20;
    check(lock === 1'b0, "lock dropped within 5 us of the step");
    wait_ready(READY_LIMIT_US);
    $display("  input stepped to %0.4f GHz in trim, ready again %0.2f us after the step", fin_hz * 1.0e-9, ready_time);
    check(ready_time > 0.0 && ready_time <= READY_LIMIT_US, "ready again within 40 us of the step");
    check_settled("after recovery");
    end_case(1'b0);
  endtask

  // an acquisition entry whose zero detuning lies beyond DAC 63 but inside the locking range: the
  // rail flag ends acquisition in cal_fail with injection held. Every update at the rail pushes
  // outward, so the clocks from the DAC's arrival at 63 to the flag over the clocks between its last
  // two steps count the outward updates.
  task automatic case_rail_acquire(input int preset_dac, input real crossing);
    logic [3:0] parked_band;
    logic [5:0] parked_dac;
    logic [5:0] last_dac;
    int last_step;
    int step_clocks;
    int arrival;
    int flag;
    int updates;
    begin_case("rail_in_acquisition", 2.0 * f0_at(8, 63.0) * 1.03, crossing);
    reset_pulse(200.0);
    write_register(ADDR_BAND, 8'd8);
    write_register(ADDR_DAC, 8'(preset_dac));
    write_register(ADDR_PHASE, 8'($rtoi(crossing + 0.5)));
    write_register(ADDR_ENTRY, 8'(1 << ENTRY_ACQUIRE));
    release_time = $realtime;
    clear_flags();
    last_dac = dac;
    last_step = -1;
    step_clocks = 0;
    arrival = -1;
    flag = -1;
    while (cal_fail !== 1'b1 && $realtime < release_time + 20.0e3) begin
      @(posedge clk);
      if (dac !== last_dac) begin
        if (last_step >= 0)
          step_clocks = clock_count - last_step;
        last_step = clock_count;
        last_dac = dac;
        if (dac === 6'd63)
          arrival = clock_count;
      end
      if (rail === 1'b1 && flag < 0)
        flag = clock_count;
    end
    updates = arrival >= 0 && flag >= 0 && step_clocks > 0 ? (flag - arrival) / step_clocks : -1;
    $display("  cal_fail at %0.2f us after the entry, band %0d, dac %0d, rail %0d, inj_en %0d, detuning %0.2f %%",
             fail_time, band, dac, rail, inj_en, 100.0 * detuning());
    $display("  rail flag %0d clocks after the DAC reached 63, a step every %0d clocks: %0d outward updates",
             flag - arrival, step_clocks, updates);
    check(cal_fail === 1'b1 && rail === 1'b1, "rail flag and cal_fail within 20 us of the entry");
    check(updates == 64, "rail flag after 64 outward updates");
    check(dac == 6'd63 && inj_en === 1'b0, "DAC at the rail and injection held");
    parked_band = band;
    parked_dac = dac;
    wait_us(4.0);
    check(!lock_seen && lock === 1'b0 && ready === 1'b0, "no lock flag");
    check(cal_fail === 1'b1 && band === parked_band && dac === parked_dac, "cal_fail and the codes held");
    end_case(1'b0);
  endtask

  // phase search entry from preset band and DAC, as the loop bench enters
  task automatic case_phase_entry(input real fin, input real crossing);
    int zero;
    begin_case("phase_search_entry", fin, crossing);
    reset_pulse(200.0);
    zero = $rtoi(32.5 + (fin / 2.0 / f0_at(9, 32.0) - 1.0) / g1);
    write_register(ADDR_BAND, 8'd9);
    write_register(ADDR_DAC, 8'(zero));
    write_register(ADDR_ENTRY, 8'(1 << ENTRY_PHASE));
    release_time = $realtime;
    clear_flags();
    check_start();
    check_settled("at ready");
    end_case(1'b0);
  endtask

  // a small input step, followed by the tracking gear without loss of lock
  task automatic case_tracking(input real fin, input real step);
    int dac_before;
    int drops_before;
    int slips_before;
    begin_case("tracking_step", fin, 63.7);
    reset_pulse(200.0);
    check_start();
    check_settled("at ready");
    dac_before = int'(dac);
    drops_before = lock_drops;
    slips_before = slips;
    fin_hz = fin * (1.0 + step);
    wait_us(16.0);
    $display("  input stepped to %0.4f GHz, dac %0d before, %0d after", fin_hz * 1.0e-9, dac_before, dac);
    check(lock_drops == drops_before, "lock held through the step");
    check(slips == slips_before, "no cycle slip through the step");
    check(int'(dac) > dac_before, "tracking gear raised the DAC");
    check_settled("after the step");
    end_case(1'b0);
  endtask

  // hold: a loss of lock leaves the codes for the host
  task automatic case_hold(input real fin, input real step);
    logic [7:0] value;
    logic [3:0] band_before;
    int dac_before;
    begin_case("hold_register", fin, 10.4);
    reset_pulse(200.0);
    check_start();
    check_settled("at ready");
    read_register(ADDR_CTRL, value);
    write_register(ADDR_CTRL, value | 8'(1 << CTRL_HOLD));
    read_register(ADDR_CTRL, value);
    check(value[CTRL_HOLD] === 1'b1, "hold reads back");
    band_before = band;
    dac_before = int'(dac);
    fin_hz = fin * (1.0 + step);
    wait_us(3.0);
    check(lock === 1'b0, "lock dropped with the input stepped");
    check(band === band_before && inj_en === 1'b1, "held: band kept and injection on");
    check(int'(dac) - dac_before <= 2 && dac_before - int'(dac) <= 2, "held: DAC kept");
    fin_hz = fin;
    wait_us(3.0);
    check(lock === 1'b1 && band === band_before, "lock again in the held band once the input returns");
    read_register(ADDR_STATUS, value);
    check(value[0] === 1'b1, "status shows lock");
    read_register(ADDR_CTRL, value);
    write_register(ADDR_CTRL, value & ~8'(1 << CTRL_HOLD));
    wait_us(2.0);
    check_settled("hold cleared");
    end_case(1'b0);
  endtask

  // hold set before a loss during trim: lock may return, but ready only with the trim done
  task automatic case_hold_in_trim(input real fin, input real step);
    logic [7:0] value;
    real period_ps;
    begin_case("hold_loss_during_trim", fin, 70.7);
    reset_pulse(200.0);
    read_register(ADDR_CTRL, value);
    write_register(ADDR_CTRL, value | 8'(1 << CTRL_HOLD));
    while (lock !== 1'b1 && $realtime < release_time + 20.0e3)
      #50;
    wait_us(3.0);
    check(lock === 1'b1 && ready === 1'b0, "locked and trimming when the input steps");
    fin_hz = fin * (1.0 + step);
    wait_us(2.0);
    check(lock === 1'b0, "lock dropped with the input stepped");
    fin_hz = fin;
    wait_us(READY_LIMIT_US);
    take_codes();
    period_ps = 2.0e12 / fin_hz;
    $display("  input returned: lock %0d, ready %0d, quad %0.2f deg, duty %0.2f %%", lock, ready,
             quadrature_error(period_ps), duty_error(period_ps));
    check(lock === 1'b1, "lock again once the input returns");
    check(ready !== 1'b1 || (quadrature_error(period_ps) <= QUAD_LIMIT_DEG && duty_error(period_ps) <= DUTY_LIMIT_PCT),
          "ready only with quadrature and duty trimmed");
    end_case(1'b0);
  endtask

  // reset during the band search and again once locked, then a full start
  task automatic case_reset(input real fin);
    begin_case("reset_in_calibration", fin, 33.3);
    reset_pulse(200.0);
    wait_us(2.0);
    rst_n = 1'b0;
    #30;
    check(band == 4'd8 && dac == 6'd32 && inj_en === 1'b0, "reset in the band search: band, DAC, injection");
    check(tu == {4{5'd16}} && td == {4{5'd16}}, "reset in the band search: trims");
    check(lock === 1'b0 && ready === 1'b0 && cal_fail === 1'b0 && rail === 1'b0, "reset in the band search: status");
    #200;
    release_reset();
    while (lock !== 1'b1 && $realtime < release_time + 20.0e3)
      #50;
    wait_us(2.0);
    rst_n = 1'b0;
    #30;
    check(band == 4'd8 && dac == 6'd32 && inj_en === 1'b0 && lock === 1'b0,
          "reset once locked: band, DAC, injection, lock");
    check(tu == {4{5'd16}} && td == {4{5'd16}}, "reset once locked: trims");
    #200;
    release_reset();
    check_start();
    check_settled("at ready");
    end_case(1'b0);
  endtask

  // after cal_fail the sequencer waits for a start, even once a clock arrives
  task automatic case_restart(input real fin);
    logic [7:0] value;
    logic [3:0] parked_band;
    logic [5:0] parked_dac;
    begin_case("start_after_fail", 0.0, 77.7);
    reset_pulse(200.0);
    while (cal_fail !== 1'b1 && $realtime < release_time + FAIL_LIMIT_US * 1.0e3)
      #50;
    check(cal_fail === 1'b1, "cal_fail without a clock");
    parked_band = band;
    parked_dac = dac;
    fin_hz = fin;
    wait_us(4.0);
    check(cal_fail === 1'b1 && lock === 1'b0 && band === parked_band && dac === parked_dac,
          "waits in cal_fail once the clock arrives");
    read_register(ADDR_CTRL, value);
    write_register(ADDR_CTRL, value | 8'(1 << CTRL_START));
    release_time = $realtime;
    clear_flags();
    check_start();
    check_settled("at ready");
    end_case(1'b0);
  endtask

  // rail: an acquisition entry near the top of the DAC, then an input ramp that the tracking gear
  // follows to code 63 while injection-locked, until the rail flag ends the lock
  task automatic case_rail(input int preset_dac, input real crossing);
    real ramp_start;
    begin_case("rail_in_tracking", 2.0 * f0_at(8, real'(preset_dac) + 0.3), crossing);
    reset_pulse(200.0);
    write_register(ADDR_BAND, 8'd8);
    write_register(ADDR_DAC, 8'(preset_dac - 2));
    write_register(ADDR_PHASE, 8'($rtoi(crossing + 0.5)));
    write_register(ADDR_ENTRY, 8'(1 << ENTRY_ACQUIRE));
    wait_ready(READY_LIMIT_US);
    $display("  entry: lock at %0.2f us, ready at %0.2f us, band %0d, dac %0d", lock_time, ready_time, band, dac);
    check(ready === 1'b1 && lock === 1'b1, "ready after an acquisition entry");

    // 0.04 % a microsecond, about two thirds of the tracking gear's slew
    ramp_start = $realtime;
    drop_dac = -1;
    while (lock === 1'b1 && $realtime < ramp_start + 120.0e3) begin
      fin_hz = fin_hz * 1.00004;
      #100;
    end
    $display("  lock dropped %0.2f us into the ramp at %0.4f GHz, dac %0d, rail %0d, detuning %0.2f %%",
             ($realtime - ramp_start) * 1.0e-3, fin_hz * 1.0e-9, drop_dac, drop_rail, 100.0 * drop_detuning);
    check(lock === 1'b0 && drop_dac == 63, "lock dropped at DAC 63 during the ramp");
    check(drop_rail === 1'b1, "rail flag set as the lock drops");
    check(drop_detuning > -lock_range, "still injection-locked when the rail flag ends the lock");
    release_time = $realtime;
    clear_flags();
    check_start();
    check_settled("after the rail");
    end_case(1'b0);
  endtask

  // trim off, every other step on
  localparam logic [7:0] CTRL_NO_TRIM = 8'b0001_1100;

  // Zero detuning with the ring's DAC gain off the nominal, calibrated from reset with trim off, at
  // inputs 0.4 % apart across a band: the zero-detuning code within 1.6 codes of the model's, and
  // lock. The DAC itself is not judged at the flag, where the acquisition gear's dither remains.
  task automatic case_gain(input real gain);
    logic [7:0] value;
    real zero;
    real error;
    real worst;
    real worst_fin;
    int late;
    int wide;
    int off_index;
    begin_case($sformatf("dac_gain_%0d", $rtoi(gain * 1.0e4 + 0.5)), 2.0 * f0_b8, 40.0);
    $display("  ring DAC gain %0.2f %% a code against the logic's nominal %0.2f %%, inputs %0.4f to %0.4f GHz",
             100.0 * gain, 100.0 * g1, 2.0e-9 * f0_b8 * 0.964, 2.0e-9 * f0_b8 * 1.036);
    worst = 0.0;
    worst_fin = 0.0;
    late = 0;
    wide = 0;
    off_index = 0;
    for (int step = 0; step < 19; step++) begin
      fin_hz = 2.0 * f0_b8 * (0.964 + 0.004 * step);
      cross_index = 3.3 + 6.7 * step;
      dac_gain = gain;
      reset_pulse(200.0);
      write_register(ADDR_CTRL, CTRL_NO_TRIM);
      while (lock !== 1'b1 && $realtime < release_time + 20.0e3)
        #50;
      read_register(ADDR_ZCODE, value);
      zero = zero_detuning_code(calibration_fin);
      error = real'(value) - zero;
      $display("  %0.4f GHz: lock at %0.2f us, band %0d, zero-detuning code %0d, model %0.2f, index %0d against %0.1f",
               fin_hz * 1.0e-9, lock_time, band, value, zero, {samp_quad, samp_code}, cross_index);
      if (lock_time < 0.0 || lock_time > LOCK_LIMIT_US)
        late++;
      if (error > ZERO_LIMIT || error < -ZERO_LIMIT)
        wide++;
      if (index_distance() > INDEX_LIMIT)
        off_index++;
      error = error < 0.0 ? -error : error;
      if (error > worst) begin
        worst = error;
        worst_fin = fin_hz;
      end
      check(band_acceptable(known({3'b000, band})), $sformatf("%0.4f GHz: band nearest the input", fin_hz * 1.0e-9));
    end
    $display("  largest zero-detuning code error %0.2f codes at %0.4f GHz", worst, worst_fin * 1.0e-9);
    check(late == 0, $sformatf("lock within 10 us at every input (%0d late)", late));
    check(wide == 0, $sformatf("zero-detuning code within 1.6 codes of the model's at every input (%0d beyond)", wide));
    check(off_index == 0, $sformatf("phase index within 2 of the model's crossing at every input (%0d beyond)", off_index));
    end_case(1'b0);
  endtask

  // The sequence of a spurious re-trim: a loss during trim and a recalibration to ready, then hold and a
  // loss under hold. The trim was finished, so ready must return with the lock, codes untouched.
  task automatic case_hold_after_recalibration(input real fin, input real step);
    logic [7:0] value;
    logic [19:0] tu_before;
    logic [19:0] td_before;
    real relock;
    begin_case("hold_after_recalibration", fin, 30.2);
    reset_pulse(200.0);
    while (lock !== 1'b1 && $realtime < release_time + 20.0e3)
      #50;
    wait_us(3.0);
    check(lock === 1'b1 && ready === 1'b0, "locked and trimming when the input steps");
    fin_hz = fin * (1.0 + step);
    release_time = $realtime;
    clear_flags();
    while (lock === 1'b1 && $realtime < release_time + 5.0e3)
      #20;
    check(lock === 1'b0, "lock dropped within 5 us of the step");
    wait_ready(READY_LIMIT_US);
    $display("  input stepped to %0.4f GHz in trim, ready again %0.2f us after the step", fin_hz * 1.0e-9, ready_time);
    check(ready_time > 0.0 && ready_time <= READY_LIMIT_US, "ready again within 40 us of the step");

    read_register(ADDR_CTRL, value);
    write_register(ADDR_CTRL, value | 8'(1 << CTRL_HOLD));
    tu_before = tu;
    td_before = td;
    fin_hz = fin * (1.0 + step) * 1.10;
    wait_us(2.0);
    check(lock === 1'b0 && ready === 1'b0, "lock and ready dropped under hold with the input stepped");
    fin_hz = fin * (1.0 + step);
    release_time = $realtime;
    clear_flags();
    while (lock !== 1'b1 && $realtime < release_time + 5.0e3)
      #20;
    relock = $realtime;
    while (ready !== 1'b1 && $realtime < relock + 5.0e3)
      #20;
    $display("  under hold: lock again %0.2f us after the input returned, ready %0.2f us after the lock",
             lock_time, ready === 1'b1 ? ($realtime - relock) * 1.0e-3 : -1.0);
    check(lock === 1'b1, "lock again under hold once the input returns");
    check(ready === 1'b1 && $realtime - relock <= 1.0e3, "ready within 1 us of the lock, no second trim");
    check(tu === tu_before && td === td_before, "trim codes kept under hold");
    check_settled("relocked under hold");
    read_register(ADDR_CTRL, value);
    write_register(ADDR_CTRL, value & ~8'(1 << CTRL_HOLD));
    end_case(1'b0);
  endtask

  // Acquisition entry 9 codes above the crossing with trim off: the DAC comes in and stays within
  // 2 codes of the crossing code up to the lock flag. Then a step of the input worth 4 codes in
  // tracking, whose bandwidth 1/(2 pi t63) is bounded by the time to the second code.
  task automatic case_acquisition_gear(input real fin, input real crossing);
    logic [5:0] last_dac;
    int last_step;
    int steps_in;
    int clocks_in;
    int arrival;
    int lowest;
    int highest;
    int dac_before;
    real crossing_code;
    real step_time;
    real second_time;
    real third_time;
    real t63;
    begin_case("acquisition_gear", fin, crossing);
    reset_pulse(200.0);
    write_register(ADDR_CTRL, CTRL_NO_TRIM);
    write_register(ADDR_BAND, 8'd8);
    crossing_code = 32.0 + (fin / 2.0 * (1.0 + lock_range * $sin(2.0 * ($rtoi(crossing + 0.5) - crossing) * phase_step))
                            / f0_at(8, 32.0) - 1.0) / dac_gain;
    write_register(ADDR_DAC, 8'($rtoi(crossing_code + 0.5) + 9));
    write_register(ADDR_PHASE, 8'($rtoi(crossing + 0.5)));
    write_register(ADDR_ENTRY, 8'(1 << ENTRY_ACQUIRE));
    release_time = $realtime;
    clear_flags();
    last_dac = dac;
    last_step = -1;
    steps_in = 0;
    clocks_in = 0;
    arrival = -1;
    lowest = 63;
    highest = 0;
    while (lock !== 1'b1 && $realtime < release_time + LOCK_LIMIT_US * 1.0e3) begin
      @(posedge clk);
      if (dac !== last_dac) begin
        if (arrival < 0 && last_step >= 0) begin
          steps_in++;
          clocks_in += clock_count - last_step;
        end
        last_step = clock_count;
        last_dac = dac;
      end
      if (arrival < 0 && real'(dac) <= crossing_code)
        arrival = clock_count;
      if (arrival >= 0) begin
        lowest = int'(dac) < lowest ? int'(dac) : lowest;
        highest = int'(dac) > highest ? int'(dac) : highest;
      end
    end
    $display("  entry 9 codes above the crossing code %0.2f: %0.2f clocks a step on the way in, DAC %0d to %0d from arrival to lock at %0.2f us",
             crossing_code, steps_in > 0 ? real'(clocks_in) / steps_in : -1.0, lowest, highest, lock_time);
    check(lock === 1'b1 && arrival >= 0, "lock within 10 us of the entry, DAC at the crossing code");
    check(steps_in >= 6 && real'(clocks_in) <= 2.0 * steps_in, "acquisition gear: a DAC step every 2 clocks on the way in");
    check(real'(highest) - crossing_code <= 2.0 && crossing_code - real'(lowest) <= 2.0,
          "DAC within 2 codes of the crossing code from arrival to lock");
    wait_ready(READY_LIMIT_US);
    check(ready === 1'b1, "ready with trim off");

    dac_before = int'(dac);
    fin_hz = fin * (1.0 + 4.0 * dac_gain);
    step_time = $realtime;
    second_time = -1.0;
    third_time = -1.0;
    while (int'(dac) < dac_before + 4 && $realtime < step_time + 80.0e3) begin
      #20;
      if (second_time < 0.0 && int'(dac) >= dac_before + 2)
        second_time = ($realtime - step_time) * 1.0e-3;
      if (third_time < 0.0 && int'(dac) >= dac_before + 3)
        third_time = ($realtime - step_time) * 1.0e-3;
    end
    t63 = second_time + 0.52 * (third_time - second_time);
    $display("  4-code step in tracking: 2 codes at %0.2f us, 3 at %0.2f us, 4 at %0.2f us, bandwidth %0.1f kHz",
             second_time, third_time, ($realtime - step_time) * 1.0e-3, 1.0e-3 / (2.0 * PI * t63 * 1.0e-6));
    check(second_time > 0.0 && third_time > 0.0 && int'(dac) >= dac_before + 4, "tracking gear follows the step");
    check(second_time > 1.0e3 / (2.0 * PI * 200.0), "tracking bandwidth under 200 kHz");
    check(lock_drops == 0 && slips == 0, "lock held through the step");
    end_case(1'b0);
  endtask

  // the synchronisers over the whole run, judged once all other cases have run
  task automatic case_synchronisers();
    string names[3] = '{"samp_q", "det_q", "Gray count"};
    begin_case("synchronisers", 0.0, 40.0);
    for (int which = 0; which < 3; which++) begin
      $display("  %s: %0d clocks judged, %0d of them after a change, %0d off the two-clock lag", names[which],
               sync_judged[which], sync_changes[which], sync_off[which]);
      check(sync_changes[which] > 100 && sync_off[which] == 0, {names[which], ": two clocks behind at every clock"});
    end
    $display("  reg_req: %0d edges of reg_ack judged, seen %0d to %0d clock edges after the request's",
             handshake_edges, ack_lag_low, ack_lag_high);
    check(handshake_edges > 20 && ack_lag_low == 3 && ack_lag_high == 3,
          "reg_req: reg_ack three clock edges after each change of reg_req");
    end_case(1'b0);
  endtask

  // reset test: output bits unknown at any sample from 1 ns after the assertion of reset on
  logic [78:0] unknown_bits = '0;

  initial
    if ($test$plusargs("reset_test")) begin
      #1;
      forever begin
        for (int i = 0; i < 79; i++)
          if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
            unknown_bits[i] = 1'b1;
        #5;
      end
    end

  task automatic reset_test(input real fin);
    int count;
    fin_hz = fin;
    cross_index = 40.0;
    rst_n = 1'b0;
    #1000;
    release_reset();
    wait_ready(READY_LIMIT_US);
    wait_us(2.0);
    count = 0;
    for (int i = 0; i < 79; i++)
      count += int'(unknown_bits[i]);
    $display("reset test: ready %0d, lock at %0.2f us, ready at %0.2f us from release", ready, lock_time, ready_time);
    $display("reset_unknown = %0d", count);
  endtask

  // known answers of the model's own arithmetic
  int model_failures = 0;

  task automatic expect_near(input real value, input real expected, input real tolerance, input string what);
    real error;
    error = value - expected;
    error = error < 0.0 ? -error : error;
    if (error > tolerance) begin
      model_failures++;
      $display("  model miss: %s: %0.5f, expected %0.5f", what, value, expected);
    end
  endtask

  task automatic model_test();
    real period_ps;
    real expected;
    period_ps = 1.0e12 / 700.0e6;
    expect_near(f0_at(8, 32.0), 600.0e6, 1.0, "f0 at band 8, DAC 32");
    expect_near(f0_at(9, 32.0) / f0_at(8, 32.0), 1.07, 1.0e-9, "band step");
    expect_near(f0_at(8, 42.0) / f0_at(8, 32.0), 1.067, 1.0e-9, "ten DAC codes");

    // untrimmed: worst spacing 20 ps (ph90 to ph180), worst duty 43 ps (ph90)
    for (int phase = 0; phase < 4; phase++) begin
      tu_value[phase] = 16.0;
      td_value[phase] = 16.0;
    end
    expect_near(quadrature_error(period_ps), 20.0 * 360.0 / period_ps, 1.0e-6, "untrimmed quadrature");
    expect_near(duty_error(period_ps), 43.0 * 100.0 / period_ps, 1.0e-6, "untrimmed duty");
    expect_near(detector_error(1, period_ps), -43.0 * 360.0 / period_ps, 1.0e-6, "detector, duty of ph90");
    expect_near(detector_error(5, period_ps), (-20.0 + 37.0) * 180.0 / period_ps, 1.0e-6,
                "detector, ph90 to ph180 by both edges");

    // a higher tu code makes its rising edge earlier
    tu_value[1] = 17.0;
    expect_near(rise_shift(1), 14.0 - rise_step, 1.0e-9, "tu step on the rising edge");
    expect_near(fall_shift(1), -29.0 - rise_on_fall, 1.0e-9, "tu step on the falling edge");
    td_value[1] = 18.0;
    expect_near(fall_shift(1), -29.0 - rise_on_fall - 2.0 * fall_step, 1.0e-9, "td steps on the falling edge");

    // the ideal codes null every duty and spacing
    ideal_codes(19.0);
    for (int phase = 0; phase < 4; phase++) begin
      tu_value[phase] = ideal_tu[phase];
      td_value[phase] = ideal_td[phase];
    end
    expect_near(tu_value[0], 19.0, 1.0e-12, "ideal codes keep phase 0's tu");
    expect_near(quadrature_error(period_ps), 0.0, 1.0e-9, "quadrature at the ideal codes");
    expect_near(duty_error(period_ps), 0.0, 1.0e-9, "duty at the ideal codes");
    for (int selection = 0; selection < 8; selection++)
      expect_near(detector_error(selection, period_ps), 0.0, 1.0e-9, "detector at the ideal codes");

    // the comparator's offset stays, the error turns round with the swap
    detector_level = -2.0;
    expect_near(real'(detector_decision(1'b0)), 1.0, 0.0, "3 deg offset outweighs a 2 deg negative error");
    detector_level = -4.0;
    expect_near(real'(detector_decision(1'b0)), 0.0, 0.0, "negative error reads 0");
    expect_near(real'(detector_decision(1'b1)), 1.0, 0.0, "swapped negative error reads 1");
    detector_level = 2.0;
    expect_near(real'(detector_decision(1'b1)), 1.0, 0.0, "offset keeps its sign through the swap");
    detector_level = 4.0;
    expect_near(real'(detector_decision(1'b1)), 0.0, 0.0, "swapped positive error reads 0");

    // the sampler reads 1 with the ring ahead of the crossing, in either lock state
    cross_index = 40.0;
    theta = 0.05;
    expect_near(real'(sampler_decision(40)), 1.0, 0.0, "ahead of the crossing");
    theta = -0.05;
    expect_near(real'(sampler_decision(40)), 0.0, 0.0, "behind the crossing");
    theta = PI + 0.05;
    expect_near(real'(sampler_decision(40)), 1.0, 0.0, "ahead in the other lock state");
    theta = 0.05;
    expect_near(real'(sampler_decision(42)), 0.0, 0.0, "an index two steps later reads behind");
    cross_index = 41.0;
    theta = -0.5 * phase_step + 0.01;
    expect_near(real'(sampler_decision(40)), 1.0, 0.0, "crossing one index above the selected one");

    // injected, theta settles where sin 2 theta = detuning / L; free-running, it turns at the beat
    ring_f0 = 600.0e6;
    fin_hz = 2.0 * 600.0e6 * (1.0 - 0.5 * lock_range);
    theta = 0.0;
    for (int i = 0; i < 400; i++)
      advance(0.5, 1'b1);
    expected = 0.5 * $asin((ring_f0 - fin_hz / 2.0) / (ring_f0 * lock_range));
    expect_near(expected, PI / 12.0, 1.0e-3, "half the locking range is 15 deg of theta");
    expect_near(theta, expected, 1.0e-4, "locked phase at half the locking range");
    theta = 0.0;
    advance(100.0, 1'b0);
    expect_near(theta, 2.0 * PI * (ring_f0 - fin_hz / 2.0) * 100.0e-9, 1.0e-9, "free-running beat");
    $display("model_failures = %0d", model_failures);
  endtask

  // a case that hangs ends the run as a miss
  initial begin
    #3.0e6;
    failures++;
    $display("case %s: MISS, did not finish within 3 ms of simulated time", case_name);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("outband_clean = 0");
    $display("lock_1g0_us = %0.2f", start_lock_us);
    $display("ready_1g0_us = %0.2f", start_ready_us);
    $finish;
  end

  initial begin
    if ($test$plusargs("model_test")) begin
      model_test();
      $finish;
    end
    if ($test$plusargs("reset_test")) begin
      reset_test(1.2e9);
      $finish;
    end

    // each case task is called from one place, so that Verilator inlines it once
    rst_n = 1'b0;
    for (int index = 0; index < 23; index++)
      case (index)
        0, 1, 2, 3: case_start(index);
        4, 5, 6: case_outband(index - 4);
        7: case_restart(1.2e9);
        8: case_loss(1.2e9, 0.10);
        9: case_loss_in_trim(1.3e9, -0.09);
        10: case_tracking(1.4e9, 0.008);
        11: case_hold(1.4e9, 0.10);
        12: case_rail(58, 52.2);
        13: case_rail_acquire(59, 20.5);
        14: case_phase_entry(1.3e9, 100.4);
        15: case_clock_lost(1.1e9);
        16: case_hold_in_trim(1.2e9, 0.10);
        17: case_reset(1.2e9);
        18: case_gain(0.0050);
        19: case_gain(0.0068);
        20: case_hold_after_recalibration(1.3e9, -0.09);
        21: case_acquisition_gear(2.0 * f0_b8 * 0.985, 61.6);
        default: case_synchronisers();
      endcase

    if (missed == "")
      missed = " none";
    $display("missed cases:%s", missed);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("outband_clean = %0d", outband_failures == 0);
    $display("lock_1g0_us = %0.2f", start_lock_us);
    $display("ready_1g0_us = %0.2f", start_ready_us);
    $finish;
  end

endmodule
