`timescale 1ps/1fs

// self-checking bench of the IP logic around the block models, one case a run:
// every check prints a CHECK line, and the run ends with a DONE line
/* verilator lint_off BLKSEQ */
module pyrstep_logic_bench;
  import pyrstep_model_pkg::*;

  localparam real TREF_PS     = 4000.0;
  localparam int  LOCK_LIMIT  = 2500;
  localparam int  CYCLE_LIMIT = 4000;
  localparam real RUN_LIMIT_PS = 60.0e6;

  // the watchdog flags a stopped reference after 256 ring periods
  localparam int WATCHDOG_RING_PERIODS = 256;

  // status register bits
  localparam int LOSS_BIT    = 0;
  localparam int REFUSED_BIT = 1;
  localparam int BAD_BIT     = 2;

  logic       rst_n = 1'b0;
  logic [4:0] n_div = 5'd16;
  logic [4:0] phase_code = 5'd0;
  logic       wr_en = 1'b0;
  logic [3:0] wr_addr = 4'd0;
  logic [7:0] wr_data = 8'd0;
  logic       ref_stop = 1'b0;
  logic       lock;
  logic       loss_of_lock;
  logic [3:0] cal_status;
  logic [7:0] rd_data;
  logic       reference;
  int         cycle;
  logic       ckr;
  logic       ckd;
  /* verilator lint_off UNUSEDSIGNAL */
  logic       fb;
  /* verilator lint_on UNUSEDSIGNAL */
  logic       clk_out;

  pyrstep_model_ip ip (
    .rst_n(rst_n), .n_div(n_div), .phase_code(phase_code), .wr_en(wr_en), .wr_addr(wr_addr),
    .wr_data(wr_data), .ref_stop(ref_stop), .lock(lock), .loss_of_lock(loss_of_lock),
    .cal_status(cal_status), .rd_data(rd_data), .reference(reference), .cycle(cycle), .ckr(ckr),
    .ckd(ckd), .fb(fb), .clk_out(clk_out)
  );

  string case_name;
  int    checks = 0;
  int    failures = 0;
  real   release_ps = 0.0;
  int    release_cycle = 0;
  real   lock_ps = -1.0;
  bit    preset_seen = 1'b0;
  real   preset = -1.0;
  real   kp_wide_first = -1.0;
  real   ki_wide_first = -1.0;
  real   clk_rise_ps = -1.0e9;
  int    ckd_edges = 0;
  int    ckd_at_ckr = 0;

  always @(posedge clk_out)
    clk_rise_ps = $realtime;

  always @(posedge ckd)
    ckd_edges++;

  always @(posedge ckr)
    ckd_at_ckr = ckd_edges;

  always @(posedge lock)
    lock_ps = $realtime;

  // the preset and the first wide gains that acquisition starts from
  always @(posedge ip.logic_top.core.closed)
    if (!preset_seen) begin
      preset        = real'(ip.logic_top.fine_preset) / 256.0;
      kp_wide_first = real'(ip.logic_top.kp_wide);
      ki_wide_first = real'(ip.logic_top.ki_wide);
      preset_seen   = 1'b1;
    end

  // cycle from the release at which the sequencer first enters each state, and at which the ramp arrives
  int entered[10];
  int arrived = -1;

  always @(ip.logic_top.sequencer.state)
    if (entered[int'(ip.logic_top.sequencer.state)] < 0)
      entered[int'(ip.logic_top.sequencer.state)] = cycle - release_cycle;

  always @(posedge ckr)
    if (rst_n && arrived < 0 && ip.logic_top.ramp_en && !ip.logic_top.moving)
      arrived = cycle - release_cycle;

  // +trace prints the sequencer's steps and slope-trim decisions
  always @(ip.logic_top.sequencer.state)
    if ($test$plusargs("trace"))
      $display("trace %0.0f ps cycle %0d: state %0d band %0d trim %0d fine_preset %0d", $realtime,
               cycle - release_cycle, ip.logic_top.sequencer.state, ip.band, ip.trim, ip.logic_top.fine_preset);

  always @(ip.logic_top.sequencer.bit_index)
    if ($test$plusargs("trace"))
      $display("trace %0.0f ps cycle %0d: bit %0d trim %0d score %0d", $realtime, cycle - release_cycle,
               ip.logic_top.sequencer.bit_index, ip.logic_top.sequencer.trim, ip.logic_top.sequencer.score);

  always @(posedge ip.logic_top.sequencer.trim_extra)
    if ($test$plusargs("trace"))
      $display("trace %0.0f ps cycle %0d: last trial %0d score %0d, neighbour %0d", $realtime, cycle - release_cycle,
               ip.logic_top.sequencer.trim_last, ip.logic_top.sequencer.score_last, ip.logic_top.sequencer.trim);

  always @(posedge ip.logic_top.sequencer.trim_done)
    if ($test$plusargs("trace"))
      $display("trace %0.0f ps cycle %0d: neighbour score %0d, trim %0d", $realtime, cycle - release_cycle,
               ip.logic_top.sequencer.score, ip.logic_top.sequencer.trim);

  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (!ok)
      failures++;
    $display("CHECK %s %s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  task automatic result(input string name, input real value);
    $display("RESULT %s %.6g", name, value);
  endtask

  // bench inputs change 1 ns after a ckr rise
  task automatic settle_edge();
    @(posedge ckr);
    #1000.0;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) settle_edge();
  endtask

  task automatic reset_ip();
    rst_n = 1'b0;
    #20000.0;
    settle_edge();
    rst_n         = 1'b1;
    release_ps    = $realtime;
    release_cycle = cycle;
    lock_ps       = -1.0;
    preset_seen   = 1'b0;
    arrived       = -1;
    foreach (entered[i])
      entered[i] = -1;
  endtask

  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    wr_en   = 1'b1;
    wr_addr = address;
    wr_data = data;
    settle_edge();
    wr_en = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
    wr_addr = address;
    #100.0;
    data = rd_data;
  endtask

  // calibration until lock or fail, counted from start
  task automatic wait_lock(input int start_cycle, input int limit);
    while (!lock && !cal_status[0] && cycle - start_cycle < limit)
      settle_edge();
  endtask

  // narrow target G by N, as pyrstep.cosim gives it
  function automatic real target_g(input int ratio);
    automatic real latency = 2.25 - 0.5 * real'(ratio - 8) / 8.0;
    return 1.09 * (latency <= 1.75 ? 0.130 + (0.125 - 0.130) * (latency - 1.5) / 0.25
                                   : 0.125 + (0.116 - 0.125) * (latency - 1.75) / 0.5);
  endfunction

  function automatic real fine_step_ps();
    return (ip.dco.period_fine2_ps - ip.dco.period_fine30_ps) / 28.0;
  endfunction

  function automatic real true_fine(input int band_code, input int ratio);
    automatic real below = real'(ip.dco.band_fitted - band_code);
    automatic real fine2 = ip.dco.period_fine2_ps + ip.dco.band_step_ps * below + ip.dco.band_bow_ps * below * below;
    return 2.0 + (fine2 - TREF_PS / real'(ratio)) / fine_step_ps();
  endfunction

  function automatic real ideal_trim(input int ratio);
    return (TREF_PS / real'(ratio) / 6.0 - ip.interpolator.span_trim0_ps) / ip.interpolator.span_code_ps;
  endfunction

  function automatic logic [5:0] sel_of(input logic [4:0] code);
    automatic int sextant = code[3:0] <= 4'd5 ? 0 : code[3:0] <= 4'd10 ? 1 : 2;
    return 6'b000001 << (sextant + (code[4] ? 3 : 0));
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // clk_out's rise before each reference edge, averaged over 32 cycles, unwrapped about the first
  task automatic clk_phase(input real period, output real mean);
    real first;
    real x;
    mean = 0.0;
    for (int i = 0; i < 32; i++) begin
      @(posedge reference);
      #0.001;
      x = $realtime - clk_rise_ps;
      if (i == 0)
        first = x;
      while (x - first > period / 2.0)
        x -= period;
      while (first - x > period / 2.0)
        x += period;
      mean += x / 32.0;
    end
  endtask

  // checks of a calibrated, locked loop against the model's own laws
  task automatic calibrated_checks(input int ratio, input logic [4:0] code, input string tag, input real from_ps);
    automatic real fine_true = true_fine(int'(ip.logic_top.band), ratio);
    automatic real trim_true = ideal_trim(ratio);
    automatic real g = real'(ip.logic_top.kp_narrow) / 131072.0 * real'(ratio) * fine_step_ps() / ip.tdc.step_ps;
    automatic real lock_time = lock_ps - from_ps;
    automatic logic [7:0] byte0;
    automatic logic [7:0] byte1;
    automatic logic [7:0] byte2;
    automatic int worst = 0;
    automatic int unheld = 0;
    result("lock", real'(lock));
    result("cal_status", real'(cal_status));
    result("lock_time_s", lock ? lock_time * 1.0e-12 : -1.0);
    result("band", real'(ip.logic_top.band));
    result("trim", real'(ip.logic_top.trim));
    result("trim_ideal", trim_true);
    result("fine_preset", preset);
    result("fine_true", fine_true);
    result("kp_narrow", real'(ip.logic_top.kp_narrow));
    result("ki_narrow", real'(ip.logic_top.ki_narrow));
    result("kp_wide", real'(ip.logic_top.kp_wide));
    result("ki_wide", real'(ip.logic_top.ki_wide));
    result("kp_wide_first", kp_wide_first);
    result("ki_wide_first", ki_wide_first);
    result("g", g);
    result("g_target_n", real'(ratio));
    result("g_target", target_g(ratio));
    result("entered_band", real'(entered[1]));
    result("entered_kdco", real'(entered[2]));
    result("entered_preset", real'(entered[3]));
    result("entered_acquisition", real'(entered[4]));
    result("entered_trim", real'(entered[5]));
    result("entered_gain", real'(entered[6]));
    result("entered_gains", real'(entered[7]));
    result("entered_ramp", real'(entered[8]));
    result("ramp_arrived", real'(arrived));
    result("lock_cycles", lock ? real'(int'((lock_ps - from_ps) / TREF_PS + 0.5)) : -1.0);
    check(lock && lock_time <= real'(LOCK_LIMIT) * TREF_PS, {tag, "_lock"},
          lock ? $sformatf("lock after %.3f us, cal_status %b", lock_time * 1.0e-6, cal_status)
               : $sformatf("no lock after %0d cycles, cal_status %b", cycle - release_cycle, cal_status));
    if (!lock)
      return;
    check(cal_status == 4'b0110, {tag, "_cal_status"}, $sformatf("%b", cal_status));
    check(!loss_of_lock, {tag, "_loss_of_lock"}, $sformatf("%b", loss_of_lock));
    check(fine_true >= 1.0 && fine_true <= 31.0, {tag, "_band"},
          $sformatf("band %0d needs fine %.2f", ip.logic_top.band, fine_true));
    check(magnitude(preset - fine_true) <= 1.0, {tag, "_preset"},
          $sformatf("preset %.3f against the model's %.3f", preset, fine_true));
    check(magnitude(real'(ip.logic_top.trim) - trim_true) <= 2.0, {tag, "_trim"},
          $sformatf("trim %0d against the model's %.2f", ip.logic_top.trim, trim_true));
    check(magnitude(g / target_g(ratio) - 1.0) <= 0.09, {tag, "_gain"},
          $sformatf("G %.4f against %.4f", g, target_g(ratio)));
    check(ip.sel == sel_of(code), {tag, "_sel"}, $sformatf("sel %b for code %0d", ip.sel, code));
    read_reg(4'h2, byte0);
    read_reg(4'h3, byte1);
    read_reg(4'h4, byte2);
    check({byte2, byte1, byte0} == {4'd0, ip.logic_top.kp_narrow} && ip.logic_top.kp_narrow != 20'd4539,
          {tag, "_kp_read"}, $sformatf("reads %0d, holds %0d", {byte2[3:0], byte1, byte0}, ip.logic_top.kp_narrow));
    repeat (100) begin
      settle_edge();
      if (!lock || loss_of_lock)
        unheld++;
      if (int'(ip.logic_top.err) > worst)
        worst = int'(ip.logic_top.err);
      if (-int'(ip.logic_top.err) > worst)
        worst = -int'(ip.logic_top.err);
    end
    result("hold_worst_steps", real'(worst) / 2.0);
    check(unheld == 0, {tag, "_hold"}, $sformatf("%0d of 100 cycles without lock, worst reading %.1f steps",
                                                 unheld, real'(worst) / 2.0));
  endtask

  task automatic cold_start(input int ratio, input logic [4:0] code, input string tag);
    n_div      = 5'(ratio);
    phase_code = code;
    reset_ip();
    wait_lock(release_cycle, CYCLE_LIMIT);
    calibrated_checks(ratio, code, tag, release_ps);
  endtask

  // the slope law puts the crossing between two bank codes: calibration must end on the nearer one
  task automatic trim_nearest(input int ratio);
    automatic real trim_true;
    cold_start(ratio, 5'd0, "cold");
    trim_true = ideal_trim(ratio);
    check(magnitude(real'(ip.logic_top.trim) - trim_true) <= 0.5, "trim_nearest",
          $sformatf("trim %0d against the model's %.2f", ip.logic_top.trim, trim_true));
  endtask

  // loss of lock and lock through a move of the applied code
  task automatic move(input logic [4:0] code, input int cycles, input string tag);
    automatic int lost = 0;
    automatic int dropped = 0;
    phase_code = code;
    repeat (cycles) begin
      settle_edge();
      if (loss_of_lock)
        lost++;
      if (!lock)
        dropped++;
    end
    check(lost == 0 && dropped == 0, tag,
          $sformatf("loss_of_lock in %0d cycles, lock low in %0d", lost, dropped));
    check(ip.sel == sel_of(code), {tag, "_sel"}, $sformatf("sel %b for code %0d", ip.sel, code));
  endtask

  task automatic phase_moves(input int ratio);
    automatic real period = TREF_PS / real'(ratio);
    automatic real tolerance = ip.tdc.step_ps + ip.interpolator.span_code_ps;
    real first_phase;
    real half_phase;
    real later_phase;
    real moved;
    cold_start(ratio, 5'd0, "start");
    if (!lock)
      return;
    wait_cycles(20);
    clk_phase(period, first_phase);
    settle_edge();
    move(5'd16, 16 * 8 + 300, "move16");
    clk_phase(period, half_phase);
    moved = half_phase - first_phase;
    while (moved < 0.0)
      moved += period;
    while (moved >= period)
      moved -= period;
    result("move16_ps", moved);
    check(magnitude(moved - period / 2.0) <= tolerance, "move16_half",
          $sformatf("clk_out moved %.2f ps of %.2f", moved, period));
    settle_edge();
    move(5'd20, 4 * 8 + 200, "move4");
    clk_phase(period, later_phase);
    moved = later_phase - half_phase;
    while (moved < -period / 2.0)
      moved += period;
    while (moved >= period / 2.0)
      moved -= period;
    result("move4_ps", moved);
    check(magnitude(moved - period / 8.0) <= tolerance, "move4_earlier",
          $sformatf("clk_out %.2f ps earlier for T/8 = %.2f ps", moved, period / 8.0));
  endtask

  task automatic ndiv_change();
    automatic real changed_ps;
    automatic int changed_cycle;
    cold_start(12, 5'd9, "start");
    if (!lock)
      return;
    n_div         = 5'd16;
    preset_seen   = 1'b0;
    lock_ps       = -1.0;
    changed_ps    = $realtime;
    changed_cycle = cycle;
    wait_cycles(4);
    check(cal_status[3] && !lock && !loss_of_lock, "ndiv_restart",
          $sformatf("busy %b, lock %b, loss_of_lock %b", cal_status[3], lock, loss_of_lock));
    wait_lock(changed_cycle, CYCLE_LIMIT);
    check(ip.n == 5'd16, "ndiv_taken", $sformatf("n %0d", ip.n));
    calibrated_checks(16, 5'd9, "ndiv16", changed_ps);
  endtask

  task automatic ndiv_refused();
    automatic logic [7:0] status;
    cold_start(12, 5'd0, "start");
    if (!lock)
      return;
    n_div = 5'd20;
    wait_cycles(10);
    n_div = 5'd7;
    wait_cycles(10);
    read_reg(4'h1, status);
    check(ip.n == 5'd12 && !cal_status[3] && lock && status[REFUSED_BIT], "ndiv_refused",
          $sformatf("n %0d, busy %b, lock %b, refused flag %b", ip.n, cal_status[3], lock, status[REFUSED_BIT]));
    n_div = 5'd12;
    wait_cycles(2);
    write_reg(4'h1, 8'h1 << REFUSED_BIT);
    read_reg(4'h1, status);
    check(!status[REFUSED_BIT] && !cal_status[3] && lock && !loss_of_lock, "ndiv_cleared",
          $sformatf("refused flag %b, busy %b, lock %b, loss_of_lock %b", status[REFUSED_BIT], cal_status[3], lock,
                    loss_of_lock));
  endtask

  task automatic reset_mid();
    n_div      = 5'd16;
    phase_code = 5'd3;
    reset_ip();
    wait_cycles(700);
    check(cal_status == 4'b1100, "reset_mid_in_kdco",
          $sformatf("cal_status %b at cycle %0d", cal_status, cycle - release_cycle));
    #1300.0;
    rst_n = 1'b0;
    #500.0;
    check(!lock && !loss_of_lock && cal_status == 4'b0000 && ip.restart && !ip.en && ip.band == 6'd32 &&
          ip.trim == 6'd0 && ip.sel == 6'b000001 && ip.tap == 5'd0 && ip.fine == 32'h0000ffff, "reset_mid_values",
          $sformatf("lock %b lol %b status %b restart %b en %b band %0d trim %0d sel %b tap %0d fine %h",
                    lock, loss_of_lock, cal_status, ip.restart, ip.en, ip.band, ip.trim, ip.sel, ip.tap, ip.fine));
    #20000.0;
    settle_edge();
    rst_n         = 1'b1;
    release_ps    = $realtime;
    release_cycle = cycle;
    lock_ps       = -1.0;
    preset_seen   = 1'b0;
    wait_lock(release_cycle, CYCLE_LIMIT);
    calibrated_checks(16, 5'd3, "reset_mid", release_ps);
  endtask

  // a calibration that can't succeed must end failed, open and unlocked
  task automatic cannot_calibrate(input logic [3:0] expected, input string tag);
    automatic int locked = 0;
    n_div      = 5'd16;
    phase_code = 5'd0;
    reset_ip();
    while (!cal_status[0] && cycle - release_cycle < CYCLE_LIMIT)
      settle_edge();
    result("fail_cycle", real'(cycle - release_cycle));
    result("band", real'(ip.band));
    result("trim", real'(ip.trim));
    repeat (200) begin
      settle_edge();
      if (lock)
        locked++;
    end
    result("cal_status", real'(cal_status));
    check(cal_status == expected && locked == 0 && !lock && ip.restart && !ip.logic_top.core.closed, tag,
          $sformatf("cal_status %b (want %b), lock high in %0d cycles, restart %b, closed %b, band %0d, trim %0d",
                    cal_status, expected, locked, ip.restart, ip.logic_top.core.closed, ip.band, ip.trim));
    check($countones(ip.fine) == 16, {tag, "_fine_mid"}, $sformatf("%0d fine ones", $countones(ip.fine)));
  endtask

  task automatic reference_stop(input int ratio);
    automatic int limit = WATCHDOG_RING_PERIODS / ip.divider.CKD_RATIO;
    automatic int edges;
    automatic int lost = 0;
    automatic int recalibrated = 0;
    automatic int restart_cycle;
    cold_start(ratio, 5'd5, "start");
    if (!lock)
      return;
    wait_cycles(20);
    @(negedge ckr);
    ref_stop = 1'b1;
    while (lock && ckd_edges - ckd_at_ckr < 3 * limit)
      @(posedge ckd);
    edges = ckd_edges - ckd_at_ckr;
    result("stop_ckd_edges", real'(edges));
    check(!lock && loss_of_lock && edges >= limit && edges <= limit + 4, "stop_flagged",
          $sformatf("lock %b, loss_of_lock %b after %0d ckd edges, flagged at %0d to %0d", lock, loss_of_lock,
                    edges, limit, limit + 4));
    #400000.0;
    check(!lock && loss_of_lock, "stop_held", $sformatf("lock %b, loss_of_lock %b", lock, loss_of_lock));
    ref_stop      = 1'b0;
    restart_cycle = cycle;
    lock_ps       = -1.0;
    @(posedge ckr);
    while (!lock && cycle - restart_cycle < 1500) begin
      settle_edge();
      if (!loss_of_lock)
        lost++;
      if (cal_status[2:1] != 2'b11)
        recalibrated++;
    end
    result("relock_cycles", real'(cycle - restart_cycle));
    check(lock && lost == 0 && recalibrated == 0 && cal_status == 4'b0110, "stop_relock",
          $sformatf("lock %b after %0d cycles, cal_status %b, loss_of_lock low in %0d, calibration redone in %0d",
                    lock, cycle - restart_cycle, cal_status, lost, recalibrated));
    write_reg(4'h1, 8'h1 << LOSS_BIT);
    settle_edge();
    check(!loss_of_lock, "stop_cleared", $sformatf("loss_of_lock %b", loss_of_lock));
  endtask

  // every address is mapped: band and trim are the read-only ones, control's top bits are reserved
  task automatic registers(input int ratio);
    automatic logic [7:0] status;
    automatic logic [7:0] control;
    automatic logic [5:0] band = ip.band;
    automatic logic [5:0] trim = ip.trim;
    automatic logic [19:0] kp = ip.logic_top.kp_narrow;
    automatic int dropped = 0;
    cold_start(ratio, 5'd0, "start");
    if (!lock)
      return;
    band = ip.band;
    trim = ip.trim;
    kp   = ip.logic_top.kp_narrow;
    write_reg(4'he, ~{2'b00, band});
    read_reg(4'h1, status);
    check(status[BAD_BIT] && ip.band == band, "write_band",
          $sformatf("bad_write %b, band %0d (was %0d)", status[BAD_BIT], ip.band, band));
    write_reg(4'h1, 8'h1 << BAD_BIT);
    read_reg(4'h1, status);
    check(!status[BAD_BIT], "bad_write_cleared", $sformatf("bad_write %b", status[BAD_BIT]));
    write_reg(4'hf, ~{2'b00, trim});
    read_reg(4'h1, status);
    check(status[BAD_BIT] && ip.trim == trim, "write_trim",
          $sformatf("bad_write %b, trim %0d (was %0d)", status[BAD_BIT], ip.trim, trim));
    write_reg(4'h1, 8'h1 << BAD_BIT);
    write_reg(4'h0, 8'hf8);
    read_reg(4'h0, control);
    repeat (20) begin
      settle_edge();
      if (!lock || cal_status[3])
        dropped++;
    end
    read_reg(4'h1, status);
    check(control == 8'h00 && dropped == 0 && !status[BAD_BIT] && ip.logic_top.kp_narrow == kp, "write_reserved",
          $sformatf("control reads %h, lock low or busy in %0d cycles, bad_write %b, kp_narrow %0d (was %0d)",
                    control, dropped, status[BAD_BIT], ip.logic_top.kp_narrow, kp));
  endtask

  // the ring drifts slow after lock until the fine word's integral path reaches the top of the bank:
  // fail set, lock low, loop open, fine at mid-scale, and no model assertion on the word. The drift
  // leaves the narrow loop about two TDC steps behind, so it tracks without slipping a cycle.
  task automatic bank_end(input int ratio);
    automatic int locked = 0;
    automatic int cycles = 0;
    automatic real rate = 0.0008 * ip.tdc.step_ps;
    automatic int ramp;
    cold_start(ratio, 5'd0, "start");
    if (!lock)
      return;
    ramp = int'((34.0 - true_fine(int'(ip.logic_top.band), ratio)) * fine_step_ps() / rate);
    while (!cal_status[0] && cycles < ramp + 200) begin
      if (cycles < ramp) begin
        ip.dco.period_fine2_ps  = ip.dco.period_fine2_ps + rate;
        ip.dco.period_fine30_ps = ip.dco.period_fine30_ps + rate;
      end
      settle_edge();
      cycles++;
    end
    result("fail_cycles", real'(cycles));
    result("fine_needed", true_fine(int'(ip.logic_top.band), ratio));
    repeat (200) begin
      settle_edge();
      if (lock)
        locked++;
    end
    check(cal_status == 4'b0111 && locked == 0 && !lock && ip.restart && !ip.logic_top.core.closed, "bank_end",
          $sformatf("cal_status %b after %0d cycles of drift, lock high in %0d cycles, restart %b, closed %b",
                    cal_status, cycles, locked, ip.restart, ip.logic_top.core.closed));
    check($countones(ip.fine) == 16, "bank_end_fine_mid", $sformatf("%0d fine ones", $countones(ip.fine)));
  endtask

  // start-up with the oscillator moved from the set the logic was designed against: lock, or the fail
  // bit where the ring can't reach the target; +move_up then moves the code 16 up
  task automatic robust_start(input int ratio, input logic [4:0] code, input bit reachable, input bit move_up);
    automatic real lock_time;
    automatic int locked = 0;
    automatic int unheld = 0;
    n_div      = 5'(ratio);
    phase_code = code;
    reset_ip();
    wait_lock(release_cycle, CYCLE_LIMIT);
    lock_time = lock_ps - release_ps;
    result("lock", real'(lock));
    result("cal_status", real'(cal_status));
    result("lock_time_s", lock ? lock_time * 1.0e-12 : -1.0);
    result("band", real'(ip.logic_top.band));
    result("fine_preset", preset);
    result("fine_true", true_fine(int'(ip.logic_top.band), ratio));
    result("kp_narrow", real'(ip.logic_top.kp_narrow));
    result("ki_narrow", real'(ip.logic_top.ki_narrow));
    result("kp_wide_first", kp_wide_first);
    result("ki_wide_first", ki_wide_first);
    result("swallowed_ckd_edges", real'(ip.swallowed));
    result("g", real'(ip.logic_top.kp_narrow) / 131072.0 * real'(ratio) * fine_step_ps() / ip.tdc.step_ps);
    if (!reachable) begin
      repeat (200) begin
        settle_edge();
        if (lock)
          locked++;
      end
      check(cal_status[0] && locked == 0 && !lock, "robust_fail",
            $sformatf("cal_status %b, lock high in %0d cycles", cal_status, locked));
      return;
    end
    check(lock && lock_time <= real'(LOCK_LIMIT) * TREF_PS, "robust_lock",
          lock ? $sformatf("lock after %.3f us, cal_status %b", lock_time * 1.0e-6, cal_status)
               : $sformatf("no lock after %0d cycles, cal_status %b", cycle - release_cycle, cal_status));
    if (!lock)
      return;
    repeat (100) begin
      settle_edge();
      if (!lock || loss_of_lock || cal_status[0])
        unheld++;
    end
    check(unheld == 0 && cal_status == 4'b0110, "robust_held",
          $sformatf("%0d of 100 cycles without lock or with loss_of_lock or fail, cal_status %b", unheld,
                    cal_status));
    if (move_up) begin
      move(code + 5'd16, 16 * 8 + 300, "robust_move16");
      check(!cal_status[0] && !loss_of_lock, "robust_move_fail",
            $sformatf("cal_status %b, loss_of_lock %b", cal_status, loss_of_lock));
    end
  endtask

  initial begin
    automatic int ratio;
    automatic logic [4:0] code;
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "bench parameter case not given");
    result("ckd_ratio", real'(ip.divider.CKD_RATIO));
    if (case_name == "cold_start") begin
      ratio = parameter_int("n_div", 8, 16);
      code  = 5'(optional_int("phase_code", 0, 0, 31));
      cold_start(ratio, code, "cold");
    end else if (case_name == "phase_moves")
      phase_moves(parameter_int("n_div", 8, 16));
    else if (case_name == "ndiv_change")
      ndiv_change();
    else if (case_name == "ndiv_refused")
      ndiv_refused();
    else if (case_name == "reset_mid")
      reset_mid();
    else if (case_name == "band_fail")
      cannot_calibrate(4'b0001, "band_fail");
    else if (case_name == "trim_fail")
      cannot_calibrate(4'b0101, "trim_fail");
    else if (case_name == "reference_stop")
      reference_stop(parameter_int("n_div", 8, 16));
    else if (case_name == "trim_nearest")
      trim_nearest(parameter_int("n_div", 8, 16));
    else if (case_name == "bank_end")
      bank_end(parameter_int("n_div", 8, 16));
    else if (case_name == "robust_start")
      robust_start(parameter_int("n_div", 8, 16), 5'(optional_int("phase_code", 0, 0, 31)),
                   1'(parameter_int("reachable", 0, 1)), 1'(optional_int("move_up", 0, 0, 1)));
    else if (case_name == "registers")
      registers(parameter_int("n_div", 8, 16));
    else
      $fatal(1, "no bench case %s", case_name);
    $display("DONE %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  end

  // the run is bounded by count of simulated time
  initial begin
    #(RUN_LIMIT_PS);
    check(1'b0, "run_limit", $sformatf("case %s still running at %.0f us", case_name, RUN_LIMIT_PS * 1.0e-6));
    $display("DONE %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  end

endmodule
