module pyrstep_gray_count #(
  parameter int WIDTH = 13
) (
  input  logic             ckd,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  assign count_next = count + WIDTH'(1);

  // one bit of gray moves per ckd edge, so a ckr sample reads one of two neighbours
  always_ff @(posedge ckd or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

endmodule
