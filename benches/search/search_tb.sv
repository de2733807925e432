// Band search testbench

`timescale 1ns / 1ps

module search_tb;

  parameter int W = 512;
  parameter int SETTLE = 64;
  parameter int SEED = 2024;

  localparam real CLK_HALF_NS = 15.625;
  localparam real CLK_NS = 2.0 * CLK_HALF_NS;
  localparam real REFERENCE_MHZ = 32.0;
  localparam real PRESCALER = 32.0;
  localparam real SWEEP_FIRST_MHZ = 2250.0;
  localparam real SWEEP_LAST_MHZ = 2650.0;
  localparam real SWEEP_STEP_MHZ = 2.0;
  localparam real EDGE_RULE_MHZ = 20.0;
  localparam real TUNE_BOTTOM = 0.4;
  localparam real TUNE_SEARCH = 1.0;
  localparam real TUNE_TOP = 1.6;
  localparam int TARGET_MIN = (1125 * W + 511) / 512;
  localparam int TARGET_MAX = (1325 * W) / 512;
  localparam int MEASURE_CYCLES = 2 * (SETTLE + W);
  localparam int TIMEOUT_CYCLES = MEASURE_CYCLES + 16;

  typedef struct packed {
    logic        finished;
    logic        band;
    logic        error;
    logic [11:0] count_low;
    logic [11:0] count_high;
  } result_t;

  // Clock, stimulus and the device
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        measure = 1'b0;
  logic [11:0] target = '0;
  logic        running = 1'b0;
  logic        fdiv;
  logic        band;
  logic        busy;
  logic        done;
  logic        error;
  logic [11:0] count_low;
  logic [11:0] count_high;
  int          reset_unknown;
  logic        reset_finished;

  always #(CLK_HALF_NS) clk = ~clk;

  vco_standin #(
      .SEED(SEED)
  ) vco (
      .band(band),
      .running(running),
      .fdiv(fdiv)
  );

  band_search #(
      .W(W),
      .SETTLE(SETTLE)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .fdiv(fdiv),
      .start(start),
      .measure(measure),
      .target(target),
      .band(band),
      .busy(busy),
      .done(done),
      .error(error),
      .count_low(count_low),
      .count_high(count_high)
  );

  reset_check #(
      .W(W),
      .SETTLE(SETTLE),
      .SEED(SEED + 1)
  ) resets (
      .unknown(reset_unknown),
      .finished(reset_finished)
  );

  // Bookkeeping
  int    failures = 0;
  int    checks = 0;
  int    dones = 0;
  string case_name = "start";
  string corner_name = "-";

  always @(negedge clk) if (done === 1'b1) dones++;

  // Flag band moving outside a search and its done
  logic band_last = 1'b0;

  always @(negedge clk) begin
    if (rst_n === 1'b1 && busy === 1'b0 && done === 1'b0 && band !== band_last)
      check(1'b0, target, $sformatf("band moved to %b outside a search", band));
    band_last = band;
  end

  task automatic check(input bit ok, input int wanted, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s %s %0d: %s", case_name, corner_name, wanted, what);
    end
  endtask

  // Frequencies and margins of the current corner (MHz)
  function automatic real target_mhz(input int wanted);
    return wanted * PRESCALER * REFERENCE_MHZ / W;
  endfunction

  function automatic int target_of(input real mhz);
    return $rtoi(mhz * W / (PRESCALER * REFERENCE_MHZ) + 0.5);
  endfunction

  function automatic real expected_count(input int which);
    return vco.frequency(which, TUNE_SEARCH) * W / (PRESCALER * REFERENCE_MHZ);
  endfunction

  function automatic real margin(input int which, input real mhz);
    real below;
    real above;
    below = mhz - vco.frequency(which, TUNE_BOTTOM);
    above = vco.frequency(which, TUNE_TOP) - mhz;
    return below < above ? below : above;
  endfunction

  // A choice fails near its band's edge when the other band holds the target better
  function automatic bit choice_ok(input logic chosen, input int wanted);
    real mine;
    real other;
    if (chosen !== 1'b0 && chosen !== 1'b1) return 1'b0;
    mine = margin(chosen, target_mhz(wanted));
    other = margin(!chosen, target_mhz(wanted));
    return mine >= EDGE_RULE_MHZ || other <= mine;
  endfunction

  // Pulse start for one cycle, from one falling clock edge to the next
  task automatic request(input bit measuring, input int wanted);
    @(negedge clk);
    start = 1'b1;
    measure = measuring;
    target = 12'(wanted);
    @(negedge clk);
    start = 1'b0;
  endtask

  // Run one search and check its handshake
  task automatic search(input bit measuring, input int wanted, output result_t result);
    int  first;
    int  cycles;
    bit  busy_ok;
    bit  error_ok;
    first = dones;
    busy_ok = 1'b1;
    error_ok = 1'b1;
    cycles = 0;
    request(measuring, wanted);
    while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
      if (busy !== 1'b1) busy_ok = 1'b0;
      if (error !== 1'b0) error_ok = 1'b0;
      @(negedge clk);
      cycles++;
    end
    result.finished = done === 1'b1;
    result.band = band;
    result.error = error;
    result.count_low = count_low;
    result.count_high = count_high;
    repeat (2) @(negedge clk);
    if (busy !== 1'b0) busy_ok = 1'b0;
    check(result.finished, wanted, $sformatf("no done within %0d cycles", TIMEOUT_CYCLES));
    check(busy_ok, wanted, "busy not high from the cycle after start until done, or not low after");
    check(error_ok, wanted, "error not cleared by the start");
    check(dones - first == 1, wanted, $sformatf("%0d cycles of done, expected one", dones - first));
    check(error === result.error && band === result.band, wanted, "error or band moved after done");
  endtask

  // Expect a good choice and no error
  task automatic expect_choice(input result_t result, input int wanted);
    check(result.error === 1'b0, wanted, "unexpected error");
    if (result.error === 1'b0)
      check(choice_ok(result.band, wanted), wanted,
            $sformatf("band %b chosen at %.0f MHz, margins %.1f (low) and %.1f (high) MHz", result.band,
                      target_mhz(wanted), margin(0, target_mhz(wanted)), margin(1, target_mhz(wanted))));
  endtask

  // Expect an error with the band restored
  task automatic expect_error(input result_t result, input int wanted, input logic band_before);
    check(result.error === 1'b1, wanted, "error missing");
    check(result.band === band_before, wanted, $sformatf("band %b after the error, %b before", result.band,
                                                         band_before));
  endtask

  // Reset the device, releasing off the clock edge
  task automatic reset_device();
    @(negedge clk);
    #3.0 rst_n = 1'b0;
    repeat (4) @(negedge clk);
    #5.0 rst_n = 1'b1;
    repeat (4) @(negedge clk);
  endtask

  task automatic expect_reset_values(input string when);
    check(band === 1'b0 && busy === 1'b0 && done === 1'b0 && error === 1'b0 && count_low === '0
          && count_high === '0, 0, $sformatf("outputs not at their reset values %s", when));
  endtask

  // Searches at every target of the sweep, measuring or selecting from the held counts
  task automatic sweep(input bit measuring);
    result_t result;
    for (real mhz = SWEEP_FIRST_MHZ; mhz <= SWEEP_LAST_MHZ + 1e-6; mhz += SWEEP_STEP_MHZ) begin
      search(measuring, target_of(mhz), result);
      expect_choice(result, target_of(mhz));
    end
  endtask

  // Start fdiv and let its reset release
  task automatic run_fdiv();
    running = 1'b1;
    repeat (4) @(negedge clk);
  endtask

  // Check the stand-in's counts against the curves, with no gate offset
  task automatic vco_check();
    result_t result;
    int      middle;
    real     expected_low;
    real     expected_high;
    case_name = "vco_check";
    middle = (TARGET_MIN + TARGET_MAX) / 2;
    vco.offset_sign = 0.0;
    run_fdiv();
    reset_device();
    search(1'b1, middle, result);
    expected_low = expected_count(0);
    expected_high = expected_count(1);
    check(result.error === 1'b0, middle, "unexpected error");
    check(result.count_low - expected_low <= 1.0 && expected_low - result.count_low <= 1.0, middle,
          $sformatf("low count %0d, expected %.2f", result.count_low, expected_low));
    check(result.count_high - expected_high <= 1.0 && expected_high - result.count_high <= 1.0, middle,
          $sformatf("high count %0d, expected %.2f", result.count_high, expected_high));
    $display("info %s: counts %0d and %0d, expected %.2f and %.2f", corner_name, result.count_low,
             result.count_high, expected_low, expected_high);
  endtask

  // Sweep the target in both modes with one sign of the gate offset
  task automatic sweeps(input real sign);
    result_t result;
    string   suffix;
    int      middle;
    if (sign > 0.0) suffix = "rising";
    else suffix = "falling";
    middle = (TARGET_MIN + TARGET_MAX) / 2;
    vco.offset_sign = sign;
    run_fdiv();

    case_name = {"measure_sweep_", suffix};
    sweep(1'b1);

    case_name = {"select_sweep_", suffix};
    search(1'b1, middle, result);
    expect_choice(result, middle);
    $display("info %s: counts %0d and %0d with the %s gate offset", corner_name, result.count_low,
             result.count_high, suffix);
    sweep(1'b0);
  endtask

  // A start while busy is ignored
  task automatic case_start_while_busy();
    result_t result;
    int      low_target;
    int      high_target;
    int      first;
    case_name = "start_while_busy";
    low_target = TARGET_MIN + 2;
    high_target = TARGET_MAX - 2;
    run_fdiv();
    first = dones;
    fork
      search(1'b1, low_target, result);
      begin
        repeat (SETTLE + W / 2) @(negedge clk);
        request(1'b1, high_target);
        repeat (SETTLE + W / 2) @(negedge clk);
        request(1'b0, high_target);
      end
    join
    expect_choice(result, low_target);
    repeat (MEASURE_CYCLES + 16) @(negedge clk);
    check(dones - first == 1, low_target, $sformatf("%0d dones for one accepted start", dones - first));
    check(band === result.band, low_target, "band moved after done");

    // A second start in a selection's busy cycle
    first = dones;
    fork
      search(1'b0, high_target, result);
      begin
        @(negedge clk);
        @(negedge clk);
        #1.0 start = 1'b1;
        measure = 1'b0;
        target = 12'(low_target);
        @(negedge clk);
        start = 1'b0;
      end
    join
    expect_choice(result, high_target);
    repeat (8) @(negedge clk);
    check(dones - first == 1, high_target, $sformatf("%0d dones for one accepted selection", dones - first));
    check(band === result.band, high_target, "band moved after done");
  endtask

  // A reset during a search clears every output, and a search after it works
  task automatic case_reset_during_search();
    result_t result;
    int      middle;
    middle = (TARGET_MIN + TARGET_MAX) / 2;
    case_name = "reset_during_search";
    run_fdiv();
    request(1'b1, middle);
    repeat (2 * SETTLE + W + W / 3) @(negedge clk);
    #4.0 rst_n = 1'b0;
    #1.0 expect_reset_values("1 ns after reset");
    repeat (3) begin
      @(negedge clk);
      expect_reset_values("during reset");
    end
    #6.0 rst_n = 1'b1;
    repeat (4) @(negedge clk);
    expect_reset_values("after the release");
    search(1'b0, middle, result);
    expect_error(result, middle, 1'b0);
    search(1'b1, middle, result);
    expect_choice(result, middle);
    check(result.count_high > result.count_low, middle, "counts not measured after the reset");
  endtask

  // Targets outside the range are refused with the band kept
  task automatic case_target_out_of_range();
    result_t result;
    int      high_target;
    int      outside[4];
    logic    band_before;
    case_name = "target_out_of_range";
    high_target = TARGET_MAX - 2;
    outside = '{TARGET_MIN - 1, TARGET_MAX + 1, 0, 4095};
    run_fdiv();
    search(1'b1, high_target, result);
    expect_choice(result, high_target);
    for (int i = 0; i < 4; i++) begin
      for (int measuring = 0; measuring < 2; measuring++) begin
        band_before = band;
        search(measuring[0], outside[i], result);
        expect_error(result, outside[i], band_before);
      end
    end

    // The held counts survive a refused request
    search(1'b0, high_target, result);
    expect_choice(result, high_target);
  endtask

  // fdiv absent from reset: the counts read zero and every search errors
  task automatic case_fdiv_missing();
    result_t result;
    int      middle;
    middle = (TARGET_MIN + TARGET_MAX) / 2;
    case_name = "fdiv_missing";
    running = 1'b0;
    reset_device();
    search(1'b1, middle, result);
    expect_error(result, middle, 1'b0);
    check(result.count_low === '0 && result.count_high === '0, middle,
          $sformatf("counts %0d and %0d with fdiv missing", result.count_low, result.count_high));
    search(1'b0, middle, result);
    expect_error(result, middle, 1'b0);
  endtask

  // fdiv stopping after a good search: selections go on, measuring fails
  task automatic case_fdiv_stopped();
    result_t result;
    int      chosen[3];
    int      middle;
    middle = (TARGET_MIN + TARGET_MAX) / 2;
    chosen = '{TARGET_MAX - 2, middle, TARGET_MIN + 2};
    case_name = "fdiv_stopped";
    run_fdiv();
    reset_device();
    search(1'b1, middle, result);
    expect_choice(result, middle);
    running = 1'b0;
    repeat (16) @(negedge clk);
    foreach (chosen[i]) begin
      search(1'b0, chosen[i], result);
      expect_choice(result, chosen[i]);
    end
    check(band === 1'b0, chosen[2], "low band not selected before the measuring search");
    search(1'b1, middle, result);
    expect_error(result, middle, 1'b0);
    check(result.count_low === '0 && result.count_high === '0, middle,
          $sformatf("counts %0d and %0d with fdiv stopped", result.count_low, result.count_high));
    search(1'b0, middle, result);
    expect_error(result, middle, 1'b0);
  endtask

  // A measuring search at the middle target with fdiv stopped at a time after its start
  // A good search with the preceding target runs first. A positive gap restarts fdiv after it,
  // otherwise fdiv stays stopped.
  task automatic interrupted_search(input int preceding, input real stop_ns, input real gap_ns,
                                    output result_t result, output logic band_before);
    real started;
    int  middle;
    middle = (TARGET_MIN + TARGET_MAX) / 2;
    run_fdiv();
    search(1'b1, preceding, result);
    expect_choice(result, preceding);
    band_before = band;
    fork
      search(1'b1, middle, result);
      begin
        @(posedge start);
        started = $realtime + CLK_HALF_NS;
        #(started + stop_ns - $realtime) running = 1'b0;
        if (gap_ns > 0.0) #(gap_ns) running = 1'b1;
      end
    join
    $display("info %s %s: error %b, counts %0d and %0d", corner_name, case_name, result.error,
             result.count_low, result.count_high);
  endtask

  // fdiv stopping for good in the last 2 us of either window
  // Each case starts from a good search that leaves the low or the high band, in turn.
  task automatic case_fdiv_stopping();
    result_t result;
    real     leads[8];
    int      middle;
    logic    band_before;
    middle = (TARGET_MIN + TARGET_MAX) / 2;
    leads = '{2000.0, 1500.0, 1000.0, 600.0, 300.0, 150.0, 80.0, 30.0};
    for (int window = 0; window < 2; window++) begin
      foreach (leads[i]) begin
        if (window) case_name = $sformatf("fdiv_stopping_high_%0dns", $rtoi(leads[i]));
        else case_name = $sformatf("fdiv_stopping_low_%0dns", $rtoi(leads[i]));
        interrupted_search(i % 2 ? TARGET_MAX - 2 : TARGET_MIN + 2,
                           (window + 1) * (SETTLE + W) * CLK_NS - leads[i], 0.0, result, band_before);
        if (result.error === 1'b1) begin
          expect_error(result, middle, band_before);
          search(1'b0, middle, result);
          expect_error(result, middle, band_before);
        end else begin
          expect_choice(result, middle);
          sweep(1'b0);
        end
      end
    end
  endtask

  // A gap in fdiv in the middle of either window
  // The counts stay in range and the step check passes for short gaps, so only the stall watch
  // can refuse them.
  task automatic case_fdiv_gap();
    result_t result;
    real     gaps[3];
    int      middle;
    logic    band_before;
    middle = (TARGET_MIN + TARGET_MAX) / 2;
    gaps = '{300.0, 150.0, 70.0};
    for (int window = 0; window < 2; window++) begin
      foreach (gaps[i]) begin
        if (window) case_name = $sformatf("fdiv_gap_high_%0dns", $rtoi(gaps[i]));
        else case_name = $sformatf("fdiv_gap_low_%0dns", $rtoi(gaps[i]));
        interrupted_search(TARGET_MAX - 2, (window * (SETTLE + W) + SETTLE + W / 2) * CLK_NS, gaps[i], result,
                           band_before);
        expect_error(result, middle, band_before);
        search(1'b0, middle, result);
        expect_error(result, middle, band_before);
      end
    end
  endtask

  // A selection before any measurement errors
  task automatic case_select_first();
    result_t result;
    int      middle;
    middle = (TARGET_MIN + TARGET_MAX) / 2;
    case_name = "select_first";
    run_fdiv();
    reset_device();
    search(1'b0, middle, result);
    expect_error(result, middle, 1'b0);
  endtask

  // Every corner's curves
  initial begin
    string path;
    if (!$value$plusargs("curves=%s", path)) $fatal(1, "no +curves=FILE given");
    vco.load(path);
    $display("info %0d corners of %0d points from %s", vco.corner_count, vco.point_count, path);
    reset_device();

    for (int corner = 0; corner < vco.corner_count; corner++) begin
      vco.select(corner);
      corner_name = vco.corner_names[corner];
      vco_check();
      sweeps(1.0);
      sweeps(-1.0);
      vco.offset_sign = 1.0;
      case_select_first();
      case_start_while_busy();
      case_reset_during_search();
      case_target_out_of_range();
      case_fdiv_missing();
      case_fdiv_stopped();
      case_fdiv_stopping();
      case_fdiv_gap();
      $display("info %s done at %.3f ms, %0d checks, %0d failures", corner_name, $realtime / 1e6, checks,
               failures);
    end

    // Summary
    case_name = "reset_test";
    corner_name = "-";
    check(reset_finished === 1'b1, 0, "reset test not finished");
    $display("a_num = %0d", dut.A_NUM);
    $display("window = %0d", W);
    $display("settle = %0d", SETTLE);
    $display("reset_unknown = %0d", reset_unknown);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
