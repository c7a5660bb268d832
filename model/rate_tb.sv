// Counting-rate record testbench

`timescale 1ns / 1ps

module rate_tb;

  localparam real PERIOD  = 25.0;
  localparam real RESET   = 6000.0;
  localparam real SETTLED = 330000.0;   // the sequencer's 300 us settle count and a margin
  localparam real SAMPLE  = 20.0;
  localparam int  HITS    = 16384;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic disc;
  logic hold, clamp, flip_p1, flip_p2, servo_hold, hit, settle;

  // Beam
  int  seed = 1;
  real rate_kcps = 500.0;
  real duration_us = 10000.0;
  real low_e = 1100.0;
  real high_e = 2760.0;

  // Injected hits and what the channel made of them
  real hit_time[HITS];
  real hit_charge[HITS];
  real hit_base[HITS];
  real hit_low[HITS];
  bit  hit_counted[HITS];
  int  injected = 0;
  int  counted = 0;
  int  false_counts = 0;
  real csa_lowest = 0.0;
  real csa_highest = 0.0;
  longint state;

  `include "record_harness.svh"

  // Reset, settle, then the beam
  initial begin
    real next;
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("rate_kcps=%f", rate_kcps));
    void'($value$plusargs("duration_us=%f", duration_us));
    state = 64'(seed);
    #(RESET) rst_n = 1'b1;
    #(SETTLED - RESET);
    next = $realtime;
    while (next < SETTLED + duration_us * 1e3 && injected < HITS) begin
      next = next - $ln(uniform()) * 1e6 / rate_kcps;
      #(next - $realtime);
      hit_time[injected]   = $realtime;
      hit_charge[injected] = low_e + (high_e - low_e) * uniform();
      hit_base[injected]   = channel.out_v - channel.vbl_v;
      hit_low[injected]    = 0.0;
      channel.hit(hit_charge[injected]);
      injected = injected + 1;
    end
    #(5000.0);
    report();
    $finish;
  end

  // Follow each pulse to its lowest point for 1.6 us
  initial begin
    #(SETTLED);
    forever begin
      #(SAMPLE);
      if (injected > 0 && $realtime - hit_time[injected - 1] < 1600.0)
        if (channel.out_v - channel.vbl_v - hit_base[injected - 1] < hit_low[injected - 1])
          hit_low[injected - 1] = channel.out_v - channel.vbl_v - hit_base[injected - 1];
      if (channel.csa_out_v - channel.in_v < csa_lowest)
        csa_lowest = channel.csa_out_v - channel.in_v;
      if (channel.csa_out_v - channel.in_v > csa_highest)
        csa_highest = channel.csa_out_v - channel.in_v;
    end
  end

  // Match every counted hit to the last injected one within 2 us
  always @(posedge clk)
    if (hit && $realtime > SETTLED) begin
      counted = counted + 1;
      if (injected > 0 && $realtime - hit_time[injected - 1] < 2000.0)
        hit_counted[injected - 1] = 1'b1;
      else
        false_counts = false_counts + 1;
    end

  // Report the figures
  task automatic report();
    int  isolated, missed, early, late;
    real gain, gain_sum, gain_square, base_sum, base_low, base_high, early_sum, late_sum;
    isolated = 0;
    missed = 0;
    early = 0;
    late = 0;
    gain_sum = 0.0;
    gain_square = 0.0;
    base_sum = 0.0;
    base_low = 1.0;
    base_high = -1.0;
    early_sum = 0.0;
    late_sum = 0.0;
    for (int k = 1; k + 1 < injected; k++) begin
      if (hit_time[k] - hit_time[k - 1] < 2000.0 || hit_time[k + 1] - hit_time[k] < 2000.0)
        continue;
      isolated = isolated + 1;
      if (!hit_counted[k])
        missed = missed + 1;
      gain = -hit_low[k] / hit_charge[k];
      gain_sum = gain_sum + gain;
      gain_square = gain_square + gain * gain;
      base_sum = base_sum + hit_base[k];
      if (hit_base[k] < base_low)
        base_low = hit_base[k];
      if (hit_base[k] > base_high)
        base_high = hit_base[k];
      if (hit_time[k] < SETTLED + 1e6) begin
        early = early + 1;
        early_sum = early_sum + hit_base[k];
      end
      if (hit_time[k] > SETTLED + duration_us * 1e3 - 1e6) begin
        late = late + 1;
        late_sum = late_sum + hit_base[k];
      end
    end
    $display("injected = %0d", injected);
    $display("counted = %0d", counted);
    $display("false_counts = %0d", false_counts);
    $display("isolated = %0d", isolated);
    $display("isolated_missed = %0d", missed);
    if (isolated > 1) begin
      $display("gain_uv_per_e = %.4f", gain_sum / isolated * 1e6);
      $display("peak_spread_pct = %.4f",
               $sqrt(gain_square / isolated - (gain_sum / isolated) ** 2) / (gain_sum / isolated) * 100.0);
      $display("baseline_mean_mv = %.4f", base_sum / isolated * 1e3);
      $display("baseline_low_mv = %.4f", base_low * 1e3);
      $display("baseline_high_mv = %.4f", base_high * 1e3);
    end
    if (early > 0 && late > 0)
      $display("baseline_walk_mv = %.4f", (late_sum / late - early_sum / early) * 1e3);
    $display("csa_lowest_mv = %.3f", csa_lowest * 1e3);
    $display("csa_highest_mv = %.3f", csa_highest * 1e3);
    $display("sink_pa = %.3f", channel.sink_pa);
  endtask

endmodule
