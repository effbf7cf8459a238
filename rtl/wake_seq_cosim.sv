`timescale 1ns / 1ps

// one vector each way, because Verilator reorders scalar ports
module wake_seq_cosim (
    input  logic [7:0]  inputs,
    output logic [36:0] outputs
);

  channel_logic logic_top (
      .clk     (inputs[7]),
      .rst_n   (inputs[6]),
      .en      (inputs[5]),
      .trim    (inputs[4:0]),
      .bias_en (outputs[36]),
      .boost   (outputs[35]),
      .hold_pre(outputs[34]),
      .hold_shp(outputs[33]),
      .hold_cpl(outputs[32]),
      .ready   (outputs[31]),
      .unit_on (outputs[30:0])
  );

endmodule
