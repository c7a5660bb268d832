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

RESULTS_TABLE

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | analog in | strip electrode, collects holes |
| out | analog out | shaper output after the base-line restorer, pulses go from `vref` towards vss, drives an external 0.5 pF peak detector |
| vref | analog out | the baseline `vbl`, reference for the threshold DAC |
| vth | analog in | discriminator threshold, `vref` − 27.5 mV for 500 e⁻ |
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
| `rtl/` | `sequencer.sv`, its d_cosim top and its build rule |
| `benches/` | the ngspice decks that sign-off runs (`pulse`, `chain`, `jump`) and the strip model |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | the project's own tests and their inputs |
| `doc/` | design notes and the design review table |

## Using it

You need `signoff`, the project's sign-off tool, with ngspice 45 (with its Icarus shim for `d_cosim`),
Icarus Verilog, Yosys and the ihp-sg13g2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the sequencer for `d_cosim`, runs the pulse and chain benches at typ, and writes `build/results_typ.md` |
| `make test` | runs the project's tests (`tests/run`), then `signoff run` on each configuration in `signoff/` |
| `signoff sim signoff/algflip.toml BENCH --corner typ` | runs one bench at one corner while you design |

`.ci/run` installs what CI needs, calls `make test` and prints `signoff/pending`.
