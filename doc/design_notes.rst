Design notes
============

Each design failure met while the channel was built is kept here with its cause and its fix. Figures
name the run that made them.

Shaper order
------------

The plan's stage 2 was a second-order low-pass after a stage 1 that already has one pole (R1 ∥ C1), which
makes a CR-RC³ shaper whose peak comes at 3τ, 1.43 µs with τ = 0.475 µs. The specification asks for a
CR-RC² shaper, and the plan's own peaking times (2τ plus the lag) and its gain of 55 µV/e⁻ (peak factor
2e⁻² = 0.271) are those of CR-RC². Stage 2 is therefore a first-order inverting low-pass with its pole at τ.

Strip shot-noise resistor
-------------------------

The first strip model set its shot-noise resistor to 1.0306 GΩ by hand, which gave 1.0039 times 2qI. The
value is now written as the expression 2kT/(qI) at 300.15 K, and ``tests/strip_noise.sh`` holds it to
within 1% of 2qI at 0, 27 and 70 °C. A resistor whose value uses ``temper`` is turned by ngspice into a
noiseless behavioural resistor, so the temperature enters through ``tc1 = 1/300.15`` instead, which makes
R proportional to the absolute temperature and 4kT/R constant.
