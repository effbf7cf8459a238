`timescale 1ns / 1ps

module wake_bench;

  localparam real CLOCK_NS = 25.0;
  localparam real RECORD_STEP_NS = 0.2;

  real awake_ns = 20000.0;
  real record_ns = 6500.0;
  real sleep_ns = 0.0;
  real leakage_na = 100.0;
  real train_ns[$] = '{300, 500, 700};
  real charge_fc = 2.0;
  string record_path = "model_wake.txt";

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en_ref = 1'b0;
  logic en_woken = 1'b0;
  logic [4:0] trim = 5'd16;
  logic hit_ref, hit_wake, hit_quiet, ready_ref, ready_wake, ready_quiet;
  real dpdn_ref, dpdn_wake, dpdn_quiet;

  channel_model ref_channel (
      .clk(clk), .rst_n(rst_n), .en(en_ref), .trim(trim), .leakage_na(leakage_na),
      .hit(hit_ref), .ready(ready_ref), .dp_dn(dpdn_ref)
  );
  channel_model wake_channel (
      .clk(clk), .rst_n(rst_n), .en(en_woken), .trim(trim), .leakage_na(leakage_na),
      .hit(hit_wake), .ready(ready_wake), .dp_dn(dpdn_wake)
  );
  channel_model quiet_channel (
      .clk(clk), .rst_n(rst_n), .en(en_woken), .trim(trim), .leakage_na(leakage_na),
      .hit(hit_quiet), .ready(ready_quiet), .dp_dn(dpdn_quiet)
  );

  // the clock crosses mid-rail 0.5 ns after each period starts, as the SPICE source's 1 ns edge does
  initial begin
    #0.5;
    forever begin
      clk = 1'b1;
      #(11.5);
      clk = 1'b0;
      #(CLOCK_NS - 11.5);
    end
  end

  // the current of the woken channel's charges in uA, as v(mon) of the SPICE benches
  function automatic real monitor(input real now_ns, input real origin_ns);
    real age, total;
    total = 0.0;
    foreach (train_ns[index]) begin
      age = now_ns - origin_ns - train_ns[index];
      if (age >= 0.0 && age < 1.0) total += 0.2 * charge_fc * age;
      else if (age >= 1.0 && age < 10.0) total += 0.2 * charge_fc * (10.0 - age) / 9.0;
    end
    return total;
  endfunction

  initial begin
    real origin;
    void'($value$plusargs("record=%s", record_path));
    void'($value$plusargs("awake_ns=%f", awake_ns));
    void'($value$plusargs("record_ns=%f", record_ns));
    void'($value$plusargs("sleep_ns=%f", sleep_ns));
    void'($value$plusargs("leakage_na=%f", leakage_na));
    origin = awake_ns;

    // 2 fC every 200 ns, none in the 150 ns before release 3
    for (real at = 1100.0; at + 100.0 <= record_ns; at += 200.0) train_ns.push_back(at);

    // reset, then the reference wakes at once and the others after the awake time
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    #(100.5 - 5.0);
    en_ref = 1'b1;
    if (sleep_ns > 0.0) en_woken = 1'b1;
    if (sleep_ns > 0.0) begin
      #(origin - sleep_ns - $realtime + 100.5);
      en_woken = 1'b0;
    end
    #(origin + 100.5 - $realtime);
    en_woken = 1'b1;
  end

  initial begin
    #(awake_ns);
    foreach (train_ns[index]) begin
      #(awake_ns + train_ns[index] - $realtime);
      ref_channel.inject(charge_fc);
      wake_channel.inject(charge_fc);
    end
  end

  initial begin
    int file;
    file = $fopen(record_path, "w");
    if (file == 0) $fatal(1, "wake_bench: cannot write %s", record_path);
    $fdisplay(file, "time dpdn_ref dpdn_wake dpdn_quiet mon en");
    #(awake_ns);
    while ($realtime - awake_ns <= record_ns) begin
      $fdisplay(file, "%.6e %.9e %.9e %.9e %.6e %0d", ($realtime - awake_ns) * 1e-9, dpdn_ref, dpdn_wake, dpdn_quiet,
                monitor($realtime, awake_ns), en_woken);
      #(RECORD_STEP_NS);
    end
    $fclose(file);
    $finish;
  end

endmodule
