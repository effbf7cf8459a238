`timescale 1ns / 1ps

module reset_test;

  // each clock level against each level of en, the clock held still so that no edge can stand in for the reset
  logic rst_n = 1'b1;
  logic [3:0] clk = 4'b1010;
  logic [3:0] en = 4'b1100;
  logic [4:0] trim = 5'd16;
  logic [36:0] outputs[4];
  int unknown = 0;

  for (genvar i = 0; i < 4; i++) begin : held
    channel_logic logic_top (
        .clk(clk[i]),
        .rst_n(rst_n),
        .en(en[i]),
        .trim(trim),
        .bias_en(outputs[i][36]),
        .boost(outputs[i][35]),
        .hold_pre(outputs[i][34]),
        .hold_shp(outputs[i][33]),
        .hold_cpl(outputs[i][32]),
        .ready(outputs[i][31]),
        .unit_on(outputs[i][30:0])
    );
  end

  initial begin
    // from 1 to 0 after time zero: an initial 0 fires no negedge
    #1 rst_n = 1'b0;
    #20;
    for (int i = 0; i < 4; i++) begin
      for (int bit_index = 0; bit_index < 37; bit_index++) begin
        if (outputs[i][bit_index] === 1'bx || outputs[i][bit_index] === 1'bz) unknown++;
      end
      if (^outputs[i] === 1'bx)
        $display("clk %b, en %b: outputs %b (bias_en boost hold_pre hold_shp hold_cpl ready unit_on[30:0])", clk[i],
                 en[i], outputs[i]);
    end
    $display("unknown_outputs = %0d", unknown);
    if (unknown != 0) $fatal(1);
    $finish;
  end

endmodule
