#!/usr/bin/env python3
"""Noise share of each block at the pulse bench's output"""
import os
import re
import sys

BLOCKS = ["bias", "csa_core", "csa_bias", "csa_servo", "pzc", "shaper", "blr", "disc", "strip"]
MARKER = "noise at out by device"
NO_NOISE = "pulse: a hold carried too much current, no noise figure"


def fail(message):
    print(f"noise_share: {message}", file=sys.stderr)
    sys.exit(1)


def read_instances(deck):
    """Map each subcircuit to its instances' subcircuit names."""
    children = {"": {}}
    current = ""
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            children[current] = {}
        elif head == ".ends":
            current = ""
        elif head.startswith("x"):
            cell = [w for w in words[1:] if "=" not in w][-1].lower()
            children[current][head] = cell
    return children


def block_of(device, children):
    """Walk the instance path of a noise source down to a listed block."""
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    cell = ""
    for part in parts[:-1]:
        cell = children.get(cell, {}).get(part)
        if cell is None:
            return "other"
        if cell in BLOCKS:
            return cell
    return "other"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    log_path = os.path.join(folder, "run.log")
    deck_path = os.path.join(folder, "run.sp")
    print(f"noise_share: reading {log_path}", file=sys.stderr)
    try:
        log = open(log_path, encoding="utf-8", errors="replace").read()
        deck = open(deck_path, encoding="utf-8", errors="replace").read()
    except OSError as error:
        fail(f"cannot read the run: {error}")

    # A run whose bench withheld its noise figures gets none here either
    if NO_NOISE in log and MARKER not in log:
        print("noise_share: the bench printed no noise figure, so no share is printed", file=sys.stderr)
        return

    # Read the gain and the device totals after the marker
    gain = re.findall(r"^gain_uv_per_e = (\S+)$", log, re.M)
    if not gain:
        fail("no gain_uv_per_e in the log")
    if MARKER not in log:
        fail("no device list in the log")
    totals = {}
    for line in log.split(MARKER, 1)[1].splitlines():
        match = re.match(r"^onoise_total(\S*) = (\S+)$", line.strip())
        if match:
            try:
                totals[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"unreadable value in: {line.strip()}")
    try:
        volts_per_e = float(gain[-1]) * 1e-6
    except ValueError:
        fail(f"unreadable gain {gain[-1]}")
    if "" not in totals or volts_per_e <= 0:
        fail("no total output noise or no gain")
    total = totals.pop("")

    # Keep each device's total, not its parts
    names = set(totals)
    devices = [n for n in names if not any(n != o and n.startswith(o + "_") for o in names)]
    if not devices:
        fail("no device noise in the log")
    children = read_instances(deck)
    power = {}
    for name in devices:
        block = block_of(name[1:], children)
        power[block] = power.get(block, 0.0) + totals[name] ** 2
    print(f"noise_share: {len(devices)} noise sources in {len(power)} groups", file=sys.stderr)

    # Check that the parts add up to the total
    summed = sum(power.values()) ** 0.5
    if total <= 0 or abs(summed / total - 1) > 0.05:
        fail(f"device noise adds up to {summed:.4g} V, the total is {total:.4g} V")

    # Print each block in electrons
    for block in BLOCKS + ["other"]:
        electrons = power.get(block, 0.0) ** 0.5 / volts_per_e
        print(f"noise_{block}_e = {electrons:.2f}")
    print(f"noise_sum_e = {summed / volts_per_e:.2f}")


if __name__ == "__main__":
    main()
