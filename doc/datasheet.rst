algflip datasheet
=================

algflip is a charge-sensitive read-out channel for IHP SG13G2. You place one channel per strip of a
1.5 pF silicon strip detector that counts 4 to 10 keV X-rays (1,100 to 2,760 e⁻ per hit) at up to
500 kcps. A PMOS-input charge amplifier integrates each hit on 50 fF. About 0.9 µs after the
discriminator fires, the sequencer clamps the shaper and reconnects one 25 fF half of the feedback
capacitor the other way round, which removes the stored charge in one step (active feedback
discharge). A CR-RC² shaper of 1 µs peaking, a base-line restorer and a discriminator with a
threshold pin follow. A 40 MHz sequencer in SystemVerilog times the flip, the clamp and its release,
and reports one ``hit`` pulse for each counted hit.

Block diagram
-------------

::

    in ──┬─[csa_core]── csa_out ──[pzc]──[shaper]── shp_out ──[blr]──┬── out
         │   ↑ flip_p1/p2      │            ↑ clamp        ↑ hold     └─[disc]── disc ──┐
         └── [csa_servo] ──────┘ ← servo_hold                          ↑ vth             │
     [bias] ── currents to every block, csa_servo ── vbl (= vref pin)   [sequencer] ← clk, rst_n ← disc┘
                                                               └── flip_p1/p2, clamp, hold, servo_hold, hit

.. list-table:: Blocks
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - ``csa_core``
     - PMOS-input cascode charge amplifier (M1 600/0.3 µm), two 25 fF feedback halves and their flip
       gates; the only drawn block (4,150 µm²)
   * - ``csa_bias``
     - regulated cascodes and the filtered current-source bias of the amplifier
   * - ``csa_servo``
     - leakage sink with a servo that holds the amplifier output at its input level, held during
       each hit, with a fast mode after reset and a preset in reset
   * - ``pzc``, ``shaper``
     - pole-zero network and CR-RC² shaper with its clamp switches
   * - ``blr``
     - base-line restorer: a 5.5 pF coupling capacitor, a nA transconductor and a pulse sensor
   * - ``disc``
     - continuous-time comparator of ``out`` against ``vth`` with about 3 mV of hysteresis
   * - ``bias``
     - constant-gm reference with a start-up leg
   * - ``sequencer``
     - ``rtl/sequencer.sv``, synthesisable, run through the stock OpenROAD flow

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Function
   * - in
     - analog in
     - strip electrode, collects holes
   * - out
     - analog out
     - shaper output after the base-line restorer; pulses go from ``vref`` towards vss, about
       44 µV/e⁻ at typ, into an external peak detector of at most 0.5 pF
   * - vref
     - analog out
     - the baseline ``vbl``, the reference for your threshold DAC
   * - vth
     - analog in
     - discriminator threshold, below ``vref``; it holds once ``out`` has settled on ``vref``
       (Setting the threshold)
   * - hit
     - digital out
     - one clock-long pulse for each counted hit
   * - clk
     - digital in
     - 40 MHz sequencer clock
   * - rst_n
     - digital in
     - asynchronous reset, active low
   * - vdd
     - supply
     - analog supply
   * - dvdd
     - supply
     - sequencer and control-line drivers, at the voltage of vdd
   * - vss
     - supply
     - ground and substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Condition
     - Range
     - Typical
   * - vdd and dvdd
     - 1.08 to 1.32 V
     - 1.2 V
   * - Temperature
     - 0 to 70 °C
     - 27 °C
   * - Strip capacitance
     - 1.5 pF
     -
   * - Strip leakage
     - 0 to 1 nA
     - 50 pA
   * - Hit charge
     - 1,100 to 2,760 e⁻
     -
   * - Load on ``out``
     - at most 0.5 pF
     - 0.5 pF
   * - Clock
     - 40 MHz
     -
   * - Supply ramp at power-up
     - at most 10 µs
     - 1 µs
   * - Power-up reset, after the supplies are up
     - at least 100 µs
     -
   * - Any later reset
     - at least 6 µs
     -

The supplies enter through your bond wires, so feed vdd and dvdd from separate pins. A step on vdd
reaches ``csa_out`` about 38 times larger, so 40 µV of vdd noise reads as 500 e⁻.

Reset and start
---------------

