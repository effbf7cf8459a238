`timescale 1ns / 1ps

// full thermometer: unit k is on while code > k
module trim_decoder (
    input  logic [4:0]  code,
    output logic [30:0] unit_on
);

  always_comb begin
    for (int unit = 0; unit < 31; unit++) unit_on[unit] = code > 5'(unit);
  end

endmodule
