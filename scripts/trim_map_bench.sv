`timescale 1ns / 1ps

module trim_map_bench;

  logic [4:0] code;
  logic [30:0] unit_on;

  trim_decoder decoder (
      .code   (code),
      .unit_on(unit_on)
  );

  // one line a code, unit 30 first
  initial begin
    for (int value = 0; value < 32; value++) begin
      code = 5'(value);
      #1 $display("code %0d units %b", value, unit_on);
    end
    $finish;
  end

endmodule
