Design notes
============

Each design failure met while the channel was built is kept here with its cause and its fix. Figures
name the run that made them.

Strip shot-noise resistor
-------------------------

The first strip model set its shot-noise resistor to 1.0306 GΩ by hand, which gave 1.0039 times 2qI. The
value is now written as the expression 2kT/(qI) at 300.15 K, and ``tests/strip_noise.sh`` holds it to
within 1% of 2qI at 0, 27 and 70 °C. A resistor whose value uses ``temper`` is turned by ngspice into a
noiseless behavioural resistor, so the temperature enters through ``tc1 = 1/300.15`` instead, which makes
R proportional to the absolute temperature and 4kT/R constant.
