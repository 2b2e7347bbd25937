module pyrstep_filter #(
  parameter int WIDE_CYCLES  = 64,
  parameter int BLANK_CYCLES = 3
) (
  input  logic              ckr,
  input  logic              rst_n,
  input  logic              closed,
  input  logic [19:0]       kp_narrow,
  input  logic [19:0]       ki_narrow,
  input  logic [19:0]       kp_wide,
  input  logic [19:0]       ki_wide,
  input  logic              skip_wide,
  input  logic              crossing,
  input  logic signed [5:0] err,
  input  logic signed [13:0] offset,
  input  logic [12:0]       fine_preset,
  output logic [12:0]       word,
  output logic              wide,
  output logic              bank_end,
  output logic              toggle,
  output logic [12:0]       word_even,
  output logic [12:0]       word_odd
);

  // gain codes are fine lsb per tdc step times 2^17; the integral keeps one more
  // fraction bit than the gains because err counts half steps
  localparam int GW       = 20;
  localparam int FRACTION = 18;
  localparam int WIDTH    = FRACTION + GW;
  localparam int SHIFT    = FRACTION - 8;
  localparam logic signed [WIDTH-1:0] TOP = (WIDTH'(32) <<< FRACTION) - WIDTH'(1);

  logic signed [WIDTH-1:0] integral;
  logic signed [WIDTH-1:0] integral_next;
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [WIDTH-1:0] word_full;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [WIDTH-1:0] proportional;
  logic signed [WIDTH-1:0] step;
  logic signed [5:0]       error;
  logic [GW-1:0]           kp;
  logic [GW-1:0]           ki;
  logic [12:0]             word_next;
  logic [7:0]              wide_count;
  logic [3:0]              blank;

  function automatic logic signed [WIDTH-1:0] clamp(input logic signed [WIDTH-1:0] value);
    if (value < 0)
      return '0;
    if (value > TOP)
      return TOP;
    return value;
  endfunction

  // error and gains
  assign error        = (blank == 4'd0) ? err : 6'sd0;
  assign kp           = wide ? kp_wide : kp_narrow;
  assign ki           = wide ? ki_wide : ki_narrow;
  assign proportional = $signed({1'b0, kp}) * error;
  assign step         = $signed({1'b0, ki}) * error;

  // fine word falls when fb is early; offset in word units
  assign word_full     = clamp(integral - proportional + (WIDTH'(offset) <<< SHIFT));
  assign integral_next = clamp(integral - step);
  assign word_next     = closed ? word_full[SHIFT +: 13] : fine_preset;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      integral <= '0;
      blank    <= 4'd0;
    end else begin
      integral <= closed ? integral_next : WIDTH'(fine_preset) <<< SHIFT;
      if (crossing)
        blank <= 4'(BLANK_CYCLES);
      else if (blank != 4'd0)
        blank <= blank - 4'd1;
    end

  // integral within one code of either end, where the proportional path and the modulator have no room
  assign bank_end = integral < (WIDTH'(1) <<< FRACTION) || integral > (WIDTH'(31) <<< FRACTION);

  // wide gains for the first WIDE_CYCLES updates after the loop closes, unless skipped
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)
      wide_count <= 8'd0;
    else if (!closed)
      wide_count <= 8'd0;
    else if (wide_count != 8'(WIDE_CYCLES))
      wide_count <= wide_count + 8'd1;

  assign wide = closed && !skip_wide && wide_count != 8'(WIDE_CYCLES);

  // ping-pong buffers hold each word still for two ckr cycles, so ckd at 1 GHz still reads it whole
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      toggle    <= 1'b0;
      word_even <= 13'd4096;
      word_odd  <= 13'd4096;
    end else begin
      toggle <= !toggle;
      if (toggle)
        word_even <= word_next;
      else
        word_odd <= word_next;
    end

  assign word = toggle ? word_odd : word_even;

endmodule
