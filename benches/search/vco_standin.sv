// VCO and prescaler stand-in

`timescale 1ns / 1ps

module vco_standin #(
    parameter int SEED = 1
) (
    input  logic band,
    input  logic running,
    output logic fdiv
);

  localparam int CORNERS_MAX = 8;
  localparam int POINTS_MAX = 256;
  localparam real SEARCH_VOLTAGE = 1.0;
  localparam real GATE_OFFSET_MHZ = 6.6;
  localparam real GATE_TAU_NS = 20000.0;

  // Tuning curves of every corner (MHz)
  string corner_names[CORNERS_MAX];
  real   vtune[CORNERS_MAX][POINTS_MAX];
  real   curve[CORNERS_MAX][2][POINTS_MAX];
  int    corner_count = 0;
  int    point_count = 0;

  // Operating state, set by the testbench
  int       corner = 0;
  real      settled[2];
  real      offset_sign = 0.0;
  int       seed = SEED;
  realtime  changed = 0;

  // Read the curves file
  task automatic load(input string path);
    int file;
    int found;
    string word;
    string name;
    real voltage;
    real low;
    real high;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the curves file %s", path);
    found = $fscanf(file, "%s %d\n", word, corner_count);
    if (found != 2 || word != "corners" || corner_count < 1 || corner_count > CORNERS_MAX)
      $fatal(1, "%s: bad corner count", path);
    found = $fscanf(file, "%s %d\n", word, point_count);
    if (found != 2 || word != "points" || point_count < 2 || point_count > POINTS_MAX)
      $fatal(1, "%s: bad point count", path);
    for (int c = 0; c < corner_count; c++) begin
      found = $fscanf(file, "%s %s\n", word, name);
      if (found != 2 || word != "corner") $fatal(1, "%s: corner %0d has no name line", path, c);
      corner_names[c] = name;
      for (int p = 0; p < point_count; p++) begin
        found = $fscanf(file, "%f %f %f\n", voltage, low, high);
        if (found != 3) $fatal(1, "%s: corner %s, point %0d unreadable", path, name, p);
        vtune[c][p] = voltage;
        curve[c][0][p] = low;
        curve[c][1][p] = high;
      end
    end
    $fclose(file);
  endtask

  // Frequency of a band at a grid point of the current corner
  function automatic real frequency(input int which, input real voltage);
    real step;
    int index;
    step = (vtune[corner][point_count-1] - vtune[corner][0]) / (point_count - 1);
    index = $rtoi((voltage - vtune[corner][0]) / step + 0.5);
    if (index < 0 || index >= point_count || vtune[corner][index] - voltage > 1e-6
        || voltage - vtune[corner][index] > 1e-6)
      $fatal(1, "no curve point at %f V", voltage);
    return curve[corner][which][index];
  endfunction

  // Take a corner's frequencies at the search voltage
  task automatic select(input int index);
    corner = index;
    settled[0] = frequency(0, SEARCH_VOLTAGE);
    settled[1] = frequency(1, SEARCH_VOLTAGE);
  endtask

  // Restart the gate offset at each band change
  always @(band) changed = $realtime;

  function automatic real vco_mhz();
    real settled_mhz;
    settled_mhz = settled[band === 1'b1 ? 1 : 0];
    if (offset_sign == 0.0) return settled_mhz;
    return settled_mhz + offset_sign * GATE_OFFSET_MHZ * $exp(-($realtime - changed) / GATE_TAU_NS);
  endfunction

  // Divide by 32 from a random phase at each start
  // Each edge is placed from the previous ideal edge, so rounding to the time step never accumulates.
  initial begin
    real edge_time;
    real period;
    fdiv = 1'b0;
    forever begin
      wait (running === 1'b1);
      period = 32.0e3 / vco_mhz();
      edge_time = $realtime + period * ($urandom(seed) / 4294967296.0);
      while (running === 1'b1) begin
        #(edge_time - $realtime);
        if (running === 1'b1) begin
          fdiv = ~fdiv;
          edge_time = edge_time + 16.0e3 / vco_mhz();
        end
      end
    end
  end

endmodule
