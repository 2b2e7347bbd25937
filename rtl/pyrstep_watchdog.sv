module pyrstep_watchdog #(
  parameter int LIMIT = 128
) (
  input  logic ckd,
  input  logic rst_n,
  input  logic ref_toggle,
  input  logic ack,
  output logic lost
);

  logic [2:0] toggle_sync;
  logic [1:0] ack_sync;
  logic       armed;
  logic [7:0] quiet;
  logic       seen;

  // toggle_sync[1] is the synchronised ckr toggle, toggle_sync[2] its previous value
  always_ff @(posedge ckd or negedge rst_n)
    if (!rst_n) begin
      toggle_sync <= 3'b000;
      ack_sync    <= 2'b00;
    end else begin
      toggle_sync <= {toggle_sync[1:0], ref_toggle};
      ack_sync    <= {ack_sync[0], ack};
    end

  assign seen = toggle_sync[2] ^ toggle_sync[1];

  // ckd edges since the last ckr edge, armed by the first one
  always_ff @(posedge ckd or negedge rst_n)
    if (!rst_n) begin
      armed <= 1'b0;
      quiet <= 8'd0;
      lost  <= 1'b0;
    end else begin
      if (seen)
        armed <= 1'b1;
      if (seen)
        quiet <= 8'd0;
      else if (armed && quiet != 8'(LIMIT))
        quiet <= quiet + 8'd1;
      // lost holds until the ckr domain acknowledges it
      if (armed && !seen && quiet == 8'(LIMIT - 1))
        lost <= 1'b1;
      else if (ack_sync[1])
        lost <= 1'b0;
    end

endmodule
