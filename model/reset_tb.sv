// Reset record testbench

`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD  = 25.0;
  localparam real RESET   = 6000.0;
  localparam real SAMPLE  = 20.0;
  localparam real SETTLE  = 300000.0;   // the sequencer's settle count
  localparam int  HITS    = 4096;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic disc;
  logic hold, clamp, flip_p1, flip_p2, servo_hold, hit, settle;

  // Case
  int  seed = 1;
  int  under_beam = 0;
  real rate_kcps = 500.0;
  real leak_step = 2.0;

  // Beam and counts
  bit  beam = 1'b0;
  real hit_time[HITS];
  bit  hit_counted[HITS];
  int  injected = 0;
  int  false_counts = 0;
  real last_false = -1.0;
  real release_time = 0.0;
  real csa_lowest = 0.0;
  real csa_highest = 0.0;
  longint state;

  `include "record_harness.svh"

  // Poisson hits of 1,100 to 2,760 e- while the beam is on
  initial begin
    real next;
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("rate_kcps=%f", rate_kcps));
    state = 64'(seed);
    next = 0.0;
    forever begin
      next = next - $ln(uniform()) * 1e6 / rate_kcps;
      #(next - $realtime);
      if (beam && injected < HITS) begin
        hit_time[injected] = $realtime;
        channel.hit(1100.0 + 1660.0 * uniform());
        injected = injected + 1;
      end
    end
  end

  // Count hits, and call a hit false where none was injected in the 2 us before it
  always @(posedge clk)
    if (hit) begin
      if (injected > 0 && $realtime - hit_time[injected - 1] < 2000.0)
        hit_counted[injected - 1] = 1'b1;
      else begin
        false_counts = false_counts + 1;
        last_false = $realtime;
      end
    end

  // Watch the CSA's swing from the first release on
  initial begin
    #(RESET);
    forever begin
      #(SAMPLE);
      if (channel.csa_out_v - channel.in_v < csa_lowest)
        csa_lowest = channel.csa_out_v - channel.in_v;
      if (channel.csa_out_v - channel.in_v > csa_highest)
        csa_highest = channel.csa_out_v - channel.in_v;
    end
  end

  // Reset for 6 us
  task automatic pulse_reset();
    rst_n = 1'b0;
    #(RESET);
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  // Time after the release until csa_out - in and out stay within 0.2 and 0.5 mV of their
  // levels over the last 20 us of a quiet run of the given length
  task automatic ready_after(input real length, output real ready_us);
    real gap_end, out_end, last_off;
    real gaps[0:19999];
    real outs[0:19999];
    int  count;
    count = 0;
    while ($realtime - release_time < length && count < 20000) begin
      #(SAMPLE);
      gaps[count] = channel.csa_out_v - channel.in_v;
      outs[count] = channel.out_v;
      count = count + 1;
    end
    gap_end = 0.0;
    out_end = 0.0;
    for (int k = count - 1000; k < count; k++) begin
      gap_end = gap_end + gaps[k] / 1000.0;
      out_end = out_end + outs[k] / 1000.0;
    end
    last_off = 0.0;
    for (int k = 0; k < count; k++)
      if ((gaps[k] - gap_end > 0.2e-3) || (gap_end - gaps[k] > 0.2e-3) ||
          (outs[k] - out_end > 0.5e-3) || (out_end - outs[k] > 0.5e-3))
        last_off = (k + 1) * SAMPLE;
    ready_us = (last_off < length - 20000.0) ? last_off * 1e-3 : -1.0;
  endtask

  // Run the case
  initial begin
    real first_us, second_us, counting_us, beam_back;
    int  misses_after;
    void'($value$plusargs("under_beam=%d", under_beam));
    void'($value$plusargs("leak_step=%f", leak_step));

    // Power-up reset with the beam off
    pulse_reset();
    ready_after(400000.0, first_us);
    $display("powerup_ready_us = %.2f", first_us);

    if (!under_beam) begin
      // Step the leakage and reset again
      channel.leak_pa = channel.leak_pa * leak_step;
      #(20000.0);
      pulse_reset();
      ready_after(400000.0, second_us);
      $display("stepped_ready_us = %.2f", second_us);
    end else begin
      // Count for 200 us, reset under beam, pause the beam for 100 us, then count for 1 ms
      beam = 1'b1;
      #(200000.0);
      pulse_reset();
      beam = 1'b0;
      #(100000.0);
      beam_back = $realtime;
      beam = 1'b1;
      #(1000000.0);
      beam = 1'b0;
      #(5000.0);

      // Find the last injected hit, isolated by 2 us, that was missed after the pause
      counting_us = 0.0;
      misses_after = 0;
      for (int k = 1; k + 1 < injected; k++)
        if (hit_time[k] > beam_back && hit_time[k] - hit_time[k - 1] >= 2000.0 &&
            hit_time[k + 1] - hit_time[k] >= 2000.0 && !hit_counted[k]) begin
          misses_after = misses_after + 1;
          counting_us = (hit_time[k] - release_time) * 1e-3;
        end
      $display("counting_after_us = %.2f", counting_us);
      $display("missed_after_pause = %0d", misses_after);
    end
    $display("false_counts = %0d", false_counts);
    $display("last_false_us = %.2f", (last_false < 0.0) ? -1.0 : (last_false - release_time) * 1e-3);
    $display("csa_lowest_mv = %.3f", csa_lowest * 1e3);
    $display("csa_highest_mv = %.3f", csa_highest * 1e3);
    $finish;
  end

endmodule
