`timescale 1ps/1fs

// fb rises a fitted delay after the N-th interpolator edge and falls after N/2 more;
// restart holds the count at zero and is released on a ckr edge; ckd is p0 / CKD_RATIO
module pyrstep_divider_model (
  input  logic       in,
  input  logic       p0,
  input  logic [4:0] n,
  input  logic       restart,
  output logic       fb,
  output logic       ckd
);
  import pyrstep_model_pkg::*;

  // ckd ratio, read by the logic bench
  localparam int CKD_RATIO = 2;

  real  delay_ps = 1.0;
  real  ckd_delay_ps = 1.0;
  int   count;
  int   modulus;
  int   phase;

  initial begin
    delay_ps     = parameter_real("divider_delay_ps", 0.001, 1000.0);
    ckd_delay_ps = parameter_real("divider_ckd_delay_ps", 0.001, 1000.0);
    count        = 0;
    phase        = 0;
    modulus      = 16;
    fb           = 1'b0;
    ckd          = 1'b0;
  end

  // counter; the edge after restart falls is the first counted
  always @(posedge in) begin
    automatic logic level = fb;
    if (restart) begin
      count   = 0;
      modulus = int'(n);
      level   = 1'b0;
    end else begin
      count = count + 1;
      if (count == modulus) begin
        count   = 0;
        modulus = int'(n);
        assert (modulus >= 8 && modulus <= 16) else $error("divider: modulus %0d outside 8 to 16", modulus);
        level = 1'b1;
      end else if (count == modulus / 2)
        level = 1'b0;
    end
    fork
      begin
        #(delay_ps);
        fb = level;
      end
    join_none
  end

  // ckd high for the first half of each CKD_RATIO p0 periods
  always @(posedge p0) begin
    automatic logic level;
    phase = (phase + 1) % CKD_RATIO;
    level = phase >= 1 && phase <= CKD_RATIO / 2;
    fork
      begin
        #(ckd_delay_ps);
        ckd = level;
      end
    join_none
  end

endmodule
