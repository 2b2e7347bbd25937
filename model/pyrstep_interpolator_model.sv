`timescale 1ps/1fs

// each half-cell fires a fitted code-0 delay plus tap steps of T/96 after its
// phase rises, with a per-code INL, so code c sits c T/32 after code 0; toggles
// and an XOR rebuild the clock
module pyrstep_interpolator_model (
  input  logic       a,
  input  logic       ar,
  input  logic       b,
  input  logic       br,
  input  logic [4:0] tap,
  input  logic [2:0] phase,
  input  logic       rst_n,
  output logic       out
);
  import pyrstep_model_pkg::*;

  real  delay_code0_ps = 1.0;
  real  tap_step_ps;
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

  // the ring phase gives the sextant, so the cell adds the tap alone
  function automatic real delay_ps();
    automatic real inl = tap == 5'd16 ? 0.0 : inl_ps[code_of(phase, tap)];
    return delay_code0_ps + real'(tap) * tap_step_ps + inl;
  endfunction

  initial begin
    delay_code0_ps = parameter_real("interp_delay_code0_ps", 1.0, 2000.0);
    tap_step_ps    = parameter_real("interp_tap_step_ps", 0.1, 100.0);
    for (int i = 0; i < 32; i++)
      inl_ps[i] = optional_real($sformatf("interp_inl%0d_ps", i), 0.0, -100.0, 100.0);
    fire_a = 1'b0;
    fire_b = 1'b0;
  end

  // sel lands in its window after tap has moved, so the pair differs for up to a period
  always @(tap)
    assert (tap <= 5'd16) else $error("interpolator: tap %0d beyond the start-voltage string", tap);

  // half-cells; each edge is its own delayed event, since the delay exceeds half a period
  always @(posedge a) begin
    automatic real delay = delay_ps();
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
