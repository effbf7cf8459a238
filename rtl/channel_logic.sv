`timescale 1ns / 1ps

module channel_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [4:0]  trim,
    output logic        bias_en,
    output logic        boost,
    output logic        hold_pre,
    output logic        hold_shp,
    output logic        hold_cpl,
    output logic        ready,
    output logic [30:0] unit_on
);

  // the static code today; a start-up trim search will drive this line instead
  logic [4:0] trim_code;

  assign trim_code = trim;

  wake_seq sequencer (
      .clk     (clk),
      .rst_n   (rst_n),
      .en      (en),
      .bias_en (bias_en),
      .boost   (boost),
      .hold_pre(hold_pre),
      .hold_shp(hold_shp),
      .hold_cpl(hold_cpl),
      .ready   (ready)
  );

  trim_decoder decoder (
      .code   (trim_code),
      .unit_on(unit_on)
  );

endmodule
