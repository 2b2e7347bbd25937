module pyrstep_sequencer #(
  parameter int START_CYCLES   = 32,
  parameter int SETTLE_CYCLES  = 4,
  parameter int BAND_WINDOW    = 64,
  parameter int LAST_WINDOW    = 128,
  parameter int KDCO_WINDOW    = 256,
  parameter int SETTLED_CYCLES = 32,
  parameter int ACQ_LIMIT      = 1023,
  parameter int CENTRE_CYCLES  = 16,
  parameter int ALT_CYCLES     = 48,
  parameter int GAIN_CENTRE    = 32,
  parameter int GAIN_LIMIT     = 2047
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic [4:0]         n,
  input  logic               restart_cal,
  input  logic               ref_lost,
  input  logic [12:0]        count,
  input  logic signed [5:0]  err,
  input  logic               closed,
  input  logic               bank_end,
  input  logic               wide,
  input  logic               manual_gains,
  input  logic               md_done,
  input  logic [19:0]        md_result,
  output logic               md_start,
  output logic [15:0]        md_a,
  output logic [23:0]        md_b,
  output logic [23:0]        md_d,
  output logic               run,
  output logic               hold,
  output logic               sign_error,
  output logic               quarter,
  output logic signed [13:0] offset,
  output logic [5:0]         band,
  output logic [5:0]         trim,
  output logic [12:0]        fine_preset,
  output logic [1:0]         position,
  output logic               ramp_en,
  output logic               busy,
  output logic               band_done,
  output logic               trim_done,
  output logic               fail,
  output logic               load,
  output logic [19:0]        kp_narrow_cal,
  output logic [19:0]        ki_narrow_cal,
  output logic [19:0]        kp_wide_cal,
  output logic [19:0]        ki_wide_cal,
  output logic [12:0]        kick
);

  // position codes for the top's sel and tap
  localparam logic [1:0] POS_CODE  = 2'd0;
  localparam logic [1:0] POS_NEXT  = 2'd1;  // tap 0 on phase k + 1
  localparam logic [1:0] POS_TAP16 = 2'd2;  // tap 16 on phase k

  // fine words, 8 fractional bits
  localparam logic [12:0] FINE_MID = 13'd4096;
  localparam logic [12:0] FINE_LOW = 13'd512;
  localparam logic [12:0] FINE_TOP = 13'd7680;

  // loop-gain ramps: offset 3/4 lsb below N = 12 and 3/8 from 12, window and turn in half steps
  localparam logic signed [13:0] OFFSET_LOW_N  = 14'sd192;
  localparam logic signed [13:0] OFFSET_HIGH_N = 14'sd96;
  localparam logic signed [5:0]  WINDOW      = 6'sd12;
  localparam logic signed [5:0]  TURN        = 6'sd14;

  // G 2^17: wide 0.20, narrow by N from the latency table (architecture, Logic)
  localparam logic [23:0] B_WIDE = 24'd26214;

  // first gains take the tdc step as Tref / 1080 and Kdco from counts of ckd = DCO / 2 over 256 cycles:
  // Kp 2^17 = G 2^17 448 N / (135 spread)
  localparam logic [15:0] FIRST_A = 16'd448;
  localparam logic [23:0] FIRST_D = 24'd135;

  typedef enum logic [3:0] {
    ST_START, ST_BAND, ST_KDCO, ST_PRESET, ST_ACQ, ST_TRIM, ST_GAIN, ST_GAINS, ST_RUN, ST_FAIL
  } state_t;

  state_t      state;
  logic [11:0] timer;
  logic [2:0]  bit_index;
  logic [12:0] start_count;
  logic [12:0] window_count;
  logic [12:0] count_low;
  logic [12:0] count_top;
  logic [12:0] spread;
  logic [12:0] target;
  logic [12:0] gap;
  logic        above;
  logic [2:0]  op;
  logic        op_busy;
  logic        reacquire;
  logic [5:0]  settled;
  logic        centring;
  logic signed [9:0] score;
  logic signed [9:0] score_next;
  logic signed [9:0] score_last;
  logic signed [10:0] score_sum;
  logic        trim_extra;
  logic [5:0]  trim_last;
  logic [5:0]  trim_nearer;
  logic [3:0]  ramp;
  logic        started;
  logic        stopped;
  logic [10:0] ramp_total;
  logic [10:0] ramp_cycles;
  logic        returning;
  logic        going_low;
  logic        in_window;
  logic        sample_next;
  logic        sample_tap16;
  logic [23:0] b_narrow;
  logic [19:0] preset_word;
  logic signed [13:0] gain_offset;
  logic        awake;
  logic [5:0]  band_final;
  logic [5:0]  trim_final;
  logic [23:0] ramp_scale;
  logic        band_extra;
  logic        band_long;
  logic [11:0] band_end;
  logic [12:0] band_target;
  logic [12:0] band_gap;
  logic [12:0] band_gap_last;
  logic [5:0]  band_nearer;
  logic [5:0]  band_last;

  function automatic logic [23:0] narrow_b(input logic [4:0] ratio);
    case (ratio)
      5'd8:    return 24'd16573;
      5'd9:    return 24'd16733;
      5'd10:   return 24'd16894;
      5'd11:   return 24'd17055;
      5'd12:   return 24'd17216;
      5'd13:   return 24'd17376;
      5'd14:   return 24'd17537;
      5'd15:   return 24'd17698;
      default: return 24'd17859;
    endcase
  endfunction

  assign b_narrow     = narrow_b(n);
  assign gain_offset  = n < 5'd12 ? OFFSET_LOW_N : OFFSET_HIGH_N;
  // Kp = G 2^17 X T / 96 over 8 ramps of 12 steps
  assign ramp_scale   = n < 5'd12 ? 24'd128 : 24'd256;
  assign window_count = count - start_count;
  assign spread       = count_top - count_low;
  assign target       = 13'(n) * 13'(KDCO_WINDOW / 2);
  assign above        = target >= count_low;
  assign gap          = above ? target - count_low : count_low - target;
  assign in_window    = err >= -6'sd2 && err <= 6'sd2;

  // the last decision and the extra count take a longer window, so one count is a smaller share of a
  // band step; ckd is DCO / 2, so a window of W cycles counts W N / 2 at the target
  assign band_long   = bit_index == 3'd0 || band_extra;
  assign band_end    = band_long ? 12'(SETTLE_CYCLES + LAST_WINDOW - 1) : 12'(SETTLE_CYCLES + BAND_WINDOW - 1);
  assign band_target = 13'(n) * (band_long ? 13'(LAST_WINDOW / 2) : 13'(BAND_WINDOW / 2));

  // bank codes after the last decision, bit 0 under test
  assign band_final  = window_count >= band_target ? {band[5:1], 1'b0} : band;

  // band search's extra count keeps whichever of the last band counted and its neighbour across the target
  // counts nearer the target, and the slower one on a tie
  assign band_gap      = window_count >= band_target ? window_count - band_target : band_target - window_count;
  assign band_gap_last = count_low >= band_target ? count_low - band_target : band_target - count_low;
  assign band_nearer   = band_gap < band_gap_last || band_gap == band_gap_last && window_count < count_low
                         ? band : band_last;
  assign trim_final = score_next < 10'sd0 ? {trim[5:1], 1'b0} : trim;

  // slope trim's last alternation: the sign of the two scores' sum picks the upper or the lower code. Across
  // the crossing that keeps the code scoring nearer zero; when both scores share a sign it keeps the code on
  // their side, and a zero sum keeps the lower code, which is the search's own result.
  assign score_sum   = 11'(score_next) + 11'(score_last);
  assign trim_nearer = score_sum > 11'sd0 ? (trim > trim_last ? trim : trim_last)
                                          : (trim < trim_last ? trim : trim_last);

  // alternation: outputs follow position one edge later, the sample of a position is read 3 and 4 edges after that
  assign sample_tap16 = timer[2:0] == 3'd7 || timer[2:0] == 3'd0;
  assign sample_next  = timer[2:0] == 3'd3 || timer[2:0] == 3'd4;

  // tdc error at tap 16 minus at phase k + 1, 12 samples each with the last
  assign score_next = !(sample_tap16 || sample_next) ? score
                    : sample_next ? score - 10'(err) : score + 10'(err);

  // operands of the current arithmetic step
  always_comb begin
    md_a = 16'd0;
    md_b = 24'd0;
    md_d = 24'd0;
    if (state == ST_PRESET)
      case (op)
        3'd0: begin  // fine preset offset from code 2, interpolated in period
          md_a = {3'd0, count_top};
          md_b = 24'd56 * {11'd0, gap};
          md_d = {11'd0, spread} * {19'd0, n};
        end
        3'd1: begin  // kick worth T/32
          md_a = 16'd1;
          md_b = 24'd28672;
          md_d = {11'd0, spread};
        end
        3'd2: begin
          md_a = FIRST_A * {11'd0, n};
          md_b = B_WIDE;
          md_d = FIRST_D * {11'd0, spread};
        end
        3'd3: begin
          md_a = FIRST_A * {11'd0, n};
          md_b = B_WIDE;
          md_d = FIRST_D * 24'd32 * {11'd0, spread};
        end
        3'd4: begin
          md_a = FIRST_A * {11'd0, n};
          md_b = b_narrow;
          md_d = FIRST_D * {11'd0, spread};
        end
        default: begin
          md_a = FIRST_A * {11'd0, n};
          md_b = b_narrow;
          md_d = FIRST_D * 24'd96 * {11'd0, spread};
        end
      endcase
    else
      case (op)
        3'd0: begin
          md_a = {5'd0, ramp_total};
          md_b = B_WIDE;
          md_d = ramp_scale;
        end
        3'd1: begin
          md_a = {5'd0, ramp_total};
          md_b = B_WIDE;
          md_d = ramp_scale * 24'd32;
        end
        3'd2: begin
          md_a = {5'd0, ramp_total};
          md_b = b_narrow;
          md_d = ramp_scale;
        end
        default: begin
          md_a = {5'd0, ramp_total};
          md_b = b_narrow;
          md_d = ramp_scale * 24'd96;
        end
      endcase
  end

  // preset word from code 2, clamped to the bank
  always_comb
    if (above)
      preset_word = md_result + 20'd512;
    else if (md_result > 20'd512)
      preset_word = 20'd0;
    else
      preset_word = 20'd512 - md_result;

  // position and controls by state
  always_comb begin
    position   = POS_NEXT;
    sign_error = 1'b0;
    quarter    = 1'b0;
    ramp_en    = 1'b0;
    busy       = awake;
    case (state)
      ST_TRIM: begin
        // the alternation runs through the re-centring, so the loop centres between the two
        position = timer[2] ? POS_TAP16 : POS_NEXT;
        if (!centring) begin
          sign_error = 1'b1;
          quarter    = 1'b1;
        end
      end
      ST_RUN: begin
        position = POS_CODE;
        ramp_en  = 1'b1;
        busy     = 1'b0;
      end
      ST_FAIL:
        busy = 1'b0;
      default: ;
    endcase
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      state         <= ST_START;
      awake         <= 1'b0;
      timer         <= 12'd0;
      bit_index     <= 3'd5;
      start_count   <= 13'd0;
      count_low     <= 13'd0;
      count_top     <= 13'd0;
      op            <= 3'd0;
      op_busy       <= 1'b0;
      md_start      <= 1'b0;
      reacquire     <= 1'b0;
      settled       <= 6'd0;
      centring      <= 1'b1;
      score         <= 10'sd0;
      score_last    <= 10'sd0;
      trim_extra    <= 1'b0;
      trim_last     <= 6'd0;
      band_extra    <= 1'b0;
      ramp          <= 4'd0;
      started       <= 1'b0;
      stopped       <= 1'b0;
      ramp_total    <= 11'd0;
      ramp_cycles   <= 11'd0;
      returning     <= 1'b0;
      going_low     <= 1'b0;
      run           <= 1'b0;
      hold          <= 1'b0;
      offset        <= 14'sd0;
      band          <= 6'd32;
      band_last     <= 6'd0;
      trim          <= 6'd0;
      fine_preset   <= FINE_MID;
      band_done     <= 1'b0;
      trim_done     <= 1'b0;
      fail          <= 1'b0;
      load          <= 1'b0;
      kp_narrow_cal <= 20'd0;
      ki_narrow_cal <= 20'd0;
      kp_wide_cal   <= 20'd0;
      ki_wide_cal   <= 20'd0;
      kick          <= 13'd0;
    end else begin
      md_start <= 1'b0;
      load     <= 1'b0;
      awake    <= 1'b1;
      timer    <= timer + 12'd1;
      if (restart_cal || ref_lost && state != ST_RUN && state != ST_FAIL) begin
        // calibration from the start
        state       <= ST_START;
        timer       <= 12'd0;
        run         <= 1'b0;
        hold        <= 1'b0;
        offset      <= 14'sd0;
        band        <= 6'd32;
        trim        <= 6'd0;
        fine_preset <= FINE_MID;
        band_done   <= 1'b0;
        trim_done   <= 1'b0;
        fail        <= 1'b0;
        reacquire   <= 1'b0;
        op_busy     <= 1'b0;
      end else if (closed && bank_end && state != ST_FAIL) begin
        // integral path at either end of the fine bank, so the ring can't hold the target
        state  <= ST_FAIL;
        run    <= 1'b0;
        hold   <= 1'b0;
        offset <= 14'sd0;
      end else
        case (state)
          ST_START:
            if (timer == 12'(START_CYCLES - 1)) begin
              state      <= ST_BAND;
              timer      <= 12'd0;
              bit_index  <= 3'd5;
              band       <= 6'd32;
              band_extra <= 1'b0;
            end

          // six decisions, each SETTLE_CYCLES then a window of ckd counts against its target, then one
          // more count of the neighbour across the target of the last band counted
          ST_BAND: begin
            if (timer == 12'(SETTLE_CYCLES - 1))
              start_count <= count;
            if (timer == band_end) begin
              timer <= 12'd0;
              if (band_extra) begin
                state       <= ST_KDCO;
                band        <= band_nearer;
                band_done   <= 1'b1;
                fine_preset <= FINE_LOW;
                bit_index   <= 3'd0;
              end else begin
                if (window_count >= band_target)
                  band[bit_index] <= 1'b0;
                if (bit_index != 3'd0) begin
                  band[bit_index - 3'd1] <= 1'b1;
                  bit_index <= bit_index - 3'd1;
                end else if (band_final == 6'd0 || band_final == 6'd63)
                  // a result at either end of the bank made no decision
                  state <= ST_FAIL;
                else begin
                  band_extra      <= 1'b1;
                  count_low       <= window_count;
                  band_last <= band;
                  band            <= window_count >= band_target ? band - 6'd1 : band + 6'd1;
                end
              end
            end
          end

          // counts at fine codes 2 and 30
          ST_KDCO: begin
            if (timer == 12'(SETTLE_CYCLES - 1))
              start_count <= count;
            if (timer == 12'(SETTLE_CYCLES + KDCO_WINDOW - 1)) begin
              timer <= 12'd0;
              if (bit_index == 3'd0) begin
                count_low   <= window_count;
                fine_preset <= FINE_TOP;
                bit_index   <= 3'd1;
              end else begin
                count_top <= window_count;
                if (window_count > count_low)
                  state <= ST_PRESET;
                else
                  state <= ST_FAIL;
                op        <= 3'd0;
                op_busy   <= 1'b0;
              end
            end
          end

          // preset, kick and the gains scaled by N and Kdco
          ST_PRESET:
            if (!op_busy) begin
              md_start <= 1'b1;
              op_busy  <= 1'b1;
            end else if (md_done) begin
              op_busy <= 1'b0;
              case (op)
                3'd0: fine_preset <= preset_word > 20'd8191 ? 13'd8191 : preset_word[12:0];
                3'd1: kick <= md_result > 20'd8191 ? 13'd8191 : md_result[12:0];
                3'd2: kp_wide_cal <= md_result;
                3'd3: ki_wide_cal <= md_result;
                3'd4: kp_narrow_cal <= md_result;
                default: ki_narrow_cal <= md_result;
              endcase
              op <= op + 3'd1;
              if (op == 3'd5) begin
                load      <= !manual_gains;
                state     <= ST_ACQ;
                timer     <= 12'd0;
                settled   <= 6'd0;
                reacquire <= 1'b0;
              end
            end

          // divider restart on a ckr edge, wide gear, then settled at the narrow gear
          ST_ACQ: begin
            run <= 1'b1;
            if (!closed || wide || !in_window)
              settled <= 6'd0;
            else if (settled != 6'(SETTLED_CYCLES))
              settled <= settled + 6'd1;
            if (settled == 6'(SETTLED_CYCLES)) begin
              timer    <= 12'd0;
              centring <= 1'b1;
              if (reacquire)
                state <= ST_RUN;
              else begin
                state      <= ST_TRIM;
                bit_index  <= 3'd5;
                trim       <= 6'd32;
                score      <= 10'sd0;
                trim_extra <= 1'b0;
              end
            end else if (timer == 12'(ACQ_LIMIT)) begin
              state <= ST_FAIL;
              run   <= 1'b0;
            end
          end

          // successive approximation over the slope bank, then one more alternation at the neighbour
          // across the crossing of the last trial
          ST_TRIM:
            if (centring) begin
              if (timer == 12'(CENTRE_CYCLES - 1)) begin
                centring <= 1'b0;
                timer    <= 12'd0;
                score    <= 10'sd0;
              end
            end else begin
              if (sample_tap16 || sample_next)
                score <= score_next;
              if (timer == 12'(ALT_CYCLES - 1)) begin
                timer    <= 12'd0;
                centring <= 1'b1;
                if (trim_extra) begin
                  state       <= ST_GAIN;
                  trim        <= trim_nearer;
                  trim_done   <= 1'b1;
                  ramp        <= 4'd0;
                  ramp_total  <= 11'd0;
                  started     <= 1'b0;
                  stopped     <= 1'b0;
                  returning   <= 1'b0;
                  going_low   <= 1'b0;
                end else begin
                  // tap 16 early: the slope is fast, keep the capacitance
                  if (score_next < 10'sd0)
                    trim[bit_index] <= 1'b0;
                  if (bit_index != 3'd0) begin
                    trim[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                  end else if (trim_final == 6'd0 || trim_final == 6'd63) begin
                    // a result at either end of the bank made no decision, so no neighbour is tried
                    state <= ST_FAIL;
                    run   <= 1'b0;
                  end else begin
                    trim_extra <= 1'b1;
                    trim_last  <= trim;
                    score_last <= score_next;
                    trim       <= score_next < 10'sd0 ? trim - 6'd1 : trim + 6'd1;
                  end
                end
              end
            end

          // filter held, the fine word offset both ways, eight ramps through the window
          ST_GAIN: begin
            if (centring) begin
              if (timer == 12'(GAIN_CENTRE - 1)) begin
                centring  <= 1'b0;
                hold      <= 1'b1;
                offset    <= -gain_offset;
                going_low <= 1'b1;
              end
            end else if (going_low) begin
              if (err <= -TURN) begin
                going_low   <= 1'b0;
                offset      <= gain_offset;
                started     <= 1'b0;
                stopped     <= 1'b0;
                ramp_cycles <= 11'd0;
              end
            end else if (returning) begin
              if (err >= 6'sd0) begin
                hold     <= 1'b0;
                offset   <= 14'sd0;
                state    <= ST_GAINS;
                op       <= 3'd0;
                op_busy  <= 1'b0;
              end
            end else if (!ramp[0]) begin
              // rising ramp
              if (!started) begin
                if (err >= -WINDOW) begin
                  started     <= 1'b1;
                  ramp_cycles <= 11'd0;
                end
              end else if (!stopped) begin
                ramp_cycles <= ramp_cycles + 11'd1;
                if (err >= WINDOW) begin
                  stopped    <= 1'b1;
                  ramp_total <= ramp_total + ramp_cycles + 11'd1;
                end
              end else if (err >= TURN) begin
                ramp    <= ramp + 4'd1;
                offset  <= -gain_offset;
                started <= 1'b0;
                stopped <= 1'b0;
              end
            end else begin
              // falling ramp
              if (!started) begin
                if (err <= WINDOW) begin
                  started     <= 1'b1;
                  ramp_cycles <= 11'd0;
                end
              end else if (!stopped) begin
                ramp_cycles <= ramp_cycles + 11'd1;
                if (err <= -WINDOW) begin
                  stopped    <= 1'b1;
                  ramp_total <= ramp_total + ramp_cycles + 11'd1;
                  if (ramp == 4'd7) begin
                    returning <= 1'b1;
                    offset    <= gain_offset;
                  end
                end
              end else if (err <= -TURN) begin
                ramp    <= ramp + 4'd1;
                offset  <= gain_offset;
                started <= 1'b0;
                stopped <= 1'b0;
              end
            end
            if (!centring && timer == 12'(GAIN_LIMIT)) begin
              state  <= ST_FAIL;
              run    <= 1'b0;
              hold   <= 1'b0;
              offset <= 14'sd0;
            end
          end

          // narrow and wide gains for the target G at this N
          ST_GAINS:
            if (!op_busy) begin
              md_start <= 1'b1;
              op_busy  <= 1'b1;
            end else if (md_done) begin
              op_busy <= 1'b0;
              case (op)
                3'd0: kp_wide_cal <= md_result;
                3'd1: ki_wide_cal <= md_result;
                3'd2: kp_narrow_cal <= md_result;
                default: ki_narrow_cal <= md_result;
              endcase
              op <= op + 3'd1;
              if (op == 3'd3) begin
                state <= ST_RUN;
                timer <= 12'd0;
              end
            end

          ST_RUN:
            if (ref_lost) begin
              // reacquire from the calibrated presets
              state     <= ST_ACQ;
              timer     <= 12'd0;
              run       <= 1'b0;
              settled   <= 6'd0;
              reacquire <= 1'b1;
            end

          default: begin
            // failed: loop open, fine at mid-scale
            run         <= 1'b0;
            fail        <= 1'b1;
            fine_preset <= FINE_MID;
          end
        endcase
      // gains load once the last of the four is in
      if (state == ST_GAINS && op_busy && md_done && op == 3'd3)
        load <= !manual_gains;
    end

endmodule
