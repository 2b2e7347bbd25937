`timescale 1ps/1ps

module pyrstep_loop_tb;

  localparam int TREF            = 4000;
  localparam int SYNC            = 2;
  localparam int INTERP_RELEASE  = 2;
  localparam int RESTART_RELEASE = 3;
  localparam int CLOSE_CYCLES    = 2;
  localparam int WIDE_CYCLES     = 64;
  localparam int BLANK_CYCLES    = 3;
  localparam int FIRST_UPDATE    = SYNC + RESTART_RELEASE + CLOSE_CYCLES;
  localparam longint TOP         = (longint'(32) << 18) - 1;
  localparam int KP_NARROW       = 4539;
  localparam int KI_NARROW       = 95;
  localparam int KP_WIDE         = 7263;
  localparam int KI_WIDE         = 227;

  logic              ckr = 1'b0;
  logic              ckd = 1'b0;
  logic              rst_n = 1'b0;
  logic [15:0]       q = 16'h00ff;
  logic              sign_in = 1'b0;
  logic              sign;
  logic              crossing = 1'b0;
  logic [5:0]        band_preset = 6'd21;
  logic [12:0]       fine_preset = 13'd4096;
  logic [5:0]        trim_preset = 6'd9;
  logic [4:0]        phase_code = 5'd0;
  logic [4:0]        n_div = 5'd16;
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
  logic              skip_wide = 1'b0;

  pyrstep_loop dut (
    .ckr(ckr), .ckd(ckd), .rst_n(rst_n), .q(q), .sign(sign), .crossing(crossing),
    .band_preset(band_preset), .fine_preset(fine_preset), .trim_preset(trim_preset),
    .phase_code(phase_code), .n_div(n_div),
    .kp_narrow(20'(KP_NARROW)), .ki_narrow(20'(KI_NARROW)), .kp_wide(20'(KP_WIDE)), .ki_wide(20'(KI_WIDE)),
    .skip_wide(skip_wide),
    .fine(fine), .band(band), .trim(trim), .tap(tap), .sel(sel), .n(n),
    .restart(restart), .interp_rst_n(interp_rst_n), .en(en),
    .err(err), .word(word), .closed(closed), .wide(wide)
  );

  int errors = 0;
  int ckd_half = 468;
  bit garble = 1'b0;

  // bench intent, applied 1 ns after each ckr rise like the tdc's retiming flop
  int ones_set = 8;
  bit sign_set = 1'b0;
  bit crossing_set = 1'b0;
  int ones_applied = 8;
  bit sign_applied = 1'b0;
  bit crossing_applied = 1'b0;
  bit sign_sampled = 1'b0;

  // reference model
  int edge_count = 0;
  int updates = 0;
  int blank_model = 0;
  int e_model = 0;
  longint integral_model = 0;
  int word_model = 0;
  bit checking = 1'b0;
  int history [0:1];
  int sent [0:1];
  int loads = 0;

  assign sign = garble ? !sign_in : sign_in;

  always #(TREF / 2) ckr = !ckr;

  // ckd comes from the ring, which runs only while en is high
  always begin
    #(ckd_half);
    ckd = en ? !ckd : 1'b0;
  end

  task automatic fail(input string message);
    errors++;
    if (errors <= 40)
      $display("ERROR at %0t ps: %s", $time, message);
  endtask

  function automatic logic [15:0] thermometer(input int ones);
    thermometer = '0;
    for (int i = 0; i < 16; i++)
      if (i < ones)
        thermometer[i] = 1'b1;
  endfunction

  // mid-riser decode: the arbiter's sign takes no part in the loop error
  function automatic int half_steps(input int ones, input bit early);
    return 2 * ones - 17;
  endfunction

  function automatic longint limit(input longint value);
    if (value < 0)
      return 0;
    if (value > TOP)
      return TOP;
    return value;
  endfunction

  function automatic int popcount(input logic [31:0] value);
    popcount = 0;
    for (int i = 0; i < 32; i++)
      popcount += value[i];
  endfunction

  always @(posedge ckr) begin
    #1000;
    q                <= thermometer(ones_set);
    sign_in          <= sign_set;
    crossing         <= crossing_set;
    ones_applied     = ones_set;
    sign_applied     = sign_set;
    crossing_applied = crossing_set;
  end

  always @(negedge ckr) begin
    e_model      = half_steps(ones_applied, sign_applied);
    sign_sampled = sign_applied;
  end

  // model update and checks just after each ckr rise
  always @(posedge ckr) begin
    longint kp;
    longint ki;
    longint word_full;
    int e;
    #1;
    if (rst_n) begin
      edge_count++;
      if (edge_count < FIRST_UPDATE) begin
        integral_model = longint'(fine_preset) << 10;
        word_model     = fine_preset;
      end else begin
        e              = (blank_model == 0) ? e_model : 0;
        kp             = (updates < WIDE_CYCLES && !skip_wide) ? KP_WIDE : KP_NARROW;
        ki             = (updates < WIDE_CYCLES && !skip_wide) ? KI_WIDE : KI_NARROW;
        word_full      = limit(integral_model - kp * e);
        integral_model = limit(integral_model - ki * e);
        word_model     = int'(word_full >> 10);
        updates++;
      end
      if (crossing_applied)
        blank_model = BLANK_CYCLES;
      else if (blank_model != 0)
        blank_model--;
    end
    #1;
    // the filter and the capture flops leave reset on edge SYNC
    if (checking && rst_n && edge_count > SYNC) begin
      if (word !== 13'(word_model))
        fail($sformatf("word %0d, model %0d (edge %0d)", word, word_model, edge_count));
      if (err !== 6'(e_model))
        fail($sformatf("err %0d, expected %0d half steps", err, e_model));
      if (dut.arbiter !== sign_sampled)
        fail($sformatf("arbiter %b, sign sampled %b", dut.arbiter, sign_sampled));
      if (en !== (edge_count >= SYNC + 1))
        fail($sformatf("en %b on edge %0d", en, edge_count));
      if (interp_rst_n !== (edge_count >= SYNC + INTERP_RELEASE))
        fail($sformatf("interp_rst_n %b on edge %0d", interp_rst_n, edge_count));
      if (restart !== (edge_count < SYNC + RESTART_RELEASE))
        fail($sformatf("restart %b on edge %0d", restart, edge_count));
      if (closed !== (edge_count >= FIRST_UPDATE - 1))
        fail($sformatf("closed %b on edge %0d", closed, edge_count));
      if (wide !== (edge_count >= FIRST_UPDATE - 1 && updates < WIDE_CYCLES && !skip_wide))
        fail($sformatf("wide %b after %0d updates", wide, updates));
    end
    history[1] = history[0];
    history[0] = word;
    sent[dut.toggle] = word;
  end

  // a load into ckd takes the word sent with the toggle it sees, one of the last two
  always @(posedge ckd) begin
    if (rst_n && dut.modulator.load) begin
      loads++;
      if (dut.modulator.word_now != 13'(sent[dut.modulator.toggle_sync[1]]))
        fail($sformatf("ckd loaded %0d, sent %0d", dut.modulator.word_now, sent[dut.modulator.toggle_sync[1]]));
      if (dut.modulator.word_now != 13'(history[0]) && dut.modulator.word_now != 13'(history[1]))
        fail($sformatf("ckd loaded %0d, ckr words %0d and %0d", dut.modulator.word_now, history[0], history[1]));
    end
    #1;
    if (fine !== 32'(((64'd1) << popcount(fine)) - 1))
      fail($sformatf("fine %h is no thermometer", fine));
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge ckr);
  endtask

  task automatic restart_loop(input int preset);
    #1300;
    rst_n = 1'b0;
    #10;
    if (restart !== 1'b1 || en !== 1'b0 || interp_rst_n !== 1'b0 || closed !== 1'b0)
      fail("reset is not asynchronous on the ckr side");
    if (fine !== 32'h0000ffff)
      fail($sformatf("fine %h in reset, expected mid-scale", fine));
    fine_preset = 13'(preset);
    cycles(3);
    #1500;
    edge_count  = 0;
    updates     = 0;
    blank_model = 0;
    rst_n       = 1'b1;
    checking    = 1'b1;
  endtask

  task automatic step_response;
    int previous;
    int start_word;
    restart_loop(4096);
    ones_set = 10;
    cycles(FIRST_UPDATE);
    #10;
    if (word !== 13'd4096 - 13'((3 * KP_WIDE) >> 10) - 13'd1 && word !== 13'd4096 - 13'((3 * KP_WIDE) >> 10))
      fail($sformatf("first update %0d, expected the wide proportional step below 4096", word));
    // the wide integral step is under one word lsb, so the word falls or holds
    previous = word;
    start_word = word;
    for (int k = 1; k < WIDE_CYCLES; k++) begin
      cycles(1);
      #10;
      if (word > previous)
        fail($sformatf("word %0d rose in wide update %0d with fb early", word, k + 1));
      previous = word;
    end
    if (start_word - word < (WIDE_CYCLES - 1) * 3 * KI_WIDE / 1024 - 1)
      fail($sformatf("word fell %0d in the wide gear, integral expects more", start_word - word));
    // the proportional term shrinks once when the gains narrow
    cycles(1);
    #10;
    previous = word;
    for (int k = 0; k < 40; k++) begin
      cycles(1);
      #10;
      if (word > previous)
        fail($sformatf("word %0d rose with fb early", word));
      previous = word;
    end
    crossing_set = 1'b1;
    cycles(1);
    crossing_set = 1'b0;
    #10;
    previous = word;
    for (int k = 0; k < BLANK_CYCLES; k++) begin
      cycles(1);
      #10;
      if (k == 0 && word <= previous)
        fail("blanking did not drop the proportional term");
      if (k > 0 && word != previous)
        fail("word moved while blanked");
      previous = word;
    end
    cycles(1);
    #10;
    if (word >= previous)
      fail("word did not resume after blanking");
    ones_set = 6;
    start_word = word;
    cycles(3);
    previous = word;
    for (int k = 0; k < 20; k++) begin
      cycles(1);
      #10;
      if (word < previous)
        fail("word fell with fb late");
      previous = word;
    end
    if (word <= start_word)
      fail("word did not recover with fb late");
  endtask

  // with the wide gear skipped the first update is the narrow proportional step
  task automatic narrow_only;
    skip_wide = 1'b1;
    restart_loop(4096);
    ones_set = 10;
    cycles(FIRST_UPDATE);
    #10;
    if (wide !== 1'b0)
      fail("wide gear used with skip_wide set");
    if (word !== 13'd4096 - 13'((3 * KP_NARROW) >> 10) - 13'd1 && word !== 13'd4096 - 13'((3 * KP_NARROW) >> 10))
      fail($sformatf("first update %0d, expected the narrow proportional step below 4096", word));
    cycles(10);
    #100;
    skip_wide = 1'b0;
  endtask

  // narrow gear only, so a change of gear does not move the proportional term;
  // either sign from the arbiter leaves the half-step readings of codes 9 and 8
  task automatic mid_riser;
    int previous;
    int start_word;
    skip_wide = 1'b1;
    restart_loop(4096);
    for (int ones = 0; ones <= 16; ones++) begin
      ones_set = ones;
      sign_set = ones[0];
      cycles(2);
    end
    ones_set = 9;
    sign_set = 1'b0;
    cycles(3);
    #10;
    previous = word;
    start_word = word;
    for (int k = 0; k < 24; k++) begin
      sign_set = k[0];
      cycles(1);
      #10;
      if (err !== 6'sd1)
        fail($sformatf("err %0d with 9 ones, expected +1 half step (fb early)", err));
      if (word > previous)
        fail("word rose with fb half a step early");
      previous = word;
    end
    if (word >= start_word)
      fail("word did not fall with fb half a step early");
    ones_set = 8;
    sign_set = 1'b1;
    cycles(3);
    #10;
    previous = word;
    start_word = word;
    for (int k = 0; k < 24; k++) begin
      sign_set = !k[0];
      cycles(1);
      #10;
      if (err !== -6'sd1)
        fail($sformatf("err %0d with 8 ones, expected -1 half step (fb late)", err));
      if (word < previous)
        fail("word fell with fb half a step late");
      previous = word;
    end
    if (word <= start_word)
      fail("word did not rise with fb half a step late");
    #100;
    skip_wide = 1'b0;
  endtask

  task automatic modulator_mean(input int preset, input int half_period);
    longint sum;
    int count;
    int low;
    ckd_half     = half_period;
    crossing_set = 1'b1;
    restart_loop(preset);
    cycles(FIRST_UPDATE + 4);
    sum = 0;
    low = preset >> 8;
    repeat (4096) begin
      @(posedge ckd);
      #1;
      count = popcount(fine);
      sum += count;
      if (count != low && count != low + 1)
        fail($sformatf("count %0d for word %0d", count, preset));
    end
    if (word !== 13'(preset))
      fail($sformatf("word %0d moved from %0d while blanked", word, preset));
    if (sum * 256 - longint'(preset) * 4096 > 4096 || longint'(preset) * 4096 - sum * 256 > 4096)
      fail($sformatf("mean count %0.5f for word %0.5f", real'(sum) / 4096.0, real'(preset) / 256.0));
    crossing_set = 1'b0;
    ckd_half     = 468;
  endtask

  task automatic clamp_ends;
    restart_loop(128);
    ones_set = 16;
    cycles(FIRST_UPDATE + 8);
    #10;
    if (word !== 13'd0)
      fail($sformatf("word %0d not clamped at 0", word));
    cycles(4);
    if (fine !== 32'd0)
      fail($sformatf("fine %h at word 0", fine));
    ones_set = 0;
    cycles(4);
    #10;
    if (word == 13'd0 || word > 13'd2048)
      fail($sformatf("word %0d after leaving the low clamp", word));
    restart_loop(8064);
    ones_set = 0;
    cycles(FIRST_UPDATE + 100);
    #10;
    if (word !== 13'd8191)
      fail($sformatf("word %0d not clamped at the top", word));
    ones_set = 16;
    cycles(3);
    #10;
    if (word == 13'd8191)
      fail("integral wound up at the top clamp");
  endtask

  task automatic settings;
    int k;
    int expected_tap;
    restart_loop(4096);
    cycles(SYNC + 1);
    #1000;
    for (int code = 0; code < 32; code++) begin
      phase_code = 5'(code);
      cycles(1);
      #1200;
      if (code % 16 <= 5) begin
        k = 0;
        expected_tap = 3 * (code % 16);
      end else if (code % 16 <= 10) begin
        k = 1;
        expected_tap = 2 + 3 * (code % 16 - 6);
      end else begin
        k = 2;
        expected_tap = 1 + 3 * (code % 16 - 11);
      end
      if (code >= 16)
        k += 3;
      if (sel !== 6'(1 << k) || tap !== 5'(expected_tap))
        fail($sformatf("code %0d gives sel %b tap %0d, expected k %0d tap %0d", code, sel, tap, k, expected_tap));
    end
    if (band !== band_preset || trim !== trim_preset)
      fail("band or trim preset not passed");
    n_div = 5'd12;
    cycles(2);
    #1000;
    if (n !== 5'd12)
      fail($sformatf("n %0d, expected 12", n));
    n_div = 5'd20;
    cycles(2);
    #1000;
    n_div = 5'd7;
    cycles(2);
    #1000;
    if (n !== 5'd12)
      fail($sformatf("n %0d after invalid ratios, expected 12 kept", n));
    n_div = 5'd8;
    cycles(2);
    #1000;
    if (n !== 5'd8)
      fail($sformatf("n %0d, expected 8", n));
    n_div       = 5'd16;
    phase_code  = 5'd0;
  endtask

  initial begin
    if ($test$plusargs("garble"))
      garble = 1'b1;
    history[0] = 4096;
    history[1] = 4096;
    sent[0]    = 4096;
    sent[1]    = 4096;
    cycles(2);
    step_response;
    $display("step response done, %0d errors", errors);
    narrow_only;
    $display("narrow only done, %0d errors", errors);
    mid_riser;
    $display("mid riser done, %0d errors", errors);
    ckd_half = 995;
    step_response;
    ckd_half = 468;
    $display("step response at ckd 502 MHz done, %0d errors", errors);
    modulator_mean(1, 468);
    modulator_mean(3423, 468);
    modulator_mean(4224, 995);
    modulator_mean(8191, 468);
    $display("modulator mean done, %0d errors", errors);
    clamp_ends;
    $display("clamp done, %0d errors", errors);
    settings;
    $display("settings done, %0d errors, %0d ckd loads", errors, loads);
    if (loads < 1000)
      fail("too few hand-overs into ckd");
    if (errors != 0)
      $fatal(1, "FAIL: %0d errors", errors);
    $display("PASS");
    $finish;
  end

endmodule
