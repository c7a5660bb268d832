# CSA core layout

import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "circuits", "csa_core.spice")
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "csa_core.gds")

# rows of the current source M4
M4_ROWS = 4

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCells)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


# Read W, L and ng of every device from the netlist, so that a later change of
# sizes there needs no edit here as long as the floorplan still fits.
def read_devices(path):
    text = open(path).read()
    body = re.search(r"^\.subckt csa_core.*?^\.ends", text, re.M | re.S).group(0)
    body = re.sub(r"\n\+", " ", body)
    devices = {}
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        devices[words[0].upper()] = {"model": nodes[-1], **params}
    return devices


def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value) * 1e6


devices = read_devices(NETLIST)
print(f"csa_core layout: {len(devices)} devices read from {os.path.relpath(NETLIST, ROOT)}")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("csa_core")
index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(text, x, y))
    top.shapes(layout.layer(*PIN[layer])).insert(pya.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))


# draw a via stack centred on x, y between two metals
# A flat stack keeps its Metal2 to Metal4 pads 0.29 um high (0.5 um wide for
# their minimum area), so it fits between tracks 0.5 um apart. Metals listed in
# bare get no pad, where a strap already encloses the cut.
def via(x, y, lower, upper, flat=False, bare=()):
    first, last = METALS.index(lower), METALS.index(upper)
    for k in range(first, last + 1):
        metal = METALS[k]
        if metal in bare:
            continue
        half = {"Metal1": 0.155, "TopMetal1": 0.82}.get(metal, 0.195)
        if metal == "Metal5" and last == METALS.index("TopMetal1"):
            half = 0.31
        if flat and metal in ("Metal2", "Metal3", "Metal4") and first < k < last:
            box(metal, x - 0.25, y - 0.145, x + 0.25, y + 0.145)
            continue
        box(metal, x - half, y - half, x + half, y + half)
    for k in range(first, last):
        half = 0.21 if CUTS[k] == "TopVia1" else 0.095
        box(CUTS[k], x - half, y - half, x + half, y + half)


def wire(layer, x1, y1, x2, y2, width=0.3):
    h = width / 2
    if abs(y1 - y2) < 1e-9:
        box(layer, min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h)
    else:
        box(layer, x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h)


def pcell(kind, params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"csa_core layout: the kit has no PCell {kind}")
    return cell


class Mos:
    """One kit MOS PCell placed at x, y with its strips and gates in top coordinates."""

    def __init__(self, kind, w, l, ng, x, y):
        self.cell = pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        trans = pya.DTrans(x, y)
        top.insert(pya.DCellInstArray(self.cell.cell_index(), trans))
        self.strips = self.shapes("Metal1", trans)
        self.gates = self.shapes("GatPoly", trans)
        actives = self.shapes("Activ", trans)
        self.active = max(actives, key=lambda b: b.area())
        self.bottom = min(b.bottom for b in actives)
        self.top = max(b.top for b in actives)
        if len(self.strips) != ng + 1 or len(self.gates) != ng:
            raise SystemExit(f"csa_core layout: {kind} w={w} l={l} ng={ng} drew "
                             f"{len(self.strips)} strips and {len(self.gates)} gates")

    def shapes(self, layer, trans):
        found = set()
        for it in self.cell.begin_shapes_rec(index[layer]):
            b = it.shape().dbox.transformed(it.dtrans())
            found.add((round(b.left, 4), round(b.bottom, 4), round(b.right, 4), round(b.top, 4)))
        boxes = [pya.DBox(*f).transformed(trans) for f in sorted(found)]
        return sorted(boxes, key=lambda b: b.left)

    def x(self, k):
        return self.strips[k].center().x

    # connect every gate through a poly bar below or above the device
    def gate_bar(self, side):
        sign = -1 if side == "bottom" else 1
        edge = self.bottom if side == "bottom" else self.top
        near = edge + sign * 0.25
        far = near + sign * 0.36
        centres = [g.center().x for g in self.gates]
        for g in self.gates:
            box("GatPoly", g.left, g.bottom if side == "bottom" else g.top, g.right, near)
        box("GatPoly", min(centres[0] - 0.18, self.gates[0].left), near,
            max(centres[-1] + 0.18, self.gates[-1].right), far)
        mid = (near + far) / 2
        for c in centres:
            box("Cont", c - 0.08, mid - 0.08, c + 0.08, mid + 0.08)
        box("Metal1", centres[0] - 0.13, mid - 0.1, centres[-1] + 0.13, mid + 0.1)
        self.bar_ends = (centres[0], centres[-1])
        return mid

    # extend some strips past the active area and join them in a Metal1 bar
    def strip_bar(self, strips, side, x1=None, x2=None, height=0.3):
        sign = -1 if side == "bottom" else 1
        edge = self.bottom if side == "bottom" else self.top
        near = edge + sign * 0.3
        far = near + sign * height
        for k in strips:
            s = self.strips[k]
            box("Metal1", s.left, s.bottom if side == "bottom" else s.top, s.right, near)
        left = self.strips[strips[0]].left if x1 is None else x1
        right = self.strips[strips[-1]].right if x2 is None else x2
        box("Metal1", left, near, right, far)
        return (near + far) / 2

    # join some strips by a Metal2 strap across the device
    def strap(self, strips, y, x1=None, x2=None):
        for k in strips:
            via(self.x(k), y, "Metal1", "Metal2", bare=("Metal2",))
        left = self.x(strips[0]) if x1 is None else x1
        right = self.x(strips[-1]) if x2 is None else x2
        wire("Metal2", left, y, right, y)


