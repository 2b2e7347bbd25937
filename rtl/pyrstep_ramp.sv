module pyrstep_ramp #(
  parameter int STEP_CYCLES = 8,
  parameter int START_STEP_CYCLES = 4,
  parameter int MASK_CYCLES = 64,
  parameter logic [4:0] START_CODE = 5'd6
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               enable,
  input  logic [4:0]         target,
  input  logic [12:0]        kick,
  output logic [4:0]         code,
  output logic               crossing,
  output logic signed [13:0] kick_offset,
  output logic               moving,
  output logic               masked
);

  logic [4:0] distance;
  logic       up;
  logic [4:0] code_next;
  logic [2:0] sextant;
  logic [2:0] sextant_next;
  logic [3:0] timer;
  logic [3:0] timer_end;
  logic [6:0] mask;
  logic       arrived;

  function automatic logic [2:0] sextant_of(input logic [4:0] c);
    logic [2:0] k;
    if (c[3:0] <= 4'd5)
      k = 3'd0;
    else if (c[3:0] <= 4'd10)
      k = 3'd1;
    else
      k = 3'd2;
    return c[4] ? k + 3'd3 : k;
  endfunction

  // shortest way round the 32 codes, a half turn goes up
  assign distance     = target - code;
  assign up           = distance <= 5'd16;
  assign code_next    = up ? code + 5'd1 : code - 5'd1;
  assign sextant      = sextant_of(code);
  assign sextant_next = sextant_of(code_next);
  assign moving       = code != target;
  assign masked       = moving || mask != 7'd0;

  // the ramp after calibration steps at the slope trim's alternation rate, since lock is low until it arrives
  assign timer_end    = arrived ? 4'(STEP_CYCLES - 1) : 4'(START_STEP_CYCLES - 1);

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      code        <= START_CODE;
      crossing    <= 1'b0;
      kick_offset <= 14'sd0;
      timer       <= 4'd0;
      mask        <= 7'd0;
      arrived     <= 1'b0;
    end else begin
      crossing    <= 1'b0;
      kick_offset <= 14'sd0;
      if (!enable) begin
        code    <= START_CODE;
        timer   <= 4'd0;
        mask    <= 7'd0;
        arrived <= 1'b0;
      end else begin
        if (!moving)
          arrived <= 1'b1;
        if (mask != 7'd0)
          mask <= mask - 7'd1;
        if (timer < timer_end)
          timer <= timer + 4'd1;
        else if (moving) begin
          // one step, its sextant crossing and a one-cycle kick worth T/32
          timer       <= 4'd0;
          code        <= code_next;
          crossing    <= sextant_next != sextant;
          kick_offset <= up ? $signed({1'b0, kick}) : -$signed({1'b0, kick});
          mask        <= 7'(MASK_CYCLES);
        end
      end
    end

endmodule
