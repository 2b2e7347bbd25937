module pyrstep_phase_decode (
  input  logic [4:0] code,
  output logic [5:0] sel,
  output logic [4:0] tap
);

  logic [3:0] step;
  logic [1:0] phase;
  logic [5:0] triple;
  logic [2:0] index;

  assign step   = code[3:0];
  assign triple = {step, 1'b0} + {2'd0, step};

  always_comb
    if (step <= 4'd5)
      phase = 2'd0;
    else if (step <= 4'd10)
      phase = 2'd1;
    else
      phase = 2'd2;

  // tap is 3 step - 16 phase, so codes 6 and 11 start at taps 2 and 1
  assign tap = 5'(triple - {phase, 4'd0});

  assign index = code[4] ? {1'b0, phase} + 3'd3 : {1'b0, phase};
  assign sel   = 6'b000001 << index;

endmodule
