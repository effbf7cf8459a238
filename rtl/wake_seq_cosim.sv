`timescale 1ns / 1ps

// One input vector, because Verilator reorders scalar ports. The outputs are split in two vectors,
// because one d_cosim output vector wider than 32 bits stalls the simulation at time zero.
module channel_logic_cosim (
    input  logic [7:0]  inputs,
    output logic [5:0]  phases,
    output logic [30:0] units
);

  channel_logic logic_top (
      .clk     (inputs[7]),
      .rst_n   (inputs[6]),
      .en      (inputs[5]),
      .trim    (inputs[4:0]),
      .bias_en (phases[5]),
      .boost   (phases[4]),
      .hold_pre(phases[3]),
      .hold_shp(phases[2]),
      .hold_cpl(phases[1]),
      .ready   (phases[0]),
      .unit_on (units)
  );

endmodule
