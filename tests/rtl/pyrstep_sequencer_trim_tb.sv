`timescale 1ps/1fs

// Slope trim of pyrstep_sequencer alone. Plant: fb at tap 16 against fb at tap 0 of phase k + 1
// moves (trim - ideal) code_ps; a common offset cm_ps (positive late) with a linear drift and a
// sigma-delta-like sawtooth of 7.8 ps; TDC of step_ps with its riser at zero. Plusargs: ideal, cm,
// code_ps (2.4 unless given), invert (every reading's sign inverted). Prints the last decision's two
// codes and their scores.
module trim_tb;
  logic ckr = 1'b0;
  logic rst_n = 1'b0;
  logic [12:0] count = 13'd0;
  logic signed [5:0] err = -6'sd1;
  logic closed = 1'b0;
  logic md_start, md_done;
  logic [15:0] md_a;
  logic [23:0] md_b, md_d;
  logic [19:0] md_result;
  logic run, hold, sign_error, quarter, ramp_en, busy, band_done, trim_done, fail, load;
  logic signed [13:0] offset;
  logic [5:0] band, trim;
  logic [12:0] fine_preset, kick;
  logic [1:0] position;
  logic [19:0] kp_narrow_cal, ki_narrow_cal, kp_wide_cal, ki_wide_cal;
  logic [1:0] seen [2];
  real ideal, code_ps, step_ps, cm_ps, drift_ps, x;
  real counted = 0.0;
  int cycle = 0;
  int ones;
  int neighbour = -1;
  bit invert;
  bit linear;

  pyrstep_sequencer #(.START_CYCLES(4), .BAND_WINDOW(8), .LAST_WINDOW(16), .KDCO_WINDOW(8), .SETTLED_CYCLES(4)) dut (
    .ckr(ckr), .rst_n(rst_n), .n(5'd16), .restart_cal(1'b0), .ref_lost(1'b0), .count(count), .err(err),
    .closed(closed), .bank_end(1'b0), .wide(1'b0), .manual_gains(1'b0), .md_done(md_done),
    .md_result(md_result), .md_start(md_start), .md_a(md_a), .md_b(md_b), .md_d(md_d), .run(run), .hold(hold),
    .sign_error(sign_error), .quarter(quarter), .offset(offset), .band(band), .trim(trim),
    .fine_preset(fine_preset), .position(position), .ramp_en(ramp_en), .busy(busy), .band_done(band_done),
    .trim_done(trim_done), .fail(fail), .load(load), .kp_narrow_cal(kp_narrow_cal),
    .ki_narrow_cal(ki_narrow_cal), .kp_wide_cal(kp_wide_cal), .ki_wide_cal(ki_wide_cal), .kick(kick)
  );

  pyrstep_muldiv arithmetic (
    .clk(ckr), .rst_n(rst_n), .start(md_start), .a(md_a), .b(md_b), .d(md_d), .done(md_done), .result(md_result)
  );

  always #2000 ckr = !ckr;

  // a reading shows the position of two edges before
  always @(posedge ckr) begin
    #1;
    cycle++;
    closed = run;
    // +linear: a quarter count more a cycle for each band code, so bands 14 and 15 bracket N / 2 a
    // cycle and 15 meets it
    if (linear) begin
      counted = counted + (real'(band) + 1.0 + real'(fine_preset[12:8])) / 4.0;
      count   = 13'($rtoi(counted) % 8192);
    end else
      count = count + (band > 6'd40 ? 13'd64 : 13'd0) + 13'(fine_preset[12:10]);
    x = cm_ps + drift_ps * real'(cycle % 64) + 7.8 * (real'(cycle) * 0.29 - $floor(real'(cycle) * 0.29)) - 3.9
        + (seen[1] == 2'd2 ? 0.5 : -0.5) * (real'(trim) - ideal) * code_ps;
    if (dut.state != 4'd5)
      x = 1.0;
    ones = 9 + $rtoi($floor(-x / step_ps));
    ones = ones < 0 ? 0 : ones > 16 ? 16 : ones;
    err = 6'(2 * ones - 17);
    if (invert)
      err = -err;
    seen[1] = seen[0];
    seen[0] = position;
    if (dut.trim_extra && !trim_done)
      neighbour = int'(trim);
  end

  initial begin
    if (!$value$plusargs("ideal=%f", ideal))
      $fatal(1, "no ideal trim");
    if (!$value$plusargs("code_ps=%f", code_ps))
      code_ps = 2.4;
    step_ps  = 6.25;
    if (!$value$plusargs("cm=%f", cm_ps))
      $fatal(1, "no common offset");
    drift_ps = cm_ps > 0.0 ? 0.03 : -0.03;
    invert   = $test$plusargs("invert");
    linear   = $test$plusargs("linear");
    seen[0]  = 2'd1;
    seen[1]  = 2'd1;
    #10000 rst_n = 1'b1;
    while (!trim_done && !fail && cycle < 4000)
      @(posedge ckr);
    $display("band %0d", band);
    if (trim_done)
      $display("last trial %0d score %0d neighbour %0d score %0d", dut.trim_last, dut.score_last, neighbour,
               dut.score);
    $display("trim %0d trim_done %0d fail %0d cycle %0d", trim, trim_done, fail, cycle);
    $finish;
  end
endmodule