def kind(name):
    return {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}[devices[name]["model"]]


def size(name):
    d = devices[name]
    return microns(d["w"]), microns(d["l"]), int(d.get("ng", "1"))


def evens(m):
    return list(range(0, len(m.strips), 2))


def odds(m):
    return list(range(1, len(m.strips), 2))


# draw a small single-gate device with a gate pad on one side
def small(name, x, y, pad_side, pad_at="centre"):
    w, l, ng = size(name)
    m = Mos(kind(name), w, l, ng, x, y)
    g = m.gates[0]
    cx = g.center().x if pad_at == "centre" else g.right - 0.43
    sign = -1 if pad_side == "bottom" else 1
    near = (m.bottom if pad_side == "bottom" else m.top) + sign * 0.35
    far = near + sign * 0.36
    box("GatPoly", g.left, g.bottom if pad_side == "bottom" else g.top, g.right, near)
    box("GatPoly", cx - 0.18, near, cx + 0.18, far)
    mid = (near + far) / 2
    box("Cont", cx - 0.08, mid - 0.08, cx + 0.08, mid + 0.08)
    box("Metal1", cx - 0.15, mid - 0.15, cx + 0.15, mid + 0.15)
    m.pad = (cx, mid)
    return m


def tap(kind, x, y):
    cell = pcell(kind, {"w": "1u", "l": "1u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return x + 0.5, y + 0.5


print("csa_core layout: placing the branch devices")

# input device M1, gate bar at the bottom, sources up to the vdd rail
w, l, ng = size("XM1")
m1 = Mos(kind("XM1"), w, l, ng, 4.0, 39.0)
in_y = m1.gate_bar("bottom")
rail_right = max(40.0, m1.active.right + 0.5)
vdd_y = m1.strip_bar(evens(m1), "top", x1=0.3, x2=rail_right, height=1.0)
rail_top = vdd_y + 0.5 + 1.7
box("Metal1", 0.3, vdd_y - 0.5, rail_right, rail_top)
ntap_y = vdd_y + 0.9
for k in range(int((rail_right - 2.0) // 4.0)):
    tap("ntap1", 1.0 + 4.0 * k, ntap_y)

# taps down the left side of M1 and along its gate bar, which keep every
# finger within 20 um of one
for ty in range(int(m1.active.bottom), int(m1.active.top), 8):
    tap("ntap1", 1.4, ty)
well_tap_y = in_y - 1.6
for k in range(int((m1.active.right - 6.0) // 8.0) + 1):
    tap("ntap1", 6.0 + 8.0 * k, well_tap_y)
box("Metal1", 1.48, well_tap_y + 0.25, 6.0 + 8.0 * k + 0.9, well_tap_y + 0.75)
box("Metal1", 1.48, well_tap_y + 0.25, 2.32, vdd_y)

print("csa_core layout: placing the flip gates and the feedback capacitor")

# flip gates, one NMOS and one PMOS chain: out b2 in b1 out
# Each chain is one active strip with four gates. The in-side gates (S4, S1) sit
# mirrored about in, and the phases alternate p1 p2 p1 p2 along the chain.
ys = 24.0
xs = 5.0
for name in ["XS1N", "XS2N", "XS3N", "XS4N", "XS1P", "XS2P", "XS3P", "XS4P"]:
    if size(name) != size("XS1N"):
        raise SystemExit("csa_core layout: the flip gates must share one size")
w, l, _ = size("XS1N")
chain_n = Mos(kind("XS1N"), 4 * w, l, 4, xs, ys)
chain_p = Mos(kind("XS1P"), 4 * w, l, 4, xs, ys + 1.8)
nets = ["out", "b2", "in", "b1", "out"]
phase = ["p1", "p2", "p1", "p2"]

# tie the in and out strips of the two chains on Metal1
for k in (0, 2, 4):
    s, t = chain_n.strips[k], chain_p.strips[k]
    box("Metal1", s.left, s.bottom, s.right, t.top)

# take the gates out to the control lines, NMOS below and PMOS above
control_y = {"p1": ys - 1.3, "p2": ys - 1.9, "p1_b": chain_p.top + 1.3, "p2_b": chain_p.top + 1.9}
for chain, suffix, sign in [(chain_n, "", -1), (chain_p, "_b", 1)]:
    edge = chain.bottom if sign < 0 else chain.top
    for k, g in enumerate(chain.gates):
        cx = g.center().x
        near = edge + sign * 0.35
        far = near + sign * 0.36
        box("GatPoly", g.left, g.bottom if sign < 0 else g.top, g.right, near)
        box("GatPoly", cx - 0.15, near, cx + 0.15, far)
        mid = (near + far) / 2
        box("Cont", cx - 0.08, mid - 0.08, cx + 0.08, mid + 0.08)
        box("Metal1", cx - 0.15, mid - 0.15, cx + 0.15, mid + 0.15)
        line = control_y[phase[k] + suffix]
        box("Metal1", cx - 0.155, min(mid, line), cx + 0.155, max(mid, line))
        via(cx, line, "Metal1", "Metal2")
last = {p: max(chain_n.gates[k].center().x for k in range(4) if phase[k] == p) for p in ["p1", "p2"]}
for p in ["p1", "p2"]:
    for suffix in ["", "_b"]:
        y = control_y[p + suffix]
        wire("Metal2", 0.0, y, last[p], y)
        label("Metal2", f"flip_{p}{suffix}", 0.2, y)

# wells and taps of the flip gates
pt = tap("ptap1", xs - 2.6, ys - 0.2)
nt = tap("ntap1", xs - 2.6, chain_p.bottom - 0.1)
box("NWell", nt[0] - 0.74, chain_p.bottom - 0.34, chain_n.active.right + 0.31, max(chain_p.top + 0.31, nt[1] + 0.74))
via(pt[0], pt[1], "Metal1", "Metal3")
via(pt[0], 0.6, "Metal1", "Metal3")
wire("Metal3", pt[0], 0.6, pt[0], pt[1], width=0.8)
via(nt[0], nt[1], "Metal1", "Metal3")
wire("Metal3", 0.7, nt[1], nt[0], nt[1], width=0.4)
wire("Metal3", 0.7, nt[1], 0.7, rail_top - 0.5, width=0.8)
via(0.7, rail_top - 0.5, "Metal1", "Metal3")

# Shield each chain from its control lines with a supply strip on Metal2, bent
# round the line ends. Without it the nearer control line sees the in and out
# strips through the gaps between the gate pads, about 50 aF more than the
# farther line, so the flip left a charge on in.
shield_right = chain_n.active.right + 0.32
box("Metal2", pt[0], ys - 0.85, shield_right, ys - 0.5)
box("Metal2", pt[0] - 0.195, ys - 0.85, pt[0] + 0.195, pt[1])
box("Metal2", shield_right - 0.3, control_y["p2"] - 0.3, shield_right, ys - 0.5)
box("Metal2", nt[0], chain_p.top + 0.5, shield_right, chain_p.top + 0.85)
box("Metal2", nt[0] - 0.195, nt[1], nt[0] + 0.195, chain_p.top + 0.85)
box("Metal2", shield_right - 0.3, chain_p.top + 0.5, shield_right, control_y["p2_b"] + 0.3)

# In and out run on Metal2 between the chains. The plate pads are joined on
# Metal3 instead, since Metal1 strips beside the in and out strips gave each
# plate about 0.3 fF. b2 leaves on Metal4 along the NMOS chain, b1 on Metal3
# along the PMOS chain.
track = {"out": ys + 0.75, "in": ys + 1.35,
         "b2": chain_n.active.center().y, "b1": chain_p.active.center().y}
for k, net in enumerate(nets):
    if net in ("in", "out"):
        via(chain_n.x(k), track[net], "Metal1", "Metal2")
for k in (1, 3):
    via(chain_n.x(k), track["b2"], "Metal1", "Metal3", flat=True)
    via(chain_n.x(k), track["b1"], "Metal1", "Metal3", flat=True)
    wire("Metal3", chain_n.x(k), track["b2"], chain_n.x(k), track["b1"])
via(chain_n.x(1), track["b2"], "Metal3", "Metal4")
jog_x = chain_n.x(4) + 1.0
wire("Metal2", chain_n.x(0), track["out"], jog_x, track["out"])
wire("Metal2", chain_n.x(2), track["in"], jog_x, track["in"])

# Feedback capacitor halves, mirror images with the feedback resistor and the
# sink between them. Facing plates 3 um apart still coupled 0.2 fF between b1
# and in, so the halves sit about 18 um apart.
w, l = microns(devices["XCB"]["w"]), microns(devices["XCB"]["l"])
cap = pcell("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"})
plate = [it.shape().dbox for it in cap.begin_shapes_rec(index["TopMetal1"])][0]
x_cb, y_cb = jog_x + 2.9, track["b1"] - (plate.top - 0.82)
top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(x_cb, y_cb)))
out_y = y_cb - 0.6 - 1.5
in_y_r = y_cb + l + 0.6 + 1.9
wire("Metal2", jog_x, track["out"], jog_x, out_y)
wire("Metal2", jog_x, track["in"], jog_x, in_y_r)


# plate stacks at the outer side of a half (sign -1 left, +1 right of the half)
def plate_vias(x_mim, sign, top_from, bottom_from):
    edge = x_mim if sign < 0 else x_mim + w
    top_x = edge + sign * (0.6 + 0.25 + 0.31)
    top_y = y_cb + plate.top - 0.82
    box("Metal5", top_x - 0.31, top_y - 0.31, top_x + 0.31, top_y + 0.31)
    via(top_x, top_y, top_from, "TopMetal1")
    inner = x_mim + (plate.left if sign < 0 else plate.right)
    box("TopMetal1", top_x, top_y - 0.82, inner - sign * 0.5, top_y + 0.82)
    bottom_x = edge + sign * 2.0
    bottom_y = track["b2"]
    via(bottom_x, bottom_y, bottom_from, "Metal5")
    box("Metal5", bottom_x, bottom_y - 0.195, edge - sign * 0.5, bottom_y + 0.195)
    return (top_x, top_y), (bottom_x, bottom_y)


(b1_x, b1_y), (b2_x, b2_y) = plate_vias(x_cb, -1, "Metal3", "Metal4")
wire("Metal3", chain_n.x(3), track["b1"], b1_x, track["b1"])
wire("Metal4", chain_n.x(1), track["b2"], b2_x, track["b2"])

print("csa_core layout: placing the feedback resistor and the leakage sink")

# feedback device MRF between in and out
x_small = x_cb + w + 0.6 + 1.8
mrf = small("XMRF", x_small, ys + 3.9, "bottom")
via(mrf.pad[0], mrf.pad[1], "Metal1", "Metal2")
box("Metal1", mrf.strips[0].left, mrf.strips[0].bottom, mrf.strips[0].right, in_y_r)
via(mrf.x(0), in_y_r, "Metal1", "Metal2")
box("Metal1", mrf.strips[1].left, out_y, mrf.strips[1].right, mrf.strips[1].top)
via(mrf.x(1), out_y, "Metal1", "Metal2")

# sink MSK, in at its right end, ns at its left end
msk = small("XMSK", mrf.active.right + 1.3, ys + 3.9, "top")
via(msk.pad[0], msk.pad[1], "Metal1", "Metal2")
box("Metal1", msk.strips[1].left, msk.strips[1].bottom, msk.strips[1].right, in_y_r)
via(msk.x(1), in_y_r, "Metal1", "Metal2")

# PMOS diode MSD under them, ns at its left end, gate and drain to vss at its right end
msd = small("XMSD", mrf.active.left, ys + 1.0, "bottom", pad_at="right")
ns_y = ys + 2.6
box("Metal1", msd.strips[0].left, msd.strips[0].bottom, msd.strips[0].right, ns_y)
via(msd.x(0), ns_y, "Metal1", "Metal2")
via(msk.x(0), ns_y, "Metal1", "Metal2")
wire("Metal2", msd.x(0), ns_y, msk.x(0), ns_y)
box("Metal1", msk.strips[0].left, ns_y, msk.strips[0].right, msk.strips[0].top)

# tie the diode's gate to its vss end
s = msd.strips[1]
box("Metal1", msd.pad[0] - 0.15, msd.pad[1] - 0.15, s.right, msd.pad[1] + 0.15)
box("Metal1", s.left, msd.pad[1] - 0.15, s.right, s.bottom)
via(msd.x(1), msd.pad[1], "Metal1", "Metal3")

# well and tap of MRF and MSD, fed from the vdd rail on Metal4
well_tap = tap("ntap1", msd.active.right + 0.7, msd.active.center().y - 0.5)
box("NWell", msd.active.left - 0.31, well_tap[1] - 0.74, well_tap[0] + 0.74, well_tap[1] + 0.74)
box("NWell", mrf.active.left - 0.31, well_tap[1] - 0.74, mrf.active.right + 0.31, mrf.top + 0.31)
via(well_tap[0], well_tap[1], "Metal1", "Metal4")
via(well_tap[0], rail_top - 0.5, "Metal1", "Metal4")
wire("Metal4", well_tap[0], well_tap[1], well_tap[0], rail_top - 0.5, width=0.8)

# substrate tap of MSK, and a vss strap on Metal3 down to the rail
sink_tap = tap("ptap1", msk.active.left + 1.0, msk.bottom - 1.45)
vss_x = well_tap[0] + 1.5
via(sink_tap[0], sink_tap[1], "Metal1", "Metal3")
wire("Metal3", sink_tap[0], sink_tap[1], vss_x, sink_tap[1], width=0.4)
wire("Metal3", msd.x(1), msd.pad[1], vss_x, msd.pad[1], width=0.4)
via(vss_x, 0.6, "Metal1", "Metal3")
wire("Metal3", vss_x, 0.6, vss_x, sink_tap[1], width=0.8)

# bias lines of MRF and MSK, up past the input line on Metal3
bias_y = in_y_r + 1.2
via(mrf.pad[0], mrf.pad[1], "Metal2", "Metal3")
wire("Metal3", mrf.pad[0], mrf.pad[1], mrf.pad[0], bias_y)
label("Metal3", "vrf", mrf.pad[0], bias_y)
wire("Metal2", msk.pad[0], msk.pad[1], msk.pad[0] + 2.0, msk.pad[1])
wire("Metal2", msk.pad[0] + 2.0, msk.pad[1], msk.pad[0] + 2.0, msk.pad[1] + 0.1)
label("Metal2", "sink_g", msk.pad[0] + 1.9, msk.pad[1])

# fixed half CA beyond the small devices, its stacks on its outer side
x_ca = vss_x + 1.6 + 0.6
top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(x_ca, y_cb)))
(ca_in_x, ca_in_y), (ca_out_x, ca_out_y) = plate_vias(x_ca, 1, "Metal2", "Metal2")
wire("Metal2", ca_in_x, ca_in_y, ca_in_x, in_y_r)
wire("Metal2", ca_out_x, ca_out_y, ca_out_x, out_y)
wire("Metal2", jog_x, in_y_r, ca_in_x, in_y_r)
label("Metal2", "in", (jog_x + x_cb) / 2 + 2.0, in_y_r)

print("csa_core layout: placing the cascodes")

# NMOS cascode M3 at the foot of the cascode column, drains up to the output plate
# The column stays right of M1 and of the halves and sink below it.
column_x = max(m1.active.right + 2.0, ca_out_x + 1.7)
w, l, ng = size("XM3")
m3 = Mos(kind("XM3"), w, l, ng, column_x, 21.0)

# PMOS cascode M2 above it, gate bar on top, drains down to the output plate
w, l, ng = size("XM2")
m2 = Mos(kind("XM2"), w, l, ng, column_x, m3.top + 3.0)
low = max(m1.active.bottom, m2.active.bottom)
high = min(m1.active.top, m2.active.top)
if high - low < 1.0:
    raise SystemExit("csa_core layout: M1 and M2 share too little height for the n1 strap")
n1_y = (low + high) / 2
m2.strap(evens(m2), n1_y)
m1.strap(odds(m1), n1_y, x2=m2.x(0))
vg2_y = m2.gate_bar("top")
vg2_end = max(rail_top, vg2_y) + 0.3
via(m2.active.center().x, vg2_y, "Metal1", "Metal2")
wire("Metal2", m2.active.center().x, vg2_y, m2.active.center().x, vg2_end)
label("Metal2", "vg2", m2.active.center().x, vg2_end - 0.1)
label("Metal2", "n1", m2.x(0) - 0.6, n1_y)

out_plate_bottom = m3.strip_bar(odds(m3), "top", height=0.3) - 0.15
out_plate_top = m2.strip_bar(odds(m2), "bottom", height=0.3) + 0.15
plate_left = m2.active.left - 1.0
box("Metal1", plate_left, out_plate_bottom, max(m2.active.right, m3.active.right), out_plate_top)
vg3_y = m3.gate_bar("bottom")
label("Metal1", "vg3", m3.active.center().x, vg3_y)
n3_strap_y = m3.active.center().y
m3.strap(evens(m3), n3_strap_y)

# NWell of M1 and M2 with taps on the right of M2
ntap_x = m2.active.right + 0.7
well_top = max(rail_top + 0.1, m2.top + 0.31)
column_top = max(rail_top, m2.top)
for ty in range(int(m2.bottom + 2.0), int(m2.top), 7):
    tap("ntap1", ntap_x, ty)
box("Metal1", ntap_x + 0.08, m2.bottom + 2.0, ntap_x + 0.92, column_top)
box("NWell", 0.0, m2.bottom - 0.31, ntap_x + 1.24, well_top)
via(ntap_x + 0.5, rail_top - 0.5, "Metal1", "Metal3")
via(rail_right - 1.0, rail_top - 0.5, "Metal1", "Metal3")
wire("Metal3", rail_right - 1.0, rail_top - 0.5, ntap_x + 0.5, rail_top - 0.5, width=0.8)
label("Metal1", "vdd", 20.0, rail_top - 0.5)

print("csa_core layout: placing the current source")

# current source M4 in rows, each row with its own gate, source and drain straps
w, l, ng = size("XM4")
if ng % M4_ROWS:
    raise SystemExit(f"csa_core layout: M4 ng={ng} does not split into {M4_ROWS} rows")
rows = []
row_y = 3.0
for r in range(M4_ROWS):
    m = Mos(kind("XM4"), w / M4_ROWS, l, ng // M4_ROWS, 4.0, row_y)
    rows.append(m)
    row_y = m.top + 1.6
vcs_x = 3.45
n4_x = rows[0].active.right + 0.55
for m in rows:
    gy = m.gate_bar("bottom")
    box("Metal1", vcs_x - 0.15, gy - 0.1, m.gates[0].center().x, gy + 0.1)
    m.strip_bar(evens(m), "top", x2=n4_x + 0.15)
    m.strap(odds(m), m.active.center().y)
box("Metal1", vcs_x - 0.15, rows[0].bottom - 0.53, vcs_x + 0.15, rows[-1].bottom - 0.33)
box("Metal1", n4_x - 0.15, rows[0].top + 0.3, n4_x + 0.15, rows[-1].top + 0.6)
label("Metal1", "vcs", vcs_x, rows[1].active.center().y)

# n3 runs up from every row to the cascode
n3_x = m3.active.center().x + 0.5
for m in rows:
    via(n3_x, m.active.center().y, "Metal2", "Metal3", bare=("Metal2",))
via(n3_x, n3_strap_y, "Metal2", "Metal3", bare=("Metal2",))
wire("Metal3", n3_x, rows[0].active.center().y, n3_x, n3_strap_y)
label("Metal3", "n3", n3_x, rows[-1].top + 1.0)

# degeneration resistor RS beside the rows
w, l, _ = size("XRS")
rs = pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"})
rs_x, rs_y = n4_x + 1.5, 3.5
top.insert(pya.DCellInstArray(rs.cell_index(), pya.DTrans(rs_x, rs_y)))
box("Metal1", n4_x - 0.15, rs_y + l + 0.13, rs_x + 1.0, rs_y + l + 0.43)
box("Metal1", rs_x + 0.02, 1.2, rs_x + w - 0.02, rs_y - 0.13)
width = rs_x + w + 1.0

# vss rail with substrate taps
box("Metal1", 0.0, 0.0, width, 1.2)
for k in range(int(width // 5)):
    tap("ptap1", 1.0 + 5.0 * k, 0.1)
label("Metal1", "vss", 20.0, 0.6)

# substrate tap beside M3
ptap3 = tap("ptap1", m3.active.right + 1.0, m3.active.center().y - 0.5)
via(ptap3[0], ptap3[1], "Metal1", "Metal3")
via(ptap3[0], 0.6, "Metal1", "Metal3")
wire("Metal3", ptap3[0], 0.6, ptap3[0], ptap3[1], width=0.8)

# output line to the cascodes, and the input riser to the M1 gate bar
wire("Metal2", jog_x, out_y, plate_left + 0.15, out_y)
wire("Metal2", plate_left + 0.15, out_y, plate_left + 0.15, (out_plate_bottom + out_plate_top) / 2)
via(plate_left + 0.15, (out_plate_bottom + out_plate_top) / 2, "Metal1", "Metal2")
label("Metal2", "csa_out", (ca_out_x + plate_left) / 2, out_y)
riser_x = min(ca_in_x, m1.bar_ends[1])
via(riser_x, in_y_r, "Metal2", "Metal3")
via(riser_x, in_y, "Metal1", "Metal3")
wire("Metal3", riser_x, in_y_r, riser_x, in_y)

# write the GDS
os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
layout.write(OUT)
bbox = top.dbbox()
print(f"csa_core layout: {bbox.width():.1f} x {bbox.height():.1f} um written to {OUT}")
