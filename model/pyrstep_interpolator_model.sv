`timescale 1ps/1fs

// each half-cell fires a fitted code-0 delay plus tap steps of T/96 after its
// phase rises, with a per-code INL, so code c sits c T/32 after code 0; toggles
// and an XOR rebuild the clock
// with the slope bank given, the ramp starts discharge taps above the trip and
// 16 taps take span(trim) = span0 + trim span_code; the reset at the rise of
// phase k + 2 ends the ramp, so the cell fires then at the latest:
// delay = fixed + min((discharge + tap) span(trim) / 16, window)
module pyrstep_interpolator_model (
  input  logic       a,
  input  logic       ar,
  input  logic       b,
  input  logic       br,
  input  logic [4:0] tap,
  input  logic [2:0] phase,
  input  logic [5:0] trim,
  input  logic       rst_n,
  output logic       out
);
  import pyrstep_model_pkg::*;

  real  delay_code0_ps = 1.0;
  real  tap_step_ps;
  bit   slope_bank;
  real  delay_fixed_ps;
  real  span_trim0_ps;
  real  span_code_ps;
  real  discharge_taps;
  real  window_ps;
  real  a_rise_ps;
  real  inl_ps [32];
  logic fire_a;
  logic fire_b;
  logic toggle_a;
  logic toggle_b;
  logic started;

  // codes 0 to 15 sit on phases 0 to 2 at taps 3 code - 16 phase, codes 16 to 31 on the complements
  function automatic int code_of(logic [2:0] k, logic [4:0] tap_code);
    automatic int sextant = int'(k) % 3;
    automatic int sixteenths = 16 * sextant + int'(tap_code);
    return sixteenths / 3 + (int'(k) >= 3 ? 16 : 0);
  endfunction

  function automatic real span_ps(logic [5:0] code);
    return span_trim0_ps + real'(code) * span_code_ps;
  endfunction

  // the ring phase gives the sextant, so the cell adds the tap alone
  function automatic real delay_ps();
    automatic real inl = tap == 5'd16 ? 0.0 : inl_ps[code_of(phase, tap)];
    if (slope_bank) begin
      automatic real ramp = (discharge_taps + real'(tap)) * span_ps(trim) / 16.0;
      return delay_fixed_ps + (ramp < window_ps ? ramp : window_ps) + inl;
    end
    return delay_code0_ps + real'(tap) * tap_step_ps + inl;
  endfunction

  initial begin
    slope_bank = $test$plusargs("interp_span_trim0_ps=");
    if (slope_bank) begin
      delay_fixed_ps = parameter_real("interp_delay_fixed_ps", 1.0, 2000.0);
      span_trim0_ps  = parameter_real("interp_span_trim0_ps", 0.0, 1000.0);
      span_code_ps   = parameter_real("interp_span_code_ps", 0.01, 100.0);
      discharge_taps = parameter_real("interp_discharge_taps", 0.0, 16.0);
    end else begin
      delay_code0_ps = parameter_real("interp_delay_code0_ps", 1.0, 2000.0);
      tap_step_ps    = parameter_real("interp_tap_step_ps", 0.1, 100.0);
    end
    for (int i = 0; i < 32; i++)
      inl_ps[i] = optional_real($sformatf("interp_inl%0d_ps", i), 0.0, -100.0, 100.0);
    fire_a    = 1'b0;
    fire_b    = 1'b0;
    window_ps = 1.0e6;
    a_rise_ps = -1.0e6;
  end

  // discharge window, from the rise of phase k to the rise of k + 2
  always @(posedge ar)
    if ($realtime - a_rise_ps < 1000.0)
      window_ps = $realtime - a_rise_ps;

  // sel lands in its window after tap has moved, so the pair differs for up to a period
  always @(tap)
    assert (tap <= 5'd16) else $error("interpolator: tap %0d beyond the start-voltage string", tap);

  // half-cells; each edge is its own delayed event, since the delay exceeds half a period
  always @(posedge a) begin
    automatic real delay = delay_ps();
    a_rise_ps = $realtime;
    fork
      #(delay) fire_a = 1'b1;
    join_none
  end

  always @(negedge a) begin
    automatic real delay = delay_ps();
    fork
      #(delay) fire_a = 1'b0;
    join_none
  end

  always @(posedge b) begin
    automatic real delay = delay_ps();
    fork
      #(delay) fire_b = 1'b1;
    join_none
  end

  always @(negedge b) begin
    automatic real delay = delay_ps();
    fork
      #(delay) fire_b = 1'b0;
    join_none
  end

  // the reset is released from the ring, so half-cell A toggles first
  always @(posedge fire_a or negedge rst_n)
    if (!rst_n) begin
      toggle_a <= 1'b0;
      started  <= 1'b0;
    end else begin
      assert (out == 1'b0) else $error("interpolator: half-cell A fired with the output high, parity lost");
      toggle_a <= !toggle_a;
      started  <= 1'b1;
    end

  always @(posedge fire_b or negedge rst_n)
    if (!rst_n)
      toggle_b <= 1'b0;
    else if (started) begin
      assert (out == 1'b1) else $error("interpolator: half-cell B fired with the output low, parity lost");
      toggle_b <= !toggle_b;
    end

  assign out = toggle_a ^ toggle_b;

  // ar and br reset the half-cells in the circuit; the model needs no reset phase
  wire unused = ar ^ br;

endmodule
