// Model pulse testbench

`timescale 1ns / 1ps

module pulse_tb;

  // Line timing of the transistor run, in ns
  localparam real RELEASE = 1000.0;
  localparam real FAST    = 30000.0;
  localparam real HOLD    = 300500.0;
  localparam real HIT     = 301000.0;

  logic rst_n = 1'b0;
  logic hold = 1'b0;
  logic clamp = 1'b0;
  logic flip_p1 = 1'b1;
  logic flip_p2 = 1'b0;
  logic servo_hold = 1'b0;
  logic settle = 1'b1;
  logic disc;

  real electrons = 2200.0;
  real shp_sum, out_sum, csa_sum, gap_early, gap_late;
  real shp_low, out_low, shp_low_at, csa_after;
  int  samples;

  channel_model dut (.*);

  // Drive the static lines
  initial begin
    void'($value$plusargs("electrons=%f", electrons));
    #(RELEASE) rst_n = 1'b1;
    #(FAST) settle = 1'b0;
    #(HOLD - RELEASE - FAST) servo_hold = 1'b1;
    #(HIT - HOLD) dut.hit(electrons);
  end

  // Measure the baselines, the pulse and the CSA step
  initial begin
    #(295000.0);
    gap_early = dut.csa_out_v - dut.in_v;
    #(5000.0);
    gap_late = dut.csa_out_v - dut.in_v;
    shp_sum = 0.0;
    out_sum = 0.0;
    csa_sum = 0.0;
    samples = 0;
    repeat (99) begin
      shp_sum = shp_sum + dut.shp_out_v;
      out_sum = out_sum + dut.out_v;
      csa_sum = csa_sum + dut.csa_out_v;
      samples = samples + 1;
      #(10.0);
    end
    #(HIT - 300990.0);
    shp_low = 10.0;
    out_low = 10.0;
    csa_after = 0.0;
    repeat (4000) begin
      #(1.0);
      if (dut.shp_out_v < shp_low) begin
        shp_low = dut.shp_out_v;
        shp_low_at = $realtime;
      end
      if (dut.out_v < out_low)
        out_low = dut.out_v;
      if ($realtime > HIT + 200.0 && $realtime <= HIT + 400.0)
        csa_after = csa_after + dut.csa_out_v / 200.0;
    end

    // Report the figures
    $display("model_gap_mv = %.4f", gap_late * 1e3);
    $display("model_gap_drift_mv = %.4f", (gap_late - gap_early) * 1e3);
    $display("model_shaper_peak_mv = %.4f", (shp_sum / samples - shp_low) * 1e3);
    $display("model_shaper_peaking_us = %.4f", (shp_low_at - HIT) * 1e-3);
    $display("model_out_peak_mv = %.4f", (out_sum / samples - out_low) * 1e3);
    $display("model_csa_step_mv = %.4f", (csa_sum / samples - csa_after) * 1e3);
    $finish;
  end

endmodule
