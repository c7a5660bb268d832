# algflip

algflip is a charge-sensitive read-out channel for IHP SG13G2. It reads a 1.5 pF silicon strip that counts
4 to 10 keV X-rays (1,100 to 2,760 e⁻ per hit) at 500 kcps, and it is meant to be placed many times on a
spectroscopy imaging chip. A PMOS-input charge amplifier integrates each hit on a 50 fF feedback
capacitor. About 0.9 µs after the discriminator fires, a sequencer clamps the shaper and flips one 25 fF
half of that capacitor, which removes exactly the stored charge and returns the amplifier output in one
step (active feedback discharge). A CR-RC² shaper with 1 µs peaking, a base-line restorer and a
discriminator with a threshold pin complete the channel. Every analog block is hand-written SPICE on
`sg13_lv` devices with the kit's `rppd` and `cmim`, and the sequencer is synthesisable SystemVerilog.

```
 in ──┬─[csa_core]── csa_out ──[pzc]──[shaper]── shp_out ──[blr]──┬── out
      │   ↑ flip_p1/p2      │            ↑ clamp        ↑ hold     └─[disc]── disc ──┐
      └── [csa_servo] ──────┘ ← servo_hold                          ↑ vth             │
  [bias] ── currents to every block, csa_servo ── vbl (= vref pin)   [sequencer] ← clk, rst_n ← disc┘
                                                            └── flip_p1/p2, clamp, hold, servo_hold, hit
```

## Results

The CSA core is drawn (`layout/csa_core.py`), and every bench now simulates its extraction. The pulse
and chain figures below come from its schematic with estimated wire loads, made by
`signoff sim signoff/algflip.toml BENCH` at commit 2999730, and have not been run again on the
extraction. The jump rows come from the extracted core at commit 11c7483. There is no model yet. CI
repeats every figure in `signoff run`. Rows that are not met stand in `signoff/pending` with their
reasons.

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| count_typical, hits of 30 | 30 | 30 | | | | met |
| count, hits of 30 | 30 | 30 | no figure (log: 27) | no figure (log: 26) | 30 | open |
| power, mW | ≤ 1.7 | 0.772 | | | | met |
| pileup, 20th peak against the first, % | ≤ 5 | 6.04 | no figure (log: 7.43) | no figure (log: 7.37) | 6.09 | open |
| peaking, µs | 0.8 to 1.25 | 1.060 | 1.164 | 1.288 | 0.862 | open |
| enc, e⁻ rms (estimate from .noise) | ≤ 80 | 1,235 | 38,327 | 1,282 | 1,247 | open |
| jump, mV (extracted core) | ≤ 2 | 0.231 | no figure | 0.204 | 0.301 | open |
| jump_mismatch, worst of 20 samples, mV (extracted core) | ≤ 2 | 1.06 | 1.25 | 1.21 | 1.25 | met |

The chain figures come from `signoff sim signoff/algflip.toml chain`, the pulse figures from
`signoff sim signoff/algflip.toml pulse --corner typ,slow_cold,slow_hot,fast_cold`, and the jump figures
from `signoff sim signoff/algflip.toml jump --corner typ,slow_cold,slow_hot,fast_cold --samples 20`. On
the extracted core every mismatch sample gives a figure, but the nominal slow_cold run fails its
operating point and gives none, so the jump row is open. Where the chain bench misses a hit, a per-hit measure finds no
detection and sign-off takes no figure from that run; the figures in parentheses are the ones its log
prints.
At slow_cold the pulse bench's channel does not reach its operating point, so its figures there are
not those of a working channel. ngspice has no periodic noise analysis, so the ENC is an estimate from
`.noise` with the control lines static.

The drawn core has its own configuration, `signoff/csa_core.toml`, which checks DRC and LVS and runs
the jump bench on the extracted core with the blocks around it as schematics. Its figures come from
`signoff run signoff/csa_core.toml` at commit 11c7483, which ends in `SIGNOFF PASS`. The design notes
give its parasitics.

| Item | Limit | typ | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| DRC, KLayout deck | no violation | pass | | | | met |
| LVS, 18 devices and 15 ports | match | pass | | | | met |
| core_jump, mV | ≤ 2 | 0.232 | 0.614 | 0.205 | 0.303 | met |
| area, µm² | | 4,150 | | | | |
| wiring capacitance, fF | | 315.5 | | | | |

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | analog in | strip electrode, collects holes |
| out | analog out | shaper output after the base-line restorer, pulses go from `vref` towards vss, drives an external 0.5 pF peak detector |
| vref | analog out | the baseline `vbl`, reference for the threshold DAC |
| vth | analog in | discriminator threshold, `vref` − 22.5 mV for 500 e⁻ at the typical 44.9 µV/e⁻, the same voltage at every corner |
| hit | digital out | one clock-long pulse for each counted hit |
| clk | digital in | 40 MHz sequencer clock |
| rst_n | digital in | asynchronous reset, active low; holds `csa_out` at `in` and the servo still |
| vdd | supply | analog, 1.08 to 1.32 V |
| dvdd | supply | sequencer and control-line drivers, at the same voltage as vdd |
| vss | supply | ground and substrate |

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit per block (`bias`, `csa_core`, `csa_servo`, `pzc`, `shaper`, `blr`, `disc`) and `channel.spice`, the top level with the kit cells and the co-simulated sequencer |
| `layout/` | `csa_core.py`, which draws the CSA core with the kit's PCells, and `csa_core_png.py`, which draws `doc/csa_core_layout.png` from it |
| `rtl/` | `sequencer.sv`, its d_cosim top and its build rule |
| `benches/` | the ngspice decks that sign-off runs (`pulse`, `chain`, `jump`) and the strip model |
| `signoff/` | the sign-off configurations (`algflip.toml` for the channel, `csa_core.toml` for the drawn core), the locked limits and the list of open items |
| `tests/` | the project's own tests and their inputs |
| `doc/` | design notes and the design review table |

## Using it

You need `signoff`, the project's sign-off tool, with ngspice 45 (with its Icarus shim for `d_cosim`),
Icarus Verilog, Yosys, the ihp-sg13g2 kit under `$PDK_ROOT`, and a Python with KLayout's module in
`$PYTHON_EXE`, which draws the CSA core. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the sequencer for `d_cosim`, draws the CSA core, runs the pulse and chain benches at typ, and writes `build/results_typ.md` |
| `make layout` | draws the CSA core into `build/gds/csa_core.gds` |
| `make test` | runs the project's tests (`tests/run`), then `signoff run` on each configuration in `signoff/` |
| `signoff sim signoff/algflip.toml BENCH --corner typ` | runs one bench at one corner while you design |

`.ci/run` installs what CI needs, calls `make test` and prints `signoff/pending`.
