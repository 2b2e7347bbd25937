`timescale 1ps/1fs

// the IP's own logic closed around the block models; clk_out is ring phase 0
/* verilator lint_off BLKSEQ */
module pyrstep_model_ip (
  input  logic       rst_n,
  input  logic [4:0] n_div,
  input  logic [4:0] phase_code,
  input  logic       wr_en,
  input  logic [3:0] wr_addr,
  input  logic [7:0] wr_data,
  input  logic       ref_stop,
  output logic       lock,
  output logic       loss_of_lock,
  output logic [3:0] cal_status,
  output logic [7:0] rd_data,
  output logic       reference,
  output int         cycle,
  output logic       ckr,
  output logic       ckd,
  output logic       fb,
  output logic       clk_out
);
  import pyrstep_model_pkg::*;

  logic [15:0] q_chain;
  logic [15:0] q;
  logic        sign;
  logic [31:0] fine;
  logic [5:0]  band;
  logic [5:0]  trim;
  logic [4:0]  tap;
  logic [5:0]  sel;
  logic [4:0]  n;
  logic        restart;
  logic        interp_rst_n;
  logic        en;
  logic [5:0]  p;
  logic        a;
  logic        ar;
  logic        b;
  logic        br;
  logic [2:0]  phase;
  /* verilator lint_off UNUSEDSIGNAL */
  logic        moved;
  /* verilator lint_on UNUSEDSIGNAL */
  logic        interpolated;
  bit          tdc_inverted;
  real         ring_period_ps;
  real         p0_rise_ps;
  real         fb_rise_ps;
  int          fb_count;
  int          modulus;
  int          moved_recent;
  logic [4:0]  tap_seen;
  logic [5:0]  trim_seen;
  logic [2:0]  phase_seen;
  logic        divided;
  bit          fine30_short;
  int          fine30_cycles;
  bit          swallowing;
  int          swallowed;

  // blocks
  pyrstep_reference_model source (.stop(ref_stop), .reference(reference), .cycle(cycle));

  pyrstep_tdc_model tdc (.reference(reference), .fb(fb), .q(q_chain), .ckr(ckr));

  pyrstep_arbiter_model arbiter (.reference(reference), .fb(fb), .sign(sign));

  pyrstep_logic logic_top (
    .ckr(ckr), .ckd(ckd), .rst_n(rst_n), .n_div(n_div), .phase_code(phase_code),
    .wr_en(wr_en), .wr_addr(wr_addr), .wr_data(wr_data), .q(q), .sign(sign),
    .lock(lock), .loss_of_lock(loss_of_lock), .cal_status(cal_status), .rd_data(rd_data),
    .fine(fine), .band(band), .trim(trim), .tap(tap), .sel(sel), .n(n),
    .restart(restart), .interp_rst_n(interp_rst_n), .en(en)
  );

  pyrstep_dco_model dco (.band(band), .fine(fine), .en(en), .p(p));

  pyrstep_phase_mux_model mux (
    .p(p), .sel(sel), .a(a), .ar(ar), .b(b), .br(br), .phase(phase), .moved(moved)
  );

  pyrstep_interpolator_model interpolator (
    .a(a), .ar(ar), .b(b), .br(br), .tap(tap), .phase(phase), .trim(trim), .rst_n(interp_rst_n),
    .out(interpolated)
  );

  pyrstep_divider_model divider (
    .in(interpolated), .p0(p[0]), .n(n), .restart(restart), .fb(fb), .ckd(divided)
  );

  assign clk_out = p[0];

  // bench faults: the chain reads the error with the wrong sign; the count at fine code 30 one short
  initial begin
    tdc_inverted   = 1'(optional_int("fault_tdc_inverted", 0, 0, 1));
    fine30_short   = 1'(optional_int("fault_fine30_count_short", 0, 0, 1));
    fine30_cycles  = 0;
    swallowing     = 1'b0;
    swallowed      = 0;
    ring_period_ps = 0.0;
    p0_rise_ps     = 0.0;
    fb_rise_ps     = 0.0;
    fb_count       = 0;
    modulus        = 16;
    moved_recent   = 0;
  end

  // one ckd pulse dropped 128 cycles into the open loop's count at fine code 30
  always @(posedge ckr)
    fine30_cycles = !logic_top.core.closed && $countones(fine) == 30 ? fine30_cycles + 1 : 0;

  always @(negedge divided)
    if (swallowing) begin
      swallowing = 1'b0;
      swallowed++;
    end else if (fine30_short && fine30_cycles >= 128 && swallowed == 0)
      swallowing = 1'b1;

  assign ckd = divided && !swallowing;

  always_comb
    q = tdc_inverted ? 16'((32'd1 << (5'd16 - 5'($countones(q_chain)))) - 32'd1) : q_chain;

  // fine word inside the bank while the loop is closed
  always @(logic_top.core.word)
    if (logic_top.core.closed)
      assert (logic_top.core.word != 13'd0 && logic_top.core.word != 13'h1fff)
        else $error("fine word %0d at the end of the bank", logic_top.core.word);

  // fb period is n ring periods once the count runs, timed against the last ring period, since
  // an fb edge next to a p0 rise would count one more or less with the ring's dither
  always @(posedge p[0]) begin
    if (p0_rise_ps > 0.0)
      ring_period_ps = $realtime - p0_rise_ps;
    p0_rise_ps = $realtime;
  end

  // a new tap, slope or phase moves fb against p0, and edges inside the interpolator land up to a ring
  // period later, so the fb period that holds the change and the two after it are exempt
  always @(posedge fb) begin
    if (tap != tap_seen || trim != trim_seen || phase != phase_seen)
      moved_recent = 3;
    tap_seen   = tap;
    trim_seen  = trim;
    phase_seen = phase;
    if (restart)
      fb_count = 0;
    else begin
      fb_count++;
      if (fb_count > 1 && moved_recent == 0 && ring_period_ps > 0.0) begin
        automatic real held = ($realtime - fb_rise_ps) / ring_period_ps;
        assert (held > real'(modulus) - 0.5 && held < real'(modulus) + 0.5)
          else $error("fb period holds %.2f ring periods, not %0d (tap %0d, trim %0d, phase %0d, n %0d)",
                      held, modulus, tap, trim, phase, n);
      end
    end
    fb_rise_ps   = $realtime;
    modulus      = divider.modulus;
    moved_recent = moved_recent > 0 ? moved_recent - 1 : 0;
  end

  always @(posedge restart)
    fb_count = 0;

endmodule
