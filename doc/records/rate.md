# Counting rate on the model

This file is written by `model/records.py rate`.

The real-number model and the RTL sequencer with its default counts count Poisson hits at 500 kcps, with
charges spread evenly from 1,100 to 2,760 e-, for 10 ms after the 300 us settle that follows a 6 us reset.
The servo is held throughout, since no gap reaches its 20 us, and the held sink drifts at the hold bench's
rate. A hit is isolated when no other comes within 2 us of it. The time step is 5 ns and the seed 7.

Command: `make -f model/records.mk record-rate`, at commit 8b76345 with uncommitted changes.

| Corner | Injected | Counted | Isolated | Isolated missed | Counts without a hit | out before isolated hits, mV from vbl | Walk over 10 ms, mV | Peak spread, % rms | Held drift, pA/s |
|---|---|---|---|---|---|---|---|---|---|
| typ | 5116 | 2936 | 668 | 0 | 0 | 0.57 (-9.68 to 23.84) | -7.973 | 3.67 | 4.06 |
| slow_cold | 5116 | 2888 | 668 | 0 | 0 | -0.02 (-14.78 to 23.70) | -12.863 | 5.99 | 1.13 |
| slow_hot | 5116 | 2871 | 668 | 0 | 0 | 0.25 (-14.95 to 24.89) | -14.240 | 6.20 | 1.31 |
| fast_cold | 5116 | 3011 | 668 | 0 | 0 | 0.37 (-9.94 to 18.65) | -5.576 | 2.63 | 15.30 |

The walk is the mean baseline before isolated hits in the last millisecond less that in the first. The
peak spread is the rms spread of the pulse at `out` over its charge, for isolated hits. Only missed
isolated hits and counts without a hit are failures here, since no limit holds the walk or the spread.

## Sources

- typ: build/signoff/algflip.sim.model/spec/model/typ/command.log, build/signoff/algflip/spec/hold/typ/run.log
- slow_cold: build/signoff/algflip.sim.model_corners/spec/model/slow_cold/command.log, build/signoff/algflip/spec/hold/slow_cold/run.log
- slow_hot: build/signoff/algflip.sim.model_corners/spec/model/slow_hot/command.log, build/signoff/algflip/spec/hold/slow_hot/run.log
- fast_cold: build/signoff/algflip.sim.model_corners/spec/model/fast_cold/command.log, build/signoff/algflip/spec/hold/fast_cold/run.log

## Failures

None.
