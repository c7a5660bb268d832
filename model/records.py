#!/usr/bin/env python3
# Long records of the model

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "records"
RECORDS = ROOT / "doc" / "records"
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PARAMETERS = ["supply_v", "rf_gohm", "vbl_v", "in_offset_mv", "cf_ff", "csa_lag_ns", "csa_tail_ns", "csa_tail_share",
              "shaper_gain", "tau_ns", "shaper_lag_ns", "shaper_rest_mv", "blr_coupling", "blr_gm_ns",
              "disc_offset_mv", "disc_hyst_mv", "disc_delay_ns"]
SEED = 7
STEP_NS = 5
OFFSET_MV = 1.2
HOLD_LIMIT = 5.0


def newest(pattern):
    """The newest of the logs that signoff run and signoff sim leave."""
    found = [path for path in ROOT.glob(pattern) if path.is_file()]
    return max(found, key=lambda path: path.stat().st_mtime) if found else None


def figures(text):
    return {name: float(number) for name, number in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", text)}


def corner_parameters(corner):
    """The model's parameters from the model bench's log, and the held sink's drift from the hold bench's."""
    log = newest(f"build/signoff/algflip*/spec/model/{corner}/command.log")
    if log is None:
        raise RuntimeError(f"no log of the model bench at {corner}; run signoff sim signoff/algflip.toml model --corner {corner}")
    found = figures(log.read_text())
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise RuntimeError(f"{log.relative_to(ROOT)} has no {', '.join(missing)}")
    params = {name: found[name] for name in PARAMETERS}
    sources = [str(log.relative_to(ROOT))]
    hold = newest(f"build/signoff/algflip*/spec/hold/{corner}/run.log")
    drift = figures(hold.read_text()).get("drift_pa_per_s") if hold else None
    if drift is None:
        params["hold_drift_pa_per_s"] = HOLD_LIMIT
        sources.append(f"no hold bench figure, so the hold_drift row's limit of {HOLD_LIMIT:g} pA/s")
    else:
        params["hold_drift_pa_per_s"] = drift
        sources.append(str(hold.relative_to(ROOT)))
    return params, sources


def compile_bench(name):
    WORK.mkdir(parents=True, exist_ok=True)
    target = WORK / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", name, "-o", str(target), str(ROOT / "model" / f"{name}.sv"),
                           str(ROOT / "model" / "channel_model.sv"), str(ROOT / "rtl" / "sequencer.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog: {(done.stdout + done.stderr).strip()[:400]}")
    return target


def simulate(bench, params, extra, log_name):
    arguments = [f"+{name}={number:.9g}" for name, number in params.items()] + extra
    print(f"records: {log_name}", flush=True)
    done = subprocess.run(["vvp", "-n", str(bench), *arguments], capture_output=True, text=True)
    (WORK / f"{log_name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"vvp stopped with exit code {done.returncode} (build/records/{log_name}.log)")
    return figures(done.stdout)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"{head or 'unknown'}{' with uncommitted changes' if dirty else ''}"


def cell(found, name, digits=2):
    return f"{found[name]:.{digits}f}" if name in found else "none"


def write_record(name, text, sources, problems):
    """Append the sources and failures, then write and print the record."""
    text = text + [
        "## Sources",
        "",
        *[f"- {line}" for line in sources],
        "",
        "## Failures",
        "",
        *([f"- {line}" for line in problems] or ["None."]),
        "",
    ]
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / name).write_text("\n".join(text))
    print("\n".join(text))
    return not problems


def rate():
    bench = compile_bench("rate_tb")
    rows, problems, sources = [], [], []
    for corner in CORNERS:
        try:
            params, used = corner_parameters(corner)
            sources.append(f"{corner}: " + ", ".join(used))
            found = simulate(bench, params, [f"+step_ns={STEP_NS}", f"+seed={SEED}"], f"rate_{corner}")
        except RuntimeError as problem:
            problems.append(f"{corner}: {problem}")
            rows.append(f"| {corner} | failed | | | | | | | | |")
            continue
        if "peak_spread_pct" not in found:
            problems.append(f"{corner}: the run reported no peak spread")
        if found.get("isolated_missed", 1) > 0:
            problems.append(f"{corner}: {cell(found, 'isolated_missed', 0)} isolated hits were not counted")
        if found.get("false_counts", 1) > 0:
            problems.append(f"{corner}: {cell(found, 'false_counts', 0)} counts had no hit")
        rows.append(f"| {corner} | {cell(found, 'injected', 0)} | {cell(found, 'counted', 0)} | {cell(found, 'isolated', 0)} "
                    f"| {cell(found, 'isolated_missed', 0)} | {cell(found, 'false_counts', 0)} "
                    f"| {cell(found, 'baseline_mean_mv')} ({cell(found, 'baseline_low_mv')} to {cell(found, 'baseline_high_mv')}) "
                    f"| {cell(found, 'baseline_walk_mv', 3)} | {cell(found, 'peak_spread_pct')} | {params['hold_drift_pa_per_s']:.2f} |")
    text = [
        "# Counting rate on the model",
        "",
        "This file is written by `model/records.py rate`.",
        "",
        "The real-number model and the RTL sequencer with its default counts count Poisson hits at 500 kcps, with",
        "charges spread evenly from 1,100 to 2,760 e-, for 10 ms after the 300 us settle that follows a 6 us reset.",
        "The servo is held throughout, since no gap reaches its 20 us, and the held sink drifts at the hold bench's",
        f"rate. A hit is isolated when no other comes within 2 us of it. The time step is {STEP_NS} ns and the seed {SEED}.",
        "",
        f"Command: `make -f model/records.mk record-rate`, at commit {commit()}.",
        "",
        "| Corner | Injected | Counted | Isolated | Isolated missed | Counts without a hit | out before isolated hits, mV from vbl | Walk over 10 ms, mV | Peak spread, % rms | Held drift, pA/s |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "The walk is the mean baseline before isolated hits in the last millisecond less that in the first. The",
        "peak spread is the rms spread of the pulse at `out` over its charge, for isolated hits. Only missed",
        "isolated hits and counts without a hit are failures here, since no limit holds the walk or the spread.",
        "",
    ]
    return write_record("rate.md", text, sources, problems)


def reset():
    bench = compile_bench("reset_tb")
    rows, beam_rows, problems, sources = [], [], [], []
    for corner in CORNERS:
        try:
            params, used = corner_parameters(corner)
        except RuntimeError as problem:
            problems.append(f"{corner}: {problem}")
            rows.append(f"| {corner} | | failed | | | |")
            beam_rows.append(f"| {corner} | failed | | | | |")
            continue
        sources.append(f"{corner}: " + ", ".join(used))
        low, high = -params.get("csa_down_mv", 400.0) + 1, params.get("csa_up_mv", 160.0) - 1
        for sign in (1, -1):
            offset = sign * OFFSET_MV
            try:
                found = simulate(bench, params, [f"+step_ns={STEP_NS}", f"+seed={SEED}", f"+servo_offset_mv={offset:g}"],
                                 f"reset_{corner}_{'plus' if sign > 0 else 'minus'}")
            except RuntimeError as problem:
                problems.append(f"{corner}, offset {offset:+g} mV: {problem}")
                rows.append(f"| {corner} | {offset:+.1f} | failed | | | |")
                continue
            for name in ("powerup_ready_us", "stepped_ready_us"):
                if found.get(name, -1) < 0:
                    problems.append(f"{corner}, offset {offset:+g} mV: {name.split('_')[0]} not ready within 380 us")
            if not (low < found.get("csa_lowest_mv", low - 1) and found.get("csa_highest_mv", high + 1) < high):
                problems.append(f"{corner}, offset {offset:+g} mV: the CSA reached the end of its swing")
            rows.append(f"| {corner} | {offset:+.1f} | {cell(found, 'powerup_ready_us', 1)} | {cell(found, 'stepped_ready_us', 1)} "
                        f"| {cell(found, 'false_counts', 0)} | {cell(found, 'csa_lowest_mv', 1)} to {cell(found, 'csa_highest_mv', 1)} |")
        try:
            found = simulate(bench, params, [f"+step_ns={STEP_NS}", f"+seed={SEED}", "+under_beam=1"], f"reset_{corner}_beam")
        except RuntimeError as problem:
            problems.append(f"{corner}, under beam: {problem}")
            beam_rows.append(f"| {corner} | failed | | | | |")
            continue
        if found.get("missed_after_pause", 1) > 0:
            problems.append(f"{corner}, under beam: {cell(found, 'missed_after_pause', 0)} isolated hits after the pause "
                            f"were missed, the last {cell(found, 'counting_after_us', 1)} us after the release")
        if found.get("last_false_us", 0) > 900.0:
            problems.append(f"{corner}, under beam: false counts went on to {cell(found, 'last_false_us', 1)} us")
        if not (low < found.get("csa_lowest_mv", low - 1) and found.get("csa_highest_mv", high + 1) < high):
            problems.append(f"{corner}, under beam: the CSA reached the end of its swing")
        beam_rows.append(f"| {corner} | {cell(found, 'counting_after_us', 1)} | {cell(found, 'missed_after_pause', 0)} "
                         f"| {cell(found, 'false_counts', 0)} | {cell(found, 'last_false_us', 1)} "
                         f"| {cell(found, 'csa_lowest_mv', 1)} to {cell(found, 'csa_highest_mv', 1)} |")
    text = [
        "# Reset on the model",
        "",
        "This file is written by `model/records.py reset`.",
        "",
        "The real-number model and the RTL sequencer with its default counts start from a 6 us power-up reset with",
        f"the beam off and the servo offset at +{OFFSET_MV:g} or -{OFFSET_MV:g} mV (3 sigma). The strip leakage then",
        "doubles and the channel is reset again. The ready time is the time from the release until `csa_out - in`",
        "and `out` stay within 0.2 and 0.5 mV of their levels at the end of a 400 us run, or none.",
        "",
        f"Command: `make -f model/records.mk record-reset`, at commit {commit()}.",
        "",
        "| Corner | Servo offset, mV | Ready after power-up, us | Ready after the leakage doubled, us | Counts without a hit | csa_out - in, mV |",
        "|---|---|---|---|---|---|",
        *rows,
        "",
        "Under beam the channel counts 500 kcps of 1,100 to 2,760 e- for 200 us, is reset with the beam still on,",
        "sees no hit for 100 us after the release and then 1 ms of beam. Counting is correct from the last missed",
        f"isolated hit after the pause on, given in us after the release. The seed is {SEED} and the time step {STEP_NS} ns.",
        "",
        "| Corner | Counting correctly after, us | Isolated hits missed after the pause | Counts without a hit | Last of them, us | csa_out - in, mV |",
        "|---|---|---|---|---|---|",
        *beam_rows,
        "",
        "The sequencer reports no hit for 300 us after each release, so every isolated hit of that time counts as",
        "missed here.",
        "",
    ]
    return write_record("reset.md", text, sources, problems)


if __name__ == "__main__":
    records = {"rate": rate, "reset": reset}
    if len(sys.argv) != 2 or sys.argv[1] not in records:
        sys.exit("usage: records.py rate|reset")
    try:
        sys.exit(0 if records[sys.argv[1]]() else 1)
    except RuntimeError as problem:
        sys.exit(f"records: {problem}")
