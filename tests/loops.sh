#!/usr/bin/env bash
# Loop-gain probe and margin script
set -euo pipefail
cd "$(dirname "$0")/.."
work=build/tests/loops
rm -rf "$work"
mkdir -p "$work"
failed=0

# report one case
result() {
  if [ "$2" = ok ]; then echo "loops: $1, ok"; else echo "loops: $1, FAIL"; failed=1; fi
}

# run the probe on a known two-pole loop, 53.76 deg by hand
(cd "$work" && ngspice -b ../../../tests/cases/loop_probe.sp >probe.log 2>&1) || { echo "loops: ngspice failed on the probe case"; exit 1; }
margin=$(SIGNOFF_DIR=$work python3 benches/margins.py probe | awk '/^pm_probe_deg = /{print $3}')
echo "loops: known loop reads $margin deg"
awk -v m="$margin" 'BEGIN{exit !(m > 53.56 && m < 53.96)}' && result "known two-pole loop" ok || result "known two-pole loop" bad

# write single-pole tables of known margin
python3 - "$work" <<'PY'
import cmath, math, sys
folder = sys.argv[1]
def table(name, margin, crossover=1e6):
    lag = math.radians(180 - margin) - math.pi / 2
    pole = crossover / math.tan(lag)
    with open(f"{folder}/loop_{name}.data", "w") as out:
        for k in range(121):
            f = 10 ** (3 + k / 20)
            t = crossover / (1j * f) / (1 + 1j * f / pole) * abs(1 + 1j * crossover / pole)
            out.write(f"{f:.8e} {t.real:.8e} {t.imag:.8e}\n")
table("low", 40)
table("high", 70)
with open(f"{folder}/loop_garbled.data", "w") as out:
    out.write("1e3 0.5 x\n2e3 0.4 0.1\n")
with open(f"{folder}/loop_flat.data", "w") as out:
    out.write("1e3 10 0\n1e4 10 0\n1e5 10 0\n")
PY

# expect the worst of a group in either order
for order in "case:low case:high" "case:high case:low"; do
  worst=$(SIGNOFF_DIR=$work python3 benches/margins.py $order | awk '/^pm_case_deg = /{print $3}')
  awk -v m="$worst" 'BEGIN{exit !(m > 39.9 && m < 40.1)}' && result "worst of two, order $order ($worst)" ok || result "worst of two, order $order ($worst)" bad
done

# expect a missing, garbled or never-crossing table to give no figure
for name in missing garbled flat; do
  if SIGNOFF_DIR=$work python3 benches/margins.py "$name" >/dev/null 2>&1; then
    result "$name table refused" bad
  else
    result "$name table refused" ok
  fi
done

# expect a broken table to void its own group only
output=$(SIGNOFF_DIR=$work python3 benches/margins.py case:low case:missing other:high 2>/dev/null) || true
if grep -q '^pm_case_deg' <<<"$output" || ! grep -q '^pm_other_deg = 70.00' <<<"$output"; then
  result "a missing table voids its group alone" bad
else
  result "a missing table voids its group alone" ok
fi
exit $failed
