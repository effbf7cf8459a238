`timescale 1ns / 1ps

module reset_test;

  // each clock level against each level of en, the clock held still so that no edge can stand in for the reset
  logic rst_n = 1'b1;
  logic [3:0] clk = 4'b1010;
  logic [3:0] en = 4'b1100;
  logic [5:0] outputs[4];
  int unknown = 0;

  for (genvar i = 0; i < 4; i++) begin : held
    wake_seq sequencer (
        .clk(clk[i]),
        .rst_n(rst_n),
        .en(en[i]),
        .bias_en(outputs[i][5]),
        .boost(outputs[i][4]),
        .hold_pre(outputs[i][3]),
        .hold_shp(outputs[i][2]),
        .hold_cpl(outputs[i][1]),
        .ready(outputs[i][0])
    );
  end

  initial begin
    // from 1 to 0 after time zero: an initial 0 fires no negedge
    #1 rst_n = 1'b0;
    #20;
    for (int i = 0; i < 4; i++) begin
      for (int bit_index = 0; bit_index < 6; bit_index++) begin
        if (outputs[i][bit_index] === 1'bx || outputs[i][bit_index] === 1'bz) unknown++;
      end
      if (^outputs[i] === 1'bx)
        $display("clk %b, en %b: outputs %b (bias_en boost hold_pre hold_shp hold_cpl ready)", clk[i], en[i],
                 outputs[i]);
    end
    $display("unknown_outputs = %0d", unknown);
    if (unknown != 0) $fatal(1);
    $finish;
  end

endmodule
