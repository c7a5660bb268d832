// Sequencer co-simulation top

`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic clk,
  input  logic rst_n,
  input  logic disc,
  output logic hold,
  output logic clamp,
  output logic flip_p1_b,
  output logic flip_p2,
  output logic servo_hold,
  output logic hit
);

  logic power_on_n;
  logic flip_p1;

  // d_cosim holds every output at 0 through the operating point, so flip_p1
  // leaves inverted and all-zero reads as the idle channel with p1 on.
  assign flip_p1_b = !flip_p1;

  // Reset the flops once at time zero. The pulse has no width, so with rst_n
  // high the outputs never move from the idle levels of the operating point.
  initial begin
    power_on_n = 1'b1;
    #0 power_on_n = 1'b0;
    #0 power_on_n = 1'b1;
  end

  // Benches start from the settled idle channel, so no settling time is left.
  sequencer #(.SETTLE(0)) core (
    .clk,
    .rst_n(rst_n & power_on_n),
    .disc,
    .hold,
    .clamp,
    .flip_p1,
    .flip_p2,
    .servo_hold,
    .hit
  );

endmodule
