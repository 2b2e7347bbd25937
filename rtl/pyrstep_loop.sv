module pyrstep_loop #(
  parameter int INTERP_RELEASE  = 2,
  parameter int RESTART_RELEASE = 3,
  parameter int CLOSE_CYCLES    = 2,
  parameter int WIDE_CYCLES     = 64,
  parameter int BLANK_CYCLES    = 3
) (
  input  logic              ckr,
  input  logic              ckd,
  input  logic              rst_n,
  input  logic [15:0]       q,
  input  logic              sign,
  input  logic              crossing,
  input  logic [5:0]        band_preset,
  input  logic [12:0]       fine_preset,
  input  logic [5:0]        trim_preset,
  input  logic [4:0]        phase_code,
  input  logic [4:0]        n_div,
  input  logic [19:0]       kp_narrow,
  input  logic [19:0]       ki_narrow,
  input  logic [19:0]       kp_wide,
  input  logic [19:0]       ki_wide,
  input  logic              skip_wide,
  input  logic              run        = 1'b1,
  input  logic              hold       = 1'b0,
  input  logic              sign_error = 1'b0,
  input  logic signed [13:0] offset    = 14'sd0,
  output logic [31:0]       fine,
  output logic [5:0]        band,
  output logic [5:0]        trim,
  output logic [4:0]        tap,
  output logic [5:0]        sel,
  output logic [4:0]        n,
  output logic              restart,
  output logic              interp_rst_n,
  output logic              en,
  output logic signed [5:0] err,
  output logic [12:0]       word,
  output logic              closed,
  output logic              wide,
  output logic              bank_end,
  output logic              arbiter
);

  logic        ckr_rst_n;
  logic        ckd_rst_n;
  logic [15:0] q_sample;
  logic        sign_sample;
  logic        toggle;
  logic [12:0] word_even;
  logic [12:0] word_odd;
  logic signed [5:0] err_filter;

  pyrstep_reset_sync ckr_reset (.clk(ckr), .rst_n(rst_n), .sync_rst_n(ckr_rst_n));
  pyrstep_reset_sync ckd_reset (.clk(ckd), .rst_n(rst_n), .sync_rst_n(ckd_rst_n));

  // q settles 1 ns after the rising edge, so sample it on the falling one
  always_ff @(negedge ckr or negedge ckr_rst_n)
    if (!ckr_rst_n) begin
      q_sample    <= 16'h00ff;
      sign_sample <= 1'b0;
    end else begin
      q_sample    <= q;
      sign_sample <= sign;
    end

  pyrstep_tdc_decode decode (.q(q_sample), .err(err));

  // held filter takes no error; slope trim takes the arbiter's sign alone
  always_comb
    if (hold)
      err_filter = 6'sd0;
    else if (sign_error)
      err_filter = sign_sample ? 6'sd1 : -6'sd1;
    else
      err_filter = err;

  assign arbiter = sign_sample;

  pyrstep_settings settings (
    .ckr(ckr), .rst_n(ckr_rst_n),
    .band_preset(band_preset), .trim_preset(trim_preset), .phase_code(phase_code), .n_div(n_div),
    .band(band), .trim(trim), .sel(sel), .tap(tap), .n(n)
  );

  pyrstep_restart #(
    .INTERP_RELEASE(INTERP_RELEASE), .RESTART_RELEASE(RESTART_RELEASE), .CLOSE_CYCLES(CLOSE_CYCLES)
  ) start (
    .ckr(ckr), .rst_n(ckr_rst_n), .run(run),
    .en(en), .interp_rst_n(interp_rst_n), .restart(restart), .closed(closed)
  );

  pyrstep_filter #(.WIDE_CYCLES(WIDE_CYCLES), .BLANK_CYCLES(BLANK_CYCLES)) filter (
    .ckr(ckr), .rst_n(ckr_rst_n),
    .closed(closed), .kp_narrow(kp_narrow), .ki_narrow(ki_narrow), .kp_wide(kp_wide), .ki_wide(ki_wide),
    .skip_wide(skip_wide), .crossing(crossing), .err(err_filter), .offset(offset), .fine_preset(fine_preset),
    .word(word), .wide(wide), .bank_end(bank_end), .toggle(toggle), .word_even(word_even), .word_odd(word_odd)
  );

  pyrstep_sigma_delta modulator (
    .ckd(ckd), .rst_n(ckd_rst_n),
    .toggle(toggle), .word_even(word_even), .word_odd(word_odd), .fine(fine)
  );

endmodule
