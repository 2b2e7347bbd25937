`timescale 1ps/1fs

// ones = 9 + floor((zero - x) / step), clamped to 0 to 16, with x the time of fb's
// rise after ref's; fb high at ref is early, fb low through the chain is late
module pyrstep_tdc_model (
  input  logic        reference,
  input  logic        fb,
  output logic [15:0] q,
  output logic        ckr
);
  import pyrstep_model_pkg::*;

  localparam real LATE_PS = 1.0e6;

  real step_ps;
  real zero_ps;
  real ckr_delay_ps = 1.0;
  real settle_ps;
  real fb_rise_ps;
  real reference_ps;
  real offset_ps;
  logic early;
  int  ones;

  initial begin
    step_ps      = parameter_real("tdc_step_ps", 0.5, 100.0);
    zero_ps      = parameter_real("tdc_zero_ps", -100.0, 100.0);
    ckr_delay_ps = parameter_real("tdc_ckr_delay_ps", 0.001, 1000.0);
    settle_ps    = parameter_real("tdc_settle_ps", 1.0, 1900.0);
    if (settle_ps <= zero_ps + 9.0 * step_ps)
      $fatal(1, "tdc: q settles at %g ps, before fb can cross the chain (%g ps)", settle_ps, zero_ps + 9.0 * step_ps);
    fb_rise_ps = -LATE_PS;
    q          = 16'h00ff;
    ckr        = 1'b0;
  end

  always @(posedge fb)
    fb_rise_ps = $realtime;

  // receiver; one delayed assignment for each edge, as Verilator needs
  always @(posedge reference)
    fork
      #(ckr_delay_ps) ckr = 1'b1;
    join_none

  always @(negedge reference)
    fork
      #(ckr_delay_ps) ckr = 1'b0;
    join_none

  // chain and samplers
  always @(posedge reference) begin
    reference_ps = $realtime;
    early        = fb;
    #(settle_ps);
    if (early || fb_rise_ps > reference_ps)
      offset_ps = fb_rise_ps - reference_ps;
    else
      offset_ps = LATE_PS;
    ones = 9 + int'($floor((zero_ps - offset_ps) / step_ps));
    ones = ones < 0 ? 0 : ones > 16 ? 16 : ones;
    q    = 16'((32'd1 << ones) - 32'd1);
  end

endmodule
