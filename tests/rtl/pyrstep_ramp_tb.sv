`timescale 1ps/1fs

// the ramp from its enable to +target=T, then a move to +later=L once it has stood 20 cycles; prints a line a
// step with its cycle, the new code, the kick's sign and the crossing strobe
module ramp_tb;
  logic               ckr = 1'b0;
  logic               rst_n = 1'b0;
  logic               enable = 1'b0;
  logic [4:0]         target = 5'd6;
  logic [4:0]         code;
  logic               crossing;
  logic signed [13:0] kick_offset;
  logic               moving;
  logic               masked;
  int                 cycle = 0;
  int                 first = -1;
  int                 later = -1;
  int                 stood = 0;

  pyrstep_ramp dut (
    .ckr(ckr), .rst_n(rst_n), .enable(enable), .target(target), .kick(13'd100), .code(code),
    .crossing(crossing), .kick_offset(kick_offset), .moving(moving), .masked(masked)
  );

  always #2000 ckr = !ckr;

  always @(posedge ckr) begin
    #1000;
    cycle++;
    if (kick_offset != 14'sd0)
      $display("step %0d code %0d kick %0d crossing %0d", cycle, code, kick_offset > 0 ? 1 : -1, crossing);
    stood = moving ? 0 : stood + 1;
    if (stood == 20 && target == 5'(first) && later >= 0)
      target = 5'(later);
  end

  initial begin
    if (!$value$plusargs("target=%d", first))
      $fatal(1, "no target given");
    void'($value$plusargs("later=%d", later));
    #5000 rst_n = 1'b1;
    @(posedge ckr);
    #1000;
    target = 5'(first);
    enable = 1'b1;
    while (cycle < 400)
      @(posedge ckr);
    $display("done code %0d", code);
    $finish;
  end
endmodule
