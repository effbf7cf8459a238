`timescale 1ns / 1ps

module decoder_test;

  logic [4:0] trim;
  logic [30:0] unit_on;
  logic [30:0] previous;
  logic bias_en, boost, hold_pre, hold_shp, hold_cpl, ready;
  int failures = 0;

  // asleep, so that only the decoder moves
  channel_logic logic_top (
      .clk(1'b0),
      .rst_n(1'b1),
      .en(1'b0),
      .trim(trim),
      .bias_en(bias_en),
      .boost(boost),
      .hold_pre(hold_pre),
      .hold_shp(hold_shp),
      .hold_cpl(hold_cpl),
      .ready(ready),
      .unit_on(unit_on)
  );

  // every code selects exactly that many units, and each step adds one unit to the last selection
  initial begin
    previous = '0;
    for (int code = 0; code < 32; code++) begin
      trim = 5'(code);
      #10;
      if (^unit_on === 1'bx) begin
        $display("code %0d: unknown selects %b", code, unit_on);
        failures++;
      end else if ($countones(unit_on) != code) begin
        $display("code %0d: %0d units selected", code, $countones(unit_on));
        failures++;
      end else if (code > 0 && ((previous & ~unit_on) != '0 || $countones(unit_on & ~previous) != 1)) begin
        $display("code %0d: step from %b to %b", code, previous, unit_on);
        failures++;
      end
      previous = unit_on;
    end
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1);
    $finish;
  end

endmodule