Ramp vdd and dvdd with ``rst_n`` low, and hold it low for at least 100 µs after they are up. The
ramp starts a kick of 5 to 10 µs that pulls the three slowest nodes past their levels, to the side
from which each settles fast: ``vrf``, the gate reference of the amplifier's MOS feedback and
pole-zero resistors, and the mirrors of the servo and of the restorer. Without it they would need
120 to 250 µs at slow_cold. After the 100 µs each is within 3 mV of its level, and the servo's
preset is in place, at every corner (transients of the channel from a 1 µs ramp, "Power-up start
of the slow references" in ``doc/design_notes.rst``). The kick needs a fast ramp. A 10 µs ramp was
run at slow_cold and fast_cold only, where each node came within 4.8 mV, and after a 100 µs ramp
the servo's preset was still 95 mV short. Only a ramp starts the kick, so a later reset needs just
the 6 µs that the preset takes from an empty capacitor (scratch runs at slow_cold and typ in the
design notes).

In reset both flip phases are on, which ties ``csa_out`` to ``in``, the restorer's coupling
capacitor is shorted and the amplifier's bias filters are bypassed.
The sequencer releases its flops through a two-stage synchroniser. It then keeps ``settle`` high
for 1,200 clock cycles (30 µs), during which the servo runs in its fast mode, ``out`` is tied to
``vref`` through 1 MΩ and the discriminator output is held low. It reports no hit for 12,000 cycles
(300 µs). Let the channel settle with the beam off, until ``out`` has settled on ``vref``, which
takes longer than those 300 µs.

Setting the threshold
---------------------

Set ``vth`` from ``vref`` with your DAC. The channel's gain at typ is 44.1 µV/e⁻ at ``out`` (pulse
bench on transistors with the extracted core, CI run at commit d9b6b5b), so the
500 e⁻ threshold is ``vref`` − 22.1 mV, the value every bench uses. The gain is untrimmed and moves
with the corner (table below), so the same voltage is 500 e⁻ only at typ. The threshold holds only
once ``out`` has settled on ``vref``, which takes longer than the 300 µs settle count; until then
it is higher at typ and lower at the slow corners. The discriminator has about 3 mV of hysteresis.

Sequencer timing
----------------

Counts are cycles of the 25 ns clock after the synchronised ``disc`` edge, which comes one to two
cycles after the edge itself. Each count is a parameter of ``rtl/sequencer.sv``.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Parameter
     - Count
     - Event
   * -
     - 0
     - ``hold`` and ``servo_hold`` rise
   * - ``CLAMP_ON``
     - 31
     - ``clamp`` rises
   * - ``FLIP_OFF``
     - 32
     - both flip phases off
   * - ``FLIP_ON``
     - 33
     - the other phase on (the flip)
   * - ``RELEASE``
     - 43
     - ``clamp`` and ``hold`` fall; the sequencer re-arms once ``disc`` is low
   * - ``SERVO_WAIT``
     - 800
     - ``servo_hold`` falls 20 µs after the last flip
   * - ``FAST``
     - 1,200
     - ``settle`` falls after reset
   * - ``SETTLE``
     - 12,000
     - hits are reported from here on after reset

An edge that arrives while the sequencer is busy is not counted, so a pile-up within about 1.5 µs
counts once. The flip phases never overlap outside reset.

Results
-------

Every figure below comes from the CI run at commit d9b6b5b (``.ci/run`` on a clean clone, 59.1
minutes on 8 cores), which ended SIGNOFF OPEN for ``signoff/algflip.toml`` with every failure
listed in ``signoff/pending``, and SIGNOFF PASS for ``signoff/csa_core.toml``. The jump and preset
benches start from a 1 µs supply ramp with the 100 µs power-up reset, and the other benches start
in reset with the supplies up. "Transistors" means every
analog block as a schematic with estimated wire loads and the CSA core extracted from its layout.
The corners are typ (tt, 1.2 V, 27 °C), slow_cold and slow_hot (ss, 1.08 V, 0 and 70 °C, passives
worst case) and fast_cold (ff, 1.32 V, 0 °C, passives best case). "none" means the bench gave no
figure at that corner.

