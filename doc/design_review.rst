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
     - 40 MHz clock with counts 31, 32, 33 and 43 (first 35, 36, 37 and 47, moved earlier when a hit was
       missed at slow_hot), threshold set from the gain at the loaded ``out``, coupling capacitor at
       least 10 times the load, comparator delay at most 100 ns.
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

Review of the first circuit
---------------------------

The first circuit was read as a whole and its pulse and chain benches were run again at typ, and the plan
was revised. A second review of the revised plan added R25 to R29.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R15
     - The bias reference's noise reached the CSA current source through a 46-to-1 mirror and gave about
       1,100 of the 1,235 e⁻ at typ, and the booster's reference a few hundred more.
     - blocks enc
     - The current source gate and the booster references are filtered below 1 kHz, with a bypass
       during reset and power-on.
     - pulse bench, each block's share of the noise in its log.
   * - R16
     - The servo's 6/20 µm sense pair on ``in`` added about 170 e⁻, mostly its gate current's shot noise.
     - blocks enc
     - A sense device on ``in`` with little gate area, its share below 10 e⁻.
     - pulse bench log, the servo's share.
   * - R17
     - The sg13_lv PMOS leaks 1.2 to 2.6 pA/µm² through its gate, and with flicker noise M1 alone comes
       to about 96 e⁻ at best.
     - blocks enc, probably out of reach
     - Three recorded attempts at 80 e⁻, then the best design with its figure in pending.
     - pulse bench at every corner, the attempts in the design notes.
   * - R18
     - The design notes said that the kit's model gives no shot noise for the gate current, while the
       pulse log lists M1's gate-current terms at about 51 e⁻.
     - wrong note
     - The note is corrected.
     - pulse bench log.
   * - R19
     - The threshold of vref − 27.5 mV assumed 55 µV/e⁻, so it sat at 615 to 724 e⁻ and one 1,100 e⁻ hit
       was missed at the slow corners.
     - blocks count
     - The pin is set once, to 500 e⁻ at the typical gain, and the gain is held within ±10%.
     - chain bench ``hits`` at every corner, pulse bench ``gain_uv_per_e``.
   * - R20
     - A 1,100 e⁻ hit at typ was released only 41 to 92 ns before the next hit.
     - blocks count at slow corners
     - Every release at least 100 ns before the next hit.
     - chain log, each release against the next hit.
   * - R21
     - After each release ``shp_out`` sat 5.5 mV high for about 1 µs and ``out`` crept up 9 mV over the
       train, so the first peak came 4% above the rest.
     - blocks pileup
     - The release leaves the shaper within 1 mV of its rest level.
     - chain log, the level each clamp leaves and the baseline before each hit.
   * - R22
     - The chain bench took 1,296 s at typ, because the clock pin's 1.25 ps node set the time step.
     - blocks CI on 2 cores
     - A clock with a real driver's edge, every bench within 10 minutes a run.
     - each bench's time in the run log.
   * - R23
     - The jump bench fed the CSA and servo from ideal currents and held ``sh_in`` with an ideal
       follower.
     - hides a miss
     - The jump bench runs the channel core with its bias block, shaper and line drivers.
     - jump bench.
   * - R24
     - The pulse bench did not reach its operating point at slow_cold, and two slow_cold jump samples
       failed theirs.
     - hides a miss
     - The second state at slow_cold is the end point of ngspice's transient start, not a DC state.
       ``benches/start.inc`` sweeps the temperature from 70 °C to the corner's and starts the
       transient there through ``.ic`` on ``in``, ``csa_out``, the sink gate and ``vrf``, all nets of
       the channel core rather than of the drawn core. The jump bench takes it first, with one retry
       that holds ``in`` where the CSA put it, and guesses after; the pulse bench takes it where its
       guesses fail. Still open: the loops, hold and chain benches and the pulse bench's noise
       analyses at slow_cold, two mismatch samples at slow_cold and two at fast_cold, and the chain
       bench's nodeset on a node inside the drawn core (``signoff/pending``).
     - jump bench at every corner with 20 samples, pulse bench at every corner, both with
       ``signoff sim``; CI.
   * - R25
     - A MOS servo capacitor's gate current would move the held sink by tens of pA within 30 µs, and the
       hold limit counted no gate tunnelling.
     - blocks count in use
     - A cmim, a poly zero resistor, and one minimum NMOS switch on each side of the held node with no
       dummy there.
     - hold bench ``drift_pa_per_s`` at every corner (row ``hold_drift``).
   * - R26
     - The corners spread tp from 0.813 to 1.215 times typical, so the window holds only for a typical
       tp of 0.98 to 1.03 µs.
     - blocks peaking
     - τ is set for a typical tp near 1.0 µs, and no peaking-time attempt is made on the noise.
     - pulse bench ``peaking_us`` at every corner.
   * - R27
     - A bias filter below 1 kHz settles in at least 350 µs, against the 20 µs start-up row.
     - blocks startup
     - A bypass switch across each pseudo-resistor during reset and a short power-on interval.
     - startup bench ``settle_us``.
   * - R28
     - A settling phase that ignores ``disc`` lets hits at 500 kcps go unflipped, and the servo learns
       them as leakage.
     - hides a count miss in use
     - During the settling phase every edge still clamps, flips and holds, and only ``hit`` is
       suppressed.
     - sequencer testbench, the hit while settling and the hits after it.
   * - R29
     - The chain bench, a start-up bench of the whole channel, 80 mismatch runs and the faults did not
       fit 120 minutes on 2 cores.
     - blocks CI
     - Start-up judged on the bias block alone, the restorer's recovery on the output stage alone, and
       every bench within 10 minutes.
     - each bench's time in the run log.

