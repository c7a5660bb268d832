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

`doc/datasheet.rst` is the user guide for placing the channel, with every row at each corner, the
noise by block, the sequencer's timing and the known limits. Each figure below comes from the CI run
at commit d9b6b5b (`.ci/run` on a clean clone, 59.1 minutes on 8 cores): `signoff/algflip.toml` ended
SIGNOFF OPEN, every failure being listed in `signoff/pending`, and `signoff/csa_core.toml` ended
SIGNOFF PASS (DRC and LVS clean, core_jump met at every corner). The jump and preset benches start
from a 1 µs supply ramp with the 100 µs power-up reset, and every other bench starts the channel in
reset with the supplies up. Each waits 300 µs after the release before its stimulus. Transistor rows
simulate every block as a schematic with estimated wire loads and the CSA core extracted from its
layout. All four planted faults were caught.

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| count_typical, hits of 30 | 30 | 30 | | | | met |
| count, hits of 30 | 30 | 30 | 30 | 30 | 30 | met |
| power, mW | ≤ 1.7 | 0.838 | | | | met |
| pileup, 20th peak against the first, % | ≤ 5 | 2.63 | 3.32 | 6.00 | 0.17 | open |
| peaking, µs, from the start of the hit's charge to the peak of `out` | 0.8 to 1.25 | 1.006 | 1.236 | 1.241 | 0.805 | met |
| enc, e⁻ rms (estimate from .noise, with the clamp-release term) | ≤ 80 | 147.4 | 152.1 | 169.6 | 130.4 | open |
| jump, mV, first flips after the power-up reset | ≤ 2 | 0.690 | 0.310 | 0.270 | 0.479 | met |
| jump_mismatch, samples of 20 that meet it | ≤ 2 mV | 20 | 13 | 20 | 20 | open |
| pm_csa, deg | ≥ 60 | 102.5 | 98.3 | 101.7 | 102.5 | met |
| pm_servo at 50 pA, deg | ≥ 45 | 73.3 | 56.2 | 66.5 | 77.8 | met |
| pm_blr, deg | ≥ 45 | 86.6 | 87.2 | 87.2 | 86.4 | met |
| pm_shaper, deg | ≥ 60 | 67.9 | 72.9 | 68.9 | 66.7 | met |
| startup, µs | ≤ 20 | 5.78 | 8.17 | 6.87 | 4.72 | met |
| model, the model's shaper peak against the transistors', % | ≤ 5 | 1.10 | 1.21 | 0.52 | 2.75 | met |
| logic_failures, logic_checks, logic_reset | 0, ≥ 1, 0 | 0, 5,970, 0 | | | | met |
| flow_violations | 0 | 0 | | | | met |
| setup and hold slack at the slow corner, ns | ≥ 0 | 1.447, 0.357 | | | | met |
| setup and hold slack at the fast corner, ns | ≥ 0 | 1.777, 0.122 | | | | met |

At slow_cold 3 of the 20 jump mismatch samples give 2.81 to 7.91 mV, 3 have not settled 300 µs
after reset and 1 stopped with "timestep too small"; the worst of the other corners is 1.62 mV (typ).

The project adds rows of its own in `signoff/algflip.toml`:

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| ready, µs from the release of reset | ≤ 50 | no figure | no figure | no figure | no figure | open |
| preset_margin, out above vth after reset, mV | ≥ 0 | 25.0 | 22.7 | 24.2 | 4.2 | met |
| pm_servo_range, servo margin over 0 to 1 nA and both modes, deg | ≥ 45 | 43.5 | no figure | 54.7 | 34.8 | open |
| train_count, hits of 24 | 24 | 24 | 24 | 24 | 24 | met |
| train_spread, peak spread of the random train, % rms | ≤ 0.5 | 1.51 | 2.47 | 3.24 | 1.28 | open |
| recovery, out back within 1 mV from an empty coupling capacitor, µs | ≤ 5 | no figure | no figure | no figure | no figure | open |
| hold_drift, drift of the held sink, pA/s | ≤ 5 | 4.04 | 1.10 | 1.31 | 15.3 | open |
| model_tau, the shaper's τ as the model takes it from block runs, ns | 285 to 545 | 397.6 | 470.2 | 482.0 | 324.8 | met |