.. list-table::
   :header-rows: 1
   :widths: 30 12 9 9 9 9 12 10

   * - Row
     - Limit
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - From
     - Status
   * - enc, e⁻ rms, with the clamp-release term
     - ≤ 80
     - 147.4
     - 152.1
     - 169.6
     - 130.4
     - transistors
     - open
   * - pileup, 20th peak against the first, %
     - ≤ 5
     - 2.63
     - 3.32
     - 6.00
     - 0.17
     - transistors
     - open
   * - jump, mV, first flips after the power-up reset
     - ≤ 2
     - 0.690
     - 0.310
     - 0.270
     - 0.479
     - transistors
     - met
   * - jump_mismatch, samples of 20 within 2 mV
     - 20
     - 20
     - 13
     - 20
     - 20
     - transistors
     - open
   * - peaking, µs, from the start of the hit's charge to the peak of ``out``
     - 0.8 to 1.25
     - 1.006
     - 1.236
     - 1.241
     - 0.805
     - transistors
     - met
   * - power, mW
     - ≤ 1.7
     - 0.838
     - 
     - 
     - 
     - transistors
     - met
   * - count, hits of 30
     - 30
     - 30
     - 30
     - 30
     - 30
     - transistors
     - met
   * - pm_csa, deg
     - ≥ 60
     - 102.5
     - 98.3
     - 101.7
     - 102.5
     - transistors
     - met
   * - pm_shaper, deg
     - ≥ 60
     - 67.9
     - 72.9
     - 68.9
     - 66.7
     - transistors
     - met
   * - pm_servo at 50 pA, deg
     - ≥ 45
     - 73.3
     - 56.2
     - 66.5
     - 77.8
     - transistors
     - met
   * - pm_blr, deg
     - ≥ 45
     - 86.6
     - 87.2
     - 87.2
     - 86.4
     - transistors
     - met
   * - startup, µs
     - ≤ 20
     - 5.78
     - 8.17
     - 6.87
     - 4.72
     - transistors
     - met
   * - model, shaper peak error, %
     - ≤ 5
     - 1.10
     - 1.21
     - 0.52
     - 2.75
     - model against transistors
     - met
   * - logic_failures
     - 0
     - 0
     - 
     - 
     - 
     - RTL and model in Icarus
     - met
   * - logic_checks
     - ≥ 1
     - 5,970
     - 
     - 
     - 
     - RTL and model in Icarus
     - met
   * - logic_reset, unknown outputs
     - 0
     - 0
     - 
     - 
     - 
     - RTL in Icarus
     - met
   * - flow_violations
     - 0
     - 0
     - 
     - 
     - 
     - routed sequencer
     - met
   * - setup / hold slack, slow, ns
     - ≥ 0
     - 1.447 / 0.357
     - 
     - 
     - 
     - routed sequencer
     - met
   * - setup / hold slack, fast, ns
     - ≥ 0
     - 1.777 / 0.122
     - 
     - 
     - 
     - routed sequencer
     - met

The rows of the project's own:

.. list-table::
   :header-rows: 1
   :widths: 30 12 9 9 9 9 12 10

   * - Row
     - Limit
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - From
     - Status
   * - ready, µs after reset
     - ≤ 50
     - none
     - none
     - none
     - none
     - transistors
     - open
   * - preset_margin, mV
     - ≥ 0
     - 25.0
     - 22.7
     - 24.2
     - 4.2
     - transistors
     - met
   * - pm_servo_range, deg
     - ≥ 45
     - 43.5
     - none
     - 54.7
     - 34.8
     - transistors
     - open
   * - train_count, hits of 24
     - 24
     - 24
     - 24
     - 24
     - 24
     - transistors
     - met
   * - train_spread, % rms
     - ≤ 0.5
     - 1.51
     - 2.47
     - 3.24
     - 1.28
     - transistors
     - open
   * - hold_drift, pA/s
     - ≤ 5
     - 4.04
     - 1.10
     - 1.31
     - 15.3
     - transistors
     - open
   * - recovery, µs
     - ≤ 5
     - none
     - none
     - none
     - none
     - transistors
     - open
   * - model_tau, ns
     - 285 to 545
     - 397.6
     - 470.2
     - 482.0
     - 324.8
     - block runs
     - met

The gain at ``out`` is 44.1, 41.6, 40.9 and 47.2 µV/e⁻ at typ, slow_cold, slow_hot and fast_cold,
and the idle supply power 0.845, 0.566, 0.735 and 1.014 mW (pulse bench). The drawn core
(4,150 µm²) is clean in DRC and matches its schematic in LVS, and its own row, core_jump, is met at
every corner. Each of the four planted faults (the preset mirror's width, a shaper resistor, the
flip sequence, and a flip line drawn over the input) is caught by its row. The core_jump row reads
0.269 to 0.685 mV, and 9.80 to 14.34 mV under the flip-line fault.

Noise
-----

