module pyrstep_tdc_decode (
  input  logic [15:0]       q,
  input  logic              sign,
  output logic signed [5:0] err
);

  // err counts half tdc steps so the arbiter's half step stays exact
  logic [4:0] ones;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 16; i++)
      ones = ones + {4'd0, q[i]};
  end

  always_comb
    if (ones == 5'd8)
      err = sign ? 6'sd1 : -6'sd1;
    else
      err = 6'($signed({1'b0, ones, 1'b0}) - 7'sd16);

endmodule
