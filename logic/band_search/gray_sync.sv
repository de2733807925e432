// Gray count synchronizer

module gray_sync #(
    parameter int BITS = 12
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic [BITS-1:0] gray,
    output logic [BITS-1:0] binary
);

  logic [BITS-1:0] first;
  logic [BITS-1:0] second;

  // Two flip-flops a bit
  // The Gray bits must reach the first stage within one fdiv period of each other, or a sample can
  // catch two bits changing. The flow's constraints must bound that skew.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first <= '0;
      second <= '0;
    end else begin
      first <= gray;
      second <= first;
    end
  end

  // Convert to binary
  for (genvar i = 0; i < BITS; i++) begin : convert
    assign binary[i] = ^second[BITS-1:i];
  end

endmodule
