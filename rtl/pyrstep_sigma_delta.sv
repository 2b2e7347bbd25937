module pyrstep_sigma_delta (
  input  logic        ckd,
  input  logic        rst_n,
  input  logic        toggle,
  input  logic [12:0] word_even,
  input  logic [12:0] word_odd,
  output logic [31:0] fine
);

  logic [2:0]  toggle_sync;
  logic        load;
  logic [12:0] word;
  logic [12:0] word_now;
  logic [7:0]  residue;
  logic [8:0]  sum;
  logic [5:0]  count;

  // toggle_sync[1] is the synchronised strobe, toggle_sync[2] its previous value
  always_ff @(posedge ckd or negedge rst_n)
    if (!rst_n)
      toggle_sync <= 3'b000;
    else
      toggle_sync <= {toggle_sync[1:0], toggle};

  assign load     = toggle_sync[2] ^ toggle_sync[1];
  assign word_now = !load ? word : toggle_sync[1] ? word_odd : word_even;

  // first-order modulator, count = integer part plus the carry
  assign sum   = {1'b0, residue} + {1'b0, word_now[7:0]};
  assign count = {1'b0, word_now[12:8]} + {5'd0, sum[8]};

  always_ff @(posedge ckd or negedge rst_n)
    if (!rst_n) begin
      word    <= 13'd4096;
      residue <= 8'd0;
      fine    <= 32'h0000ffff;
    end else begin
      word    <= word_now;
      residue <= sum[7:0];
      for (int i = 0; i < 32; i++)
        fine[i] <= 6'(i) < count;
    end

endmodule
