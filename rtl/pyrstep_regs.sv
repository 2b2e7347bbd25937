module pyrstep_regs (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        wr_en,
  input  logic [3:0]  wr_addr,
  input  logic [7:0]  wr_data,
  input  logic        load,
  input  logic [19:0] kp_narrow_cal,
  input  logic [19:0] ki_narrow_cal,
  input  logic [19:0] kp_wide_cal,
  input  logic [19:0] ki_wide_cal,
  input  logic        refused,
  input  logic        lock,
  input  logic        loss_of_lock,
  input  logic [3:0]  cal_status,
  input  logic [5:0]  band,
  input  logic [5:0]  trim,
  output logic [19:0] kp_narrow,
  output logic [19:0] ki_narrow,
  output logic [19:0] kp_wide,
  output logic [19:0] ki_wide,
  output logic        skip_wide,
  output logic        manual_gains,
  output logic        recal,
  output logic        lol_clear,
  output logic [7:0]  rd_data
);

  // addresses
  localparam logic [3:0] CONTROL   = 4'h0;
  localparam logic [3:0] STATUS    = 4'h1;
  localparam logic [3:0] KP_NARROW = 4'h2;
  localparam logic [3:0] KI_NARROW = 4'h5;
  localparam logic [3:0] KP_WIDE   = 4'h8;
  localparam logic [3:0] KI_WIDE   = 4'hb;
  localparam logic [3:0] BAND      = 4'he;
  localparam logic [3:0] TRIM      = 4'hf;

  // reset gains: narrow and wide at N = 16, typical corner
  localparam logic [19:0] KP_NARROW_RESET = 20'd4539;
  localparam logic [19:0] KI_NARROW_RESET = 20'd95;
  localparam logic [19:0] KP_WIDE_RESET   = 20'd7263;
  localparam logic [19:0] KI_WIDE_RESET   = 20'd227;

  logic [15:0] staged;
  logic        n_refused;
  logic        bad_write;
  logic [19:0] committed;

  // bytes 0 and 1 of a gain are staged; byte 2 commits all 20 bits at once
  assign committed = {wr_data[3:0], staged};

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      staged       <= 16'd0;
      kp_narrow    <= KP_NARROW_RESET;
      ki_narrow    <= KI_NARROW_RESET;
      kp_wide      <= KP_WIDE_RESET;
      ki_wide      <= KI_WIDE_RESET;
      skip_wide    <= 1'b0;
      manual_gains <= 1'b0;
      recal        <= 1'b0;
      lol_clear    <= 1'b0;
      n_refused    <= 1'b0;
      bad_write    <= 1'b0;
    end else begin
      recal     <= 1'b0;
      lol_clear <= 1'b0;
      // calibration loads, a write in the same cycle wins
      if (load) begin
        kp_narrow <= kp_narrow_cal;
        ki_narrow <= ki_narrow_cal;
        kp_wide   <= kp_wide_cal;
        ki_wide   <= ki_wide_cal;
      end
      if (wr_en)
        case (wr_addr)
          CONTROL: begin
            skip_wide    <= wr_data[0];
            manual_gains <= wr_data[1];
            recal        <= wr_data[2];
          end
          STATUS: begin
            lol_clear <= wr_data[0];
            if (wr_data[1])
              n_refused <= 1'b0;
            if (wr_data[2])
              bad_write <= 1'b0;
          end
          KP_NARROW, KI_NARROW, KP_WIDE, KI_WIDE:
            staged[7:0] <= wr_data;
          KP_NARROW + 4'd1, KI_NARROW + 4'd1, KP_WIDE + 4'd1, KI_WIDE + 4'd1:
            staged[15:8] <= wr_data;
          KP_NARROW + 4'd2:
            kp_narrow <= committed;
          KI_NARROW + 4'd2:
            ki_narrow <= committed;
          KP_WIDE + 4'd2:
            kp_wide <= committed;
          KI_WIDE + 4'd2:
            ki_wide <= committed;
          default:
            bad_write <= 1'b1;
        endcase
      if (refused)
        n_refused <= 1'b1;
    end

  // read mux, at wr_addr
  always_comb
    case (wr_addr)
      CONTROL:          rd_data = {5'd0, 1'b0, manual_gains, skip_wide};
      STATUS:           rd_data = {cal_status, lock, bad_write, n_refused, loss_of_lock};
      KP_NARROW:        rd_data = kp_narrow[7:0];
      KP_NARROW + 4'd1: rd_data = kp_narrow[15:8];
      KP_NARROW + 4'd2: rd_data = {4'd0, kp_narrow[19:16]};
      KI_NARROW:        rd_data = ki_narrow[7:0];
      KI_NARROW + 4'd1: rd_data = ki_narrow[15:8];
      KI_NARROW + 4'd2: rd_data = {4'd0, ki_narrow[19:16]};
      KP_WIDE:          rd_data = kp_wide[7:0];
      KP_WIDE + 4'd1:   rd_data = kp_wide[15:8];
      KP_WIDE + 4'd2:   rd_data = {4'd0, kp_wide[19:16]};
      KI_WIDE:          rd_data = ki_wide[7:0];
      KI_WIDE + 4'd1:   rd_data = ki_wide[15:8];
      KI_WIDE + 4'd2:   rd_data = {4'd0, ki_wide[19:16]};
      BAND:             rd_data = {2'd0, band};
      TRIM:             rd_data = {2'd0, trim};
      default:          rd_data = 8'd0;
    endcase

endmodule
