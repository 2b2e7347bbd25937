`timescale 1ps/1fs

// lock detection's count: +bad=R puts readings of R half steps at cycles 30 to 32; prints the cycle on which
// lock rises
module lock_detect_tb;
  logic              ckr = 1'b0;
  logic              rst_n = 1'b0;
  logic signed [5:0] err = -6'sd1;
  logic              lock;
  logic              lost;
  int                cycle = 0;
  int                bad = 1;

  pyrstep_lock_detect dut (
    .ckr(ckr), .rst_n(rst_n), .enable(1'b1), .moving(1'b0), .masked(1'b0),
    .err(err), .lock(lock), .lost(lost)
  );

  always #2000 ckr = !ckr;

  // inputs change 1 ns after each rising edge
  always @(posedge ckr) begin
    #1000;
    cycle++;
    err = cycle >= 30 && cycle <= 32 ? 6'(bad) : cycle % 2 == 0 ? 6'sd1 : -6'sd1;
  end

  initial begin
    if (!$value$plusargs("bad=%d", bad))
      $fatal(1, "no reading given");
    #5000 rst_n = 1'b1;
    while (!lock && cycle < 400)
      @(posedge ckr);
    $display("lock_cycle %0d lost %0d", lock ? cycle : -1, lost);
    $finish;
  end
endmodule