ngspice has no periodic noise analysis, so the ENC is an estimate. The pulse bench runs
``.noise`` in the held counting state with the control lines static, and adds the noise that the
clamp release samples from ``csa_out``. The release term dominates at every corner except
fast_cold.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Share, e⁻ rms
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
   * - CSA core (M1 and its cascodes)
     - 87.8
     - 78.3
     - 87.2
     - 98.0
   * - CSA bias and boosters
     - 45.9
     - 44.7
     - 51.2
     - 43.6
   * - Servo and sink
     - 18.7
     - 17.2
     - 20.0
     - 21.3
   * - Shaper
     - 19.2
     - 21.3
     - 23.3
     - 16.0
   * - Strip leakage
     - 18.5
     - 19.9
     - 20.3
     - 16.7
   * - Bias, pole-zero, restorer, discriminator and the rest
     - 10.2
     - 12.0
     - 12.0
     - 9.0
   * - All of ``.noise``
     - 104.2
     - 96.0
     - 107.3
     - 111.9
   * - Clamp release
     - 104.3
     - 118.0
     - 131.3
     - 67.0
   * - ENC
     - 147.4
     - 152.1
     - 169.6
     - 130.4

The shares are summed in quadrature by ``benches/noise_share.py`` from the device list of
``.noise``.

.. image:: noise_by_block.png

Curves
------

.. image:: pulse_corners.png

.. image:: chain_corners.png

The CSA core as drawn:

.. image:: csa_core_layout.png

``make plots`` draws the three curves from the last ``signoff run`` (``doc/plots.py``);
``layout/csa_core_png.py`` draws the layout.

Real-number model
-----------------

``model/channel_model.sv`` is a real-number SystemVerilog model of the whole channel for your chip
simulations. It runs in Icarus (``iverilog -g2012``) at a fixed 5 ns step, and ``rtl/sequencer.sv``
drives it unchanged.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Port or member
     - Type
     - Function
   * - ``rst_n``, ``hold``, ``clamp``, ``flip_p1``, ``flip_p2``, ``servo_hold``, ``settle``
     - logic in
     - the sequencer's outputs of the same names
   * - ``disc``
     - logic out
     - discriminator, to the sequencer
   * - ``hit(electrons)``
     - task
     - a 10 ns current pulse of that charge into ``in``, starting now
   * - ``csa_out_v``, ``shp_out_v``, ``out_v``, ``vbl_v``, ``vth_v``
     - real
     - node voltages, in volts

Each parameter is a plusarg with a typical default (``+tau_ns=397.5``). The ``model`` bench prints
the values that it takes from block runs of the transistors at each corner (Cf, the CSA's gain and
lag, the shaper's gain, τ and lag, the restorer's transconductance, the discriminator's offset,
hysteresis and delay), so you can copy a corner's line into your simulation. Rf, the servo, the
CSA's swing limits and the restorer's sensor and timer are typed-in values. The model's shaper
peak for a 2,200 e⁻ hit is checked against the transistors at every corner (row ``model``).

``make record-rate`` and ``make record-reset`` run the model on records too long for CI and write
``doc/records/rate.md`` and ``doc/records/reset.md``.

Known limits
------------

These are open, and each stands in ``signoff/pending`` with its figures and the attempts made.

* The ENC is 130 to 170 e⁻ against 80 e⁻. M1 and its sink alone come to about 95 e⁻ with the
  kit's gate current and flicker noise, and the clamp-release term stays above 50 e⁻ after three
  recorded attempts.
* The channel is not ready within 50 µs of reset. Every bench waits 300 µs, which is the
  sequencer's ``SETTLE`` count, but ``out`` settles on ``vref`` later than that. Leave the beam
  off, or discard the counts, until ``out`` has settled on ``vref``. After a reset under beam the
  model still misses hits for 0.5 to 1 ms (``doc/records/reset.md``).
* Pile-up is above 5% at slow_hot (6.00%), and also at ss, 1.32 V, 0 °C, which the sign-off
  corners do not include and no bench here runs. The peak spread of a random train is 1.3 to 3.2%
  rms. Both come from the release, which leaves the shaper a few mV below its rest level.
* At slow_cold 7 of 20 mismatch samples miss the 2 mV jump (2.81 to 7.91 mV), have not settled
  within 300 µs or stop the solver.
* The power-up reset assumes a supply ramp of at most 10 µs. After a 100 µs ramp at slow_cold the
  servo's preset was still 95 mV short 100 µs later, and ramps between 10 and 100 µs were not run.
* The servo's range margin is below 45° in its fast mode at 1 nA, and at slow_cold with 1 nA the
  servo loses the sink.
* The held sink drifts 15.3 pA/s at fast_cold against 5 pA/s.
* The gain is untrimmed (40.9 to 47.2 µV/e⁻), so a fixed ``vth`` is 470 to 540 e⁻ over the
  corners once ``out`` has settled on ``vref``.
* Selectable peaking times of 0.5 and 1.5 µs are not built.