ngspice has no periodic noise analysis, so the ENC is an estimate from `.noise` of the held counting
state, with the control lines static, to which the pulse bench adds the noise that the clamp release
samples.

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | analog in | strip electrode, collects holes |
| out | analog out | shaper output after the base-line restorer, pulses go from `vref` towards vss, drives an external 0.5 pF peak detector |
| vref | analog out | the baseline `vbl`, reference for the threshold DAC |
| vth | analog in | discriminator threshold, `vref` − 22.1 mV, the same voltage at every corner: 500 e⁻ at the typical 44.1 µV/e⁻ (pulse bench at typ, CI run at commit d9b6b5b) once `out` has settled on `vref`, which takes longer than the 300 µs settle count; until then the threshold is higher at typ and lower at the slow corners |
| hit | digital out | one clock-long pulse for each counted hit |
| clk | digital in | 40 MHz sequencer clock |
| rst_n | digital in | asynchronous reset, active low; at power-up hold it low while the supplies ramp (within 10 µs) and for at least 100 µs after they are up, so that the power-up kick ends and `vrf` and the servo's and restorer's mirrors reach their levels; any later reset at least 6 µs, for the servo's preset; forces every control line to its reset level (both flip phases on, clamp, holds, settle), shorts the restorer's coupling capacitor and bypasses the CSA's bias filters; released through a two-stage synchroniser, after which `settle` stays high for 1,200 clock cycles (30 µs: servo fast mode, `out` tied to `vref` through 1 MΩ, discriminator output held low) and no hit is reported for 12,000 cycles (300 µs), while each `disc` edge is still sequenced with the servo held only through its sequence; settle with the beam off until `out` has settled on `vref`, which takes longer than those 300 µs |
| vdd | supply | analog, 1.08 to 1.32 V |
| dvdd | supply | sequencer and control-line drivers, at the same voltage as vdd |
| vss | supply | ground and substrate |

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit per block (`bias`, `csa_core`, `csa_bias`, `csa_servo`, `pzc`, `shaper`, `blr`, `disc`) and `channel.spice`, the top level with the kit cells and the co-simulated sequencer |
| `layout/` | `csa_core.py`, which draws the CSA core with the kit's PCells, and `csa_core_png.py`, which draws `doc/csa_core_layout.png` from it |
| `rtl/` | `sequencer.sv`, its d_cosim top and its build rule |
| `model/` | `channel_model.sv`, the real-number model of the channel for chip simulations, its testbenches, and the two long records (`records.mk`, `records.py`) |
| `flow/` | `run.sh`, which takes the sequencer through the stock OpenROAD flow for ihp-sg13g2 and times it at the slow and fast corners, with its design configuration and constraints |
| `benches/` | the ngspice decks that sign-off runs (`pulse`, `chain`, `train`, `jump`, `loops`, `startup`, `ready`, `hold`, `preset`, `recovery`), `train.py`, which writes `train.sp` with its fixed-seed hit list, their two post scripts and the strip model; the command benches `model.py` (block runs, then the model against the transistors) and `logic.sh` (the sequencer's self-checking bench and reset test in Icarus) |
| `signoff/` | the sign-off configurations (`algflip.toml` for the channel, `csa_core.toml` for the drawn core), the locked limits and the list of open items |
| `tests/` | the project's own tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet (`datasheet.rst`) with its plots and `plots.py`, which draws them, the model's records (`records/`), design notes and the design review table |

## Using it

You need `signoff`, the project's sign-off tool, with ngspice 45 (with its Icarus shim for `d_cosim`),
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the ihp-sg13g2 kit under `$PDK_ROOT`, and a Python with KLayout's module in
`$PYTHON_EXE`, which draws the CSA core. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the sequencer for `d_cosim`, draws the CSA core, runs the pulse and chain benches at typ, and writes and prints `build/results_typ.md`; it ends non-zero while a row at typ is missed or a bench could not run |
| `make layout` | draws the CSA core into `build/gds/csa_core.gds` |
| `make test` | runs the project's tests (`tests/run`), then `signoff run` on each configuration in `signoff/` |
| `signoff sim signoff/algflip.toml BENCH --corner typ` | runs one bench at one corner while you design |
| `make flow` | runs the sequencer through the stock OpenROAD flow into `build/flow` and prints its violations and slacks |
| `make record-rate`, `make record-reset` | the model's records too long for CI, written to `doc/records/` from the model bench's last runs (failures too) |
| `make plots` | draws the datasheet's curves from the last `signoff run` (it installs matplotlib into `build/plot-venv` from PyPI) |

`.ci/run` installs what CI needs, calls `make test` and prints `signoff/pending`.
