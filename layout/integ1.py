# =============================================================================
# integ1.py   Drawn first integrator, OTA 1 and its units
# =============================================================================
import sys
from pathlib import Path

import klayout.db as db

# -----------------------------------------------------------------------------
# Device sizes
# -----------------------------------------------------------------------------
# Total width and length in um, and the fingers drawn, as in cells/integ1.spice
# and cells/ota.spice (scale = 1); LVS holds the drawing to them. Devices that
# share one diffusion must have equal finger widths.
SIZES = {
    # OTA 1 bias
    "Mbs":  (5.34, 8,    2),
    "Mna":  (2.67, 8,    1),
    "Mnb":  (2.67, 8,    1),
    "Mnt":  (2.67, 8,    1),
    "Mnr":  (2.67, 8,    1),
    "Mncb": (0.7,  8,    1),
    "Mps":  (16,   4,    2),
    "Mpn":  (16,   4,    2),
    "Mpr":  (16,   4,    2),
    "Mpt":  (8,    4,    1),
    "Mpcb": (1.7,  4,    1),
    # OTA 1 core
    "Mt":   (80,   4,    8),
    "Mi":   (40,   2,    4),
    "Ms":   (20,   8,    2),
    "Mc":   (25,   1.5,  2),
    "Mq":   (40,   1.5,  2),
    "Mp":   (40,   4,    2),
    # OTA 1 common-mode feedback
    "Ma_n": (0.42, 0.15, 1),
    "Ma_p": (0.42, 0.35, 1),
    "Mb":   (0.42, 1,    1),
    "Cs":   (8.51, 8.51, 1),
    "Ct":   (6.92, 6.92, 1),
    # Integrator switches
    "Mr":   (1,    0.5,  1),
    "Mrp":  (1,    0.5,  1),
    "Mt1":  (1,    0.15, 1),
    "Mt2":  (2,    0.15, 1),
    "Mi_n": (2,    0.15, 1),
    "Mi_p": (4,    0.35, 1),
    "Mh":   (4,    0.15, 1),
    "Ml":   (1,    0.15, 1),
    # DAC gating and reset inverter
    "Gnand_n": (0.84, 0.15, 2),
    "Gnand_p": (0.84, 0.15, 1),
    "Gnor_n":  (0.42, 0.15, 1),
    "Gnor_p":  (1.68, 0.15, 2),
    "Ginv_n":  (0.42, 0.15, 1),
    "Ginv_p":  (0.84, 0.15, 1),
    # Capacitor units
    "unit": (12.75, 12.75, 1),
}


def width(name):
    total, _, fingers = SIZES[name]
    return total / fingers


def length(name):
    return SIZES[name][1]


def pairs(name):
    """Half the fingers of a device drawn in pairs."""
    fingers = SIZES[name][2]
    if fingers % 2:
        raise SystemExit(f"{name} is drawn in pairs of fingers, not {fingers}")
    return fingers // 2


def same(*names):
    """The finger width of devices that share one diffusion or one row of tracks."""
    found = {round(width(name), 4) for name in names}
    if len(found) != 1:
        raise SystemExit(f"{', '.join(names)} must have equal finger widths, not {sorted(found)}")
    return found.pop()


# -----------------------------------------------------------------------------
# Layers and shapes
# -----------------------------------------------------------------------------
LAYER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
         "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
         "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
         "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "capm": (89, 44)}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("integ1")
mirror = [1]


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    """A box in um. Every x is multiplied by the mirror, so one half can be drawn twice."""
    x1, x2 = x1 * mirror[0], x2 * mirror[0]
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    top.shapes(layout.layer(*LAYER[layer])).insert(box)


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, nm(x * mirror[0]), nm(y)))


def wire(layer, points, size=0.4):
    half = size / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