Review of the corner work
-------------------------

The corner work was read as a whole, and an op of the channel in reset, a transient from it, held
operating points at slow_cold and a random train were run outside the project. The plan was revised,
and a second reviewer added R39 to R43.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R30
     - No bench reached the channel's operating point at slow_cold, and several took an op that came
       from ngspice's transient fallback. The benches leaned on nodesets, guesses, ``rshunt`` and a
       temperature sweep.
     - blocks ten rows
     - Every line is forced to its reset level by the reset pin, the restorer's pair and mirror always
       run and only its output current is steered, so the reset op converges by Newton at every corner. Every transient
       bench starts in reset and releases it; the pulse and loops benches hold ``in``, ``csa_out`` and
       the servo node through 10¹⁵ H for their AC and noise analyses and print each hold's current.
     - every bench from reset (``signoff run signoff/algflip.toml``); reset op by Newton at all four corners (scratch op runs). Holds and their currents in the pulse and loops logs.
   * - R31
     - The 2 nA preset charged 10 pF by 0.4 mV in a 2 µs reset, and its planted fault read almost the
       clean margin.
     - blocks start-up in use
     - Ten-unit replica, a follower with 15 µA of slew and a bootstrapped switch; 6 µs power-up reset.
     - preset bench from power-up with a 6 µs reset at every corner, and its planted fault (``tests/faults/preset_mirror_width.patch``).
   * - R32
     - The release term was 84 to 175 e⁻.
     - blocks enc
     - Sampled noise printed by device, 8 pF (now 4 pF, see R33) on ``csa_out`` to narrow the band, a quieter booster;
       three attempts in the design notes.
     - pulse bench, ``release_e`` and the sampled noise by device in its log; attempts in the design notes. The term stays above 50 e⁻ (``signoff/pending``).
   * - R33
     - The release left ``shp_out`` 3.6 to 5.5 mV low and ``out`` crept over the chain.
     - degrades resolution at rate
     - A random-train bench of the project's own (``train``) with the peak spread. The CSA load is
       halved so that the flip settles before the release, and the restorer steers only its output
       current, so ``out`` no longer creeps. The release level at slow_hot and the restorer's restart
       are not changed yet (design notes, "Baseline attempts").
     - chain bench (``pileup``) and its log, train bench (``train_count``, ``train_spread``); the rest
       open in ``signoff/pending``.
   * - R34
     - ``rst_n`` was released asynchronously into the settle counter and the state flops.
     - corrupts the settle time
     - Two-stage reset synchroniser, asynchronous assertion.
     - sequencer testbench: reset released at 20 phases of the clock, settle and fast counts exact.
   * - R35
     - The ENC was taken with the servo running.
     - wrong figure
     - The pulse bench holds the servo for its noise analyses, with its node held at the level that
       ``sink_g`` reached.
     - pulse bench.
   * - R36
     - The threshold pin was read from a drifting start.
     - threshold off by 6%
     - The pin is set once from the typical gain 300 µs after reset, vref − 22.1 mV for 500 e⁻ at
       44.2 µV/e⁻. The channel is not fully ready by then (R38).
     - pulse bench at typ (``gain_uv_per_e``).
   * - R37
     - The held sink drifted up to 369.5 pA/s.
     - degrades the baseline at rate
     - Held switches idle 0.13 to 0.27 V under the node, bootstrapped preset switch; three attempts.
     - hold bench at every corner; fast_cold stays open (``signoff/pending``).
   * - R38
     - No figure for the time from reset to counting.
     - missing datasheet figure
     - ``ready`` bench with 0, 50 pA and 1 nA, row ``ready``.
     - ready bench at every corner; the 50 µs limit is not met after three attempts (design notes, ``signoff/pending``).
   * - R39
     - A co-simulated bench that settles on the 39.5 MHz clock would double the chain bench.
     - blocks CI on 2 cores
     - The chain and train benches run reset and the settle phase on a 1 MHz clock with the cosim top's
       bench counts (30 and 60 cycles) and switch to 39.5 MHz 2 µs before the first hit.
     - chain and train benches; their times are in ``signoff/pending`` (``run_time``).
   * - R40
     - ``out`` cannot come within 0.5 mV of ``vref`` in 50 µs with the 200 µs restorer alone.
     - blocks the ready row
     - ``out`` tied to ``vbl`` through 1 MΩ while ``settle`` is high, the coupling capacitor shorted in
       reset. A plain switch to ``vbl`` oscillated near 2 MHz through the shaper's reference.
     - ready bench.
   * - R41
     - A filtered release phase costs counts that the slow corner does not have.
     - blocks count or hides noise
     - No filtered phase: the CSA's band is narrowed instead, which costs no counts.
     - pulse bench, chain bench release margins.
   * - R42
     - A tenfold step of the servo's tail current couples 3,000 to 5,000 e⁻ into ``in``.
     - blocks the ready row
     - The fast mode steers the pair's current to fast mirrors after the pair; the tail never moves.
       The mode still changes with phase p1 on, not with both phases on.
     - loops bench, servo in both modes (``pm_servo_range``).
   * - R43
     - A 2 µA replica and a minimum switch cannot reach the preset in a 2 µs reset.
     - blocks start-up
     - See R31.
     - preset bench from power-up, with its planted fault.
   * - R44
     - After a 6 µs power-up reset ``vrf`` and two nA mirrors are far off, and the first flip at
       slow_cold jumps 3.1 mV.
     - misses jump
     - A kick from the supply ramp, and a 100 µs power-up reset.
     - jump bench from a ramp.

