// Sequencer reset test

`timescale 1ns / 1ps

module reset_tb;

  localparam int      FAST = 40;
  localparam int      SETTLE = 240;
  localparam realtime PERIOD = 25.0;
  localparam realtime FIRST_EDGE = 5.007;
  localparam int      SEED = 3181;
  localparam int      RESETS = 80;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic disc;
  logic hold, clamp, flip_p1, flip_p2, servo_hold, hit, settle;

  sequencer #(.FAST(FAST), .SETTLE(SETTLE)) dut (.*);

  channel_model channel (.rst_n, .hold, .clamp, .flip_p1, .flip_p2, .servo_hold, .settle, .disc);

  int   seed = SEED;
  bit   watching;
  int   samples, reset_unknowns;
  logic [6:0] lines;
  logic [6:0] unknown_lines;
  string      line_names[7] = '{"settle", "hit", "servo_hold", "flip_p2", "flip_p1", "clamp", "hold"};

  assign lines = {hold, clamp, flip_p1, flip_p2, servo_hold, hit, settle};

  `include "bench_clock.svh"

  // Mark every output that is X or Z
  task automatic sample();
    if (!watching) return;
    samples++;
    for (int i = 0; i < 7; i++)
      if (lines[i] !== 1'b0 && lines[i] !== 1'b1) unknown_lines[i] = 1'b1;
  endtask

  always @(negedge clk) sample();

  always @(posedge clk) begin
    #0.1;
    sample();
  end

  always @(rst_n) begin
    #0.01;
    sample();
  end

  // Set every flop of the sequencer to X
  // The state enum is forced bit by bit, since it takes no untyped X.
  task automatic make_unknown();
    force dut.rst_meta = 1'bx;
    force dut.rst_sync = 1'bx;
    force dut.disc_meta = 1'bx;
    force dut.disc_sync = 1'bx;
    force dut.mode[0] = 1'bx;
    force dut.mode[1] = 1'bx;
    force dut.count = 'x;
    force dut.servo_count = 'x;
    force dut.settle_count = 'x;
    force dut.phase_p2 = 1'bx;
    force dut.hold_q = 1'bx;
    force dut.clamp_q = 1'bx;
    force dut.flip_p1_q = 1'bx;
    force dut.flip_p2_q = 1'bx;
    force dut.servo_hold_q = 1'bx;
    force dut.settle_q = 1'bx;
    force dut.hit = 1'bx;
    #0.001;
    release dut.rst_meta;
    release dut.rst_sync;
    release dut.disc_meta;
    release dut.disc_sync;
    release dut.mode[0];
    release dut.mode[1];
    release dut.count;
    release dut.servo_count;
    release dut.settle_count;
    release dut.phase_p2;
    release dut.hold_q;
    release dut.clamp_q;
    release dut.flip_p1_q;
    release dut.flip_p2_q;
    release dut.servo_hold_q;
    release dut.settle_q;
    release dut.hit;
  endtask

  // Close the watch of one reset and add its unknown lines
  task automatic close_watch(input int number);
    int unknown;
    unknown = 0;
    for (int i = 0; i < 7; i++)
      if (unknown_lines[i]) begin
        unknown++;
        $display("reset %0d: %s unknown after reset", number, line_names[i]);
      end
    reset_unknowns += unknown;
    watching = 1'b0;
  endtask

  // Assert reset now and watch the lines from then on
  task automatic assert_reset();
    rst_n = 1'b0;
    unknown_lines = '0;
    #0.001;
    watching = 1'b1;
  endtask

  // Release reset at a random point, now and then on a clock edge
  task automatic release_reset();
    #(uniform(0.2, 5.0) * PERIOD);
    if (uniform(0.0, 1.0) < 0.1) begin
      @(posedge clk);
    end
    rst_n = 1'b1;
  endtask

  // Run the channel with hits at random times and charges
  task automatic run_hits(input int cycles);
    realtime stop;
    stop = $realtime + cycles * PERIOD;
    while ($realtime < stop) begin
      #(uniform(100.0, 3000.0));
      channel.hit(uniform(0.0, 2760.0));
    end
  endtask

  initial begin
    $display("Sequencer reset test, seed %0d", SEED);

    // Start with every flop and rst_n unknown
    $display("unknown start");
    make_unknown();
    #(uniform(3.0, 6.0) * PERIOD);
    assert_reset();
    release_reset();
    run_hits(SETTLE + 100);

    // Reset at random points, half of them from an unknown state
    // Each reset is watched until the next one is asserted.
    $display("%0d resets at random points, every second one from every flop unknown", RESETS);
    for (int number = 1; number <= RESETS; number++) begin
      run_hits(int'(uniform(0.0, SETTLE + 400)));
      #(uniform(0.0, PERIOD));
      close_watch(number - 1);
      if (number % 2 == 0) make_unknown();
      assert_reset();
      release_reset();
      run_hits(SETTLE + 40);
    end
    run_hits(SETTLE);
    close_watch(RESETS);

    $display("reset test: %0d resets, %0d samples of the outputs", RESETS + 1, samples);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
