# Reset on the model

This file is written by `model/records.py reset`.

The real-number model and the RTL sequencer with its default counts start from a 6 us power-up reset with
the beam off and the servo offset at +1.2 or -1.2 mV (3 sigma). The strip leakage then
doubles and the channel is reset again. The ready time is the time from the release until `csa_out - in`
and `out` stay within 0.2 and 0.5 mV of their levels at the end of a 400 us run, or none.

Command: `make -f model/records.mk record-reset`, at commit 8b76345 with uncommitted changes.

| Corner | Servo offset, mV | Ready after power-up, us | Ready after the leakage doubled, us | Counts without a hit | csa_out - in, mV |
|---|---|---|---|---|---|
| typ | +1.2 | 361.6 | 360.2 | 0 | -9.0 to 53.4 |
| typ | -1.2 | 361.4 | 360.0 | 0 | -11.4 to 53.4 |
| slow_cold | +1.2 | 366.2 | 365.7 | 0 | -8.6 to 53.0 |
| slow_cold | -1.2 | 366.0 | 365.5 | 0 | -11.0 to 53.0 |
| slow_hot | +1.2 | 366.5 | 366.2 | 0 | -8.6 to 52.9 |
| slow_hot | -1.2 | 366.4 | 366.0 | 0 | -11.0 to 52.9 |
| fast_cold | +1.2 | 349.4 | 346.4 | 0 | -9.5 to 54.2 |
| fast_cold | -1.2 | 349.3 | 346.3 | 0 | -11.9 to 54.1 |

Under beam the channel counts 500 kcps of 1,100 to 2,760 e- for 200 us, is reset with the beam still on,
sees no hit for 100 us after the release and then 1 ms of beam. Counting is correct from the last missed
isolated hit after the pause on, given in us after the release. The seed is 7 and the time step 5 ns.

| Corner | Counting correctly after, us | Isolated hits missed after the pause | Counts without a hit | Last of them, us | csa_out - in, mV |
|---|---|---|---|---|---|
| typ | 501.9 | 16 | 0 | -1.0 | -46.8 to 53.4 |
| slow_cold | 1053.2 | 32 | 0 | -1.0 | -24.6 to 53.0 |
| slow_hot | 1050.4 | 35 | 2 | 549.0 | -22.6 to 52.9 |
| fast_cold | 1002.9 | 18 | 0 | -1.0 | -41.1 to 62.6 |

The sequencer reports no hit for 300 us after each release, so every isolated hit of that time counts as
missed here.

## Sources

- typ: build/signoff/algflip.sim.model/spec/model/typ/command.log, build/signoff/algflip/spec/hold/typ/run.log
- slow_cold: build/signoff/algflip.sim.model_corners/spec/model/slow_cold/command.log, build/signoff/algflip/spec/hold/slow_cold/run.log
- slow_hot: build/signoff/algflip.sim.model_corners/spec/model/slow_hot/command.log, build/signoff/algflip/spec/hold/slow_hot/run.log
- fast_cold: build/signoff/algflip.sim.model_corners/spec/model/fast_cold/command.log, build/signoff/algflip/spec/hold/fast_cold/run.log

## Failures

- typ, under beam: 16 isolated hits after the pause were missed, the last 501.9 us after the release
- slow_cold, under beam: 32 isolated hits after the pause were missed, the last 1053.2 us after the release
- slow_hot, under beam: 35 isolated hits after the pause were missed, the last 1050.4 us after the release
- fast_cold, under beam: 18 isolated hits after the pause were missed, the last 1002.9 us after the release
