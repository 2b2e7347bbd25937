module pyrstep_restart #(
  parameter int INTERP_RELEASE  = 2,
  parameter int RESTART_RELEASE = 3,
  parameter int CLOSE_CYCLES    = 2
) (
  input  logic ckr,
  input  logic rst_n,
  input  logic run,
  output logic en,
  output logic interp_rst_n,
  output logic restart,
  output logic closed
);

  localparam int CLOSE = RESTART_RELEASE + CLOSE_CYCLES - 1;
  localparam int LAST  = INTERP_RELEASE > CLOSE ? INTERP_RELEASE : CLOSE;

  logic [7:0] cycle;
  logic [7:0] run_cycle;

  // cycle counts ckr edges after the reset release and stops at LAST
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)
      cycle <= 8'd0;
    else if (cycle != 8'(LAST))
      cycle <= cycle + 8'd1;

  // run_cycle repeats the count from each rise of run, so the divider restarts on a ckr edge
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)
      run_cycle <= 8'd0;
    else if (!run)
      run_cycle <= 8'd0;
    else if (run_cycle != 8'(CLOSE))
      run_cycle <= run_cycle + 8'd1;

  // closed rises on the edge whose tdc sample first sees fb, and the filter takes that sample on the next edge
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      en           <= 1'b0;
      interp_rst_n <= 1'b0;
      restart      <= 1'b1;
      closed       <= 1'b0;
    end else begin
      en <= 1'b1;
      if (cycle + 8'd1 >= 8'(INTERP_RELEASE))
        interp_rst_n <= 1'b1;
      if (!run) begin
        restart <= 1'b1;
        closed  <= 1'b0;
      end else begin
        if (run_cycle + 8'd1 >= 8'(RESTART_RELEASE))
          restart <= 1'b0;
        if (run_cycle + 8'd1 >= 8'(CLOSE))
          closed <= 1'b1;
      end
    end

endmodule
