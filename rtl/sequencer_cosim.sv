// Sequencer co-simulation top

`timescale 1ns / 1ps

// Output vector, in this order: [hold clamp flip_p1_b flip_p2 servo_hold hit settle]
module sequencer_cosim (
  input  logic clk,
  input  logic rst_n,
  input  logic disc,
  output logic hold,
  output logic clamp,
  output logic flip_p1_b,
  output logic flip_p2,
  output logic servo_hold,
  output logic hit,
  output logic settle
);

  logic flip_p1;

  // d_cosim holds every output at 0 through the operating point, so flip_p1
  // leaves inverted and all-zero reads as the idle channel with p1 on.
  assign flip_p1_b = !flip_p1;

  // Bench counts of the 1 MHz settle clock
  // Benches start in reset and settle on a 1 MHz clock before the 39.5 MHz
  // one: settle high for 30 us, no hit reported and the servo held only
  // during a sequence for 290 us, which ends before the benches switch the
  // clock at 304 us.
  sequencer #(.FAST(30), .SETTLE(290)) core (
    .clk,
    .rst_n,
    .disc,
    .hold,
    .clamp,
    .flip_p1,
    .flip_p2,
    .servo_hold,
    .hit,
    .settle
  );

endmodule
