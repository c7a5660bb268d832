// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

  parameter realtime PERIOD = 25.0;

  localparam int CLAMP_ON   = 31;
  localparam int FLIP_OFF   = 32;
  localparam int FLIP_ON    = 33;
  localparam int RELEASE    = 43;
  localparam int SERVO_WAIT = 800;
  localparam int SETTLE     = 400;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic disc = 1'b0;
  logic hold, clamp, flip_p1, flip_p2, servo_hold, hit;

  int  passed, failed;
  int  cycle;
  int  since_release;
  int  suppressed, reported;
  int  unknown_samples, overlaps;
  bit  watching;
  bit  phase_p2;
  int  detect_cycle;
  real clamp_on_time, flip_time, release_time;

  // Disc edge cases
  realtime offsets[7]    = '{0.4, 4.0, 9.0, 12.8, 16.0, 21.0, 24.6};
  // Detections from the pulse bench at vref - 22.5 mV: 2,760 and 1,100 e- at slow_hot,
  // 1,100 e- with 6 mV more threshold there, and 2,200 e- at typ
  realtime disc_delay[4] = '{422.0, 684.0, 792.0, 374.0};
  realtime peak_delay[4] = '{1227.0, 1227.0, 1227.0, 1010.0};

  sequencer #(
    .CLAMP_ON(CLAMP_ON), .FLIP_OFF(FLIP_OFF), .FLIP_ON(FLIP_ON),
    .RELEASE(RELEASE), .SERVO_WAIT(SERVO_WAIT), .SETTLE(SETTLE)
  ) dut (.*);

  // Clock and cycle count
  always #(PERIOD / 2) clk = !clk;
  always @(posedge clk) cycle <= cycle + 1;

  // Count edges since reset release
  always @(posedge clk or negedge rst_n)
    if (!rst_n) since_release <= 0;
    else since_release <= since_release + 1;

  // Watch for unknown outputs
  always @(negedge clk)
    if (watching && (^{hold, clamp, flip_p1, flip_p2, servo_hold, hit} === 1'bx))
      unknown_samples++;

  // Watch for phase overlap
  always @(flip_p1 or flip_p2)
    if (rst_n === 1'b1 && flip_p1 === 1'b1 && flip_p2 === 1'b1)
      overlaps++;

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
      $display("  pass  %s", name);
    end else begin
      failed++;
      $display("  FAIL  %s (at %0.3f ns)", name, $realtime);
    end
  endtask

  function automatic bit outputs_known();
    return (^{hold, clamp, flip_p1, flip_p2, servo_hold, hit}) !== 1'bx;
  endfunction

  function automatic bit idle_levels(input bit on_p2);
    return {hold, clamp, flip_p1, flip_p2, servo_hold, hit} === {2'b00, !on_p2, on_p2, 2'b00};
  endfunction

  function automatic bit released_levels(input bit on_p2);
    return {hold, clamp, flip_p1, flip_p2, servo_hold, hit} === {2'b00, !on_p2, on_p2, 2'b10};
  endfunction

  function automatic bit reset_levels();
    return {hold, clamp, flip_p1, flip_p2, servo_hold, hit} === 6'b111110;
  endfunction

  // Wait for the negative edge after posedge number n
  task automatic wait_cycle(input int n);
    while (cycle < n) @(negedge clk);
  endtask

  // Follow one hit from its disc edge to one cycle past release
  task automatic follow_hit(input string label, input realtime edge_time,
                            input int drop_at, input int rise_again, input int drop_again);
    realtime first_edge, detect_edge;
    bit      old_p2, hit_ok, hold_ok, clamp_ok, flip_ok, servo_ok;
    bit      expect_p1, expect_p2, report;
    int      first_bad;

    // Raise disc
    #(edge_time - $realtime);
    disc = 1'b1;
    $display("%s: disc rises at %0.3f ns", label, $realtime);

    // Expect no detection on the first edge
    @(posedge clk);
    first_edge = $realtime;
    @(negedge clk);
    check({label, ": no detection on the first edge"}, hold === 1'b0 && hit === 1'b0);

    // Expect detection on the second edge
    @(posedge clk);
    detect_edge = $realtime;
    check({label, ": detection one to two cycles after the edge"},
          detect_edge - edge_time > PERIOD && detect_edge - edge_time <= 2 * PERIOD);

    old_p2 = phase_p2;
    {hit_ok, hold_ok, clamp_ok, flip_ok, servo_ok} = '1;
    first_bad = -1;
    for (int k = 0; k <= RELEASE + 1; k++) begin
      @(negedge clk);
      if (k == 0) begin
        detect_cycle = cycle;
        report = since_release > SETTLE;
      end

      // Compare with the expected levels
      expect_p1 = (k < FLIP_OFF) ? !old_p2 : (k < FLIP_ON) ? 1'b0 : old_p2;
      expect_p2 = (k < FLIP_OFF) ? old_p2 : (k < FLIP_ON) ? 1'b0 : !old_p2;
      if (hit !== (k == 0 && report)) hit_ok = 1'b0;
      if (hold !== (k < RELEASE)) hold_ok = 1'b0;
      if (clamp !== (k >= CLAMP_ON && k < RELEASE)) clamp_ok = 1'b0;
      if (flip_p1 !== expect_p1 || flip_p2 !== expect_p2) flip_ok = 1'b0;
      if (servo_hold !== 1'b1) servo_ok = 1'b0;
      if (first_bad < 0 && !(hit_ok && hold_ok && clamp_ok && flip_ok && servo_ok))
        first_bad = k;

      // Drive disc
      if (k == drop_at) #3 disc = 1'b0;
      if (k == rise_again) #3 disc = 1'b1;
      if (k == drop_again) #3 disc = 1'b0;
    end
    phase_p2 = !old_p2;

    clamp_on_time = detect_edge + CLAMP_ON * PERIOD;
    flip_time     = detect_edge + FLIP_ON * PERIOD;
    release_time  = detect_edge + RELEASE * PERIOD;
    $display("%s: detection %0.1f ns after the edge, clamp %0.1f, flip %0.1f, release %0.1f ns, phase now p%0d",
             label, detect_edge - edge_time, clamp_on_time, flip_time, release_time, phase_p2 + 1);
    if (first_bad >= 0)
      $display("%s: first mismatch at count %0d", label, first_bad);
    if (report) reported++;
    else suppressed++;
    check({label, report ? ": one hit pulse at detection" : ": no hit pulse while settling"}, hit_ok);
    check({label, ": hold from detection to release"}, hold_ok);
    check({label, ": clamp from CLAMP_ON to RELEASE"}, clamp_ok);
    check({label, ": phases open at FLIP_OFF, swap at FLIP_ON"}, flip_ok);
    check({label, ": servo_hold through the sequence"}, servo_ok);
  endtask

  // Expect no detection for a number of cycles
  task automatic expect_quiet(input string label, input int cycles);
    bit quiet;
    quiet = 1'b1;
    repeat (cycles) begin
      @(negedge clk);
      if (hit !== 1'b0 || hold !== 1'b0) quiet = 1'b0;
    end
    check({label, ": no detection"}, quiet);
  endtask

  // Expect servo_hold to fall exactly SERVO_WAIT cycles after a flip
  task automatic expect_servo_fall(input string label, input int flip_cycle);
    wait_cycle(flip_cycle + SERVO_WAIT - 1);
    check({label, ": servo_hold high one cycle before timeout"}, servo_hold === 1'b1);
    @(negedge clk);
    check({label, ": servo_hold low at timeout"}, servo_hold === 1'b0);
  endtask

  initial begin
    realtime hit_time, next_hit;
    int      flip_cycle;

    $display("Sequencer testbench");

    // Apply reset
    $display("Reset");
    #5 rst_n = 1'b0;
    #1 check("reset levels without a clock", reset_levels());
    check("outputs known in reset", outputs_known());
    repeat (3) @(negedge clk);
    check("reset levels held over clock edges", reset_levels());
    watching = 1'b1;

    // Release reset between edges
    #4.3 rst_n = 1'b1;
    #0.5 check("idle with p1 on right after release", idle_levels(1'b0));
    check("outputs known after release", outputs_known());
    repeat (4) @(negedge clk);
    check("idle held over clock edges", idle_levels(1'b0));

    // Sequence a hit while settling, then wait the settling out
    $display("Settling after reset");
    follow_hit("hit while settling", $realtime + 8.0, 12, -1, -1);
    expect_servo_fall("hit while settling", detect_cycle + FLIP_ON);
    check("settling over by the servo timeout", since_release > SETTLE);

    // Sweep the disc edge over the clock period
    $display("Clock phase sweep");
    foreach (offsets[i]) begin
      @(posedge clk);
      follow_hit($sformatf("phase %0.1f ns", offsets[i]), $realtime + offsets[i], 12, -1, -1);
      repeat (3) @(negedge clk);
      check($sformatf("phase %0.1f ns: released with servo held", offsets[i]), released_levels(phase_p2));
    end

    // Hit timing cases at 2 us spacing
    $display("Hit timing cases");
    @(posedge clk);
    hit_time = $realtime + 7.7;
    foreach (disc_delay[i]) begin
      next_hit = hit_time + 2000.0;
      follow_hit($sformatf("disc %0.0f ns after hit", disc_delay[i]), hit_time + disc_delay[i], 16, -1, -1);
      $display("disc %0.0f ns after hit: clamp on %0.1f ns, release %0.1f ns after the hit",
               disc_delay[i], clamp_on_time - hit_time, release_time - hit_time);
      check($sformatf("disc %0.0f ns after hit: clamp after the peak", disc_delay[i]),
            clamp_on_time - hit_time > peak_delay[i]);
      check($sformatf("disc %0.0f ns after hit: release before the next hit", disc_delay[i]),
            release_time < next_hit);
      hit_time = next_hit;
    end

    // Retrigger while busy
    $display("Edges while busy");
    #500;
    follow_hit("second edge while busy", $realtime + 11.0, 10, 20, 30);
    expect_quiet("second edge while busy", 20);

    // Hold disc high through release
    follow_hit("disc high through release", $realtime + 3.0, 10, 25, -1);
    expect_quiet("disc high through release", 40);
    #3 disc = 1'b0;
    $display("disc falls at %0.3f ns", $realtime);
    repeat (4) @(negedge clk);
    follow_hit("re-armed after disc low", $realtime + 6.0, -1, -1, -1);
    expect_quiet("disc never falls", 40);
    #3 disc = 1'b0;
    repeat (4) @(negedge clk);
    follow_hit("re-armed again", $realtime + 18.0, 8, -1, -1);

    // Time the servo hold-off
    $display("Servo hold-off");
    flip_cycle = detect_cycle + FLIP_ON;
    expect_servo_fall("single flip", flip_cycle);
    expect_quiet("after servo timeout", 10);

    // Retrigger by a later flip
    follow_hit("hit 10 us after flip", $realtime + 5.0, 12, -1, -1);
    flip_cycle = detect_cycle + FLIP_ON;
    wait_cycle(flip_cycle + 400);
    follow_hit("second hit 10 us after flip", $realtime + 5.0, 12, -1, -1);
    wait_cycle(flip_cycle + SERVO_WAIT);
    check("first timeout passed with servo_hold high", servo_hold === 1'b1);
    flip_cycle = detect_cycle + FLIP_ON;

    // Let the timeout fall inside the next sequence
    wait_cycle(flip_cycle + SERVO_WAIT - 7);
    follow_hit("hit across the timeout", $realtime + 3.0, 12, -1, -1);
    check("hit across the timeout: detected before timeout", detect_cycle == flip_cycle + SERVO_WAIT - 5);
    flip_cycle = detect_cycle + FLIP_ON;

    // Detect on the timeout edge itself
    wait_cycle(flip_cycle + SERVO_WAIT - 2);
    follow_hit("hit on the timeout edge", $realtime + 3.0, 12, -1, -1);
    check("hit on the timeout edge: detected on the timeout edge", detect_cycle == flip_cycle + SERVO_WAIT);
    flip_cycle = detect_cycle + FLIP_ON;
    expect_servo_fall("last flip", flip_cycle);

    // Reset in the middle of a sequence
    $display("Reset while busy");
    fork
      follow_hit("hit cut by reset", $realtime + 9.0, 12, -1, -1);
      begin
        #800;
        rst_n = 1'b0;
        #0.5 check("reset levels at once while busy", reset_levels());
        check("outputs known in reset while busy", outputs_known());
      end
    join_any
    disable fork;
    disc = 1'b0;
    repeat (5) @(negedge clk);
    check("reset levels held", reset_levels());
    #3.1 rst_n = 1'b1;
    phase_p2 = 1'b0;
    #0.5 check("idle with p1 on after release", idle_levels(1'b0));
    repeat (3) @(negedge clk);
    follow_hit("first hit after reset", $realtime + 14.0, 12, -1, -1);

    // Hold disc high across reset release
    $display("Disc high across reset");
    repeat (50) @(negedge clk);
    #2 rst_n = 1'b0;
    #5 disc = 1'b1;
    repeat (3) @(negedge clk);
    #1.7 rst_n = 1'b1;
    phase_p2 = 1'b0;
    #0.5 check("disc high at release: idle with p1 on", idle_levels(1'b0));
    expect_quiet("disc high at release", 20);
    #3 disc = 1'b0;
    repeat (4) @(negedge clk);
    follow_hit("first edge after disc fell", $realtime + 7.0, 10, -1, -1);

    // Report
    watching = 1'b0;
    check($sformatf("hits sequenced but not reported while settling (%0d)", suppressed), suppressed > 0);
    check($sformatf("hits reported once settled (%0d)", reported), reported > 0);
    check($sformatf("no unknown output after reset (%0d samples)", unknown_samples), unknown_samples == 0);
    check($sformatf("phases never overlap (%0d overlaps)", overlaps), overlaps == 0);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "sequencer testbench failed");
    $finish;
  end

endmodule
