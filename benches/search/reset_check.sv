// Band search reset test

`timescale 1ns / 1ps

module reset_check #(
    parameter int W = 512,
    parameter int SETTLE = 64,
    parameter int SEED = 1
) (
    output int   unknown,
    output logic finished
);

  localparam int HELD_CYCLES = 12;
  localparam int AFTER_CYCLES = 24;
  localparam real FDIV_HALF_NS = 6.5;
  localparam real CLK_HALF_NS = 15.625;

  // One search with fdiv stopped, one with fdiv running from time zero
  logic       clk = 1'b0;
  logic       rst_n;
  logic       fdiv_stopped = 1'b0;
  logic       fdiv_running = 1'b0;
  logic [1:0] band;
  logic [1:0] busy;
  logic [1:0] done;
  logic [1:0] error;
  logic [11:0] count_low[2];
  logic [11:0] count_high[2];
  int          seed = SEED;

  // A gate-level netlist (NETLIST) takes no parameters and holds the defaults
  band_search
`ifndef NETLIST
  #(
      .W(W),
      .SETTLE(SETTLE)
  )
`endif
  stopped (
      .clk(clk),
      .rst_n(rst_n),
      .fdiv(fdiv_stopped),
      .start(1'b0),
      .measure(1'b0),
      .target(12'd0),
      .band(band[0]),
      .busy(busy[0]),
      .done(done[0]),
      .error(error[0]),
      .count_low(count_low[0]),
      .count_high(count_high[0])
  );

  band_search
`ifndef NETLIST
  #(
      .W(W),
      .SETTLE(SETTLE)
  )
`endif
  running (
      .clk(clk),
      .rst_n(rst_n),
      .fdiv(fdiv_running),
      .start(1'b0),
      .measure(1'b0),
      .target(12'd0),
      .band(band[1]),
      .busy(busy[1]),
      .done(done[1]),
      .error(error[1]),
      .count_low(count_low[1]),
      .count_high(count_high[1])
  );

  // Run the clock and fdiv, the latter from a random phase, until the test ends
  initial begin
    while (finished !== 1'b1) #(CLK_HALF_NS) clk = ~clk;
  end

  initial begin
    #(2.0 * FDIV_HALF_NS * ($urandom(seed) / 4294967296.0));
    while (finished !== 1'b1) #(FDIV_HALF_NS) fdiv_running = ~fdiv_running;
  end

  // Count unknown or floating output bits of both searches
  function automatic int unknown_bits();
    int total = 0;
    for (int i = 0; i < 2; i++)
      total += $countbits({band[i], busy[i], done[i], error[i], count_low[i], count_high[i]}, 1'bx, 1'bz);
    return total;
  endfunction

  // Assert reset from an unknown level, hold it, release it off the clock edge
  // The first sample comes before any clock edge, so only an asynchronous reset passes it.
  initial begin
    unknown = 0;
    finished = 1'b0;
    rst_n = 1'bx;
    #0.001 rst_n = 1'b0;
    #1.0 unknown += unknown_bits();
    repeat (HELD_CYCLES) begin
      @(negedge clk);
      unknown += unknown_bits();
    end
    #7.0 rst_n = 1'b1;
    repeat (AFTER_CYCLES) begin
      @(negedge clk);
      unknown += unknown_bits();
    end
    finished = 1'b1;
  end

endmodule
