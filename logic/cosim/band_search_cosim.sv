// Band search for co-simulation

`timescale 1ns / 1ps

module band_search_cosim (
    input  logic [16:0] inputs,
    output logic [27:0] outputs
);

  // Short window and settle for the whole-circuit run
  band_search #(
      .W     (64),
      .SETTLE(4)
  ) search (
      .clk       (inputs[16]),
      .rst_n     (inputs[15]),
      .fdiv      (inputs[14]),
      .start     (inputs[13]),
      .measure   (inputs[12]),
      .target    (inputs[11:0]),
      .band      (outputs[27]),
      .busy      (outputs[26]),
      .done      (outputs[25]),
      .error     (outputs[24]),
      .count_low (outputs[23:12]),
      .count_high(outputs[11:0])
  );

endmodule
