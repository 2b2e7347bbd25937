`timescale 1ps/1fs

// sign is 1 when fb rises before ref by more than the threshold; no memory between cycles
module pyrstep_arbiter_model (
  input  logic reference,
  input  logic fb,
  output logic sign
);
  import pyrstep_model_pkg::*;

  real  threshold_ps;
  real  settle_ps;
  real  fb_rise_ps;
  real  reference_ps;
  logic early;

  initial begin
    threshold_ps = parameter_real("arbiter_threshold_ps", -100.0, 100.0);
    settle_ps    = parameter_real("tdc_settle_ps", 1.0, 1900.0);
    fb_rise_ps   = -1.0e6;
    sign         = 1'b0;
  end

  always @(posedge fb)
    fb_rise_ps = $realtime;

  always @(posedge reference) begin
    reference_ps = $realtime;
    early        = fb;
    #(settle_ps);
    sign = (early || fb_rise_ps > reference_ps) && fb_rise_ps - reference_ps < threshold_ps;
  end

endmodule
