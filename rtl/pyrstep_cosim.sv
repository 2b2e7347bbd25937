`timescale 1ps/1ps

// ivlng takes each port as one 32-bit word, most significant bit first, so the
// ports are ascending and at most 32 bits, and node k of the instance is bit k of
// the flat vectors below. The gain registers are loaded from parameters, in place
// of the calibration, when the model is built for a run.
module pyrstep_cosim #(
  parameter int KP_NARROW       = 0,
  parameter int KI_NARROW       = 0,
  parameter int KP_WIDE         = 0,
  parameter int KI_WIDE         = 0,
  parameter bit SKIP_WIDE       = 1'b0,
  parameter int INTERP_RELEASE  = 2,
  parameter int RESTART_RELEASE = 3,
  parameter int CLOSE_CYCLES    = 2,
  parameter int WIDE_CYCLES     = 64,
  parameter int BLANK_CYCLES    = 3,
  parameter int STEP_AFTER      = -1,
  parameter int STEP_WORD       = 0
) (
  input  logic [0:31] in0,
  input  logic [0:23] in1,
  output logic [0:31] out0,
  output logic [0:31] out1,
  output logic [0:19] out2
);

  logic [0:55]       inputs;
  logic [0:83]       outputs;
  logic [15:0]       q;
  logic [5:0]        band_preset;
  logic [4:0]        phase_code;
  logic [12:0]       fine_preset;
  logic [5:0]        trim_preset;
  logic [4:0]        n_div;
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
  logic [15:0]       closed_cycles;
  logic signed [13:0] offset;

  assign inputs             = {in0, in1};
  assign {out0, out1, out2} = outputs;

  // input map
  always_comb begin
    for (int i = 0; i < 16; i++) q[i] = inputs[4 + i];
    for (int i = 0; i < 6; i++)  band_preset[i] = inputs[21 + i];
    for (int i = 0; i < 5; i++)  phase_code[i] = inputs[27 + i];
    for (int i = 0; i < 13; i++) fine_preset[i] = inputs[32 + i];
    for (int i = 0; i < 6; i++)  trim_preset[i] = inputs[45 + i];
    for (int i = 0; i < 5; i++)  n_div[i] = inputs[51 + i];
  end

  pyrstep_loop #(
    .INTERP_RELEASE(INTERP_RELEASE), .RESTART_RELEASE(RESTART_RELEASE), .CLOSE_CYCLES(CLOSE_CYCLES),
    .WIDE_CYCLES(WIDE_CYCLES), .BLANK_CYCLES(BLANK_CYCLES)
  ) loop (
    .ckr(inputs[0]), .ckd(inputs[1]), .rst_n(inputs[2]), .crossing(inputs[3]), .q(q), .sign(inputs[20]),
    .band_preset(band_preset), .fine_preset(fine_preset), .trim_preset(trim_preset),
    .phase_code(phase_code), .n_div(n_div),
    .kp_narrow(20'(KP_NARROW)), .ki_narrow(20'(KI_NARROW)),
    .kp_wide(20'(KP_WIDE)), .ki_wide(20'(KI_WIDE)), .skip_wide(SKIP_WIDE),
    .run(1'b1), .hold(1'b0), .sign_error(1'b0), .offset(offset),
    .fine(fine), .band(band), .trim(trim), .tap(tap), .sel(sel), .n(n),
    .restart(restart), .interp_rst_n(interp_rst_n), .en(en),
    .err(err), .word(word), .closed(closed), .wide(wide),
    /* verilator lint_off PINCONNECTEMPTY */
    .arbiter()
    /* verilator lint_on PINCONNECTEMPTY */
  );

  // frequency step: the word moved by STEP_WORD from STEP_AFTER ckr cycles after the loop closes
  always_ff @(posedge inputs[0] or negedge inputs[2])
    if (!inputs[2])
      closed_cycles <= '0;
    else if (closed && closed_cycles != '1)
      closed_cycles <= closed_cycles + 16'd1;

  assign offset = STEP_AFTER >= 0 && int'(closed_cycles) >= STEP_AFTER ? 14'(STEP_WORD) : 14'sd0;

  // output map
  always_comb begin
    for (int i = 0; i < 32; i++) outputs[i] = fine[i];
    for (int i = 0; i < 6; i++)  outputs[32 + i] = band[i];
    for (int i = 0; i < 6; i++)  outputs[38 + i] = trim[i];
    for (int i = 0; i < 5; i++)  outputs[44 + i] = tap[i];
    for (int i = 0; i < 6; i++)  outputs[49 + i] = sel[i];
    for (int i = 0; i < 5; i++)  outputs[55 + i] = n[i];
    outputs[60] = restart;
    outputs[61] = interp_rst_n;
    outputs[62] = en;
    for (int i = 0; i < 6; i++)  outputs[63 + i] = err[i];
    for (int i = 0; i < 13; i++) outputs[69 + i] = word[i];
    outputs[82] = closed;
    outputs[83] = wide;
  end

endmodule
