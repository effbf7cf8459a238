`timescale 1ns / 1ps

module record_bench;

  parameter int CHANNELS = 64;
  localparam real AWAKE_NS = 20000.0;

  string record = "linearity";
  string output_path = "record.txt";
  int seed = 1;
  real spacing_ns = 5000.0;
  real enc_fc = 0.15;
  real sigma_fc = 0.07;
  real target_fc = 1.0;
  int trials = 50;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic [4:0] trim[CHANNELS];
  logic hit[CHANNELS];
  logic ready[CHANNELS];
  real dpdn[CHANNELS];

  real offsets[CHANNELS];
  real thresholds[CHANNELS];
  int fired[CHANNELS];
  real pulse_charge;
  event apply_offsets, inject_pulse, sample_thresholds;

  // hierarchical names need constant indices, so each lane serves its own channel
  for (genvar index = 0; index < CHANNELS; index++) begin : lane
    channel_model channel (
        .clk(clk), .rst_n(rst_n), .en(en), .trim(trim[index]), .leakage_na(100.0),
        .hit(hit[index]), .ready(ready[index]), .dp_dn(dpdn[index])
    );
    always @(apply_offsets) channel.offset_fc = offsets[index];
    always @(inject_pulse) channel.inject(pulse_charge);
    always @(sample_thresholds) thresholds[index] = channel.threshold_fc;
    always @(posedge hit[index]) fired[index]++;
  end

  initial begin
    #0.5;
    forever begin
      clk = 1'b1;
      #(11.5);
      clk = 1'b0;
      #(13.5);
    end
  end

  task automatic clear_hits();
    foreach (fired[index]) fired[index] = 0;
  endtask

  task automatic inject_every(input real charge_fc);
    pulse_charge = charge_fc;
    ->inject_pulse;
  endtask

  task automatic read_thresholds();
    ->sample_thresholds;
    #1;
  endtask

  // peak of dp - dn above its level just before a charge, on channel 0
  task automatic peak_of(input real charge_fc, output real height);
    real base, top;
    base = dpdn[0];
    top = base;
    lane[0].channel.inject(charge_fc);
    repeat (3000) begin
      #0.1;
      if (dpdn[0] > top) top = dpdn[0];
    end
    height = top - base;
  endtask

  real charges[] = '{0.25, 0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0};

  initial begin
    int file;
    real height, charge, untrimmed[CHANNELS];
    bit rising;
    void'($value$plusargs("record=%s", record));
    void'($value$plusargs("output=%s", output_path));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("enc_fc=%f", enc_fc));
    void'($value$plusargs("sigma_fc=%f", sigma_fc));
    void'($value$plusargs("target_fc=%f", target_fc));
    void'($value$plusargs("trials=%d", trials));
    void'($value$plusargs("spacing_ns=%f", spacing_ns));
    foreach (trim[index]) trim[index] = 5'd16;
    file = $fopen(output_path, "w");
    if (file == 0) $fatal(1, "record_bench: cannot write %s", output_path);

    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    #95.5 en = 1'b1;
    #(AWAKE_NS);

    if (record == "linearity") begin
      $fdisplay(file, "charge peak");
      foreach (charges[index]) begin
        peak_of(charges[index], height);
        $fdisplay(file, "%.4f %.9e", charges[index], height);
        #(spacing_ns - 300.0);
      end
    end else if (record == "scan") begin
      // noise is added to each charge as its equivalent at the input, drawn with a fixed seed
      $fdisplay(file, "charge fired trials threshold");
      for (int step = -12; step <= 12; step++) begin
        charge = lane[0].channel.threshold_fc + 0.25 * step * enc_fc;
        clear_hits();
        for (int trial = 0; trial < trials; trial++) begin
          lane[0].channel.inject(charge + enc_fc * $dist_normal(seed, 0, 1000) / 1000.0);
          #(spacing_ns);
        end
        $fdisplay(file, "%.6f %0d %0d %.6f", charge, fired[0], trials, lane[0].channel.threshold_fc);
      end
    end else if (record == "trim") begin
      // every channel draws its offset, then searches its code bit by bit from the top; a hit
      // at the target charge means the threshold is low, so the bit is kept where a higher code
      // raises the threshold
      rising = lane[0].channel.trim_unit_mv < 0.0;
      foreach (offsets[index]) offsets[index] = sigma_fc * $dist_normal(seed, 0, 1000) / 1000.0;
      ->apply_offsets;
      #1;
      read_thresholds();
      foreach (untrimmed[index]) untrimmed[index] = thresholds[index];
      foreach (trim[index]) trim[index] = 5'd0;
      for (int bit_index = 4; bit_index >= 0; bit_index--) begin
        foreach (trim[index]) trim[index][bit_index] = 1'b1;
        #(spacing_ns);
        clear_hits();
        inject_every(target_fc);
        #(spacing_ns);
        foreach (trim[index]) if ((fired[index] > 0) != rising) trim[index][bit_index] = 1'b0;
      end
      read_thresholds();
      $fdisplay(file, "channel offset untrimmed code trimmed");
      foreach (trim[index])
        $fdisplay(file, "%0d %.6f %.6f %0d %.6f", index, offsets[index], untrimmed[index], trim[index], thresholds[index]);
    end else begin
      $fatal(1, "record_bench: unknown record %s", record);
    end

    $fclose(file);
    $finish;
  end

endmodule
