`timescale 1ps/1ps

// Reset test of pyrstep_logic: counts the output bits that read X or Z after reset is
// asserted from an unknown state and for 8 ckr cycles after its release. +noreset
// leaves reset high, so the count must be large.
module pyrstep_logic_reset_tb;

  localparam int OUTPUT_BITS = 77;

  logic        ckr = 1'b0;
  logic        ckd = 1'b0;
  logic        rst_n = 1'b1;
  logic [4:0]  n_div = 5'd12;
  logic [4:0]  phase_code = 5'd3;
  logic        wr_en = 1'b0;
  logic [3:0]  wr_addr = 4'd1;
  logic [7:0]  wr_data = 8'd0;
  logic [15:0] q = 16'h00ff;
  logic        sign = 1'b0;
  logic        lock;
  logic        loss_of_lock;
  logic [3:0]  cal_status;
  logic [7:0]  rd_data;
  logic [31:0] fine;
  logic [5:0]  band;
  logic [5:0]  trim;
  logic [4:0]  tap;
  logic [5:0]  sel;
  logic [4:0]  n;
  logic        restart;
  logic        interp_rst_n;
  logic        en;
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int samples = 0;
  int ckr_edges = 0;

  pyrstep_logic dut (
    .ckr(ckr), .ckd(ckd), .rst_n(rst_n), .n_div(n_div), .phase_code(phase_code),
    .wr_en(wr_en), .wr_addr(wr_addr), .wr_data(wr_data), .q(q), .sign(sign),
    .lock(lock), .loss_of_lock(loss_of_lock), .cal_status(cal_status), .rd_data(rd_data),
    .fine(fine), .band(band), .trim(trim), .tap(tap), .sel(sel), .n(n),
    .restart(restart), .interp_rst_n(interp_rst_n), .en(en)
  );

  assign outputs = {lock, loss_of_lock, cal_status, rd_data, fine, band, trim, tap, sel, n, restart, interp_rst_n, en};

  always #2000 ckr = !ckr;
  always #500 ckd = !ckd;
  always @(posedge ckr) ckr_edges++;

  task automatic sample();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown[i] = 1'b1;
    samples++;
  endtask

  initial begin
    // flops start unknown; assert reset between clock edges, unless +noreset
    #3300;
    rst_n = $test$plusargs("noreset") ? 1'b1 : 1'b0;
    #100;
    sample();
    repeat (4) begin
      @(posedge ckr);
      #1000;
      sample();
    end
    // synchronous release, then 8 cycles
    @(posedge ckr);
    #1000;
    rst_n = 1'b1;
    repeat (8) begin
      @(posedge ckr);
      #1000;
      sample();
    end
    if (ckr_edges < 13)
      $fatal(1, "FATAL clocks did not run");
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", $countones(unknown));
    if (unknown != '0)
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (unknown[i])
          $display("unknown output bit %0d (from the top of the port list)", OUTPUT_BITS - 1 - i);
    $finish;
  end

endmodule
