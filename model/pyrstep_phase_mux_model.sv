`timescale 1ps/1fs

// passes phases k, k + 2, k + 3 and k + 5; a select change is retimed from the
// rise of phase k + 4 (240 degrees) and must land before 300 degrees
module pyrstep_phase_mux_model (
  input  logic [5:0] p,
  input  logic [5:0] sel,
  output logic       a,
  output logic       ar,
  output logic       b,
  output logic       br,
  output logic [2:0] phase,
  output logic       moved
);
  import pyrstep_model_pkg::*;

  real        retime_ps = 1.0;
  real        rise_ps [6];
  real        period_ps;
  real        last_rise_ps;
  logic [5:0] p_last;
  logic [2:0] request;

  function automatic logic [2:0] index(logic [5:0] one_hot);
    for (int i = 0; i < 6; i++)
      if (one_hot[i])
        return 3'(i);
    return 3'd0;
  endfunction

  function automatic logic [2:0] after(logic [2:0] k, int sixths);
    return 3'((int'(k) + sixths) % 6);
  endfunction

  initial begin
    retime_ps = parameter_real("mux_retime_ps", 0.001, 1000.0);
    phase     = 3'd0;
    moved     = 1'b0;
    period_ps = 0.0;
    last_rise_ps = 0.0;
    p_last    = 6'b111000;
    for (int i = 0; i < 6; i++)
      rise_ps[i] = -1.0;
  end

  // the logic's reset reaches sel just after time zero
  always @(sel) begin
    if ($realtime > 0.0)
      assert ($onehot(sel)) else $error("phase_mux: select %b is not one-hot", sel);
    request = index(sel);
  end

  // retiming and the select window; a ring that stops or stood for a period forgets its edges,
  // and the jump to its rest state is no ring edge
  always @(p) begin
    automatic bit running = p == {p_last[4:0], p_last[5]};
    if (!running || (period_ps > 0.0 && $realtime - last_rise_ps > period_ps)) begin
      period_ps = 0.0;
      for (int i = 0; i < 6; i++)
        rise_ps[i] = -1.0;
    end
    for (int i = 0; i < 6; i++)
      if (running && p[i] && !p_last[i]) begin
        if (i == int'(phase) && rise_ps[i] >= 0.0)
          period_ps = $realtime - rise_ps[i];
        rise_ps[i]   = $realtime;
        last_rise_ps = $realtime;
        if (request != phase && 3'(i) == after(phase, 4)) begin
          automatic logic [2:0] next = request;
          automatic logic [2:0] was  = phase;
          automatic real land_degrees = period_ps > 0.0
            ? ($realtime + retime_ps - rise_ps[was]) / period_ps * 360.0 : 270.0;
          assert (land_degrees >= 240.0 && land_degrees <= 300.0)
            else $error("phase_mux: select change lands %.1f degrees after phase %0d", land_degrees, was);
          fork
            begin
              #(retime_ps);
              assert (p[next] == p[was] && p[after(next, 3)] == p[after(was, 3)])
                else $error("phase_mux: moving from phase %0d to %0d makes an edge", was, next);
              phase = next;
              moved = !moved;
            end
          join_none
        end
      end
    p_last = p;
  end

  assign a  = p[phase];
  assign ar = p[after(phase, 2)];
  assign b  = p[after(phase, 3)];
  assign br = p[after(phase, 5)];

endmodule
