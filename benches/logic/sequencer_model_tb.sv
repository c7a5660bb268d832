// Sequencer around the channel model

`timescale 1ns / 1ps

module sequencer_model_tb;

  // Sequence counts as the design review fixed them
  // The sequencer takes its own defaults for these, so a changed default is
  // compared against the documented count rather than against itself.
  localparam int CLAMP_ON   = 31;
  localparam int FLIP_OFF   = 32;
  localparam int FLIP_ON    = 33;
  localparam int RELEASE    = 43;
  localparam int SERVO_WAIT = 800;

  // Short settle counts for the bench
  localparam int FAST   = 40;
  localparam int SETTLE = 240;

  localparam realtime PERIOD = 25.0;
  localparam int      SEED   = 7243;
  localparam int      CYCLE_LIMIT = 200000;
  localparam int      RANDOM_HITS = 160;
  localparam int      PRINT_LIMIT = 40;

  // The first edge sits 7 ps off the nanosecond grid, so a model that steps on
  // whole nanoseconds never moves disc on a clock edge.
  localparam realtime FIRST_EDGE = 5.007;

  typedef enum {ARMED, BUSY, DISARMED} mode_type;

  logic    clk = 1'b0;
  logic    rst_n = 1'b0;
  realtime reset_change_time = 0.0;
  logic model_disc, disc;
  logic forcing = 1'b0;
  logic disc_forced = 1'b0;
  logic hold, clamp, flip_p1, flip_p2, servo_hold, hit, settle;

  // Drive disc from the model, or from the bench where a case needs a level
  // that the model cannot hold (disc stuck high, or high across reset)
  assign disc = forcing ? disc_forced : model_disc;

  sequencer #(.FAST(FAST), .SETTLE(SETTLE)) dut (.*);

  channel_model channel (
    .rst_n, .hold, .clamp, .flip_p1, .flip_p2, .servo_hold, .settle,
    .disc(model_disc)
  );

  int seed = SEED;
  int checks, failures;

  `include "bench_clock.svh"

  task automatic fail(input string message);
    failures++;
    if (failures <= PRINT_LIMIT)
      $display("failure at %0.3f ns: %s", $realtime, message);
    else if (failures == PRINT_LIMIT + 1)
      $display("further failures are counted, not printed");
  endtask

  task automatic check(input bit ok, input string message);
    checks++;
    if (!ok) fail(message);
  endtask

  // Reference sequencer

  int       edge_index;
  int       rise_edges;
  int       sync_edge = -1;
  int       detect_edge = -1;
  int       servo_fall_edge = -1;
  int       disc_low_edge = -1;
  mode_type ref_mode = DISARMED;
  bit       ref_phase_p2;
  bit       ref_flip_settling;
  logic     disc_last, disc_before;

  logic e_hold = 1'b1, e_clamp = 1'b1, e_flip_p1 = 1'b1, e_flip_p2 = 1'b1;
  logic e_servo_hold = 1'b1, e_hit = 1'b0, e_settle = 1'b1;

  task automatic reference_reset();
    {e_hold, e_clamp, e_flip_p1, e_flip_p2, e_servo_hold, e_hit, e_settle} = 7'b1111101;
    rise_edges    = 0;
    sync_edge     = -1;
    detect_edge   = -1;
    disc_low_edge = -1;
    ref_mode      = DISARMED;
    ref_phase_p2  = 1'b0;
    servo_fall_edge = -1;
  endtask

  // Step the reference by one edge after the synchronised release
  // disc_last and disc_before are disc at the two edges before this one. The
  // synchroniser's stages hold their reset level 1 until they have sampled disc.
  task automatic reference_step();
    int  since, count;
    bit  meta, synced, fast, settling, detect;

    since    = edge_index - sync_edge;
    meta     = (since >= 2) ? disc_last : 1'b1;
    synced   = (since >= 3) ? disc_before : 1'b1;
    fast     = (since - 1 < FAST);
    settling = (since - 1 < SETTLE);
    detect   = (ref_mode == ARMED) && meta && !fast;

    e_settle = (since < FAST);
    e_hit    = detect && !settling;

    // Time out the servo hold
    if (edge_index == servo_fall_edge) begin
      if (ref_mode != BUSY) e_servo_hold = 1'b0;
      servo_fall_edge = -1;
    end

    case (ref_mode)
      ARMED:
        if (detect) begin
          ref_mode     = BUSY;
          detect_edge  = edge_index;
          e_hold       = 1'b1;
          e_servo_hold = 1'b1;
        end

      BUSY: begin
        count = edge_index - detect_edge;
        if (count == CLAMP_ON) e_clamp = 1'b1;
        if (count == FLIP_OFF) {e_flip_p1, e_flip_p2} = 2'b00;
        if (count == FLIP_ON) begin
          e_flip_p1         = ref_phase_p2;
          e_flip_p2         = !ref_phase_p2;
          ref_phase_p2      = !ref_phase_p2;
          ref_flip_settling = settling;
          servo_fall_edge   = settling ? -1 : edge_index + SERVO_WAIT;
        end
        if (count == RELEASE) begin
          e_clamp = 1'b0;
          e_hold  = 1'b0;
          if (ref_flip_settling) e_servo_hold = 1'b0;
          ref_mode = synced ? DISARMED : ARMED;
        end
      end

      default:
        if (!synced) ref_mode = ARMED;
    endcase
  endtask

  // Advance the reference on every edge
  // rst_n is read before the edge, as the synchroniser's first stage reads it.
  always @(posedge clk) begin
    edge_index++;
    if (rst_n !== 1'b1) begin
      rise_edges = 0;
    end else begin
      rise_edges++;
      if (rise_edges == 2)
        sync_edge = edge_index;
      else if (rise_edges > 2)
        reference_step();
    end
    if (sync_edge >= 0 && edge_index > sync_edge && disc === 1'b0)
      disc_low_edge = edge_index;
    disc_before = disc_last;
    disc_last   = disc;
  end

  // Follow rst_n without a clock
  always @(negedge rst_n) reference_reset();

  always @(posedge rst_n)
    {e_hold, e_clamp, e_flip_p1, e_flip_p2, e_servo_hold, e_hit, e_settle} = 7'b0010001;

  // Compare every line with the reference

  logic [6:0] observed, expected;
  logic [6:0] observed_before = 7'b1111101;
  logic [6:0] expected_before = 7'b1111101;
  string      line_names[7] = '{"settle", "hit", "servo_hold", "flip_p2", "flip_p1", "clamp", "hold"};

  assign observed = {hold, clamp, flip_p1, flip_p2, servo_hold, hit, settle};
  assign expected = {e_hold, e_clamp, e_flip_p1, e_flip_p2, e_servo_hold, e_hit, e_settle};

  function automatic string state_name();
    if (rst_n !== 1'b1) return "in reset";
    if (sync_edge < 0) return "before the synchronised release";
    if (ref_mode == BUSY) return $sformatf("count %0d of a sequence", edge_index - detect_edge);
    if (ref_mode == ARMED) return $sformatf("%0d edges after the synchronised release, armed",
                                            edge_index - sync_edge);
    return $sformatf("%0d edges after the synchronised release, disarmed", edge_index - sync_edge);
  endfunction

  // Judge each edge, due or seen, once
  task automatic compare_lines();
    for (int i = 0; i < 7; i++)
      if (expected[i] !== expected_before[i] || observed[i] !== observed_before[i]) begin
        checks++;
        if (observed[i] !== expected[i])
          fail($sformatf("%s is %b where %b is due, %s", line_names[i], observed[i], expected[i],
                         state_name()));
      end
    expected_before = expected;
    observed_before = observed;
  endtask

  always @(negedge clk) compare_lines();

  always @(rst_n) begin
    #0.01;
    compare_lines();
  end

  // Promises of the timing, judged on the lines themselves

  realtime hold_rise_time = -1.0, hold_fall_time = -1.0, clamp_rise_time = -1.0;
  realtime flip_change_time = -1.0, flip_close_time = -1.0, hit_rise_time = -1.0;
  bit      flip_settling;
  int      previous_detect_edge = -1;
  int      detections, hit_pulses;

  function automatic bit same_time(input realtime a, input realtime b);
    return (a - b < 0.002) && (b - a < 0.002);
  endfunction

  function automatic bit released();
    return rst_n === 1'b1 && !same_time($realtime, reset_change_time);
  endfunction

  // Never overlap the flip phases outside reset
  always @(flip_p1 or flip_p2)
    if (released()) begin
      check(!(flip_p1 === 1'b1 && flip_p2 === 1'b1), "flip phases overlap outside reset");
      check(clamp === 1'b1 && $realtime - clamp_rise_time > PERIOD - 0.002,
            "flip phase moves without the clamp on for a cycle before");
      flip_change_time = $realtime;
    end

  // Keep both flip phases on in reset
  always @(negedge rst_n) begin
    #0.01;
    check(flip_p1 === 1'b1 && flip_p2 === 1'b1, "flip phases not both on in reset");
  end

  // Time the flip for the servo hold
  always @(posedge flip_p1 or posedge flip_p2)
    if (released()) begin
      flip_close_time = $realtime;
      flip_settling   = sync_edge >= 0 && edge_index - sync_edge <= SETTLE;
    end

  always @(posedge clamp) clamp_rise_time = $realtime;

  // Keep the clamp on until the flip has settled
  always @(negedge clamp)
    if (released())
      check($realtime - flip_change_time > (RELEASE - FLIP_ON) * PERIOD - 0.002,
            "clamp released less than RELEASE - FLIP_ON cycles after the flip");

  // Re-arm only after disc has been low
  // The detection edge samples disc high, so the low sample must come at least
  // two edges before it.
  always @(posedge hold)
    if (released()) begin
      detections++;
      check(disc_low_edge > previous_detect_edge && disc_low_edge > sync_edge &&
            disc_low_edge <= edge_index - 2,
            "detection without disc low since the last detection or reset");
      previous_detect_edge = edge_index;
      hold_rise_time = $realtime;
    end

  always @(negedge rst_n) previous_detect_edge = -1;

  // Hold for RELEASE cycles
  always @(negedge hold)
    if (released()) begin
      hold_fall_time = $realtime;
      check(same_time($realtime - hold_rise_time, RELEASE * PERIOD),
            $sformatf("hold released %0.3f ns after detection", $realtime - hold_rise_time));
    end

  // Raise servo_hold with the detection
  // Lines that move on one edge are compared a picosecond later, whatever
  // order the simulator wakes their monitors in.
  always @(posedge servo_hold)
    if (released()) begin
      #0.001;
      check(same_time($realtime - 0.001, hold_rise_time), "servo_hold rises without a detection");
    end

  // Free the servo SERVO_WAIT cycles after the last flip, or at the release while settling
  always @(negedge servo_hold)
    if (released()) begin
      #0.001;
      check(same_time($realtime - 0.001 - flip_close_time, SERVO_WAIT * PERIOD) ||
            (flip_settling && same_time($realtime - 0.001, hold_fall_time)),
            $sformatf("servo_hold falls %0.3f ns after the last flip", $realtime - 0.001 - flip_close_time));
    end

  // One hit pulse for a counted detection, none while settling
  always @(posedge hit)
    if (released()) begin
      hit_pulses++;
      hit_rise_time = $realtime;
      check(sync_edge >= 0 && edge_index - sync_edge > SETTLE, "hit pulse while settling");
      #0.001;
      check(same_time($realtime - 0.001, hold_rise_time), "hit pulse without a detection");
    end

  always @(negedge hit)
    if (released())
      check(same_time($realtime - hit_rise_time, PERIOD), "hit pulse longer or shorter than a cycle");

  // Stop a bench that hangs
  always @(posedge clk)
    if (edge_index == CYCLE_LIMIT) begin
      fail($sformatf("bench did not finish within %0d cycles", CYCLE_LIMIT));
      report();
    end

  // Stimulus

  task automatic report();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  task automatic set_reset(input logic level);
    reset_change_time = $realtime;
    rst_n = level;
  endtask

  task automatic wait_edges(input int edges);
    repeat (edges) @(posedge clk);
  endtask

  // Move to a random point inside the next clock period
  task automatic random_phase();
    @(posedge clk);
    #(uniform(0.04, 0.96) * PERIOD);
  endtask

  // Move to a random point between edge n and the next
  task automatic between_edges(input int n);
    realtime target;
    target = FIRST_EDGE + (n - 1) * PERIOD + uniform(0.04, 0.96) * PERIOD;
    if (target > $realtime)
      #(target - $realtime);
    else
      fail($sformatf("bench is already past edge %0d", n));
  endtask

  task automatic release_reset();
    random_phase();
    set_reset(1'b1);
  endtask

  // Assert reset now, hold it a few cycles and release it at a random phase
  task automatic pulse_reset();
    set_reset(1'b0);
    #(uniform(0.3, 4.0) * PERIOD);
    release_reset();
  endtask

  task automatic wait_settled();
    int limit;
    limit = edge_index + SETTLE + 20;
    while (!(sync_edge >= 0 && edge_index - sync_edge > SETTLE + 2) && edge_index < limit)
      @(negedge clk);
    check(sync_edge >= 0 && edge_index - sync_edge > SETTLE + 2, "settle count did not end");
  endtask

  // Wait for a detection, at most a number of cycles
  // It returns just after the detection edge.
  task automatic wait_detection(input int limit, output bit found);
    int first;
    first = detections;
    found = 1'b0;
    repeat (limit) begin
      @(posedge clk);
      #0.01;
      if (detections != first) begin
        found = 1'b1;
        break;
      end
    end
  endtask

  // Drive disc from the bench
  task automatic force_disc();
    disc_forced = 1'b1;
    forcing = 1'b1;
  endtask

  // Hand disc back to the model
  task automatic free_disc();
    random_phase();
    disc_forced = 1'b0;
    wait_edges(3);
    random_phase();
    forcing = 1'b0;
    wait_edges(4);
  endtask

  // Inject one hit and count the hit pulses that follow it
  task automatic counted_hit(input real electrons, input int due, input realtime gap);
    int pulses_before;
    pulses_before = hit_pulses;
    channel.hit(electrons);
    #(gap - 10.0);
    check(hit_pulses - pulses_before == due,
          $sformatf("%0.0f e- hit gave %0d hit pulses where %0d is due", electrons,
                    hit_pulses - pulses_before, due));
  endtask

  // Pile up two hits closer than the sequence
  task automatic pile_up(input realtime spacing);
    int  pulses_before;
    real first, second;
    first  = uniform(1100.0, 2760.0);
    second = uniform(1100.0, 2760.0);
    pulses_before = hit_pulses;
    channel.hit(first);
    #(spacing - 10.0);
    channel.hit(second);
    #(uniform(2500.0, 3500.0));
    check(hit_pulses - pulses_before == 1,
          $sformatf("%0.0f and %0.0f e- %0.1f ns apart gave %0d hit pulses where 1 is due",
                    first, second, spacing, hit_pulses - pulses_before));
  endtask

  // Hit during the clamp of an earlier hit
  // The second hit comes at least 8 cycles before the release, so the CSA has
  // finished its step when the shaper is released.
  task automatic hit_in_clamp();
    int  pulses_before, limit;
    real electrons;
    pulses_before = hit_pulses;
    channel.hit(uniform(1100.0, 2760.0));
    limit = edge_index + 120;
    while (clamp !== 1'b1 && edge_index < limit) @(negedge clk);
    check(clamp === 1'b1, "no clamp after a hit");
    #(uniform(0.0, (RELEASE - CLAMP_ON - 8) * PERIOD));
    electrons = uniform(1100.0, 2760.0);
    channel.hit(electrons);
    #(uniform(2500.0, 3500.0));
    check(hit_pulses - pulses_before == 1,
          $sformatf("%0.0f e- hit during the clamp gave %0d hit pulses with the first where 1 is due",
                    electrons, hit_pulses - pulses_before));
  endtask

  // Cut a sequence by reset after a number of counts
  task automatic reset_at_count(input int count);
    bit found;
    channel.hit(uniform(1100.0, 2760.0));
    wait_detection(120, found);
    check(found, $sformatf("no detection of the hit to be cut at count %0d", count));
    between_edges(detect_edge + count);
    pulse_reset();
    wait_settled();
    counted_hit(uniform(1100.0, 2760.0), 1, uniform(2000.0, 3000.0));
  endtask

  // Detect a bench edge a number of cycles from the servo timeout
  task automatic detect_near_timeout(input int offset);
    bit found;
    channel.hit(2200.0);
    wait_detection(120, found);
    check(found, "no detection of the hit that starts the servo timeout");
    between_edges(detect_edge + FLIP_ON + SERVO_WAIT + offset - 2);
    force_disc();
    wait_edges(6);
    free_disc();
    #(uniform(2000.0, 3000.0));
  endtask

  // Let a bench edge fall while busy and rise again at a count
  task automatic edge_while_busy(input int count);
    bit found;
    random_phase();
    force_disc();
    wait_detection(4, found);
    check(found, "no detection of a bench edge");
    between_edges(detect_edge + 8);
    disc_forced = 1'b0;
    between_edges(detect_edge + count - 1);
    disc_forced = 1'b1;
    wait_edges(RELEASE + 40);
    free_disc();
    #(uniform(2000.0, 3000.0));
  endtask

  initial begin
    int  pulses_before, detections_before;
    real choice;

    $display("Sequencer bench around the channel model, seed %0d", SEED);
    reference_reset();

    // Start in reset
    wait_edges(4);
    release_reset();

    // Ignore disc while settle is high
    $display("settling: disc ignored while settle is high");
    wait_edges(10);
    random_phase();
    force_disc();
    wait_edges(FAST - 30);
    free_disc();
    check(detections == 0, "detection while settle is high");

    // Sequence hits while settling, without a hit pulse
    $display("settling: hits sequenced but not reported");
    while (settle === 1'b1) @(negedge clk);
    pulses_before = hit_pulses;
    detections_before = detections;
    repeat (2) begin
      random_phase();
      channel.hit(uniform(1100.0, 2760.0));
      #(uniform(1800.0, 2200.0));
    end
    check(detections - detections_before == 2, "hits while settling were not sequenced");
    check(hit_pulses == pulses_before, "hit pulse while settling");
    wait_settled();

    // Random hits at random phases
    $display("random hits: %0d of 1,100 to 2,760 e-, below the threshold, piled up and in the clamp",
             RANDOM_HITS);
    for (int i = 0; i < RANDOM_HITS; i++) begin
      #(uniform(0.0, PERIOD));
      choice = uniform(0.0, 1.0);
      if (choice < 0.15)
        counted_hit(uniform(0.0, 350.0), 0, uniform(2000.0, 3000.0));
      else if (choice < 0.30)
        pile_up(uniform(20.0, 1000.0));
      else if (choice < 0.40)
        hit_in_clamp();
      else if (choice < 0.43)
        counted_hit(uniform(1100.0, 2760.0), 1, uniform(21000.0, 30000.0));
      else
        counted_hit(uniform(1100.0, 2760.0), 1, uniform(2000.0, 3000.0));
    end
    $display("random hits: %0d detections, %0d hit pulses so far", detections, hit_pulses);

    // Detect on and around the servo timeout
    $display("servo timeout: detections a cycle before, on and after it");
    #(uniform(21000.0, 25000.0));
    for (int offset = -1; offset <= 1; offset++)
      detect_near_timeout(offset);
    #(uniform(21000.0, 25000.0));

    // Hold disc high for longer than the servo timeout
    $display("disc stuck high");
    pulses_before = hit_pulses;
    detections_before = detections;
    random_phase();
    force_disc();
    wait_edges(SERVO_WAIT + 200);
    check(detections - detections_before == 1 && hit_pulses - pulses_before == 1,
          $sformatf("disc held high gave %0d detections where 1 is due", detections - detections_before));
    free_disc();
    counted_hit(2200.0, 1, uniform(2000.0, 3000.0));

    // Edges while busy and around the release
    $display("disc edges while busy and around the release");
    for (int count = 12; count <= RELEASE + 2; count++)
      edge_while_busy(count);

    // Reset in every state
    $display("reset while armed, with and without the servo held");
    channel.hit(2200.0);
    #(uniform(2000.0, 3000.0));
    pulse_reset();
    wait_settled();
    #(uniform(21000.0, 25000.0));
    pulse_reset();
    wait_settled();

    $display("reset at every count of a sequence");
    for (int count = 0; count <= RELEASE; count++)
      reset_at_count(count);

    $display("reset while disarmed, disc high across the release");
    random_phase();
    force_disc();
    wait_edges(RELEASE + 20);
    random_phase();
    pulse_reset();
    detections_before = detections;
    wait_edges(FAST + 40);
    check(detections == detections_before, "hit from a disc already high at reset release");
    free_disc();
    wait_settled();
    counted_hit(uniform(1100.0, 2760.0), 1, uniform(2000.0, 3000.0));

    $display("reset while settling, and before the synchronised release");
    for (int i = 0; i < 12; i++) begin
      pulse_reset();
      case (i % 4)
        0: begin
          wait_edges(int'(uniform(0.0, FAST - 2)));
          random_phase();
        end
        1: begin
          wait_edges(FAST + int'(uniform(0.0, SETTLE - FAST - 4)));
          random_phase();
        end
        2: begin
          wait_edges(FAST + 4);
          channel.hit(uniform(1100.0, 2760.0));
          wait_edges(int'(uniform(10.0, 70.0)));
          random_phase();
        end
        default: begin
          @(posedge clk);
          #(uniform(0.04, 0.96) * PERIOD);
        end
      endcase
      pulse_reset();
      wait_settled();
      counted_hit(uniform(1100.0, 2760.0), 1, uniform(2000.0, 3000.0));
    end

    $display("%0d detections, %0d hit pulses", detections, hit_pulses);
    report();
  end

endmodule
