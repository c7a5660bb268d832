Design review findings
======================

The plan of the channel was reviewed before design work started. Each finding below gives the failing case
that was shown, its severity, the fix that the design carries, and the test or run that covers it. Where
that test is not built yet, the row says so, and the missing part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At typ the clamp tied the shaper to vref while Rpz fed a DC current into R1, so the shaper rested up
       to 80 mV away. ``out`` stayed past the threshold, the sequencer never re-armed, and 1 to 20 of 30
       hits counted.
     - blocks count, pileup
     - One reference, ``vbl``, for stage 1, every clamp and the BLR. Rpz carries no DC, and the clamps
       short capacitors so that each stage keeps its own rest level.
     - chain bench at every corner: ``hits`` and, in its log, ``out`` against its baseline during each
       clamp. That log figure is still the largest deviation over the whole clamp, from its start near
       the peak, so it does not yet show the settled level (listed in ``signoff/pending``).
   * - R2
     - At slow_hot a 1,100 e⁻ hit crossed the threshold late, and the release at count 27 came after the
       next hit, so 25 of 30 hits counted.
     - blocks count
     - 40 MHz clock with counts 35, 36, 37 and 47, threshold set from the gain at the loaded ``out``,
       coupling capacitor at least 10 times the load, comparator delay at most 100 ns.
     - chain bench at slow_cold and slow_hot with each release time against the next hit in its log;
       the sequencer testbench drives ``disc`` edges at 0.36 and 0.70 µs.
   * - R3
     - With τ = 0.505 µs the peak at slow_hot came at 1.25 to 1.30 µs.
     - blocks peaking
     - τ = 0.475 µs and the lag from the hit to the shaper held at 40 to 75 ns.
     - pulse bench ``peaking_us`` at every corner.
   * - R4
     - A 10/0.3 µm replica against M1 has 1.3 mV of offset σ, which alone breaks the 2 mV jump row.
     - blocks jump_mismatch
     - The servo senses ``csa_out`` against ``in`` through a pair of at least 60 µm² per device. The
       replica only makes ``vbl``.
     - jump bench, 20 mismatch samples at the four corners (row ``jump_mismatch``).
   * - R5
     - At 500 kcps an integrating servo removed the average of the hits and ramped ``shp_out`` by about
       150 mV, and it wound up against the flips.
     - blocks use at 500 kcps
     - ``servo_hold`` from each detection until 20 µs after the last flip, steering the servo's output
       current.
     - chain bench log: the sink's gate voltage before and after the train, which stands for its
       current. The long model run at 500 kcps is not built yet (pending).
   * - R6
     - The servo loop is a double integrator above 1/(2π·Rf·Cf), with 35° of margin at 10 GΩ and a slow
       start.
     - degrades pm_servo
     - Rf between 2 and 6 GΩ, a series resistor with the servo capacitor, servo held during reset.
     - loops bench (``pm_servo``), not built yet (pending).
   * - R7
     - The BLR pulled against the rising edge of every hit, and the 20th peak came 2.6 to 4.2% low.
     - degrades pileup
     - The BLR is off while ``hold`` is high or ``out`` is more than about 4 mV into a pulse, and τ is about
       200 µs.
     - chain bench ``peak_change_pct`` with the peaks at ``shp_out`` and ``out`` in its log.
   * - R8
     - The noise budget left out the NMOS current source of the CSA.
     - degrades enc
     - The current source is degenerated and counted in the budget.
     - pulse bench ``enc_e`` with each device's noise contribution in its log.
   * - R9
     - A reset overlap before the hit sets ``csa_out`` to ``in`` and hides the servo offset from a jump
       bench.
     - hides a jump miss
     - The servo is held during reset, benches start from the idle operating point with the servo active,
       and the jump bench issues no reset.
     - jump bench run once with a 5 mV offset forced into the servo, recorded in the design notes.
   * - R10
     - The input PMOS at 200/0.3 µm gives about 80 e⁻ of flicker noise alone.
     - blocks enc
     - M1 grows towards Cgg ≈ Cdet (about 600/0.5 µm).
     - pulse bench ``enc_e`` at every corner, and the width and length sweep of M1 in the design notes.
   * - R11
     - R1's body capacitance as a lumped model moved the peak by −76 to −91 ns.
     - degrades peaking
     - R1 is a ladder of at least 8 rppd segments and τ is set with it in place.
     - pulse bench ``peaking_us``, and the ladder against one device in the design notes.
   * - R12
     - 40 µV on vdd reads as 500 e⁻, so control drivers on vdd would fire the discriminator.
     - blocks count in use
     - Sequencer and line drivers on ``dvdd``, gated bias currents steered.
     - chain bench with vdd and dvdd through bond-wire models, ``hits`` = 30.
   * - R13
     - The two flip directions put different plates on ``in``, and one flip measures only one of them.
     - hides a jump miss
     - The jump bench flips in each direction and prints the worse jump.
     - jump bench, both jumps in its log.
   * - R14
     - Hits 80 clock cycles apart always meet the same clock phase.
     - hides a count miss
     - The chain bench clocks the sequencer at 39.5 MHz.
     - chain bench, each detection delay in its log.
