`timescale 1ps/1fs

// period linear in the fine count within a band, bands a period step apart with a bow:
// T = T2(band) + (T30(band) - T2(band)) (ones - 2) / 28
// T2(band) = T2 + band_step d + band_bow d^2 with d = band_fitted - band, likewise T30
module pyrstep_dco_model (
  input  logic [5:0]  band,
  input  logic [31:0] fine,
  input  logic        en,
  output logic [5:0]  p
);
  import pyrstep_model_pkg::*;

  localparam logic [5:0] STOPPED = 6'b111000;

  real period_fine2_ps;
  real period_fine30_ps;
  real band_step_ps;
  real band_bow_ps = 0.0;
  int  band_fitted;
  real start_ps;
  real fine_delay_ps = 0.0;
  real period_ps;
  int  ones;

  function automatic real band_shift_ps(int band_code);
    automatic real below = real'(band_fitted - band_code);
    return band_step_ps * below + band_bow_ps * below * below;
  endfunction

  function automatic real period_at(int band_code, real count);
    real fine2;
    real fine30;
    fine2  = period_fine2_ps + band_shift_ps(band_code);
    fine30 = period_fine30_ps + band_shift_ps(band_code);
    return fine2 + (fine30 - fine2) * (count - 2.0) / 28.0;
  endfunction

  function automatic logic [5:0] rotate(logic [5:0] value);
    return {value[4:0], value[5]};
  endfunction

  // fine bank; a latency study can delay the bank behind the logic
  always @(fine) begin
    automatic int count = $countones(fine);
    assert (fine == 32'((64'd1 << count) - 64'd1))
      else $error("dco: fine %h is not a thermometer code", fine);
    if (fine_delay_ps > 0.0)
      fork
        #(fine_delay_ps) ones = count;
      join_none
    else
      ones = count;
  end

  // ring, six phases a sixth of the period apart; phase k rises as k + 3 falls
  initial begin
    period_fine2_ps  = parameter_real("dco_period_fine2_ps", 50.0, 5000.0);
    period_fine30_ps = parameter_real("dco_period_fine30_ps", 50.0, 5000.0);
    band_step_ps     = parameter_real("dco_band_step_ps", 0.0, 500.0);
    band_fitted      = parameter_int("dco_band_fitted", 0, 63);
    band_bow_ps      = optional_real("dco_band_bow_ps", 0.0, -10.0, 10.0);
    start_ps         = parameter_real("dco_start_ps", 1.0, 5000.0);
    fine_delay_ps    = optional_real("dco_fine_delay_ps", 0.0, 0.0, 20000.0);
    if (!(period_fine30_ps < period_fine2_ps))
      $fatal(1, "dco: period at fine 30 (%g ps) is not below fine 2 (%g ps)", period_fine30_ps, period_fine2_ps);
    p = STOPPED;
    forever begin
      wait (en);
      #(start_ps);
      p     = 6'b110001;
      while (en) begin
        period_ps = period_at(int'(band), real'(ones));
        assert (period_ps > 20.0) else $error("dco: period %g ps at band %0d, %0d ones", period_ps, band, ones);
        #(period_ps / 6.0);
        p     = rotate(p);
      end
      p = STOPPED;
    end
  end

endmodule
