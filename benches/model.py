#!/usr/bin/env python3
# Model bench

import bisect
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
QE = 1.602176634e-19
ELECTRONS = 2200
FIT_LIMIT = 0.05

# Rf is not measured here; 3.3 GOhm lies in the middle of its 2.3 to 4.4 GOhm over the corners
RF_GOHM = 3.3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Failed(Exception):
    pass


def say(text):
    print(f"model: {text}", flush=True)


# Simulation runs

def spiceinit():
    """One thread, and the kit's compiled models."""
    lines = ["set num_threads=1"]
    given = Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent"), ".spiceinit")
    if given.exists():
        lines += [line for line in given.read_text().splitlines() if "num_threads" not in line]
    else:
        osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
        lines += ["set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def simulate(name, work, header, netlist, params, channel=False):
    """Run one deck of benches/model in its own folder and return its log."""
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    lines = [f"algflip model: {name} at {os.environ.get('SIGNOFF_CORNER', 'typ')}",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/benches/strip.spice"']
    if channel:
        lines.append(f'.include "{ROOT}/circuits/channel.spice"')
    lines += [f".param {key}={number:.9g}" for key, number in params.items()]
    lines += [f'.include "{DECKS / (name + ".sp")}"', ".end", ""]
    (folder / "run.sp").write_text("\n".join(lines))
    say(f"simulating the {name} run")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    trouble = [line for line in log.splitlines()
               if re.search(r"^\s*(Error|ERROR|Fatal)\b(?!\s*=)|error:|Timestep too small|simulation\(s\) aborted|"
                            r"failed!|no such vector|Transient op started", line)]
    if done.returncode != 0 or trouble:
        raise Failed(f"the {name} run failed: {(trouble or [f'exit code {done.returncode}'])[0].strip()}"
                     f" (see {folder}/run.log)")
    return log


def value(log, name):
    """The last value that a run printed under a name."""
    found = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\b", log)
    if not found:
        raise Failed(f"no {name} in the log")
    return float(found[-1])


def columns(path, count):
    """Time and the values of a wrdata file."""
    if not path.exists():
        raise Failed(f"{path.name} is missing")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2 * count:
            raise Failed(f"{path.name}: a row of {len(words)} columns")
        rows.append([float(words[0])] + [float(words[2 * k + 1]) for k in range(count)])
    if len(rows) < 10:
        raise Failed(f"{path.name} holds {len(rows)} rows")
    return [list(column) for column in zip(*rows)]


def at(times, values, when):
    """Linear interpolation of a waveform."""
    index = bisect.bisect_left(times, when)
    if index <= 0:
        return values[0]
    if index >= len(times):
        return values[-1]
    share = (when - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def crossing(times, values, level, falling, after=0.0):
    """First time a waveform crosses a level in one direction."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1] - level, values[index] - level
        if (before > 0 >= now) if falling else (before < 0 <= now):
            return times[index - 1] + (times[index] - times[index - 1]) * before / (before - now)
    raise Failed(f"no {'falling' if falling else 'rising'} crossing of {level:.4f} after {after * 1e6:.3f} us")


# Fits

def simplex(cost, start, steps, iterations):
    """Nelder-Mead minimum of a cost."""
    size = len(start)
    points = [list(start)] + [[start[j] + (steps[i] if i == j else 0.0) for j in range(size)] for i in range(size)]
    costs = [cost(point) for point in points]
    for _ in range(iterations):
        order = sorted(range(size + 1), key=costs.__getitem__)
        points, costs = [points[i] for i in order], [costs[i] for i in order]
        centre = [sum(point[j] for point in points[:-1]) / size for j in range(size)]
        reflected = [2 * centre[j] - points[-1][j] for j in range(size)]
        reflected_cost = cost(reflected)
        if reflected_cost < costs[0]:
            expanded = [3 * centre[j] - 2 * points[-1][j] for j in range(size)]
            expanded_cost = cost(expanded)
            points[-1], costs[-1] = (expanded, expanded_cost) if expanded_cost < reflected_cost else (reflected, reflected_cost)
        elif reflected_cost < costs[-2]:
            points[-1], costs[-1] = reflected, reflected_cost
        else:
            contracted = [0.5 * (centre[j] + points[-1][j]) for j in range(size)]
            contracted_cost = cost(contracted)
            if contracted_cost < costs[-1]:
                points[-1], costs[-1] = contracted, contracted_cost
            else:
                points = [points[0]] + [[0.5 * (points[0][j] + point[j]) for j in range(size)] for point in points[1:]]
                costs = [costs[0]] + [cost(point) for point in points[1:]]
    best = min(range(size + 1), key=costs.__getitem__)
    return points[best], costs[best]


def rms(first, second):
    return math.sqrt(sum((a - b) ** 2 for a, b in zip(first, second)) / len(first))


def csa_response(grid, step, droop_us, tail_share, lag_ns, tail_ns):
    """CSA output for a 10 ns hit at time 0: an integrator with a droop, then a fast and a slow lag."""
    dt = grid[1] - grid[0]
    ideal = fast = slow = 0.0
    keep = math.exp(-dt / (droop_us * 1e-6))
    fast_keep = math.exp(-dt / (lag_ns * 1e-9))
    slow_keep = math.exp(-dt / (tail_ns * 1e-9))
    wave = []
    for time in grid:
        ideal *= keep
        ideal += step * max(0.0, min(time + dt, 10e-9) - max(time, 0.0)) / 10e-9
        fast = fast * fast_keep + ideal * (1 - fast_keep)
        slow = slow * slow_keep + ideal * (1 - slow_keep)
        wave.append(-((1 - tail_share) * fast + tail_share * slow))
    return wave


def fit_csa(grid, wave):
    """Step, droop, lag and slow tail of the CSA's answer to a hit."""
    plateau = -min(wave)

    def cost(point):
        step, droop_us, tail_share, lag_ns, tail_ns = point
        if step <= 0 or droop_us <= 0 or not 0 <= tail_share < 1 or lag_ns <= 0.5 or tail_ns <= lag_ns:
            return 1e9
        return rms(csa_response(grid, step, droop_us, tail_share, lag_ns, tail_ns), wave) / plateau

    best, error = simplex(cost, [plateau, 50.0, 0.2, 30.0, 150.0], [0.05 * plateau, 20.0, 0.1, 10.0, 50.0], 700)
    best, error = simplex(cost, best, [0.01 * plateau, 5.0, 0.03, 3.0, 20.0], 400)
    return best, error


def shaper_response(grid, stimulus, gain, tau_ns, lag_ns, decay_s):
    """CR-RC2 with the pole-zero network and one more lag, driven by the CSA's output."""
    dt = grid[1] - grid[0]
    tau, lag = tau_ns * 1e-9, lag_ns * 1e-9
    keep, lag_keep = math.exp(-dt / tau), math.exp(-dt / lag)
    zero = 1 - tau / decay_s
    first = second = third = fourth = 0.0
    wave = []
    for level in stimulus:
        first = first * keep + zero * level * (1 - keep)
        stage1 = first - level
        second = second * keep + stage1 * (1 - keep)
        third = third * keep + second * (1 - keep)
        fourth = fourth * lag_keep + third * (1 - lag_keep)
        wave.append(-gain * fourth)
    return wave


def fit_shaper(grid, stimulus, wave, decay_s):
    """Gain, time constant and lag of the shaper."""
    low = min(wave)
    peaking = grid[wave.index(low)] - grid[0]

    def cost(point):
        gain, tau_ns, lag_ns = point
        if gain <= 0 or tau_ns <= 10 or lag_ns <= 1:
            return 1e9
        return rms(shaper_response(grid, stimulus, gain, tau_ns, lag_ns, decay_s), wave) / abs(low)

    guess_tau = max(peaking / 2.3 * 1e9, 50.0)
    best, error = simplex(cost, [abs(low / min(stimulus)) / 0.26, guess_tau, 0.25 * guess_tau],
                          [5.0, 0.1 * guess_tau, 0.1 * guess_tau], 500)
    best, error = simplex(cost, best, [1.0, 0.02 * best[1], 0.05 * best[2]], 300)
    return best, error


def self_check():
    """Fit waveforms of known parameters, so that a broken fit cannot pass its figures on."""
    grid = [-20e-9 + k * 1e-9 for k in range(1500)]
    known = [6.5e-3, 60.0, 0.3, 35.0, 180.0]
    found, _ = fit_csa(grid, csa_response(grid, *known))
    for name, truth, got in zip(("step", "droop", "tail share", "lag", "tail"), known, found):
        if abs(got - truth) > 0.02 * abs(truth):
            raise Failed(f"self-check: the CSA fit gave {got:.5g} for a {name} of {truth:.5g}")
    grid = [k * 4e-9 for k in range(2500)]
    stimulus = [0.0 if time < 0.2e-6 else -6e-3 * math.exp(-(time - 0.2e-6) / 150e-6) for time in grid]
    known = [58.0, 470.0, 90.0]
    found, _ = fit_shaper(grid, stimulus, shaper_response(grid, stimulus, *known, 150e-6), 150e-6)
    for name, truth, got in zip(("gain", "tau", "lag"), known, found):
        if abs(got - truth) > 0.01 * abs(truth):
            raise Failed(f"self-check: the shaper fit gave {got:.5g} for a {name} of {truth:.5g}")


# Blocks

def csa_block(work, header, netlist):
    log = simulate("csa", work, header, netlist, {})
    levels = {name: value(log, name) for name in ("in_v", "vbl_v", "vrf_v", "excess_pa", "hold_out_na")}
    if abs(levels["hold_out_na"]) > 1000:
        raise Failed(f"the CSA's counting operating point carried {levels['hold_out_na']:.1f} nA in its csa_out hold")
    hit_time, hit, _ = columns(work / "csa" / "csa_hit.data", 2)
    quiet_time, quiet, quiet_in = columns(work / "csa" / "csa_quiet.data", 2)

    # check that csa_out stayed near in without the hit
    gap = at(quiet_time, quiet, 2e-6) - at(quiet_time, quiet_in, 2e-6)
    if abs(gap) > 5e-3:
        raise Failed(f"csa_out sat {gap * 1e3:.2f} mV from in before the hit")

    # fit the difference of the two runs
    grid = [-20e-9 + k * 1e-9 for k in range(1500)]
    wave = [at(hit_time, hit, 2e-6 + time) - at(quiet_time, quiet, 2e-6 + time) for time in grid]
    (step, droop_us, tail_share, lag_ns, tail_ns), error = fit_csa(grid, wave)
    if error > FIT_LIMIT:
        raise Failed(f"the CSA fit left {error * 100:.2f}% rms")
    return {
        "vbl_v": levels["vbl_v"],
        "in_offset_mv": (levels["in_v"] - levels["vbl_v"]) * 1e3,
        "cf_ff": ELECTRONS * QE / step * 1e15,
        "csa_lag_ns": lag_ns,
        "csa_tail_ns": tail_ns,
        "csa_tail_share": tail_share,
    }, {"csa_level": levels["in_v"], "csa_step": -step, "csa_droop_us": droop_us, "csa_fit_pct": error * 100,
        "sink_excess_pa": levels["excess_pa"]}


def shaper_block(work, header, netlist, level, step, decay_s):
    log = simulate("shaper", work, header, netlist, {"csa_level": level, "csa_step": step, "csa_decay": decay_s})
    vbl, shp_rest, out_rest = value(log, "vbl_level"), value(log, "shp_rest"), value(log, "out_rest")
    times, csa, shp, out, _ = columns(work / "shaper" / "shaper.data", 4)
    grid = [0.9e-6 + k * 4e-9 for k in range(2700)]
    stimulus = [at(times, csa, time) - level for time in grid]
    wave = [at(times, shp, time) - shp_rest for time in grid]
    (gain, tau_ns, lag_ns), error = fit_shaper(grid, stimulus, wave, decay_s)
    if error > FIT_LIMIT:
        raise Failed(f"the shaper fit left {error * 100:.2f}% rms")
    shp_low = min(shp)
    out_low = min(out)
    if shp_rest - shp_low < 0.01:
        raise Failed("the shaper block gave no pulse")
    return {
        "shaper_gain": gain,
        "tau_ns": tau_ns,
        "shaper_lag_ns": lag_ns,
        "shaper_rest_mv": (shp_rest - vbl) * 1e3,
        "blr_coupling": (out_rest - out_low) / (shp_rest - shp_low),
    }, {"shaper_fit_pct": error * 100}


def blr_block(work, header, netlist, level):
    log = simulate("blr", work, header, netlist, {"csa_level": level})
    if value(log, "enable_v") < 0.5 * value(log, "line_v"):
        raise Failed("the restorer was not enabled in its block run")
    gm = -value(log, "blr_gm_ns")
    if not 1.0 < gm < 1000.0:
        raise Failed(f"the restorer's transconductance came out at {gm:.3g} nS")
    return {"blr_gm_ns": gm}


def disc_block(work, header, netlist, level):
    simulate("disc", work, header, netlist, {"csa_level": level})
    times, out, vth, disc = columns(work / "disc" / "disc.data", 3)
    line = max(disc)
    if line < 0.5 or min(disc) > 0.1 * line:
        raise Failed("the discriminator never switched")

    # slow ramps: the trip points
    rise = crossing(times, disc, line / 2, False, 2e-6)
    fall = crossing(times, disc, line / 2, True, rise)
    if fall > 44e-6:
        raise Failed("the discriminator did not fall on the slow rise")
    trip_down = at(times, out, rise) - at(times, vth, rise)
    trip_up = at(times, out, fall) - at(times, vth, fall)

    # fast ramp: the delay after out reaches the trip point
    fast = crossing(times, disc, line / 2, False, 48e-6)
    reach = crossing(times, [o - v for o, v in zip(out, vth)], trip_down, True, 48e-6)
    return {
        "disc_offset_mv": 0.5 * (trip_down + trip_up) * 1e3,
        "disc_hyst_mv": (trip_up - trip_down) * 1e3,
        "disc_delay_ns": (fast - reach) * 1e9,
    }


def transistor_pulse(work, header, netlist):
    log = simulate("pulse", work, header, netlist, {}, channel=True)
    figures = {name: value(log, name) for name in ("gap_mv", "gap_drift_mv", "shp_drift_mv", "out_drift_mv",
                                                   "shaper_peak_mv", "shaper_peaking_us", "out_peak_mv", "csa_step_mv")}

    # check that the CSA and the shaper were ready before the hit
    # The restorer's own settling shows only at out, which the shaper peak does not see.
    if figures["gap_drift_mv"] > 0.2 or abs(figures["gap_mv"]) > 10 or figures["shp_drift_mv"] > 0.5:
        raise Failed("the CSA or the shaper was not ready before the hit")
    return figures


# Model run

def run_model(work, params):
    folder = work / "icarus"
    folder.mkdir(parents=True, exist_ok=True)
    say("simulating the model in Icarus")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "pulse.vvp"), "-s", "pulse_tb",
                            str(ROOT / "model" / "pulse_tb.sv"), str(ROOT / "model" / "channel_model.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise Failed(f"iverilog: {(build.stdout + build.stderr).strip()[:300]}")
    arguments = [f"+{name}={number:.9g}" for name, number in params.items()]
    done = subprocess.run(["vvp", "-n", str(folder / "pulse.vvp"), *arguments], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "pulse.log").write_text(log)
    if done.returncode != 0:
        raise Failed(f"vvp stopped with exit code {done.returncode}")
    return {name: value(log, name) for name in
            ("model_gap_mv", "model_shaper_peak_mv", "model_shaper_peaking_us", "model_out_peak_mv", "model_csa_step_mv")}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise Failed("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    work.mkdir(parents=True, exist_ok=True)

    say("checking the fits on known waveforms")
    self_check()

    # take the parameters from the blocks
    params = {"supply_v": float(os.environ.get("SIGNOFF_VDD", "1.2")), "rf_gohm": RF_GOHM}
    csa, extra = csa_block(work, header, netlist)
    params |= csa
    decay = RF_GOHM * 1e9 * csa["cf_ff"] * 1e-15
    shaper, shaper_extra = shaper_block(work, header, netlist, extra["csa_level"], extra["csa_step"], decay)
    params |= shaper
    extra |= shaper_extra
    params |= blr_block(work, header, netlist, extra["csa_level"])
    params |= disc_block(work, header, netlist, extra["csa_level"])

    # compare the model with the transistors
    transistors = transistor_pulse(work, header, netlist)
    model = run_model(work, params)
    error = abs(model["model_shaper_peak_mv"] / transistors["shaper_peak_mv"] - 1) * 100

    for name, number in (params | extra).items():
        print(f"{name} = {number:.6g}")
    for name, number in (transistors | model).items():
        print(f"{name} = {number:.6g}")
    print(f"out_peak_error_pct = {abs(model['model_out_peak_mv'] / transistors['out_peak_mv'] - 1) * 100:.4g}")
    print(f"peak_error_pct = {error:.4g}")


if __name__ == "__main__":
    try:
        main()
    except Failed as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
