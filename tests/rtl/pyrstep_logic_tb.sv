`timescale 1ps/1fs

// Self-checking bench of pyrstep_logic around a behavioural plant: an oscillator whose
// period is linear in the band and fine codes, an interpolator with a slope bank, the
// divider with its restart, and a TDC quantiser with the arbiter at its zero.
module pyrstep_logic_tb;

  localparam real TREF = 4000.0;

  // plant
  real t_max     = 900.0;   // period at band 0, no fine ones (ps)
  real t_band    = 11.0;    // period per band code (ps)
  real t_fine    = 1.14;    // period per fine one (ps)
  real tdc_step  = 5.6;     // ps
  real d_fixed   = 30.0;    // interpolator delay at tap 0 (ps)
  real cap_scale = 1.0;     // slope capacitance needed, against the model's bank
  real noise     = 0.6;     // peak tdc noise (ps)
  integer seed   = 7;
  bit garble     = 1'b0;

  // ports
  logic        ckr = 1'b0;
  logic        ckd = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  n_div = 5'd16;
  logic [4:0]  phase_code = 5'd0;
  logic        wr_en = 1'b0;
  logic [3:0]  wr_addr = 4'd0;
  logic [7:0]  wr_data = 8'd0;
  logic [15:0] q = 16'h00ff;
  logic        sign = 1'b0;
  logic        lock;
  logic        loss_of_lock;
  logic [3:0]  cal_status;
  logic [7:0]  rd_data;
  logic [31:0] fine;
  logic [5:0]  band;
  logic [5:0]  trim;
  logic [4:0]  tap;
  logic [5:0]  sel;
  logic [4:0]  n;
  logic        restart;
  logic        interp_rst_n;
  logic        en;

  pyrstep_logic dut (
    .ckr(ckr), .ckd(ckd), .rst_n(rst_n), .n_div(n_div), .phase_code(phase_code),
    .wr_en(wr_en), .wr_addr(wr_addr), .wr_data(wr_data), .q(q), .sign(sign),
    .lock(lock), .loss_of_lock(loss_of_lock), .cal_status(cal_status), .rd_data(rd_data),
    .fine(fine), .band(band), .trim(trim), .tap(tap), .sel(sel), .n(n),
    .restart(restart), .interp_rst_n(interp_rst_n), .en(en)
  );

  int errors = 0;
  int cycle = 0;
  int ckd_edges = 0;
  bit ref_on = 1'b1;
  logic dco = 1'b0;
  logic interp = 1'b0;
  int dco_count = 0;
  int div_count = 0;
  real t_fb = -1.0e9;
  real t_dco = -1.0e9;
  real last_e = 0.0;
  real max_e = 0.0;

  function automatic int ones(input logic [31:0] v);
    int c = 0;
    for (int i = 0; i < 32; i++)
      c += v[i];
    return c;
  endfunction

  int fine_ones = 16;

  always @(fine)
    fine_ones = $countones(fine);

  function automatic real period_now();
    real p = t_max - band * t_band - fine_ones * t_fine;
    return p < 60.0 ? 60.0 : p;
  endfunction

  // slope bank: capacitance 1 + 2.3 code / 63, the need rises with the period
  function automatic real slope_factor(input int code, input real period);
    return (1.0 + 2.3 * code / 63.0) / (cap_scale * 1.438 * period / 250.0);
  endfunction

  function automatic real ideal_trim(input real period);
    return (cap_scale * 1.438 * period / 250.0 - 1.0) * 63.0 / 2.3;
  endfunction

  function automatic int sel_index(input logic [5:0] s);
    for (int i = 0; i < 6; i++)
      if (s[i])
        return i;
    return 0;
  endfunction

  task automatic fail_check(input string what);
    errors++;
    $display("ERROR %0t ps: %s", $time, what);
  endtask

  // reference, stops low
  always begin
    #(TREF / 2.0);
    if (ref_on || ckr)
      ckr = !ckr;
  end

  always @(posedge ckr)
    cycle++;

  // oscillator, period linear in the codes
  always begin
    if (!en) begin
      dco = 1'b0;
      @(posedge en);
    end else begin
      real p;
      p = period_now();
      #(p / 2.0) dco = 1'b1;
      t_dco = $realtime;
      #(p / 2.0) dco = 1'b0;
    end
  end

  // ckd, DCO divided by 2
  always @(posedge dco) begin
    dco_count++;
    if (dco_count == 1) begin
      dco_count = 0;
      ckd = !ckd;
    end
  end

  always @(posedge ckd)
    ckd_edges++;

  // interpolator: phase k, start tap, slope from the trim code
  always @(posedge dco)
    if (interp_rst_n) begin
      real p;
      real d;
      p = period_now();
      d = d_fixed + sel_index(sel) * p / 6.0 + tap * p / 96.0 * slope_factor(trim, p);
      interp <= #(d) 1'b1;
      interp <= #(d + 1.0) 1'b0;
    end

  // divider, held by restart
  always @(posedge interp)
    if (restart)
      div_count = 0;
    else begin
      div_count++;
      if (div_count >= n) begin
        div_count = 0;
        t_fb = $realtime;
      end
    end

  // tdc and arbiter, q settled 1.5 ns after ref
  always @(posedge ckr) begin
    real t_ref;
    real e;
    int k;
    t_ref = $realtime;
    #1500.0;
    if (t_fb > t_ref)
      e = t_ref - t_fb;
    else if (t_ref - t_fb < 2000.0)
      e = t_ref - t_fb;
    else
      e = -1.0e6;
    last_e = e;
    e = e + noise * ($random(seed) % 1000) / 1000.0;
    if (garble)
      e = -e;
    // the 8/9 riser and the arbiter's threshold both sit at e = 0, as on transistors
    k = 8 + $rtoi($ceil(e / tdc_step));
    if (k < 0)
      k = 0;
    if (k > 16)
      k = 16;
    q    = 16'((17'd1 << k) - 17'd1);
    sign = e > 0.0;
  end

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
    rst_n = 1'b1;
    cycle = 0;
  endtask

  task automatic write_reg(input logic [3:0] addr, input logic [7:0] data);
    wr_en   = 1'b1;
    wr_addr = addr;
    wr_data = data;
    settle_edge();
    wr_en = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [7:0] data);
    wr_addr = addr;
    #100.0;
    data = rd_data;
  endtask

  function automatic real target_g(input int ratio);
    real d = 2.25 - 0.5 * (ratio - 8) / 8.0;
    // the 8.5 MHz targets of Ki/Kp = 1/48 raised 9% for the zero at 1/96
    return 1.09 * (d <= 1.75 ? 0.130 + (0.125 - 0.130) * (d - 1.5) / 0.25 : 0.125 + (0.116 - 0.125) * (d - 1.75) / 0.5);
  endfunction

  // cold start to lock, with the calibration results against the plant's true values
  task automatic cold_start(input int ratio, input int code, output int lock_cycles);
    real t_target;
    real c_true;
    real preset;
    real g;
    real t_ideal;
    logic [7:0] b0, b1, b2;
    n_div      = 5'(ratio);
    phase_code = 5'(code);
    reset_ip();
    lock_cycles = -1;
    preset = -1.0;
    while (cycle < 4000 && !lock) begin
      settle_edge();
      if (preset < 0.0 && dut.sequencer.state == dut.sequencer.ST_ACQ)
        preset = dut.sequencer.fine_preset / 256.0;
      if (cal_status[0])
        break;
    end
    if (!lock) begin
      fail_check($sformatf("N = %0d: no lock after %0d cycles, cal_status %b", ratio, cycle, cal_status));
      return;
    end
    lock_cycles = cycle;
    t_target = TREF / ratio;
    c_true   = (t_max - band * t_band - t_target) / t_fine;
    t_ideal  = ideal_trim(t_target);
    g        = dut.kp_narrow / 131072.0 * ratio * t_fine / tdc_step;
    $display("N = %0d: lock at cycle %0d, band %0d, preset %.2f against %.2f, trim %0d against %.1f, G %.4f against %.4f",
             ratio, lock_cycles, band, preset, c_true, trim, t_ideal, g, target_g(ratio));
    if (lock_cycles > 2500)
      fail_check($sformatf("N = %0d: lock took %0d cycles, over 10 us", ratio, lock_cycles));
    if (cal_status !== 4'b0110)
      fail_check($sformatf("N = %0d: cal_status %b after lock", ratio, cal_status));
    if (loss_of_lock !== 1'b0)
      fail_check($sformatf("N = %0d: loss_of_lock set during a cold start", ratio));
    if (c_true < 1.0 || c_true > 31.0)
      fail_check($sformatf("N = %0d: band %0d needs fine %.2f, outside the bank", ratio, band, c_true));
    if (preset - c_true > 1.0 || c_true - preset > 1.0)
      fail_check($sformatf("N = %0d: preset %.2f, true %.2f", ratio, preset, c_true));
    if (trim - t_ideal > 3.0 || t_ideal - trim > 3.0)
      fail_check($sformatf("N = %0d: trim %0d, ideal %.1f", ratio, trim, t_ideal));
    if (g / target_g(ratio) > 1.09 || g / target_g(ratio) < 0.91)
      fail_check($sformatf("N = %0d: G %.4f against %.4f", ratio, g, target_g(ratio)));
    if (sel !== 6'b000001 << (code[3:0] <= 5 ? 0 : code[3:0] <= 10 ? 1 : 2) + (code >= 16 ? 3 : 0))
      fail_check($sformatf("N = %0d: sel %b for code %0d", ratio, sel, code));
    // gains read back as loaded
    read_reg(4'h2, b0);
    read_reg(4'h3, b1);
    read_reg(4'h4, b2);
    if ({b2[3:0], b1, b0} !== dut.kp_narrow || dut.kp_narrow == 20'd4539)
      fail_check($sformatf("N = %0d: kp_narrow reads %0d, holds %0d", ratio, {b2[3:0], b1, b0}, dut.kp_narrow));
    // holds lock
    max_e = 0.0;
    repeat (100) begin
      settle_edge();
      if (last_e > max_e)
        max_e = last_e;
      if (-last_e > max_e)
        max_e = -last_e;
      if (!lock || loss_of_lock)
        fail_check($sformatf("N = %0d: lock not held", ratio));
    end
    $display("N = %0d: largest error over 100 locked cycles %.2f ps", ratio, max_e);
  endtask

  // DCO edge against ref, averaged over 32 cycles about its first reading
  task automatic dco_phase_sample(input real p, output real mean);
    real first;
    real x;
    mean = 0.0;
    for (int i = 0; i < 32; i++) begin
      @(posedge ckr);
      x = $realtime - t_dco;
      if (i == 0)
        first = x;
      while (x - first > p / 2.0)
        x -= p;
      while (first - x > p / 2.0)
        x += p;
      mean += x / 32.0;
    end
  endtask

  int lock8, lock12, lock16, lock_after;
  logic [7:0] value;
  real phase_before, phase_after, moved, period;
  int last_ckr_edges;

  initial begin
    if ($test$plusargs("garble"))
      garble = 1'b1;
    // plant overrides: +seed=, +step= (ps), +tfine= (ps), +noise= (ps)
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("step=%f", tdc_step));
    void'($value$plusargs("tfine=%f", t_fine));
    void'($value$plusargs("noise=%f", noise));

    // cold starts; +first stops after the first
    cold_start(8, 0, lock8);
    if ($test$plusargs("first")) begin
      $display("lock_cycles_n8 = %0d", lock8);
      if (errors == 0)
        $display("PASS");
      else
        $display("FAIL %0d errors", errors);
      $finish;
    end
    cold_start(12, 9, lock12);
    cold_start(16, 21, lock16);
    $display("lock_cycles_n8 = %0d", lock8);
    $display("lock_cycles_n12 = %0d", lock12);
    $display("lock_cycles_n16 = %0d", lock16);

    // n_div out of range at N = 12: refused, flagged, last value kept, no restart
    cold_start(12, 0, lock_after);
    n_div = 5'd20;
    wait_cycles(10);
    n_div = 5'd7;
    wait_cycles(10);
    read_reg(4'h1, value);
    if (n !== 5'd12 || cal_status[3] || !lock || !value[1])
      fail_check($sformatf("n_div 20 and 7: n %0d, busy %b, lock %b, flag %b", n, cal_status[3], lock, value[1]));
    n_div = 5'd12;
    wait_cycles(2);
    write_reg(4'h1, 8'h02);
    read_reg(4'h1, value);
    if (value[1] || cal_status[3])
      fail_check("refusal flag not cleared, or n_div back to 12 restarted calibration");
    write_reg(4'he, 8'h11);
    read_reg(4'h1, value);
    if (!value[2] || band == 6'h11)
      fail_check("write to read-only band not flagged or not ignored");
    write_reg(4'h1, 8'h04);
    // writable gains, three bytes, the top one commits
    write_reg(4'h5, 8'h34);
    write_reg(4'h6, 8'h12);
    if (dut.ki_narrow == 20'h01234)
      fail_check("ki_narrow changed before its top byte");
    write_reg(4'h7, 8'h00);
    read_reg(4'h5, value);
    if (dut.ki_narrow !== 20'h01234 || value !== 8'h34)
      fail_check($sformatf("ki_narrow write: holds %h", dut.ki_narrow));
    // a valid change restarts calibration
    n_div = 5'd16;
    wait_cycles(4);
    if (!cal_status[3] || n !== 5'd16 || lock)
      fail_check("n_div 16 did not restart calibration");
    $display("n_div refusal checked");

    // calibration that can't succeed: the oscillator never reaches the target
    t_max = 2000.0;
    n_div = 5'd16;
    reset_ip();
    while (cycle < 3000 && !cal_status[0])
      settle_edge();
    wait_cycles(200);
    if (cal_status !== 4'b0001 || lock || !restart)
      fail_check($sformatf("unreachable band: cal_status %b, lock %b, restart %b", cal_status, lock, restart));
    $display("cal_fail: band search failed at cycle %0d with band %0d, cal_status %b, loop open %b",
             cycle, band, cal_status, restart);
    t_max = 900.0;

    // slope bank that can't reach the slope: trim ends at its end
    cap_scale = 3.0;
    reset_ip();
    while (cycle < 3000 && !cal_status[0])
      settle_edge();
    wait_cycles(50);
    if (cal_status !== 4'b0101 || lock || !restart)
      fail_check($sformatf("slope out of reach: cal_status %b, lock %b, restart %b, trim %0d", cal_status, lock, restart, trim));
    $display("trim_fail: trim %0d, cal_status %b", trim, cal_status);
    cap_scale = 1.0;

    // reset in mid-calibration, during the Kdco counts
    n_div = 5'd16;
    reset_ip();
    wait_cycles(700);
    #1300.0;
    rst_n = 1'b0;
    #500.0;
    if (lock !== 1'b0 || loss_of_lock !== 1'b0 || cal_status !== 4'b0000 || restart !== 1'b1 || en !== 1'b0 ||
        band !== 6'd32 || trim !== 6'd0 || sel !== 6'b000001 || tap !== 5'd0 || fine !== 32'h0000ffff)
      fail_check($sformatf("outputs not at reset values in mid-calibration: lock %b lol %b status %b restart %b en %b band %0d trim %0d sel %b tap %0d fine %h",
                           lock, loss_of_lock, cal_status, restart, en, band, trim, sel, tap, fine));
    #20000.0;
    settle_edge();
    rst_n = 1'b1;
    cycle = 0;
    while (cycle < 4000 && !lock)
      settle_edge();
    if (!lock || cycle > 2500)
      fail_check($sformatf("no lock after a reset in mid-calibration (%0d cycles)", cycle));
    $display("reset in mid-calibration: lock %0d cycles after the release", cycle);

    // reference stopped: lock drops and loss_of_lock sets within 128 ckd edges
    wait_cycles(20);
    @(negedge ckr);
    ref_on = 1'b0;
    last_ckr_edges = ckd_edges;
    while (lock && ckd_edges - last_ckr_edges < 400)
      @(posedge ckd);
    $display("reference stopped: lock low after %0d ckd edges", ckd_edges - last_ckr_edges);
    if (lock || !loss_of_lock || ckd_edges - last_ckr_edges > 132)
      fail_check($sformatf("stopped reference: lock %b, loss_of_lock %b after %0d ckd edges",
                           lock, loss_of_lock, ckd_edges - last_ckr_edges));
    #400000.0;
    if (lock || !loss_of_lock)
      fail_check("stopped reference: lock or loss_of_lock changed");
    ref_on = 1'b1;
    cycle = 0;
    while (cycle < 1500 && !lock) begin
      settle_edge();
      if (!loss_of_lock)
        fail_check("loss_of_lock cleared itself");
    end
    if (!lock || cal_status[3])
      fail_check($sformatf("no relock after the reference returned (%0d cycles, busy %b)", cycle, cal_status[3]));
    $display("reference back: lock after %0d cycles", cycle);
    write_reg(4'h1, 8'h01);
    settle_edge();
    if (loss_of_lock)
      fail_check("loss_of_lock not cleared by the write");

    // 16-code move at N = 8: no loss of lock, the DCO moves half a period
    cold_start(8, 0, lock_after);
    wait_cycles(20);
    period = TREF / 8;
    dco_phase_sample(period, phase_before);
    settle_edge();
    phase_code = 5'd16;
    repeat (16 * 8 + 300) begin
      settle_edge();
      if (loss_of_lock)
        fail_check("loss_of_lock set by a 16-code move");
      if (!lock)
        fail_check("lock dropped during a 16-code move");
    end
    dco_phase_sample(period, phase_after);
    moved = phase_after - phase_before;
    while (moved < 0.0)
      moved += period;
    while (moved >= period)
      moved -= period;
    $display("16-code move: DCO edge moved %.2f ps of %.2f, sel %b tap %0d", moved, period, sel, tap);
    if (moved - period / 2.0 > 2.0 || period / 2.0 - moved > 2.0 || sel !== 6'b001000 || tap !== 5'd0)
      fail_check("16-code move did not land half a period away");

    if (errors == 0)
      $display("PASS");
    else
      $display("FAIL %0d errors", errors);
    $finish;
  end

  // +trace prints the sequencer's steps
  always @(dut.sequencer.state)
    if ($test$plusargs("trace"))
      $display("trace %0t ps cycle %0d: state %0d band %0d trim %0d fine_preset %0d word %0d",
               $time, cycle, dut.sequencer.state, band, trim, dut.sequencer.fine_preset, dut.core.word);

  // the whole bench is bounded by count
  initial begin
    #200000000.0;
    $display("FATAL bench did not finish");
    $finish;
  end

endmodule
