module pyrstep_muldiv (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] a,
  input  logic [23:0] b,
  input  logic [23:0] d,
  output logic        done,
  output logic [19:0] result
);

  // result = a b / d, truncated; 20 quotient bits by restoring division, two a cycle; saturates
  logic [39:0] product;
  logic [19:0] low;
  logic [23:0] rem;
  logic [24:0] trial_high;
  logic [23:0] rem_high;
  logic        bit_high;
  logic [24:0] trial_low;
  logic [23:0] rem_low;
  logic        bit_low;
  logic [3:0]  steps;
  logic        active;

  assign product = {24'd0, a} * {16'd0, b};

  assign trial_high = {rem, low[19]};
  assign bit_high   = trial_high >= {1'b0, d};
  assign rem_high   = bit_high ? 24'(trial_high - {1'b0, d}) : trial_high[23:0];
  assign trial_low  = {rem_high, low[18]};
  assign bit_low    = trial_low >= {1'b0, d};
  assign rem_low    = bit_low ? 24'(trial_low - {1'b0, d}) : trial_low[23:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      low    <= '0;
      rem    <= '0;
      steps  <= '0;
      active <= 1'b0;
      done   <= 1'b0;
      result <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        if (d == 24'd0 || {4'd0, product[39:20]} >= d) begin
          result <= '1;
          done   <= 1'b1;
          active <= 1'b0;
        end else begin
          rem    <= {4'd0, product[39:20]};
          low    <= product[19:0];
          steps  <= 4'd10;
          active <= 1'b1;
          result <= '0;
        end
      end else if (active) begin
        rem    <= rem_low;
        result <= {result[17:0], bit_high, bit_low};
        low    <= {low[17:0], 2'b00};
        steps  <= steps - 4'd1;
        if (steps == 4'd1) begin
          active <= 1'b0;
          done   <= 1'b1;
        end
      end
    end

endmodule
