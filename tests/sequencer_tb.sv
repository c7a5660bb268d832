// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

  parameter realtime PERIOD = 25.0;

  localparam int CLAMP_ON   = 31;
  localparam int FLIP_OFF   = 32;
  localparam int FLIP_ON    = 33;
  localparam int RELEASE    = 43;
  localparam int SERVO_WAIT = 800;
  localparam int FAST       = 200;
  localparam int SETTLE     = 400;

  // Defaults of the RTL
  localparam int FAST_DEFAULT   = 1200;
  localparam int SETTLE_DEFAULT = 12000;

  // Reset release phases over one period
  localparam int PHASES = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic disc = 1'b0;
  logic hold, clamp, flip_p1, flip_p2, servo_hold, hit, settle;

  // Second sequencer with the default counts
  logic rst_n_d = 1'b1;
  logic disc_d = 1'b0;
  logic hold_d, clamp_d, flip_p1_d, flip_p2_d, servo_hold_d, hit_d, settle_d;

  int  passed, failed;
  int  cycle;
  int  since_rise, since_sync;
  int  suppressed, reported;
  int  unknown_samples, overlaps, settle_errors, early_hits;
  bit  watching;
  bit  release_known = 1'b1;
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
    .RELEASE(RELEASE), .SERVO_WAIT(SERVO_WAIT), .FAST(FAST), .SETTLE(SETTLE)
  ) dut (.*);

  sequencer dut_default (
    .clk, .rst_n(rst_n_d), .disc(disc_d),
    .hold(hold_d), .clamp(clamp_d), .flip_p1(flip_p1_d), .flip_p2(flip_p2_d),
    .servo_hold(servo_hold_d), .hit(hit_d), .settle(settle_d)
  );

  // Clock and cycle count
  always #(PERIOD / 2) clk = !clk;
  always @(posedge clk) cycle <= cycle + 1;

  // Count edges since rst_n rose
  // The synchronised release is the second edge; since_sync counts edges after it.
  always @(posedge clk or negedge rst_n)
    if (!rst_n) since_rise <= 0;
    else since_rise <= since_rise + 1;
  assign since_sync = since_rise - 2;

  // Watch for unknown outputs
  always @(negedge clk)
    if (watching && (^{hold, clamp, flip_p1, flip_p2, servo_hold, hit, settle,
                       hold_d, clamp_d, flip_p1_d, flip_p2_d, servo_hold_d, hit_d, settle_d} === 1'bx))
      unknown_samples++;

  // Watch settle and hit against the edge count
  // settle is high in reset and for FAST edges after the synchronised release;
  // hit stays low for SETTLE edges after it.
  always @(negedge clk)
    if (watching && release_known) begin
      if (settle !== (rst_n === 1'b0 || since_sync < FAST)) settle_errors++;
      if (hit === 1'b1 && (rst_n !== 1'b1 || since_sync <= SETTLE)) early_hits++;
    end

  // Watch for phase overlap
  always @(flip_p1 or flip_p2 or flip_p1_d or flip_p2_d)
    if ((rst_n === 1'b1 && flip_p1 === 1'b1 && flip_p2 === 1'b1) ||
        (rst_n_d === 1'b1 && flip_p1_d === 1'b1 && flip_p2_d === 1'b1))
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
    return (^{hold, clamp, flip_p1, flip_p2, servo_hold, hit, settle}) !== 1'bx;
  endfunction

  function automatic bit idle_levels(input bit on_p2);
    return {hold, clamp, flip_p1, flip_p2, servo_hold, hit} === {2'b00, !on_p2, on_p2, 2'b00};
  endfunction

  function automatic bit released_levels(input bit on_p2);
    return {hold, clamp, flip_p1, flip_p2, servo_hold, hit} === {2'b00, !on_p2, on_p2, 2'b10};
  endfunction

  function automatic bit reset_levels();
    return {hold, clamp, flip_p1, flip_p2, servo_hold, hit, settle} === 7'b1111101;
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
    bit      expect_p1, expect_p2, report, quick;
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
        report = since_sync > SETTLE;
        quick  = since_sync + FLIP_ON <= SETTLE;
      end

      // Compare with the expected levels
      expect_p1 = (k < FLIP_OFF) ? !old_p2 : (k < FLIP_ON) ? 1'b0 : old_p2;
      expect_p2 = (k < FLIP_OFF) ? old_p2 : (k < FLIP_ON) ? 1'b0 : !old_p2;
      if (hit !== (k == 0 && report)) hit_ok = 1'b0;
      if (hold !== (k < RELEASE)) hold_ok = 1'b0;
      if (clamp !== (k >= CLAMP_ON && k < RELEASE)) clamp_ok = 1'b0;
      if (flip_p1 !== expect_p1 || flip_p2 !== expect_p2) flip_ok = 1'b0;
      if (servo_hold !== (k < RELEASE || !quick)) servo_ok = 1'b0;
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
    check({label, quick ? ": servo_hold until release while settling" : ": servo_hold through the sequence"}, servo_ok);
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

  // Release reset at one phase of the clock, then time settle and the first hit
  // The release comes offset after edge p0, so the synchronised release is edge
  // p0 + 2 (p0 + 1 or p0 + 2 for a release on the edge itself). settle must fall
  // FAST edges after it, and a detection SETTLE + late edges after it must give a
  // hit only if late is 1. on_default picks the sequencer with the default counts.
  task automatic release_phase(input string label, input bit on_default, input realtime offset,
                               input bit late);
    int    fast, settle_cycles, p0, fall, s_edge, target;
    string outcome;
    bit  in_reset, right_after, known, level_ok, sync_ok, fall_ok, detect_ok, hit_ok;

    fast          = on_default ? FAST_DEFAULT : FAST;
    settle_cycles = on_default ? SETTLE_DEFAULT : SETTLE;

    // Assert reset, asynchronously
    @(negedge clk);
    #3;
    if (on_default) rst_n_d = 1'b0;
    else rst_n = 1'b0;
    release_known = (offset > 0.0);
    #1;
    in_reset = on_default ? ({hold_d, clamp_d, flip_p1_d, flip_p2_d, servo_hold_d, hit_d, settle_d} === 7'b1111101)
                          : reset_levels();
    repeat (3) @(negedge clk);
    if (on_default)
      in_reset &= {hold_d, clamp_d, flip_p1_d, flip_p2_d, servo_hold_d, hit_d, settle_d} === 7'b1111101;
    else
      in_reset &= reset_levels();

    // Release at the phase
    p0 = cycle + 1;
    @(posedge clk);
    if (offset > 0.0) #(offset);
    if (on_default) rst_n_d = 1'b1;
    else rst_n = 1'b1;
    #(PERIOD / 50);
    right_after = on_default
      ? {hold_d, clamp_d, flip_p1_d, flip_p2_d, servo_hold_d, hit_d, settle_d} === 7'b0010001
      : {hold, clamp, flip_p1, flip_p2, servo_hold, hit, settle} === 7'b0010001;

    // Find the edge on which settle falls
    fall = -1;
    known = 1'b1;
    level_ok = 1'b1;
    while (fall < 0 && cycle < p0 + fast + 10) begin
      @(negedge clk);
      if (on_default) begin
        if (^{hold_d, clamp_d, flip_p1_d, flip_p2_d, servo_hold_d, hit_d, settle_d} === 1'bx) known = 1'b0;
        if ({hold_d, clamp_d, flip_p1_d, flip_p2_d, servo_hold_d, hit_d} !== 6'b001000) level_ok = 1'b0;
        if (settle_d === 1'b0) fall = cycle;
      end else begin
        if (!outputs_known()) known = 1'b0;
        if (!idle_levels(1'b0)) level_ok = 1'b0;
        if (settle === 1'b0) fall = cycle;
      end
    end
    s_edge  = fall - fast;
    sync_ok = (s_edge == p0 + 2) || (offset == 0.0 && s_edge == p0 + 1);
    fall_ok = fall >= 0 && sync_ok;

    // Detect SETTLE + late edges after the synchronised release
    target = s_edge + settle_cycles + late;
    wait_cycle(target - 2);
    #(PERIOD / 10);
    if (on_default) disc_d = 1'b1;
    else disc = 1'b1;
    @(negedge clk);
    detect_ok = on_default ? hold_d === 1'b0 : hold === 1'b0;
    hit_ok    = on_default ? hit_d === 1'b0 : hit === 1'b0;
    @(negedge clk);
    detect_ok &= on_default ? hold_d === 1'b1 : hold === 1'b1;
    hit_ok    &= on_default ? hit_d === late : hit === late;
    if (!on_default) begin
      if (late) reported++;
      else suppressed++;
    end
    @(negedge clk);
    hit_ok &= on_default ? hit_d === 1'b0 : hit === 1'b0;
    #(PERIOD / 10);
    if (on_default) disc_d = 1'b0;
    else disc = 1'b0;
    repeat (RELEASE + 4) @(negedge clk);
    known &= on_default ? (^{hold_d, clamp_d, flip_p1_d, flip_p2_d, servo_hold_d, hit_d, settle_d} !== 1'bx)
                        : outputs_known();

    if (!(in_reset && right_after && fall_ok && detect_ok && hit_ok && known && level_ok))
      $display("%s: reset %0b, right after %0b, settle falls %0d edges after p0 (%0d), detection %0b, hit %0b, known %0b, idle %0b",
               label, in_reset, right_after, fall - p0, fast + 2, detect_ok, hit_ok, known, level_ok);
    outcome = late ? "first hit" : "no hit";
    check($sformatf("%s: reset levels, settle for %0d edges after the synchronised release, %s on edge %0d",
                    label, fast, outcome, settle_cycles + late),
          in_reset && right_after && fall_ok && detect_ok && hit_ok && known && level_ok);
    release_known = 1'b1;
  endtask

  initial begin
    realtime hit_time, next_hit;
    int      flip_cycle;

    $display("Sequencer testbench");

    // Apply reset
    $display("Reset");
    #5;
    rst_n = 1'b0;
    rst_n_d = 1'b0;
    #1 check("reset levels without a clock, settle high", reset_levels());
    check("outputs known in reset", outputs_known());
    repeat (3) @(negedge clk);
    check("reset levels held over clock edges", reset_levels());
    watching = 1'b1;

    // Release reset between edges
    #4.3 rst_n = 1'b1;
    #0.5 check("idle with p1 on right after release", idle_levels(1'b0));
    check("settle high right after release", settle === 1'b1);
    check("outputs known after release", outputs_known());
    repeat (4) @(negedge clk);
    check("idle held over clock edges", idle_levels(1'b0));

    // Ignore disc while settle is high
    $display("Fast settle phase");
    disc = 1'b1;
    repeat (6) @(negedge clk);
    check("disc ignored while settle is high", settle === 1'b1 && hold === 1'b0 && clamp === 1'b0 && servo_hold === 1'b0);
    disc = 1'b0;
    while (settle === 1'b1) @(negedge clk);
    repeat (4) @(negedge clk);

    // Sequence a hit while settling, then wait the settling out
    $display("Settling after reset");
    follow_hit("hit while settling", $realtime + 8.0, 12, -1, -1);
    repeat (20) @(negedge clk);
    check("hit while settling: servo free after release", servo_hold === 1'b0);
    while (since_sync <= SETTLE) @(negedge clk);
    check("settle low once settled", settle === 1'b0);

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
    // The sequencer arms once settle has fallen, FAST edges after the synchronised release.
    while (settle === 1'b1) @(negedge clk);
    repeat (2) @(negedge clk);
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
    while (settle === 1'b1) @(negedge clk);
    repeat (2) @(negedge clk);
    follow_hit("first edge after disc fell", $realtime + 7.0, 10, -1, -1);

    // Release reset at every phase of the clock
    $display("Reset release phase sweep");
    for (int i = 0; i < PHASES; i++)
      for (int late = 0; late < 2; late++)
        release_phase($sformatf("release %0.2f ns after an edge", i * PERIOD / PHASES),
                      1'b0, i * PERIOD / PHASES, late[0]);

    // The default counts
    $display("Default counts");
    for (int late = 0; late < 2; late++)
      release_phase("default counts", 1'b1, 0.37 * PERIOD, late[0]);

    // Report
    watching = 1'b0;
    check($sformatf("hits sequenced but not reported while settling (%0d)", suppressed), suppressed > 0);
    check($sformatf("hits reported once settled (%0d)", reported), reported > 0);
    check($sformatf("no unknown output after reset (%0d samples)", unknown_samples), unknown_samples == 0);
    check($sformatf("settle high in reset and for FAST edges after (%0d mismatches)", settle_errors), settle_errors == 0);
    check($sformatf("no hit for SETTLE edges after reset (%0d early hits)", early_hits), early_hits == 0);
    check($sformatf("phases never overlap outside reset (%0d overlaps)", overlaps), overlaps == 0);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "sequencer testbench failed");
    $finish;
  end

endmodule

// Sequencer with settle counts to elaborate
// tests/sequencer.sh sets FAST and SETTLE and expects elaboration to fail when FAST > SETTLE.
module sequencer_counts;

  parameter int FAST   = 60;
  parameter int SETTLE = 30;

  logic clk, rst_n, disc, hold, clamp, flip_p1, flip_p2, servo_hold, hit, settle;

  sequencer #(.FAST(FAST), .SETTLE(SETTLE)) dut (.*);

endmodule
