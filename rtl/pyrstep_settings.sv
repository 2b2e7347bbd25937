module pyrstep_settings (
  input  logic       ckr,
  input  logic       rst_n,
  input  logic [5:0] band_preset,
  input  logic [5:0] trim_preset,
  input  logic [4:0] phase_code,
  input  logic [4:0] n_div,
  output logic [5:0] band,
  output logic [5:0] trim,
  output logic [5:0] sel,
  output logic [4:0] tap,
  output logic [4:0] n
);

  logic [5:0] sel_code;
  logic [4:0] tap_code;
  logic       n_valid;

  pyrstep_phase_decode phase_select (.code(phase_code), .sel(sel_code), .tap(tap_code));

  assign n_valid = n_div >= 5'd8 && n_div <= 5'd16;

  // reset to tap 0 and the least slope capacitance
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      band <= 6'd32;
      trim <= 6'd0;
      sel  <= 6'b000001;
      tap  <= 5'd0;
      n    <= 5'd16;
    end else begin
      band <= band_preset;
      trim <= trim_preset;
      sel  <= sel_code;
      tap  <= tap_code;
      if (n_valid)
        n <= n_div;
    end

endmodule
