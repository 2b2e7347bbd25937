`timescale 1ps/1fs

// edge k at start + k T + deviation(k): a phase step from one cycle on, and a
// train of sinusoidal phase modulation tones, each settle + record cycles long
// at record / bin cycles a period; stop holds the reference low, and it resumes
// whole periods later
module pyrstep_reference_model (
  input  logic stop,
  output logic reference,
  output int   cycle
);
  import pyrstep_model_pkg::*;

  localparam int TONES = 32;

  real period_ps;
  real start_ps;
  int  step_cycle;
  real step_ps;
  real tone_ps;
  int  tone_first;
  int  tone_settle;
  int  tone_record;
  int  tone_count;
  int  tone_bin [TONES];
  real edge_ps;
  real last_edge_ps;

  function automatic real deviation_ps(int k);
    automatic real total = k >= step_cycle ? step_ps : 0.0;
    automatic int  length = tone_settle + tone_record;
    if (tone_count > 0 && k >= tone_first && k < tone_first + tone_count * length) begin
      automatic int into = (k - tone_first) % length;
      automatic int bin  = tone_bin[5'((k - tone_first) / length)];
      total += tone_ps * $sin(2.0 * 3.14159265358979323846 * real'(bin) * real'(into) / real'(tone_record));
    end
    return total;
  endfunction

  initial begin
    period_ps   = parameter_real("ref_period_ps", 1000.0, 100000.0);
    start_ps    = parameter_real("ref_start_ps", 0.0, 100000.0);
    step_cycle  = optional_int("ref_step_cycle", 0, 0, 1 << 30);
    step_ps     = optional_real("ref_step_ps", 0.0, -0.45 * period_ps, 0.45 * period_ps);
    tone_count  = optional_int("tone_count", 0, 0, TONES);
    tone_ps     = optional_real("tone_ps", 0.0, 0.0, 0.2 * period_ps);
    tone_first  = optional_int("tone_first", 0, 0, 1 << 30);
    tone_settle = optional_int("tone_settle", 0, 0, 1 << 20);
    tone_record = optional_int("tone_record", 1, 1, 1 << 20);
    for (int i = 0; i < tone_count; i++)
      tone_bin[i] = parameter_int($sformatf("tone_bin%0d", i), 1, tone_record / 2 - 1);
    reference    = 1'b0;
    cycle        = 0;
    last_edge_ps = -period_ps;
    forever begin
      edge_ps = start_ps + real'(cycle) * period_ps + deviation_ps(cycle);
      #(edge_ps - $realtime);
      if (stop) begin
        wait (!stop);
        start_ps += $ceil(($realtime - edge_ps) / period_ps) * period_ps;
        edge_ps = start_ps + real'(cycle) * period_ps + deviation_ps(cycle);
        #(edge_ps - $realtime);
      end
      assert (edge_ps > last_edge_ps + 0.5 * period_ps + 1.0)
        else $error("reference: edge %0d at %g ps leaves no low phase", cycle, edge_ps);
      reference    = 1'b1;
      last_edge_ps = edge_ps;
      #(0.5 * period_ps);
      reference = 1'b0;
      cycle     = cycle + 1;
    end
  end

endmodule
