module pyrstep_tdc_decode (
  input  logic [15:0]       q,
  output logic signed [5:0] err
);

  // err counts half tdc steps: each code reads the middle of its step, so the
  // 8/9 riser is the zero and a held loop reads plus or minus half a step
  logic [4:0] ones;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 16; i++)
      ones = ones + {4'd0, q[i]};
  end

  assign err = 6'($signed({1'b0, ones, 1'b0}) - 7'sd17);

endmodule
