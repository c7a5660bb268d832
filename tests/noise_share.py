#!/usr/bin/env python3
"""Test of the pulse bench's noise share script"""
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "noise_share.py")
CASE = os.path.join(ROOT, "tests", "cases", "noise_share")
failures = 0


def run(folder):
    result = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=folder),
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def case(name, edit=None, keep_log=True):
    folder = tempfile.mkdtemp(prefix="noise_share_")
    shutil.copy(os.path.join(CASE, "run.sp"), folder)
    if keep_log:
        text = open(os.path.join(CASE, "run.log")).read()
        if edit:
            text = edit(text)
        open(os.path.join(folder, "run.log"), "w").write(text)
    code, figures = run(folder)
    shutil.rmtree(folder)
    print(f"case {name}: exit {code}")
    return code, figures


def expect(label, ok):
    global failures
    print(f"  {label}: {'ok' if ok else 'WRONG'}")
    failures += 0 if ok else 1


def near(figures, name, value):
    return name in figures and abs(figures[name] - value) <= 0.01 * max(value, 1)


# Check the known answer: bias 3 and 4 mV make 5 mV, 100 e- at 50 uV/e-
code, figures = case("known answer")
expect("exit 0", code == 0)
expect("bias 100 e-", near(figures, "noise_bias_e", 100))
expect("csa_core 24 e-", near(figures, "noise_csa_core_e", 24))
expect("strip 10 e-", near(figures, "noise_strip_e", 10))
expect("other 2 e-", near(figures, "noise_other_e", 2))
expect("shaper 0 e-", near(figures, "noise_shaper_e", 0))
expect("sum 103.3 e-", near(figures, "noise_sum_e", 103.34))

# Swap the two blocks' devices, so each must keep its own figure
swap = lambda text: text.replace("xdut.xbias.", "xdut.TMP.").replace("xdut.xcore.", "xdut.xbias.").replace("xdut.TMP.", "xdut.xcore.")
code, figures = case("blocks swapped", swap)
expect("exit 0", code == 0)
expect("bias 24 e-", near(figures, "noise_bias_e", 24))
expect("csa_core 100 e-", near(figures, "noise_csa_core_e", 100))

# Reverse the device lines, which must not change a figure
def reverse(text):
    head, marker, tail = text.partition("noise at out by device\n")
    lines = tail.splitlines()
    return head + marker + "\n".join([lines[0]] + lines[:0:-1]) + "\n"
code, figures = case("lines reversed", reverse)
expect("exit 0", code == 0)
expect("bias 100 e-", near(figures, "noise_bias_e", 100))

# Fail on a missing, garbled or inconsistent input
code, _ = case("missing log", keep_log=False)
expect("fails", code != 0)
code, _ = case("garbled value", lambda t: t.replace("= 1.2000000000e-03", "= 1.2e-03x"))
expect("fails", code != 0)
code, _ = case("no gain", lambda t: t.replace("gain_uv_per_e", "gain"))
expect("fails", code != 0)
code, _ = case("total does not add up", lambda t: t.replace("onoise_total = 5.167", "onoise_total = 2.583"))
expect("fails", code != 0)
code, _ = case("no device list", lambda t: t.replace("noise at out by device", "noise"))
expect("fails", code != 0)

# A bench that withheld its noise figures gets no share, and a withheld line beside a device list changes nothing
withheld = "pulse: a hold carried too much current, no noise figure"
code, figures = case("noise withheld", lambda t: t.replace("noise at out by device", withheld))
expect("exit 0", code == 0)
expect("no figures", not figures)
code, figures = case("withheld line and device list", lambda t: t.replace("noise at out by device", withheld + "\nnoise at out by device"))
expect("exit 0", code == 0)
expect("bias 100 e-", near(figures, "noise_bias_e", 100))

print(f"{failures} wrong")
sys.exit(1 if failures else 0)
