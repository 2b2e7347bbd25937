module pyrstep_lock_detect #(
  parameter int LOCK_CYCLES = 64,
  parameter int LOSS_CYCLES = 4
) (
  input  logic              ckr,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              moving,
  input  logic              masked,
  input  logic signed [5:0] err,
  output logic              lock,
  output logic              lost
);

  logic       in_window;
  logic       out_window;
  logic [6:0] good;
  logic [2:0] bad;

  // err counts half steps: in_window is one step or less, out_window four steps or more
  assign in_window  = err >= -6'sd2 && err <= 6'sd2;
  assign out_window = err <= -6'sd8 || err >= 6'sd8;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      lock <= 1'b0;
      lost <= 1'b0;
      good <= 7'd0;
      bad  <= 3'd0;
    end else begin
      lost <= 1'b0;
      if (!enable) begin
        lock <= 1'b0;
        good <= 7'd0;
        bad  <= 3'd0;
      end else if (!lock) begin
        bad <= 3'd0;
        if (moving || !in_window)
          good <= 7'd0;
        else if (in_window && good == 7'(LOCK_CYCLES - 1))
          lock <= 1'b1;
        else if (in_window)
          good <= good + 7'd1;
      end else begin
        good <= 7'd0;
        if (masked || !out_window)
          bad <= 3'd0;
        else if (bad == 3'(LOSS_CYCLES - 1)) begin
          lock <= 1'b0;
          lost <= 1'b1;
          bad  <= 3'd0;
        end else
          bad <= bad + 3'd1;
      end
    end

endmodule
