// VCO band search

module band_search #(
    parameter int W = 512,
    parameter int SETTLE = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fdiv,
    input  logic        start,
    input  logic        measure,
    input  logic [11:0] target,
    output logic        band,
    output logic        busy,
    output logic        done,
    output logic        error,
    output logic [11:0] count_low,
    output logic [11:0] count_high
);

  // Threshold weight, a = A_NUM / 128
  // The model's curves on the extracted core put the middle of the bands' overlap at a = 0.255
  // (ff_hot) to 0.311 (ss_cold). 37/128 = 0.289 leaves the threshold at least 47.8 MHz inside
  // both bands, least at ss_hot.
  localparam int A_NUM = 37;

  // Count limits at W = 512, scaled to the window
  // Target limits round inwards and the checks on a working VCO round outwards.
  localparam int TARGET_MIN = (1125 * W + 511) / 512;
  localparam int TARGET_MAX = (1325 * W) / 512;
  localparam int COUNT_MIN = (1000 * W) / 512;
  localparam int COUNT_MAX = (1500 * W + 511) / 512;
  localparam int STEP_MIN = (105 * W) / 512;
  localparam int STEP_MAX = (150 * W + 511) / 512;

  localparam int BITS = 12;
  localparam int TIMER_BITS = $clog2(W > SETTLE ? W : SETTLE);
  localparam logic [TIMER_BITS-1:0] WINDOW_LOAD = TIMER_BITS'(W - 1);
  localparam logic [TIMER_BITS-1:0] SETTLE_LOAD = TIMER_BITS'(SETTLE - 1);

  typedef enum logic [1:0] {
    IDLE,
    SETTLING,
    COUNTING,
    DECIDING
  } state_t;

  // Reset release in each clock domain
  logic reset_n;
  logic fdiv_reset_n;

  reset_sync clk_reset (
      .clk       (clk),
      .rst_n     (rst_n),
      .rst_sync_n(reset_n)
  );

  reset_sync fdiv_reset (
      .clk       (fdiv),
      .rst_n     (rst_n),
      .rst_sync_n(fdiv_reset_n)
  );

  // fdiv edges, counted in their own domain
  logic [BITS-1:0] edges_gray;
  logic [BITS-1:0] edges;

  gray_counter #(
      .BITS(BITS)
  ) counter (
      .clk  (fdiv),
      .rst_n(fdiv_reset_n),
      .gray (edges_gray)
  );

  gray_sync #(
      .BITS(BITS)
  ) crossing (
      .clk   (clk),
      .rst_n (reset_n),
      .gray  (edges_gray),
      .binary(edges)
  );

  // Sequencer registers
  state_t                  state;
  logic [TIMER_BITS-1:0]   timer;
  logic                    second_window;
  logic                    measuring;
  logic                    held_valid;
  logic                    band_before;
  logic [BITS-1:0]         target_held;
  logic [BITS-1:0]         opening;

  // Request and count checks
  function automatic logic in_target_range(input logic [BITS-1:0] value);
    in_target_range = value >= BITS'(TARGET_MIN) && value <= BITS'(TARGET_MAX);
  endfunction

  logic            request_ok;
  logic            target_ok;
  logic [BITS:0]   step;
  logic            counts_ok;

  assign request_ok = in_target_range(target);
  assign target_ok = in_target_range(target_held);
  assign step = {1'b0, count_high} - {1'b0, count_low};
  assign counts_ok = count_low >= BITS'(COUNT_MIN) && count_low <= BITS'(COUNT_MAX)
      && count_high >= BITS'(COUNT_MIN) && count_high <= BITS'(COUNT_MAX)
      && !step[BITS] && step[BITS-1:0] >= BITS'(STEP_MIN) && step[BITS-1:0] <= BITS'(STEP_MAX);

  // Low band when target <= fL + a (fH - fL), scaled by 128
  logic [BITS+7:0] wanted;
  logic [BITS+7:0] threshold;
  logic            choose_high;

  assign wanted = {1'b0, target_held, 7'b0};
  assign threshold = {1'b0, count_low, 7'b0} + (BITS + 8)'(A_NUM) * {8'b0, step[BITS-1:0]};
  assign choose_high = wanted > threshold;

  // Edges since the window opened, modulo the counter
  logic [BITS-1:0] window_count;

  assign window_count = edges - opening;

  // Stall watch over both windows
  // fdiv gives at least two edges a clk cycle, so two equal samples in a row mean a gap, which
  // would otherwise shorten a count by less than the step check can see.
  logic [BITS-1:0] edges_previous;
  logic            stalled;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) edges_previous <= '0;
    else edges_previous <= edges;
  end

  // Search sequence
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      timer <= '0;
      second_window <= 1'b0;
      measuring <= 1'b0;
      held_valid <= 1'b0;
      band_before <= 1'b0;
      stalled <= 1'b0;
      target_held <= '0;
      opening <= '0;
      band <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      error <= 1'b0;
      count_low <= '0;
      count_high <= '0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE: begin
          if (start) begin
            busy <= 1'b1;
            error <= 1'b0;
            measuring <= measure;
            target_held <= target;
            band_before <= band;
            if (measure && request_ok) begin
              band <= 1'b0;
              held_valid <= 1'b0;
              stalled <= 1'b0;
              second_window <= 1'b0;
              timer <= SETTLE_LOAD;
              state <= SETTLING;
            end else begin
              state <= DECIDING;
            end
          end
        end

        // Wait for the band to settle, then open the window
        SETTLING: begin
          if (timer == '0) begin
            opening <= edges;
            timer <= WINDOW_LOAD;
            state <= COUNTING;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        // Close the window and move to the high band or decide
        COUNTING: begin
          if (edges == edges_previous) stalled <= 1'b1;
          if (timer == '0) begin
            if (second_window) begin
              count_high <= window_count;
              state <= DECIDING;
            end else begin
              count_low <= window_count;
              band <= 1'b1;
              second_window <= 1'b1;
              timer <= SETTLE_LOAD;
              state <= SETTLING;
            end
          end else begin
            timer <= timer - 1'b1;
          end
        end

        // Select a band, or restore the old one on error
        DECIDING: begin
          busy <= 1'b0;
          done <= 1'b1;
          state <= IDLE;
          if (target_ok && (measuring ? counts_ok && !stalled : held_valid)) begin
            band <= choose_high;
            if (measuring) held_valid <= 1'b1;
          end else begin
            band <= band_before;
            error <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
