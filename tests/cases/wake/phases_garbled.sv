package wake_phases;
  localparam int BIAS_START_CYCLES = 16;
  localparam int SETTLE_CYCLES = 15;
  localparam int RELEASE1_CYCLES = thirteen;
  localparam int RELEASE2_CYCLES = 8;
  localparam int RELEASE3_CYCLES = 4;
endpackage
