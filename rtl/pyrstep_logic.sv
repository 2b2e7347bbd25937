module pyrstep_logic (
  input  logic        ckr,
  input  logic        ckd,
  input  logic        rst_n,
  input  logic [4:0]  n_div,
  input  logic [4:0]  phase_code,
  input  logic        wr_en,
  input  logic [3:0]  wr_addr,
  input  logic [7:0]  wr_data,
  input  logic [15:0] q,
  input  logic        sign,
  output logic        lock,
  output logic        loss_of_lock,
  output logic [3:0]  cal_status,
  output logic [7:0]  rd_data,
  output logic [31:0] fine,
  output logic [5:0]  band,
  output logic [5:0]  trim,
  output logic [4:0]  tap,
  output logic [5:0]  sel,
  output logic [4:0]  n,
  output logic        restart,
  output logic        interp_rst_n,
  output logic        en
);

  logic               ckr_rst_n;
  logic               ckd_rst_n;
  logic [4:0]         n_in;
  logic [4:0]         n_valid;
  logic [4:0]         code_in;
  logic [4:0]         n_prev;
  logic [4:0]         code_raw;
  logic [4:0]         code_prev;
  logic               n_ok;
  logic               n_change;
  logic               refused;
  logic [12:0]        gray;
  logic [12:0]        gray_sync;
  logic [12:0]        count;
  logic               ref_toggle;
  logic               lost;
  logic               lost_sync;
  logic               lost_seen;
  logic               ref_lost;
  logic               lol;
  logic               locked;
  logic               lock_lost;
  logic               md_start;
  logic               md_done;
  logic [15:0]        md_a;
  logic [23:0]        md_b;
  logic [23:0]        md_d;
  logic [19:0]        md_result;
  logic               run;
  logic               hold;
  logic               sign_error;
  logic               quarter;
  logic signed [13:0] cal_offset;
  logic [5:0]         band_cal;
  logic [5:0]         trim_cal;
  logic [12:0]        fine_preset;
  logic [1:0]         position;
  logic               ramp_en;
  logic               busy;
  logic               band_done;
  logic               trim_done;
  logic               fail;
  logic               load;
  logic [19:0]        kp_narrow_cal;
  logic [19:0]        ki_narrow_cal;
  logic [19:0]        kp_wide_cal;
  logic [19:0]        ki_wide_cal;
  logic [12:0]        kick;
  logic [19:0]        kp_narrow;
  logic [19:0]        ki_narrow;
  logic [19:0]        kp_wide;
  logic [19:0]        ki_wide;
  logic               skip_wide;
  logic               manual_gains;
  logic               recal;
  logic               lol_clear;
  logic [4:0]         code;
  logic               ramp_crossing;
  logic signed [13:0] kick_offset;
  logic               moving;
  logic               masked;
  logic [5:0]         code_sel;
  logic [4:0]         code_tap;
  logic               crossing;
  logic signed [13:0] kick_now;
  logic signed [5:0]  err;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [12:0]        word;
  logic [5:0]         core_sel;
  logic [4:0]         core_tap;
  /* verilator lint_on UNUSEDSIGNAL */
  logic               closed;
  logic               wide;
  logic               bank_end;

  pyrstep_reset_sync ckr_reset (.clk(ckr), .rst_n(rst_n), .sync_rst_n(ckr_rst_n));
  pyrstep_reset_sync ckd_reset (.clk(ckd), .rst_n(rst_n), .sync_rst_n(ckd_rst_n));

  // n_div and phase_code are taken once two ckr samples agree; n_div outside 8 to 16 is
  // refused and the last valid one kept
  always_ff @(posedge ckr or negedge ckr_rst_n)
    if (!ckr_rst_n) begin
      n_in      <= 5'd16;
      n_prev    <= 5'd16;
      code_raw  <= 5'd0;
      code_prev <= 5'd0;
      code_in   <= 5'd0;
      n_valid   <= 5'd16;
    end else begin
      n_in      <= n_div;
      n_prev    <= n_in;
      code_raw  <= phase_code;
      code_prev <= code_raw;
      if (code_raw == code_prev)
        code_in <= code_prev;
      if (n_ok)
        n_valid <= n_in;
    end

  assign n_ok     = n_in == n_prev && n_in >= 5'd8 && n_in <= 5'd16;
  assign n_change = n_ok && n_in != n_valid;
  assign refused  = n_in == n_prev && !n_ok;

  // ckd count, Gray coded, read through a synchroniser
  pyrstep_gray_count #(.WIDTH(13)) counter (.ckd(ckd), .rst_n(ckd_rst_n), .gray(gray));
  pyrstep_sync #(.WIDTH(13)) count_sync (.clk(ckr), .rst_n(ckr_rst_n), .d(gray), .q(gray_sync));

  always_comb
    for (int i = 0; i < 13; i++)
      count[i] = ^(gray_sync >> i);

  // reference watchdog in the ckd domain, acknowledged from ckr
  always_ff @(posedge ckr or negedge ckr_rst_n)
    if (!ckr_rst_n)
      ref_toggle <= 1'b0;
    else
      ref_toggle <= !ref_toggle;

  pyrstep_watchdog #(.LIMIT(128)) watchdog (
    .ckd(ckd), .rst_n(ckd_rst_n), .ref_toggle(ref_toggle), .ack(lost_sync), .lost(lost)
  );
  pyrstep_sync #(.WIDTH(1)) lost_to_ckr (.clk(ckr), .rst_n(ckr_rst_n), .d(lost), .q(lost_sync));

  always_ff @(posedge ckr or negedge ckr_rst_n)
    if (!ckr_rst_n)
      lost_seen <= 1'b0;
    else
      lost_seen <= lost_sync;

  assign ref_lost = lost_sync && !lost_seen;

  pyrstep_muldiv arithmetic (
    .clk(ckr), .rst_n(ckr_rst_n), .start(md_start), .a(md_a), .b(md_b), .d(md_d),
    .done(md_done), .result(md_result)
  );

  pyrstep_sequencer sequencer (
    .ckr(ckr), .rst_n(ckr_rst_n), .n(n_valid), .restart_cal(n_change || recal), .ref_lost(ref_lost),
    .count(count), .err(err), .closed(closed), .bank_end(bank_end), .wide(wide),
    .manual_gains(manual_gains), .md_done(md_done), .md_result(md_result),
    .md_start(md_start), .md_a(md_a), .md_b(md_b), .md_d(md_d),
    .run(run), .hold(hold), .sign_error(sign_error), .quarter(quarter), .offset(cal_offset),
    .band(band_cal), .trim(trim_cal), .fine_preset(fine_preset), .position(position), .ramp_en(ramp_en),
    .busy(busy), .band_done(band_done), .trim_done(trim_done), .fail(fail),
    .load(load), .kp_narrow_cal(kp_narrow_cal), .ki_narrow_cal(ki_narrow_cal),
    .kp_wide_cal(kp_wide_cal), .ki_wide_cal(ki_wide_cal), .kick(kick)
  );

  pyrstep_ramp ramp (
    .ckr(ckr), .rst_n(ckr_rst_n), .enable(ramp_en), .target(code_in), .kick(kick),
    .code(code), .crossing(ramp_crossing), .kick_offset(kick_offset), .moving(moving), .masked(masked)
  );

  pyrstep_lock_detect detect (
    .ckr(ckr), .rst_n(ckr_rst_n), .enable(ramp_en && !lost_sync), .moving(moving), .masked(masked),
    .err(err), .lock(locked), .lost(lock_lost)
  );

  pyrstep_phase_decode code_decode (.code(code), .sel(code_sel), .tap(code_tap));

  // sel and tap with the slope-trim positions; crossing and kick land with them
  always_ff @(posedge ckr or negedge ckr_rst_n)
    if (!ckr_rst_n) begin
      sel      <= 6'b000001;
      tap      <= 5'd0;
      crossing <= 1'b0;
      kick_now <= 14'sd0;
    end else begin
      crossing <= ramp_crossing;
      kick_now <= kick_offset;
      case (position)
        2'd1: begin
          sel <= 6'b000010;
          tap <= 5'd0;
        end
        2'd2: begin
          sel <= 6'b000001;
          tap <= 5'd16;
        end
        default: begin
          sel <= code_sel;
          tap <= code_tap;
        end
      endcase
    end

  // sticky loss of lock, set by the detector or the watchdog, cleared by a write
  always_ff @(posedge ckr or negedge ckr_rst_n)
    if (!ckr_rst_n)
      lol <= 1'b0;
    else if (lock_lost || ref_lost)
      lol <= 1'b1;
    else if (lol_clear)
      lol <= 1'b0;

  assign lock         = locked && !lost;
  assign loss_of_lock = lol || lost;
  assign cal_status   = {busy, band_done, trim_done, fail};

  pyrstep_regs registers (
    .ckr(ckr), .rst_n(ckr_rst_n), .wr_en(wr_en), .wr_addr(wr_addr), .wr_data(wr_data),
    .load(load), .kp_narrow_cal(kp_narrow_cal), .ki_narrow_cal(ki_narrow_cal),
    .kp_wide_cal(kp_wide_cal), .ki_wide_cal(ki_wide_cal),
    .refused(refused), .lock(lock), .loss_of_lock(loss_of_lock), .cal_status(cal_status),
    .band(band), .trim(trim),
    .kp_narrow(kp_narrow), .ki_narrow(ki_narrow), .kp_wide(kp_wide), .ki_wide(ki_wide),
    .skip_wide(skip_wide), .manual_gains(manual_gains), .recal(recal), .lol_clear(lol_clear),
    .rd_data(rd_data)
  );

  // loop core; slope trim runs the narrow gear at a quarter of its bandwidth
  pyrstep_loop core (
    .ckr(ckr), .ckd(ckd), .rst_n(rst_n), .q(q), .sign(sign), .crossing(crossing),
    .band_preset(band_cal), .fine_preset(fine_preset), .trim_preset(trim_cal),
    .phase_code(5'd0), .n_div(n_valid),
    .kp_narrow(quarter ? kp_narrow >> 2 : kp_narrow), .ki_narrow(quarter ? ki_narrow >> 4 : ki_narrow),
    .kp_wide(kp_wide), .ki_wide(ki_wide), .skip_wide(skip_wide),
    .run(run), .hold(hold), .sign_error(sign_error), .offset(cal_offset + kick_now),
    .fine(fine), .band(band), .trim(trim), .tap(core_tap), .sel(core_sel), .n(n),
    .restart(restart), .interp_rst_n(interp_rst_n), .en(en),
    .err(err), .word(word), .closed(closed), .wide(wide), .bank_end(bank_end),
    // the captured sign is a monitor of the loop bench, and calibration reads the tdc
    /* verilator lint_off PINCONNECTEMPTY */
    .arbiter()
    /* verilator lint_on PINCONNECTEMPTY */
  );

endmodule
