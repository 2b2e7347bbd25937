`timescale 1ps/1fs

// the real loop logic closed around the block models
/* verilator lint_off BLKSEQ */
module pyrstep_model_top;
  import pyrstep_model_pkg::*;

  logic              reference;
  int                cycle;
  logic              ckr;
  logic              ckd;
  logic              rst_n;
  logic [15:0]       q;
  logic              sign;
  logic [5:0]        band_preset;
  logic [12:0]       fine_preset;
  logic [5:0]        trim_preset;
  logic [4:0]        phase_code;
  logic [4:0]        n_div;
  logic [19:0]       kp_narrow;
  logic [19:0]       ki_narrow;
  logic [19:0]       kp_wide;
  logic [19:0]       ki_wide;
  logic              skip_wide;
  logic [31:0]       fine;
  logic [5:0]        band;
  logic [5:0]        trim;
  logic [4:0]        tap;
  logic [5:0]        sel;
  logic [4:0]        n;
  logic              restart;
  logic              interp_rst_n;
  logic              en;
  logic signed [5:0] err;
  logic [12:0]       word;
  logic              closed;
  logic              wide;
  logic [5:0]        p;
  logic              a;
  logic              ar;
  logic              b;
  logic              br;
  logic [2:0]        phase;
  logic              moved;
  logic              interpolated;
  logic              fb;

  int    out;
  int    cycles;
  int    code_cycle;
  logic [4:0] code_after;
  real   reset_release_ps;
  real   ckr_rise_ps;
  real   ckr_before_ps;
  real   ckd_rise_ps [2];
  real   latency_sum_ps;
  real   latency_min_ps;
  real   latency_max_ps;
  int    latency_count;
  int    ring_count;
  int    fb_count;
  int    modulus;
  int    moved_recent;
  int    step_after;
  logic signed [13:0] step_word;
  int    closed_cycles;
  logic signed [13:0] offset;

  // blocks
  pyrstep_reference_model source (.stop(1'b0), .reference(reference), .cycle(cycle));

  pyrstep_tdc_model tdc (.reference(reference), .fb(fb), .q(q), .ckr(ckr));

  pyrstep_arbiter_model arbiter (.reference(reference), .fb(fb), .sign(sign));

  // inputs left out keep their defaults, outputs left out are monitors this bench does not read
  /* verilator lint_off PINMISSING */
  pyrstep_loop loop (
    .ckr(ckr), .ckd(ckd), .rst_n(rst_n), .q(q), .sign(sign), .crossing(1'b0),
    .band_preset(band_preset), .fine_preset(fine_preset), .trim_preset(trim_preset),
    .phase_code(phase_code), .n_div(n_div),
    .kp_narrow(kp_narrow), .ki_narrow(ki_narrow), .kp_wide(kp_wide), .ki_wide(ki_wide), .skip_wide(skip_wide),
    .fine(fine), .band(band), .trim(trim), .tap(tap), .sel(sel), .n(n),
    .restart(restart), .interp_rst_n(interp_rst_n), .en(en),
    .err(err), .word(word), .closed(closed), .wide(wide), .offset(offset)
  );
  /* verilator lint_on PINMISSING */

  pyrstep_dco_model dco (.band(band), .fine(fine), .en(en), .p(p));

  pyrstep_phase_mux_model mux (
    .p(p), .sel(sel), .a(a), .ar(ar), .b(b), .br(br), .phase(phase), .moved(moved)
  );

  pyrstep_interpolator_model interpolator (
    .a(a), .ar(ar), .b(b), .br(br), .tap(tap), .phase(phase), .trim(trim), .rst_n(interp_rst_n),
    .out(interpolated)
  );

  pyrstep_divider_model divider (
    .in(interpolated), .p0(p[0]), .n(n), .restart(restart), .fb(fb), .ckd(ckd)
  );

  // case
  initial begin
    string path;
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "model parameter out not given");
    out = $fopen(path, "w");
    if (out == 0)
      $fatal(1, "cannot write %s", path);
    cycles           = parameter_int("cycles", 1, 1 << 28);
    reset_release_ps = parameter_real("reset_release_ps", 0.0, 1.0e6);
    n_div            = 5'(parameter_int("n_div", 8, 16));
    band_preset      = 6'(parameter_int("band_preset", 0, 63));
    fine_preset      = 13'(parameter_int("fine_preset", 0, 8191));
    trim_preset      = 6'(parameter_int("trim_preset", 0, 63));
    phase_code       = 5'(parameter_int("phase_code", 0, 31));
    kp_narrow        = 20'(parameter_int("kp_narrow", 1, (1 << 20) - 1));
    ki_narrow        = 20'(parameter_int("ki_narrow", 1, (1 << 20) - 1));
    kp_wide          = 20'(parameter_int("kp_wide", 1, (1 << 20) - 1));
    ki_wide          = 20'(parameter_int("ki_wide", 1, (1 << 20) - 1));
    skip_wide        = 1'(parameter_int("skip_wide", 0, 1));
    code_cycle       = optional_int("code_cycle", -1, -1, 1 << 28);
    code_after       = 5'(optional_int("code_after", 0, 0, 31));
    step_after       = optional_int("step_after", -1, -1, 1 << 15);
    step_word        = 14'(optional_int("step_word", 0, -4096, 4095));
    closed_cycles    = 0;
    latency_sum_ps   = 0.0;
    latency_min_ps   = 1.0e9;
    latency_max_ps   = 0.0;
    latency_count    = 0;
    ring_count       = 0;
    fb_count         = 0;
    modulus          = 16;
    moved_recent     = 0;
    ckr_rise_ps      = 0.0;
    ckr_before_ps    = 0.0;
    ckd_rise_ps[0]   = 0.0;
    ckd_rise_ps[1]   = 0.0;
    rst_n            = 1'b0;
    #(reset_release_ps);
    rst_n = 1'b1;
  end

  // frequency step: the word moved by step_word from step_after ckr cycles after the loop closes
  always @(posedge ckr)
    if (closed)
      closed_cycles <= closed_cycles + 1;

  assign offset = step_after >= 0 && closed_cycles >= step_after ? step_word : 14'sd0;

  // records
  always @(posedge reference) begin
    $fdisplay(out, "R %0d %.4f", cycle, $realtime);
    if (cycle == cycles) begin
      $fdisplay(out, "E %0d %.4f %.4f %.4f %0d", cycles,
                latency_count > 0 ? latency_sum_ps / real'(latency_count) : -1.0,
                latency_min_ps, latency_max_ps, latency_count);
      $fclose(out);
      $finish;
    end
  end

  always @(posedge fb)
    $fdisplay(out, "F %.4f", $realtime);

  always @(posedge closed)
    $fdisplay(out, "C %.4f %0d %0d %0d %0d %0d", $realtime, band, trim, tap, sel, n);

  // err is this cycle's sample once the logic has captured it on ckr's fall
  always @(negedge ckr) begin
    #1;
    $fdisplay(out, "L %.4f %0d %0d %0d %0d %0d", $realtime, err, word, closed, wide, $countones(fine));
  end

  // phase code moves one ns after a ckr edge, clear of the logic's sampling
  always @(posedge ckr)
    if (cycle == code_cycle) begin
      #1000;
      phase_code = code_after;
    end

  // word to ring latency: a load on ckd edge e carries the toggle sampled on edge e - 2,
  // so its word left the filter on the last ckr edge before that
  always @(posedge ckr) begin
    ckr_before_ps = ckr_rise_ps;
    ckr_rise_ps   = $realtime;
  end

  always @(posedge ckd) begin
    if (loop.modulator.load && closed) begin
      automatic real sent = ckr_rise_ps <= ckd_rise_ps[1] ? ckr_rise_ps : ckr_before_ps;
      automatic real latency = $realtime - sent;
      latency_sum_ps += latency;
      latency_min_ps = latency < latency_min_ps ? latency : latency_min_ps;
      latency_max_ps = latency > latency_max_ps ? latency : latency_max_ps;
      latency_count++;
    end
    ckd_rise_ps[1] = ckd_rise_ps[0];
    ckd_rise_ps[0] = $realtime;
  end

  // fine word inside the bank
  always @(word)
    if (closed)
      assert (word != 13'd0 && word != 13'h1fff)
        else $error("fine word %0d at the end of the bank", word);

  // fb period is exactly n ring periods once the count runs
  always @(posedge p[0])
    ring_count++;

  // an edge already in the interpolator when sel lands is counted in the next fb period
  always @(posedge moved or negedge moved)
    moved_recent = 2;

  always @(posedge fb) begin
    if (restart)
      fb_count = 0;
    else begin
      fb_count++;
      if (fb_count > 1 && moved_recent == 0)
        assert (ring_count == modulus)
          else $error("fb period holds %0d ring periods, not %0d", ring_count, modulus);
    end
    modulus      = divider.modulus;
    ring_count   = 0;
    moved_recent = moved_recent > 0 ? moved_recent - 1 : 0;
  end

  always @(posedge restart)
    fb_count = 0;

endmodule