# -----------------------------------------------------------------------------
# Contacts and wires
# -----------------------------------------------------------------------------
STACK = ["met1", "met2", "met3", "met4"]
# cut below each metal: size, enclosure below, enclosure above
CUT = {"met2": ("via1", 0.15, 0.085, 0.085), "met3": ("via2", 0.2, 0.085, 0.065), "met4": ("via3", 0.2, 0.09, 0.065)}
PAD = {"met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5}


def via(x, y, low, high):
    """One cut of each level from low up to high at (x, y), with landing pads."""
    levels = STACK[STACK.index(low):STACK.index(high) + 1]
    for below, above in zip(levels, levels[1:]):
        cut, size, enc_low, enc_high = CUT[above]
        rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for layer, enc in ((below, enc_low), (above, enc_high)):
            half = max(size / 2 + enc, PAD[layer] / 2)
            # met2 pads are only as high as a track, so that they fit between tracks
            high = max(size / 2 + 0.04, 0.14) if layer == "met2" else half
            rect(layer, x - half, y - high, x + half, y + high)


def ends(layer, point, end):
    if end and end != layer:
        low, high = sorted((end, layer), key=STACK.index)
        via(*point, low, high)


def jump(x, y1, y2, low="met2", high="met2", layer="met3", size=0.5):
    """A vertical wire with cuts down or up to other layers at its ends."""
    wire(layer, [(x, y1), (x, y2)], size)
    ends(layer, (x, y1), low)
    ends(layer, (x, y2), high)


def run(y, x1, x2, low="met3", high="met3", layer="met4", size=0.5):
    """A horizontal wire with cuts at its ends."""
    wire(layer, [(x1, y), (x2, y)], size)
    ends(layer, (x1, y), low)
    ends(layer, (x2, y), high)


def m2(y, x1, x2):
    rect("met2", x1, y - 0.14, x2, y + 0.14)


# -----------------------------------------------------------------------------
# Transistors and taps
# -----------------------------------------------------------------------------
SD = 0.36        # contact column between gates
BAR = 0.33       # poly bar that joins gates
BAR_GAP = 0.35   # diffusion edge to bar
TRACK = 0.56     # met2 track pitch


def mos(x, y, kind, lvt, w, l, cols, gates, above=(), below=(), gate_end="right", reach=None, sd=SD):
    """Fingers left to right, the diffusion's lower left at (x, y). cols are the source and drain nets, gates the
    gate net of each finger, l one length or one for each finger. Each net named in above or below gets a met2
    track, in that order outwards; None leaves a slot empty. reach extends a net's columns to other heights,
    {net: [(y, with via1)]}. Returns {net: track y}."""
    nf = len(gates)
    lengths = list(l) if isinstance(l, (list, tuple)) else [l] * nf
    starts = [x + sd + sum(lengths[:i]) + i * sd for i in range(nf)]
    x2, y2 = x + sum(lengths) + (nf + 1) * sd, y + w
    rect("diff", x, y, x2, y2)
    rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x2 + 0.125, y2 + 0.125)
    if lvt:
        rect("lvtn", x - 0.18, y - 0.18, x2 + 0.18, y2 + 0.18)
    tracks = {}
    for nets, first, step in ((above, y2 + BAR_GAP + BAR + 0.45, TRACK), (below, y - BAR_GAP - BAR - 0.45, -TRACK)):
        for k, net in enumerate(nets):
            if net:
                tracks[net] = first + k * step
    sides = set(gate_end.values()) if isinstance(gate_end, dict) else {gate_end}
    left, right = x - (0.9 if "left" in sides else 0.3), x2 + (0.9 if "right" in sides else 0.3)
    for ty in tracks.values():
        m2(ty, left, right)

    # source and drain columns
    count = max(1, int((w - 0.29) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34 + 0.17
    c0 = y + w / 2 - span / 2
    mcount = max(1, int(span / 0.36 + 1e-6) + 1)
    m0 = y + w / 2 - ((mcount - 1) * 0.36 + 0.17) / 2
    mtop = m0 + (mcount - 1) * 0.36 + 0.17
    for i, net in enumerate(cols):
        cx = (starts[i] if i < nf else x2) - sd / 2
        for k in range(count):
            rect("licon", cx - 0.085, c0 + k * 0.34, cx + 0.085, c0 + k * 0.34 + 0.17)
        rect("li", cx - 0.085, c0 - 0.085, cx + 0.085, c0 + span + 0.085)
        for k in range(mcount):
            rect("mcon", cx - 0.085, m0 + k * 0.36, cx + 0.085, m0 + k * 0.36 + 0.17)
        ty = tracks.get(net, m0)
        rect("met1", cx - 0.13, min(m0 - 0.06, ty - 0.16), cx + 0.13, max(mtop + 0.06, ty + 0.16))
        if net in tracks:
            rect("via1", cx - 0.075, ty - 0.075, cx + 0.075, ty + 0.075)
        for ry, cut in (reach or {}).get(net, ()):
            rect("met1", cx - 0.13, min(ry, m0) - 0.16, cx + 0.13, max(ry, mtop) + 0.16)
            if cut:
                rect("via1", cx - 0.075, ry - 0.075, cx + 0.075, ry + 0.075)

    # gates, joined by a bar on the side of their track
    for net in dict.fromkeys(gates):
        fingers = [i for i, one in enumerate(gates) if one == net]
        b0, b1 = (y2 + BAR_GAP, y2 + BAR_GAP + BAR) if net in above else (y - BAR_GAP - BAR, y - BAR_GAP)
        for i in fingers:
            rect("poly", starts[i], min(b0, y - 0.13), starts[i] + lengths[i], max(b1, y2 + 0.13))
        side = gate_end.get(net, "right") if isinstance(gate_end, dict) else gate_end
        pad = x2 + 0.45 if side == "right" else x - 0.45
        bx0, bx1 = min(starts[fingers[0]], pad - 0.25), max(starts[fingers[-1]] + lengths[fingers[-1]], pad + 0.25)
        rect("poly", bx0, b0, bx1, b1)
        n = int((bx1 - bx0 - 0.27) / 0.34 + 1e-6) + 1
        lx, cy = (bx0 + bx1) / 2 - ((n - 1) * 0.34 + 0.17) / 2, (b0 + b1) / 2
        for k in range(n):
            rect("licon", lx + k * 0.34, cy - 0.085, lx + k * 0.34 + 0.17, cy + 0.085)
        rect("npc", lx - 0.1, cy - 0.185, lx + (n - 1) * 0.34 + 0.27, cy + 0.185)
        rect("li", lx - 0.08, cy - 0.085, lx + (n - 1) * 0.34 + 0.25, cy + 0.085)
        rect("mcon", pad - 0.085, cy - 0.085, pad + 0.085, cy + 0.085)
        ty = tracks[net]
        rect("met1", pad - 0.16, min(cy, ty) - 0.16, pad + 0.16, max(cy, ty) + 0.16)
        rect("via1", pad - 0.075, ty - 0.075, pad + 0.075, ty + 0.075)
    return tracks


def taps(x1, x2, y, kind):
    """A tap strip centred on y, with a met1 rail along it. kind is the tap's doping."""
    rect("tap", x1, y - 0.205, x2, y + 0.205)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    n = int((x2 - x1 - 0.41) / 0.34 + 1e-6) + 1
    lx = (x1 + x2) / 2 - ((n - 1) * 0.34 + 0.17) / 2
    for k in range(n):
        rect("licon", lx + k * 0.34, y - 0.085, lx + k * 0.34 + 0.17, y + 0.085)
    rect("li", x1 + 0.04, y - 0.085, x2 - 0.04, y + 0.085)
    m = int((x2 - x1 - 0.47) / 0.36 + 1e-6) + 1
    mx = (x1 + x2) / 2 - ((m - 1) * 0.36 + 0.17) / 2
    for k in range(m):
        rect("mcon", mx + k * 0.36, y - 0.085, mx + k * 0.36 + 0.17, y + 0.085)
    rect("met1", x1 + 0.04, y - 0.2, x2 - 0.04, y + 0.2)


def mim(x, y, side, vias=6, shift=0.0):
    """A MIM capacitor with its capm's lower left at (x, y): met3 bottom plate, via3 array to a met4 pad, the array
    moved right by shift from the centre. Returns the pad's centre."""
    rect("capm", x, y, x + side, y + side)
    rect("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    cx, cy = x + side / 2 + shift, y + side / 2
    span = (vias - 1) * 0.4 + 0.2
    for i in range(vias):
        for j in range(vias):
            vx, vy = cx - span / 2 + i * 0.4, cy - span / 2 + j * 0.4
            rect("via3", vx, vy, vx + 0.2, vy + 0.2)
    rect("met4", cx - span / 2 - 0.1, cy - span / 2 - 0.1, cx + span / 2 + 0.1, cy + span / 2 + 0.1)
    return cx, cy


# -----------------------------------------------------------------------------
# OTA 1
# -----------------------------------------------------------------------------
# The p half (x1p, driven by sump) lies left of x = 0 and the n half is its
# mirror image. Rows from the top: bias pmos, tail, input pair in its own well,
# top sources with cascodes, cascodes with the CMFB pair, bias nmos, CMFB.
# Row heights follow the widths in SIZES, from the tap under the bias nmos up.
def up(y, w, slot):
    """Height of a track above a diffusion from y to y + w."""
    return y + w + BAR_GAP + BAR + 0.45 + slot * TRACK


def down(y, slot):
    return y - BAR_GAP - BAR - 0.45 - slot * TRACK


def span(lengths):
    return sum(lengths) + (len(lengths) + 1) * SD


W_E = max(same("Mna", "Mbs", "Mnb"), same("Mnt", "Mnr"))


def plan():
    row = {"tap_e": -2.5, "e": 0.0}
    d_top = max(up(0, W_E, 1) + 4.14 + width("Mc"), up(0, W_E, 1) + 3.7 + width("Ms"))
    row |= {"d_top": d_top, "mc": d_top - width("Mc"), "ms": d_top - width("Ms"), "tap_d": d_top - width("Ms") - 2.7}
    row |= {"tap_c0": d_top + 2.5, "c": d_top + 5.5}
    row["tap_c1"] = row["c"] + same("Mp", "Mq") + 2.8
    row |= {"tap_b": row["tap_c1"] + 3.7, "b": row["tap_c1"] + 6.9}
    row["a"] = row["b"] + width("Mi") + 3.8
    row["tap_a"] = row["a"] + width("Mt") + 2.3
    row["a2"] = row["tap_a"] + 3.7
    return row


ROW = plan()
A2_LENGTHS = [length("Mpt")] + [length("Mps")] * 2 + [length("Mpn")] * 2 + [length("Mpr")] * 2
A2_X = -span(A2_LENGTHS) / 2
B_X = -span([length("Mi")] * 4 * pairs("Mi")) / 2
X1_TRACK = down(ROW["c"], 1)                      # cascode outputs, to the sense caps and the arrays
INN, INP = down(ROW["b"], 0), up(ROW["b"], width("Mi"), 0)


def ota_half(side):
    mirror[0] = side
    p = side == 1
    otop, out, fold = ("otopp", "x1p", "foldp") if p else ("otopn", "x1n", "foldn")

    # top source and cascode, stacked in one diffusion
    if pairs("Mp") != pairs("Mq"):
        raise SystemExit("Mp and Mq are stacked, so they need equal fingers")
    lengths = [length("Mp"), length("Mq"), length("Mq"), length("Mp")] * pairs("Mp")
    mos(-9.6 - span(lengths), ROW["c"], "p", True, same("Mp", "Mq"), lengths,
        ["vdd", otop, out, otop] * pairs("Mp") + ["vdd"], ["pz", "pc", "pc", "pz"] * pairs("Mp"), above=["pz"],
        below=[otop, out, "pc"], reach={"vdd": [(ROW["tap_c1"], False), (ROW["tap_c0"], False)]})

    # nmos cascode
    mc_x = -span([length("Ms")] * 4 * pairs("Ms")) / 2 - 3.52 - span([length("Mc")] * 2 * pairs("Mc"))
    mos(mc_x, ROW["mc"], "n", True, width("Mc"), length("Mc"), [fold, out] * pairs("Mc") + [fold],
        ["nc", "nc"] * pairs("Mc"), above=[fold] if p else [None, fold], below=[out, "nc"], gate_end="left")
    m2(up(ROW["mc"], width("Mc"), 0 if p else 1), -20.2, -17.0)
    jump(-21.5, down(ROW["mc"], 0), X1_TRACK)
    m2(down(ROW["mc"], 1), -20.5, 0)

    # CMFB capacitors and their wiring
    sense, store = SIZES["Cs"][0], SIZES["Ct"][0]
    _, sense_y = mim(-21.49 - sense, -20.49 - sense, sense)
    store_x, store_y = mim(-18.5, -20.48 - store, store)
    track = -8.81 if p else -9.37
    via(-1.0, track, "met2", "met4")
    wire("met4", [(-1.0, track), (store_x, track), (store_x, store_y)])
    m2(-16.41, -22.7, -3.0)
    jump(-22.5, -16.41, -20.3, high="met3")
    m2(-16.97 if p else -17.53, -15.2, -3.0)
    jump(-15.0, -16.97 if p else -17.53, -20.3, high="met3")
    m2(-7.69 if p else -8.25, -33.7, -1.9)

    # output to the sense capacitor and the sampling switches
    m2(X1_TRACK, -33.7, -22.5)
    jump(-33.5, X1_TRACK, sense_y, high=None)
    via(-33.5, -7.69 if p else -8.25, "met2", "met3")
    run(sense_y, -33.5, -21.49 - sense / 2, high=None)
    mirror[0] = 1


def ota():
    # bias pmos and tail, one vdd well
    a2, a, tap_a = ROW["a2"], ROW["a"], ROW["tap_a"]
    w_a2 = same("Mps", "Mpt", "Mpn", "Mpr")
    mos(A2_X, a2, "p", True, w_a2, A2_LENGTHS, ["pt", "vdd", "pz", "vdd", "nc", "vdd", "nr", "vdd"],
        ["pt"] + ["pz"] * 6, above=["pz"], below=["pt", "nc", "nr"], reach={"vdd": [(tap_a, False)]})
    m2(down(a2, 1), A2_X - 1.75, A2_X + 0.25)
    m2(down(a2, 2), -A2_X + 0.85, 27.2)
    mos(-A2_X + 3.55, a2, "p", True, width("Mpcb"), length("Mpcb"), ["pc", "vdd"], ["pc"], below=["pc"],
        reach={"vdd": [(tap_a, False)]})
    taps(-24, 24, tap_a, "n")
    mos(-span([length("Mt")] * 2 * pairs("Mt")) / 2, a, "p", True, width("Mt"), length("Mt"),
        ["vdd", "tail"] * pairs("Mt") + ["vdd"], ["pt"] * 2 * pairs("Mt"), below=["tail", "pt"],
        reach={"vdd": [(tap_a, False)]})
    rect("nwell", -24.2, a - 0.18, 24.8, a2 + w_a2 + 0.18)
    jump(A2_X + 0.25, down(a2, 0), down(a, 1))

    # input pair, interdigitated, its well on the tail
    b, tap_b = ROW["b"], ROW["tap_b"]
    mos(B_X, b, "p", True, width("Mi"), length("Mi"), ["foldn", "tail", "foldp", "tail"] * pairs("Mi") + ["foldn"],
        ["inp", "inn", "inn", "inp"] * pairs("Mi"), above=["inp", "tail"], below=["inn", "foldn", "foldp"],
        gate_end={"inp": "right", "inn": "left"}, reach={"tail": [(down(a, 0), True), (tap_b, False)]})
    taps(B_X, -B_X, tap_b, "n")
    rect("nwell", B_X - 0.23, tap_b - 0.4, -B_X + 0.23, b + width("Mi") + 0.18)

    # top sources, cascodes and the CMFB pair
    c, tap_c0, tap_c1 = ROW["c"], ROW["tap_c0"], ROW["tap_c1"]
    ota_half(1)
    ota_half(-1)
    taps(-24, 24, tap_c1, "n")
    taps(-24, 24, tap_c0, "n")
    rect("nwell", -24.2, tap_c0 - 0.4, 24.2, tap_c1 + 0.4)
    m2(down(c, 2), -9, 9)
    jump(-13, up(a2, w_a2, 0), up(c, width("Mp"), 0))
    jump(13, up(a2, w_a2, 0), up(c, width("Mp"), 0))
    jump(20, down(a2, 0), down(c, 2))
    d_top, ms = ROW["d_top"], ROW["ms"]
    jump(-3, down(b, 2), up(ms, width("Ms"), 0))
    jump(3, down(b, 1), up(ms, width("Ms"), 1))
    ms_x = -span([length("Ms")] * 4 * pairs("Ms")) / 2
    mos(ms_x, ms, "n", True, width("Ms"), length("Ms"), ["foldp", "vss", "foldn", "vss"] * pairs("Ms") + ["foldp"],
        ["cmfb"] * 4 * pairs("Ms"), above=["foldp", "foldn"], below=["cmfb"], reach={"vss": [(ROW["tap_d"], False)]})
    taps(ms_x - 2.6, -ms_x + 2.6, ROW["tap_d"], "p")

    # bias nmos
    e, tap_e = ROW["e"], ROW["tap_e"]
    mos(-26, e, "n", True, same("Mna", "Mbs", "Mnb"), [length("Mna"), length("Mbs"), length("Mbs"), length("Mnb")],
        ["pz", "vss", "ib", "vss", "pc"], ["ib"] * 4, above=["pz", "pc"], below=["ib"], reach={"vss": [(tap_e, False)]})
    mos(9.5, e, "n", True, same("Mnt", "Mnr"), [length("Mnt"), length("Mnr")], ["pt", "vss", "nr"], ["ib", "nr"],
        above=["pt", "nr"], below=["ib"], reach={"vss": [(tap_e, False)]})
    m2(down(e, 0), 8.5, 9.5)
    taps(-32.8, 27, tap_e, "p")
    nc = down(ROW["mc"], 1)
    jump(A2_X - 1.55, down(a2, 1), nc)
    jump(-26.1, up(e, W_E, 0), up(c, width("Mp"), 0))
    m2(up(c, width("Mp"), 0), -26.3, -22.5)
    jump(5, up(e, W_E, 1), down(c, 2))
    jump(26, up(e, W_E, 0), down(a, 1))
    m2(down(a, 1), 18.4, 26.2)
    jump(27, -18.09, down(a2, 2))
    via(27, up(e, W_E, 1), "met2", "met3")
    m2(-18.09, 3.0, 27.2)

    # CMFB switches: sampling pairs share their tracks with the nmos below
    mos(-1.6, -6.0, "p", False, width("Ma_p"), length("Ma_p"), ["x1p", "storep", "vcm", "storen", "x1n"],
        ["ph1b", "ph2b", "ph2b", "ph1b"], above=["ph1b"], below=["ph2b", "x1p", "x1n", "storep", "storen", "vcm"])
    taps(-31.8, 1.6, -3.6, "n")
    rect("nwell", -32.0, -6.18, 1.78, -3.215)
    mos(-1.7, -12.04, "n", False, width("Ma_n"), length("Ma_n"), ["x1p", "storep", "vcm", "storen", "x1n"],
        ["ph1", "ph2", "ph2", "ph1"], above=["ph2", "vcm", "storen", "storep", "x1n", "x1p"], below=["ph1"], sd=0.56)
    mos(-2.9, -14.72, "n", False, width("Mb"), length("Mb"), ["cmfb", "gatep", "nr", "gaten", "cmfb"],
        ["ph1", "ph2", "ph2", "ph1"], above=["ph1"], below=["ph2", "cmfb", "gatep", "gaten", "nr"])
    mos(5, -4.5, "n", True, width("Mncb"), length("Mncb"), ["vss", "nc"], ["nc"], below=["nc"],
        reach={"vss": [(tap_e, False)]})
    jump(8, nc, -5.63)
    jump(-2.5, -16.41, down(ms, 0))
    jump(2.3, -10.49, -15.85)

    # supplies of the OTA
    for x in (-23.5, 23.5):
        jump(x, tap_a, tap_c0, "met1", "met1")
        via(x, tap_c1, "met1", "met3")
    jump(-23.5, tap_c0, -3.6, "met1", "met1")
    jump(-19, ROW["tap_d"], tap_e, "met1", "met1")


# -----------------------------------------------------------------------------
# Capacitor arrays
# -----------------------------------------------------------------------------
# Five by five units a side: the middle column holds the three sampling units,
# the columns beside it the six of Ci1, and a ring of dummies tied to vss lies
# around them. Column 0 is the outer one; row 0 is the top one.
PITCH = 16.25                                     # 12.75 um unit and 3.5 um channel
INNER = 44.0                                      # |x| of the inner dummy column's edge
SUM_Y = (INN + INP) / 2                           # summing node rail in the top channel, halfway between the gates
ROW_Y = [SUM_Y + 1.75 - PITCH * r for r in range(5)]   # bottom of each row
SIDE_CHANNEL = SUM_Y - PITCH                      # the sampling top plates leave here
X1_CHANNEL = SUM_Y - 2 * PITCH                    # Ci1 bottom plates joined on met1 and led out here
LOW_CHANNEL = ROW_Y[3] - 1.75                     # Ci1 top plates joined again below row 3
EDGE = 0.9                                        # unit edge to the centre of its top-plate cuts
# Unit edge to the centre of a top-plate strap, for Ci1 and for the sampling
# units. The two differ so that the wiring Magic extracts across the units
# (about 1.5 fF on each) keeps c1 = 1/2 within 0.01%.
STRAP, STRAP_S = 1.2, 0.4
X1_X = -42.3                                      # x1 rises to the reset switches here, clear of the others
BOT_Y = -11.5                                     # bottom plates of the sampling units leave the arrays here
# sampling unit: its wire's distance left of the unit column, and the height where it turns to its switches
BOT_WIRES = {1: (1.8, BOT_Y), 2: (1.2, BOT_Y + 0.6), 3: (0.6, BOT_Y + 1.2)}


def col_x(j):
    return -INNER - (4 - j) * PITCH - SIZES["unit"][0]


def array(side):
    mirror[0] = side
    unit = SIZES["unit"][0]
    for r in range(5):
        for j in range(5):
            core = r not in (0, 4) and j not in (0, 4)
            mim(col_x(j), ROW_Y[r], unit, 3 if core else 6, (-1 if j == 1 else 1) * (unit / 2 - EDGE) if core else 0.0)
            if not core:
                # a dummy's top plate is tied to its bottom plate just outside it, on the ring's outer side
                cx, cy = col_x(j) + unit / 2, ROW_Y[r] + unit / 2
                out = unit / 2 + 0.5
                tx, ty = (cx, cy + out) if r == 0 else (cx, cy - out) if r == 4 else (cx - out if j == 0 else cx + out, cy)
                rect("met3", min(cx, tx) - 0.5, min(cy, ty) - 0.5, max(cx, tx) + 0.5, max(cy, ty) + 0.5)
                via(tx, ty, "met3", "met4")
                wire("met4", [(cx, cy), (tx, ty)], 1.0)

    # dummy ring, joined on met3
    ring = [(0, j) for j in range(5)] + [(r, 4) for r in range(1, 5)]
    ring += [(4, j) for j in range(3, -1, -1)] + [(r, 0) for r in range(3, 0, -1)]
    for (r1, j1), (r2, j2) in zip(ring, ring[1:] + ring[:1]):
        x1, x2 = sorted((col_x(j1) + unit / 2, col_x(j2) + unit / 2))
        y1, y2 = sorted((ROW_Y[r1] + unit / 2, ROW_Y[r2] + unit / 2))
        rect("met3", x1 - 1, y1 - 1, x2 + 1, y2 + 1)

    # Magic counts met4 beside or over a unit as wiring between the unit's
    # plates, so every unit has the same pad at one edge and a strap beside
    # it, and no wire crosses a unit. Ci1 bottom plates are joined on met3
    # through the rows and on met1 below them.
    for j in (1, 3):
        cx = col_x(j) + unit / 2
        rect("met3", cx - 1, ROW_Y[3] + 1, cx + 1, ROW_Y[1] + unit - 1)
        via(cx, X1_CHANNEL, "met1", "met3")
    wire("met1", [(col_x(1) + unit / 2, X1_CHANNEL), (X1_X, X1_CHANNEL)])
    left, right = col_x(1) - STRAP, col_x(3) + unit + STRAP
    rect("met4", left - 0.25, LOW_CHANNEL - 0.25, left + 0.25, SUM_Y)
    rect("met4", right - 0.25, LOW_CHANNEL - 0.25, right + 0.25, SIDE_CHANNEL - 1.0)
    rect("met4", right - 0.25, SIDE_CHANNEL + 1.0, right + 0.25, SUM_Y)
    wire("met4", [(left, LOW_CHANNEL), (right, LOW_CHANNEL)], 0.5)
    wire("met4", [(left, SUM_Y), (B_X - 0.68, SUM_Y)], 0.5)

    # sampling column: top plates on a strap to its right, out below row 1
    strap = col_x(2) + unit + STRAP_S
    rect("met4", strap - 0.25, ROW_Y[3] - 0.8, strap + 0.25, ROW_Y[1] + unit + 0.8)
    wire("met4", [(strap, SIDE_CHANNEL), (-40.5, SIDE_CHANNEL)], 0.5)
    for r in (1, 2, 3):
        y = ROW_Y[r] + unit / 2
        wire("met4", [(col_x(1) + EDGE, y), (left, y)], 0.5)
        wire("met4", [(col_x(3) + unit - EDGE, y), (right, y)], 0.5)
        wire("met4", [(col_x(2) + unit - EDGE, y), (strap, y)], 0.5)

    # bottom plates of the sampling units down the channel on their left
    for r, (offset, turn) in BOT_WIRES.items():
        x, y = col_x(2) - offset, ROW_Y[r] + 0.8
        rect("met3", x - 0.25, y - 0.3, col_x(2) + unit / 2, y + 0.3)
        via(x, y, "met2", "met3")
        rect("met2", x - 0.15, turn, x + 0.15, y)
    mirror[0] = 1



# -----------------------------------------------------------------------------
# Bus
# -----------------------------------------------------------------------------
# Horizontal met4 rails below the arrays. Each drop is a met3 wire from a
# device's met2 track down or up to its rail. The bits' gate rails are cut at
# the gating: hibk and lok run left, hik and lobk right, on the same heights.
BUS_NETS = ["vrefp", "vrefn", "ph1", "ph1b", "hib1", "hib2", "hib3", "lo1", "lo2", "lo3",
            "ph2", "ph2b", "ph1e", "ph2e", "vcmi", "rst", "rstb", "vdd", "vss"]
BUS = {net: -32.0 - 0.8 * i for i, net in enumerate(BUS_NETS)}
BUS |= {f"hi{k}": BUS[f"hib{k}"] for k in (1, 2, 3)} | {f"lob{k}": BUS[f"lo{k}"] for k in (1, 2, 3)}
reach_of = {}


def drop(x, y, net, low="met2"):
    jump(x, y, BUS[net], low, "met4")
    reach_of.setdefault(net, []).append(x * mirror[0])


def bus():
    for net, xs in reach_of.items():
        rect("met4", min(xs) - 0.3, BUS[net] - 0.2, max(xs) + 0.3, BUS[net] + 0.2)


# -----------------------------------------------------------------------------
# Input and reference switches
# -----------------------------------------------------------------------------
# One group for each unit below the array: pmos above, nmos below, the shared
# nets on met2 rails along the band.
BAND_P = -15.5                                    # pmos diffusion top
BAND_N = (min(down(BAND_P - width("Mi_p"), 0), down(BAND_P - width("Mh"), 1)) - TRACK
          - max(up(0, width("Mi_n"), 0), up(0, width("Ml"), 1)))   # nmos diffusion bottom, one track clear


def band(side):
    mirror[0] = side
    p = side == 1
    vin, sfx = ("inp", "p") if p else ("inn", "n")
    groups = [(col_x(2) - BOT_WIRES[1][0] - 1.5, 1), (col_x(3) - 4.2, 2), (col_x(3) + 1.2, 3)]
    for x0, k in groups:
        arrive, turn = col_x(2) - BOT_WIRES[k][0], BOT_WIRES[k][1]
        bot = f"bot{sfx}{k}"
        high, low = (f"hib{k}", f"lo{k}") if p else (f"lob{k}", f"hi{k}")
        pin = mos(x0, BAND_P - width("Mi_p"), "p", True, width("Mi_p"), length("Mi_p"), [vin, bot], ["ph1b"],
                  above=["ph1b", vin], below=[bot])
        ref = mos(x0 + 2.6, BAND_P - width("Mh"), "p", False, width("Mh"), length("Mh"), ["vrefp", bot], [high],
                  above=[None, None, "vrefp"], below=[bot, high])
        nin = mos(x0, BAND_N, "n", True, width("Mi_n"), length("Mi_n"), [vin, bot], ["ph1"], above=[bot],
                  below=["ph1", vin])
        nref = mos(x0 + 2.6, BAND_N, "n", False, width("Ml"), length("Ml"), ["vrefn", bot], [low], above=[bot, low],
                   below=[None, None, "vrefn"])
        spine = x0 + 1.5
        m2(ref[bot], x0 + 1.3, x0 + 2.4)
        m2(nref[bot], x0 + 1.3, x0 + 2.4)
        if abs(arrive - spine) > 0.01:
            m2(turn, arrive - 0.15, spine + 0.15)
        heights = sorted({pin[bot], ref[bot], nin[bot], nref[bot]})
        jump(spine, turn, heights[0])
        for y in heights[1:]:
            via(spine, y, "met2", "met3")
        drop(x0 + 3.0, ref[high], high)
        drop(x0 + 3.9, nref[low], low)

    # rails, taps and drops at the inner end
    left, right = groups[0][0] - 0.5, -60.0
    rail_p = [up(BAND_P, 0, slot) for slot in range(3)]
    rail_n = [down(BAND_N, slot) for slot in range(3)]
    tap_p, tap_n = rail_p[2] + 0.95, rail_n[2] - 1.05
    for y in rail_p + rail_n:
        m2(y, left, right)
    taps(left, right, tap_p, "n")
    taps(left, right, tap_n, "p")
    rect("nwell", left - 0.2, BAND_P - max(width("Mi_p"), width("Mh")) - 0.18, right + 0.2, tap_p + 0.385)
    for i, (y, net, low) in enumerate([(rail_p[2], "vrefp", "met2"), (rail_p[0], "ph1b", "met2"),
                                       (rail_n[2], "vrefn", "met2"), (rail_n[0], "ph1", "met2"),
                                       (tap_p, "vdd", "met1"), (tap_n, "vss", "met1")]):
        drop(-66.4 + 0.8 * i, y, net, low)
    jump(-61.6, rail_p[1], rail_n[1])
    label("met2", vin, -61.0, rail_p[1])
    mirror[0] = 1


# -----------------------------------------------------------------------------
# Top-plate and reset switches
# -----------------------------------------------------------------------------
# Between each array and the OTA. Their gates and vcmi run down to the bus.
def inner(side):
    mirror[0] = side
    p = side == 1
    top_net, sum_net, out = ("topp", "sump", "x1p") if p else ("topn", "sumn", "x1n")

    # top-plate switches, sharing their topp track
    y1 = SUM_Y - 11.86
    t1 = mos(-41.5, y1, "n", False, width("Mt1"), length("Mt1"), ["vcmi", top_net], ["ph1e"], above=[top_net],
             below=["vcmi", "ph1e"])
    y2 = t1[top_net] + BAR_GAP + BAR + 0.45
    t2 = mos(-41.5, y2, "n", False, width("Mt2"), length("Mt2"), [top_net, sum_net], ["ph2e"], above=[sum_net, "ph2e"],
             below=[top_net])
    taps(-42.2, -40.2, t1["ph1e"] - 0.65, "p")
    jump(-40.5, SIDE_CHANNEL, t1[top_net], "met4", "met2")
    jump(-40.5, t2[sum_net], SUM_Y, "met2", "met4")

    # reset switches across Ci1
    y3 = SUM_Y + 4.9
    r = mos(-41.5, y3, "n", True, width("Mr"), length("Mr"), [sum_net, out], ["rst"], above=[out, "rst"], below=[sum_net])
    y4 = y3 + 5.5
    rp = mos(-41.5, y4, "p", False, width("Mrp"), length("Mrp"), [sum_net, out], ["rstb"], above=[sum_net],
             below=[out, "rstb"])
    well_tap = rp[sum_net] + 0.87
    taps(-42.2, -40.2, r[sum_net] - 1.17, "p")
    taps(-41.8, -37.6, well_tap, "n")
    rect("nwell", -42.0, y4 - 0.18, -37.4, well_tap + 0.39)
    jump(X1_X, X1_CHANNEL, rp[out], "met1", "met2")
    via(X1_X, r[out], "met2", "met3")
    m2(r[out], X1_X - 0.2, -41.5)
    m2(rp[out], X1_X - 0.2, -41.5)
    jump(-39.6, SUM_Y, rp[sum_net], "met4", "met2")
    via(-39.6, r[sum_net], "met2", "met3")
    m2(rp[out], -39.5, -33.3)
    via(-33.5, rp[out], "met2", "met3")
    wire("met3", [(-33.5, rp[out]), (-33.5, X1_TRACK)])
    jump(-38.0, well_tap, ROW["tap_a"], "met1", "met2")
    m2(ROW["tap_a"], -38.2, -23.5)

    # long gate and vcmi wires
    for x, y, net in ((-38.6, r["rst"], "rst"), (-37.8, rp["rstb"], "rstb"), (-37.0, t2["ph2e"], "ph2e"),
                      (-36.2, t1["ph1e"], "ph1e"), (-35.4, t1["vcmi"], "vcmi")):
        m2(y, -40.0, x + 0.1)
        drop(x, y, net)
    mirror[0] = 1


# -----------------------------------------------------------------------------
# DAC gating and reset inverter
# -----------------------------------------------------------------------------
# Below the bus. For bit k, hibk = NAND(ph2, dk) and lok = NOR(ph2b, dk), with
# inverters for hik and lobk. Every device in a row has the same finger width,
# so that the tracks line up: slots below the pmos and above the nmos hold
# hib, d, hi (or an inner node), lo and lob.
GATE_P, GATE_N = -53.0, -61.0                    # pmos and nmos diffusion bottoms


def gating():
    wp, wn = same("Gnand_p", "Ginv_p", "Gnor_p"), same("Gnand_n", "Ginv_n", "Gnor_n")
    for k, x0 in ((1, -21.0), (2, -7.0), (3, 7.0)):
        hib, hi, lo, lob, d = f"hib{k}", f"hi{k}", f"lo{k}", f"lob{k}", f"d{k}"
        to_vdd = {"vdd": [(-49.5, False)]}
        to_vss = {"vss": [(-63.7, False)]}
        mos(x0, GATE_P, "p", False, wp, length("Gnand_p"), [hib, "vdd", hib], ["ph2", d], above=["ph2"], below=[hib, d],
            reach=to_vdd)
        mos(x0 + 4.0, GATE_P, "p", False, wp, length("Ginv_p"), [hi, "vdd"], [hib], below=[hib, None, hi], reach=to_vdd)
        mos(x0 + 6.8, GATE_P, "p", False, wp, length("Gnor_p"), ["vdd", "nor", lo, "nor", "vdd"], ["ph2b", d, d, "ph2b"],
            above=[None, "ph2b"], below=[None, d, "nor", lo], reach=to_vdd)
        mos(x0 + 10.8, GATE_P, "p", False, wp, length("Ginv_p"), [lob, "vdd"], [lo], below=[None, None, None, lo, lob],
            reach=to_vdd)
        mos(x0, GATE_N, "n", False, wn, length("Gnand_n"), [hib, "nand", "vss", "nand", hib], ["ph2", d, d, "ph2"],
            above=[hib, d, "nand"], below=["ph2"], reach=to_vss)
        mos(x0 + 4.0, GATE_N, "n", False, wn, length("Ginv_n"), [hi, "vss"], [hib], above=[hib, None, hi], reach=to_vss)
        mos(x0 + 6.8, GATE_N, "n", False, wn, length("Gnor_n"), [lo, "vss", lo], ["ph2b", d], above=[None, d, None, lo],
            below=[None, "ph2b"], reach=to_vss)
        mos(x0 + 10.8, GATE_N, "n", False, wn, length("Ginv_n"), [lob, "vss"], [lo], above=[None, None, None, lo, lob],
            reach=to_vss)
        for y_p, y_n, x_p, x_n, x2 in ((-54.13, -59.45, 2.2, 3.2, 4.0), (-54.69, -58.89, 2.2, 3.2, 7.0),
                                       (-55.81, -57.77, 9.0, 9.0, 11.0)):
            m2(y_p, x0 + x_p, x0 + x2)
            m2(y_n, x0 + x_n, x0 + x2)
        jump(x0 + 6.0, -54.69, -58.89)
        label("met2", d, x0 + 6.0, -58.89)
        for dx, y_p, y_n, net in ((3.5, -54.13, -59.45, hib), (5.0, -55.25, -58.33, hi), (10.3, -55.81, -57.77, lo),
                                  (12.2, -56.37, -57.21, lob)):
            via(x0 + dx, y_p, "met2", "met3")
            drop(x0 + dx, y_n, net)

    mos(21.0, GATE_P, "p", False, wp, length("Ginv_p"), ["rstb", "vdd"], ["rst"], below=["rstb", "rst"],
        reach={"vdd": [(-49.5, False)]})
    mos(21.0, GATE_N, "n", False, wn, length("Ginv_n"), ["rstb", "vss"], ["rst"], above=["rstb", "rst"],
        reach={"vss": [(-63.7, False)]})
    via(21.5, -54.13, "met2", "met3")
    drop(21.5, -59.45, "rstb")
    via(22.3, -54.69, "met2", "met3")
    drop(22.3, -58.89, "rst")

    # phase rails of both rows, supplies
    taps(-25.2, 23.5, -49.5, "n")
    taps(-25.2, 23.5, -63.7, "p")
    rect("nwell", -25.4, GATE_P - 0.18, 23.7, -49.5 + 0.385)
    for y in (-51.03, -50.47, -62.13, -62.69):
        m2(y, -23.5, 20.0)
    drop(-22.4, -62.13, "ph2")
    via(-22.4, -51.03, "met2", "met3")
    drop(-23.2, -62.69, "ph2b")
    via(-23.2, -50.47, "met2", "met3")
    drop(-24.0, -49.5, "vdd", "met1")
    drop(-24.8, -63.7, "vss", "met1")


# -----------------------------------------------------------------------------
# Whole cell
# -----------------------------------------------------------------------------
PORT_LABELS = [
    ("met1", "vdd", 0, ROW["tap_a"]), ("met1", "vss", 0, ROW["tap_e"]), ("met2", "vcm", 0, -9.93),
    ("met2", "ib", -20, down(ROW["e"], 0)), ("met2", "cmfb", 0, down(ROW["ms"], 0)),
    ("met3", "x1p", -33.5, 0), ("met3", "x1n", 33.5, 0),
    ("met4", "sump", -20, SUM_Y), ("met4", "sumn", 20, SUM_Y), ("met4", "topp", -42.0, SIDE_CHANNEL),
    ("met4", "topn", 42.0, SIDE_CHANNEL), ("met4", "ph1eb", -30, -68), ("met4", "ph2eb", 30, -68),
]


def integ1():
    ota()
    for side in (1, -1):
        array(side)
        band(side)
        inner(side)
        mirror[0] = side
        drop(col_x(0) + 2.0, ROW_Y[4] - 0.14, "vss", "met3")
        mirror[0] = 1

    # summing nodes into the input pair
    for x, gate in ((B_X - 0.68, INN), (-B_X + 0.68, INP)):
        via(x, SUM_Y, "met3", "met4")
        jump(x, SUM_Y, gate, "met3", "met2")

    # OTA phases and supplies down to the bus
    drop(3.5, -13.17, "ph1")
    drop(2.3, -15.85, "ph2")
    m2(-4.45, -5.2, -1.9)
    drop(-5.0, -4.45, "ph1b")
    m2(-7.13, 2.5, 6.5)
    drop(6.3, -7.13, "ph2b")
    drop(-31.6, -3.6, "vdd", "met1")
    drop(-32.4, -2.5, "vss", "met1")
    gating()
    bus()

    for net in ("vrefp", "vrefn", "ph1", "ph1b", "ph2", "ph2b", "ph1e", "ph2e", "vcmi", "rst"):
        label("met4", net, 0.0, BUS[net])
    for layer, net, x, y in PORT_LABELS:
        if net in ("ph1eb", "ph2eb"):
            rect("met4", x - 0.5, y - 0.5, x + 0.5, y + 0.5)    # ports that no device inside uses
        label(layer, net, x, y)
    for side, sfx in ((1, "p"), (-1, "n")):
        mirror[0] = side
        for k, (offset, turn) in BOT_WIRES.items():
            label("met2", f"bot{sfx}{k}", col_x(2) - offset, turn + 1.5)
        mirror[0] = 1


if __name__ == "__main__":
    integ1()
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/integ1.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