Second review of the plan
-------------------------

These cases were found by reading the plan. Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At power-up the restorer's coupling capacitor is empty, so ``out`` starts 50 to 86 mV below
       ``vbl``, past the threshold and past the restorer's own comparator, and the channel never counts.
     - blocks count after power-up
     - The coupling capacitor is shorted during reset, and the restorer's timer re-enables it after a
       long busy state.
     - recovery bench from an empty capacitor at every corner.
   * - C2
     - The clamp release samples the wideband noise of ``csa_out``, which the next hit carries as a
       random step, and ``.noise`` with static lines leaves it out.
     - degrades enc
     - The pulse bench adds the sampled term to ``enc_e``, and the release is made in two steps.
     - pulse bench, the release term in its log.
   * - C3
     - At 500 kcps the servo stays held, so the drift of the held node moves the shaper's baseline.
     - blocks count in use
     - The held node's leakage is cut to the hold row's budget (R25).
     - hold bench, row ``hold_drift``.
   * - C4
     - After reset the servo has integrated its own offset, and for one sign the strip leakage alone
       fires the discriminator, which renews ``servo_hold`` for ever.
     - blocks count after reset
     - The servo's integrator is preset during reset so that the sink starts at 2 nA, and the
       sequencer suppresses ``hit`` for a settling time while still sequencing every edge (R28).
     - preset bench at every corner (row ``preset_margin``), sequencer testbench. The planted fault on
       the preset mirror is not caught by that row (``signoff/pending``).
