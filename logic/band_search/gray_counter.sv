// Gray-coded edge counter

module gray_counter #(
    parameter int BITS = 12
) (
    input  logic            clk,
    input  logic            rst_n,
    output logic [BITS-1:0] gray
);

  logic [BITS-1:0] binary;
  logic [BITS-1:0] next;

  assign next = binary + 1'b1;

  // Register the Gray code so the crossing sees one bit change an edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= next;
      gray <= next ^ (next >> 1);
    end
  end

endmodule
