# OTA core layout
import math
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

# device sizes as (w, l) in um for one finger, one entry for each schematic size
SIZE = {
    "pair_n": (0.5, 1.0),    # I1, I1', I2, I2' and their end dummies
    "pair_p": (4.0, 1.0),
    "aux_n": (0.15, 2.0),    # every aux finger
    "aux_p": (1.0, 0.2),
    "load_n": (0.38, 1.5),   # I6
    "load_p": (2.5, 0.5),
    "loadr_n": (0.3, 3.1),   # I6', twice XMN5 and the PMOS that balances it
    "loadr_p": (1.6, 1.0),
    "zswitch_n": (1.0, 0.3),  # I6' switches
    "zswitch_p": (2.0, 0.3),
    "logic_n": (0.15, 0.13),  # static control gates
    "logic_p": (0.3, 0.13),
    "tg_n": (1.0, 1.0),      # trim gate switches
    "tg_p": (1.0, 0.3),
    "unit_n": (0.15, 9.6),   # trim units on z and a
    "unit_p": (0.25, 1.0),
    "string": (0.5, 16.9),   # rhigh units of the reference string and the park resistor
}

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "m1": (8, 0), "m2": (10, 0),
         "psd": (14, 0), "via1": (19, 0), "salblock": (28, 0), "via2": (29, 0), "m3": (30, 0),
         "nwell": (31, 0), "extblock": (111, 0), "polyres": (128, 0)}
GRID = 0.005
PITCH = 0.42  # Metal2 track pitch

cell = gdstk.Cell("ota_core")
ndiff, ptaps, pdiff, ntaps = [], [], [], []


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def square(layer, x, y, half):
    x, y = snap(x), snap(y)
    return rect(layer, x - half, y - half, x + half, y + half)


def narrow(w):
    if w < 0.3 and abs(w / 0.01 - round(w / 0.01)) > 1e-6:
        raise SystemExit(f"width {w:g} um under 0.3 um is no multiple of 10 nm")


class Part:
    def __init__(self, kind, width, height, draw, tap=False, top=False):
        self.kind, self.width, self.height, self.draw, self.tap, self.top = kind, width, height, draw, tap, top


def mos(kind, size, gates, diffs):
    """A strip of gates sharing diffusion, with the gate contacts above and the diffusion taken below."""
    w, l = size
    if len(diffs) != len(gates) + 1:
        raise SystemExit(f"a strip of {len(gates)} gates needs {len(gates) + 1} diffusions, not {len(diffs)}")
    narrow(w)
    height = max(w, 0.3)
    space = 0.11 if w >= 0.3 else 0.14
    pitch = snap(l + 2 * space + 0.16)

    def draw(x, y):
        pins, bottom, top = [], y + (height - w) / 2, y + (height + w) / 2
        (pdiff if kind == "p" else ndiff).append(rect("activ", x, bottom, x + 0.3 + len(gates) * pitch, top))
        for index, net in enumerate(diffs):
            column = snap(x + 0.15 + index * pitch)
            if w < 0.3:
                (pdiff if kind == "p" else ndiff).append(rect("activ", column - 0.15, y, column + 0.15, y + height))
            count = max(1, int((w - 0.14 + 0.18) / 0.34 + 1e-6))
            for step in range(count):
                square("cont", column, y + height / 2 + (step - (count - 1) / 2) * 0.34, 0.08)
            rect("m1", column - 0.105, y, column + 0.105, y + height)
            pins.append((net, column, "down", y + height / 2))
        for index, net in enumerate(gates):
            start = snap(x + 0.23 + space + index * pitch)
            centre = snap(start + l / 2)
            rect("poly", start, bottom - 0.18, start + l, y + height + 0.48)
            rect("poly", centre - max(l, 0.3) / 2, y + height + 0.18, centre + max(l, 0.3) / 2, y + height + 0.48)
            square("cont", centre, y + height + 0.33, 0.08)
            pins.append((net, centre, "up", y + height + 0.2))
        if kind == "p":
            right = x + 0.48 + len(gates) * pitch
            rect("psd", x - 0.18, min(y - 0.18, bottom - 0.3), right, max(y + height + 0.18, top + 0.3))
        return pins

    return Part(kind, 0.3 + len(gates) * pitch, height + 0.48, draw)


def upright(kind, size, gate, drain, rail):
    """A single gate turned upright: source below, gate contact to the right, drain above.

    Only the drain is taken up, so that its track is crossed by nothing. A dummy's drain goes down over
    the gate to the rail. The part is drawn against the top of its row, which leaves the long wires below.
    """
    w, l = size
    narrow(w)
    pad = max(w, 0.3)
    space = 0.11 if w >= 0.3 else 0.14
    left, start = 0.18 - (pad - w) / 2, 0.23 + space
    height = start + l + space + 0.23

    def draw(x, y):
        x0, centre, contact = x + left, snap(x + left + pad / 2), snap(x + left + pad + 0.27)
        (pdiff if kind == "p" else ndiff).append(rect("activ", x + 0.18, y, x + 0.18 + w, y + height))
        count = max(1, int((w - 0.14 + 0.18) / 0.34 + 1e-6))
        for bottom in (y, y + height - 0.3):
            (pdiff if kind == "p" else ndiff).append(rect("activ", x0, bottom, x0 + pad, bottom + 0.3))
            for step in range(count):
                square("cont", centre + (step - (count - 1) / 2) * 0.34, bottom + 0.15, 0.08)
            rect("m1", x0 + 0.02, bottom + 0.02, x0 + pad - 0.02, bottom + 0.28)
        middle = snap(y + start + l / 2)
        rect("poly", x, y + start, contact + 0.15, y + start + l)
        rect("poly", contact - 0.15, middle - max(l, 0.3) / 2, contact + 0.15, middle + max(l, 0.3) / 2)
        square("cont", contact, middle, 0.08)
        if kind == "p":
            rect("psd", x - 0.16, y - 0.18, x + left + pad + 0.58, y + height + 0.18)
        return [(rail, centre, "down", y + 0.15), (drain, centre, "down" if drain == rail else "up", y + height - 0.15),
                (gate, contact, "down", middle + 0.13)]

    return Part(kind, left + pad + 0.42, height, draw, top=True)


def column(gate, drain, rail_n, rail_p, dummy=False):
    """A trim unit drawn as an inverter column: the NMOS upright below, the PMOS upright above.

    One vertical poly joins the two gates at the NMOS gate contact, whose track runs over the long NMOS
    channels of the row itself. The drains meet on a Metal1 bar at the left, which rises past the PMOS to the
    track above, and the NMOS source goes down to the channel below. A dummy column has its NMOS alone,
    every terminal on the NMOS rail.
    """
    (wn, ln), (wp, lp) = SIZE["unit_n"], SIZE["unit_p"]
    narrow(wn), narrow(wp)
    pad, shift, gap = 0.3, 0.4, 0.9
    heights = [0.23 + (0.11 if w >= 0.3 else 0.14) * 2 + l + 0.23 for w, l in ((wn, ln), (wp, lp))]
    height = heights[0] + gap + heights[1]

    def device(kind, w, l, x, y, poly_to):
        space = 0.11 if w >= 0.3 else 0.14
        left, start = 0.18 - (pad - w) / 2, 0.23 + space
        x0, centre = x + left, snap(x + left + pad / 2)
        top = y + start + l + space + 0.23
        (pdiff if kind == "p" else ndiff).append(rect("activ", x + 0.18, y, x + 0.18 + w, top))
        count = max(1, int((w - 0.14 + 0.18) / 0.34 + 1e-6))
        for bottom in (y, top - 0.3):
            (pdiff if kind == "p" else ndiff).append(rect("activ", x0, bottom, x0 + pad, bottom + 0.3))
            for step in range(count):
                square("cont", centre + (step - (count - 1) / 2) * 0.34, bottom + 0.15, 0.08)
            rect("m1", x0 + 0.02, bottom + 0.02, x0 + pad - 0.02, bottom + 0.28)
        middle = snap(y + start + l / 2)
        rect("poly", x, y + start, poly_to, y + start + l)
        if kind == "p":
            rect("psd", x - 0.16, y - 0.18, x + left + pad + 0.58, top + 0.18)
        return x0, centre, middle, top

    def draw(x, y):
        device_x = x + shift
        contact = snap(device_x + 0.18 - (pad - wn) / 2 + pad + 0.27)
        x0, centre, low_middle, low_top = device("n", wn, ln, device_x, y, contact + 0.15)
        up_y = snap(low_top + gap)
        if dummy:
            up_top = snap(y + height)
            rect("poly", contact - 0.15, low_middle - max(ln, 0.3) / 2, contact + 0.15, low_middle + max(ln, 0.3) / 2)
            square("cont", contact, low_middle, 0.08)
            rect("m1", contact - 0.105, low_middle - 0.145, contact + 0.105, low_middle + 0.145)
            rect("m1", x0 + 0.02, low_top - 0.28, x0 + pad - 0.02, low_top - 0.02)
            rect("nwell", x - 0.5, up_y - 0.4, x + shift + 1.4, up_top + 0.4)
            return [(rail_n, centre, "down", y + 0.15), (rail_n, contact, "inner", low_middle),
                    (rail_n, centre, "up", low_top - 0.15)]
        _, up_centre, up_middle, up_top = device("p", wp, lp, device_x, up_y, contact + 0.15)
        rect("poly", contact - 0.15, low_middle - 0.15, contact + 0.15, up_middle + max(lp, 0.3) / 2)
        rect("poly", contact - 0.15, low_middle - max(ln, 0.3) / 2, contact + 0.15, low_middle + max(ln, 0.3) / 2)
        square("cont", contact, low_middle, 0.08)
        rect("m1", contact - 0.105, low_middle - 0.145, contact + 0.105, low_middle + 0.145)
        bar = snap(x + 0.105)
        rect("m1", bar - 0.105, low_top - 0.28, bar + 0.105, up_top)
        rect("m1", bar - 0.105, low_top - 0.28, x0 + 0.1, low_top - 0.02)
        rect("m1", bar - 0.105, up_y + 0.02, x0 + 0.1, up_y + 0.28)
        rect("nwell", x - 0.5, up_y - 0.4, x + shift + 1.4, up_top + 0.4)
        return [(rail_n, centre, "down", y + 0.15), (gate, contact, "inner", low_middle),
                (drain, bar, "up", up_top - 0.15), (rail_p, up_centre, "up", up_top - 0.15)]

    return Part("c", shift + 0.18 - (pad - wn) / 2 + pad + 0.42, height, draw)


def column_tap(rail_n, rail_p):
    """A substrate tie at the foot of a column row and a well tie at its head."""
    (wn, ln), (wp, lp) = SIZE["unit_n"], SIZE["unit_p"]
    heights = [0.23 + (0.11 if w >= 0.3 else 0.14) * 2 + l + 0.23 for w, l in ((wn, ln), (wp, lp))]
    height = heights[0] + 0.9 + heights[1]

    def draw(x, y):
        ptaps.append(rect("activ", x, y, x + 0.36, y + 0.5))
        rect("psd", x - 0.1, y - 0.1, x + 0.46, y + 0.6)
        ntaps.append(rect("activ", x, y + height - 0.5, x + 0.36, y + height))
        for base in (y, y + height - 0.5):
            square("cont", x + 0.18, base + 0.25, 0.08)
            rect("m1", x + 0.075, base, x + 0.285, base + 0.5)
        rect("nwell", x - 0.5, snap(y + heights[0] + 0.9) - 0.4, x + 0.86, y + height + 0.4)
        return [(rail_n, x + 0.18, "down", y + 0.25), (rail_p, x + 0.18, "up", y + height - 0.25)]

    return Part("c", 0.36, height, draw, tap=True)


def tap(kind, top=False, rail=None):
    """A substrate tie in an NMOS run (kind n), a well tie in a PMOS run (kind p)."""
    rail = rail or ("vss" if kind == "n" else "vdd")

    def draw(x, y):
        (ntaps if kind == "p" else ptaps).append(rect("activ", x, y, x + 0.36, y + 0.5))
        square("cont", x + 0.18, y + 0.25, 0.08)
        rect("m1", x + 0.075, y, x + 0.285, y + 0.5)
        if kind == "n":
            rect("psd", x - 0.1, y - 0.1, x + 0.46, y + 0.6)
        return [(rail, x + 0.18, "down", y + 0.25)]

    return Part(kind, 0.36, 0.5, draw, tap=True, top=top)


def string(count, taps, size, pitch=1.0):
    """Equal rhigh units in one row, joined end to end, with a shorted dummy at each end.

    taps names the net of a junction: 0 is the free end of the first unit, count that of the last.
    """
    w, l = size
    if w - 0.14 < 0.34:
        raise SystemExit("rhigh width too small for a contact bar")

    def draw(x, y):
        pins, low, high = [], y + 0.61, y + 0.61 + l
        left = [x + index * pitch for index in range(count + 2)]
        for ux in left:
            rect("polyres", ux, low, ux + w, high)
            for head, sign in ((low, -1), (high, 1)):
                rect("poly", ux, head, ux + w, head + sign * 0.43)
                rect("cont", ux + 0.07, head + sign * 0.2, ux + w - 0.07, head + sign * 0.36)
                rect("m1", ux + 0.02, head + sign * 0.15, ux + w - 0.02, head + sign * 0.41)
        for ux in (left[0], left[-1]):
            pins += [("vss", ux + w / 2, "down", low - 0.28), ("vss", ux + w / 2, "up", high + 0.28)]
        for junction in range(count + 1):
            up = junction % 2 == 1
            head = high + 0.15 if up else low - 0.41
            if 0 < junction < count:
                rect("m1", left[junction] + 0.02, head, left[junction + 1] + w - 0.02, head + 0.26)
                middle = (left[junction] + w + left[junction + 1]) / 2
            else:
                middle = left[1 if junction == 0 else count] + w / 2
            if junction in taps:
                pins.append((taps[junction], snap(middle), "up" if up else "down", head + 0.13))
        right = left[-1] + w
        for layer in ("psd", "nsd"):
            rect(layer, x - 0.18, y, right + 0.18, high + 0.61)
        rect("extblock", x - 0.2, y, right + 0.2, high + 0.61)
        rect("salblock", x - 0.2, low, right + 0.2, high)
        return pins

    return Part("r", (count + 1) * pitch + w, l + 1.22, draw)


def spacing(one, other):
    if one.kind != other.kind:
        return 1.2
    return 0.6 if one.tap or other.tap else 0.3


class Row:
    """Parts side by side, centred on x = 0, with an n-well around every run of PMOS."""

    def __init__(self, parts):
        self.parts, self.pins = parts, []
        self.height = max(part.height for part in parts)
        self.width = sum(part.width for part in parts) + sum(map(spacing, parts, parts[1:]))

    def place(self, y):
        self.y, x, run = y, snap(-self.width / 2), []
        for index, part in enumerate(self.parts):
            self.pins += part.draw(x, snap(y + self.height - part.height) if part.top else y)
            if part.kind == "p":
                run.append((x, part))
            if run and (part.kind != "p" or index == len(self.parts) - 1):
                top = max(item.height if not item.tap else 0.5 for _, item in run)
                rect("nwell", run[0][0] - 0.5, y - 0.4, run[-1][0] + run[-1][1].width + 0.5, y + top + 0.4)
                run = []
            if index + 1 < len(self.parts):
                x = snap(x + part.width + spacing(part, self.parts[index + 1]))


# trim DAC units, a row of one kind
UNIT_GATE = {"4": "trim_g4", "3": "trim_g3", "2": "trim_g2", "1": "trim_g1", "0": "trim_g0", "r": "trim_gr",
             "A": "trim_ga4", "B": "trim_ga3", "C": "trim_ga2", "D": "trim_ga1", "E": "trim_ga0", "h": "agnd"}


def units(pattern):
    parts = [column_tap("vss", "vddt")]
    for index, token in enumerate("d" + pattern + "d"):
        if token == "d":
            parts.append(column("vss", "vss", "vss", "vddt", dummy=True))
        else:
            parts.append(column(UNIT_GATE[token], "z" if token in "43210r" else "a", "vss", "vddt"))
        if index in (8, 17, 26):
            parts.append(column_tap("vss", "vddt"))
    return parts + [column_tap("vss", "vddt")]


# unit plan: the banks on z in the first row, their twins on a in the second, next to the core
# Node a carries the super-diode loop's pole, so its units are kept to one row beside the core's a
# devices. Each row is mirror-symmetric, so every bank of two or more units has its centroid at the
# row's centre, and the LSB and the rounding unit (or their twins) take the middle.
HALF = "4342434" + "1" + "4342434"
TWIN = {"4": "A", "3": "B", "2": "C", "1": "D", "0": "E", "r": "h"}
PLAN = [HALF + "0r" + HALF[::-1]]
PLAN.append("".join(TWIN[token] for token in PLAN[0]))
assert sorted("".join(PLAN)) == sorted("4" * 16 + "3" * 8 + "2" * 4 + "1" * 2 + "0r" + "A" * 16 + "B" * 8 + "C" * 4
                                         + "D" * 2 + "Eh")


# trim bit decoders and gate selectors, NMOS in one row and PMOS in the next
# A bit's z gate and a gate share one strip of switches: hi-g-lo-ga-hi, up and down alternating.
BITS = [("mag4", "trim_g4", "trim_ga4"), ("mag3", "trim_g3", "trim_ga3"), ("mag2", "trim_g2", "trim_ga2"),
        ("mag1", "trim_g1", "trim_ga1"), ("mag0", "trim_g0", "trim_ga0"), ("round", "trim_gr", None)]


def bit(kind, on, gate, twin):
    rail = "vss" if kind == "n" else "vddt"
    logic, switch = SIZE["logic_" + kind], SIZE["tg_" + kind]
    low, high = ("up", "down") if kind == "n" else ("up_b", "down_b")
    names = {name: f"{on}_{name}" for name in ("on_b", "up", "up_b", "down", "down_b", "mid_up", "mid_down")}
    n = lambda name: names[name]
    if kind == "n":
        parts = [mos(kind, logic, [on, "sign_b", "sign", on], [n("up_b"), n("mid_up"), rail, n("mid_down"), n("down_b")]),
                 mos(kind, logic, [on, n("up_b")], [n("on_b"), rail, n("up")]),
                 mos(kind, logic, [n("down_b")], [rail, n("down")])]
    else:
        parts = [mos(kind, logic, [on, "sign_b"], [n("up_b"), rail, n("up_b")]),
                 mos(kind, logic, [on, "sign"], [n("down_b"), rail, n("down_b")]),
                 mos(kind, logic, [on, n("up_b")], [n("on_b"), rail, n("up")]),
                 mos(kind, logic, [n("down_b")], [rail, n("down")])]
    off = n("on_b") if kind == "n" else on
    if twin:
        parts += [mos(kind, switch, [n(low), n(high), n(low), n(high)], ["trim_hi", gate, "trim_lo", twin, "trim_hi"]),
                  mos(kind, switch, [off, off], [gate, "agnd", twin])]
    else:
        parts += [mos(kind, switch, [n(low), n(high)], ["trim_hi", gate, "trim_lo"]),
                  mos(kind, switch, [off], [gate, "agnd"])]
    return parts


def control(kind, bits, sign=False):
    rail = "vss" if kind == "n" else "vddt"
    parts = [tap(kind, rail=rail)]
    if sign:
        parts.append(mos(kind, SIZE["logic_" + kind], ["sign"], [rail, "sign_b"]))
    for entry in bits:
        parts += bit(kind, *entry) + [tap(kind, rail=rail)]
    return parts


def core(kind):
    """The aux amplifier and I6 on the a side of the common-centroid strips of I2 and I1, each strip with a
    dummy at each end, and I6' with its switch on the z side, so that a and z stay short. The PMOS of I6's copy
    on z ends the core's part of the PMOS row, next to the output stage."""
    copy = [mos("p", SIZE["load_p"], ["agnd"], ["vdd", "z"])] if kind == "p" else []
    rail = "vss" if kind == "n" else "vdd"
    size = lambda name: SIZE[f"{name}_{kind}"]
    fingers = 2 if kind == "n" else 4
    pair = [rail, "a"] + [rail, "z", rail, "a"] * (fingers // 2) + [rail]
    crossed = [rail] + ["inm", "inp", "inp", "inm"] * (fingers // 2) + [rail]
    mirror = [rail] + ["b"] * 2 * fingers + [rail]
    load, switch = ("loadn", "zload") if kind == "n" else ("loadp", "zload_b")
    return [tap(kind),
            mos(kind, size("aux"), ["n3", "agnd"], ["bo", rail, "bo"]),
            mos(kind, size("aux"), ["a", "n3", "a", "n3"], ["n3", rail, "n3", rail, "n3"]),
            mos(kind, size("load"), ["a"], [rail, "a"]),
            tap(kind),
            mos(kind, size("pair"), mirror, pair), tap(kind),
            mos(kind, size("pair"), crossed, pair), tap(kind),
            mos(kind, size("loadr"), ["z"], ["z", load]),
            mos(kind, size("zswitch"), [switch] * 4, [load, rail, load, rail, load]),
            mos(kind, SIZE["logic_" + kind], ["zload"], [rail, "zload_b"]),
            *copy,
            tap(kind)]


# output stage devices
SIZE.update({"in5_n": (0.15, 3.1), "in5_p": (0.64, 1.0), "mirror5_n": (0.5, 2.5), "mirror5o_n": (0.4, 2.5),
             "mirror5_p": (1.0, 1.0), "gate5_n": (0.15, 0.13), "gate5_p": (2.0, 0.13), "s6_n": (4.0, 1.0),
             "s6_p": (4.0, 0.3)})
OUTPUT = {"n": [mos("n", SIZE["in5_n"], ["z"], ["za", "vss"]),
                mos("n", SIZE["mirror5_n"], ["ga"], ["ga", "vss"]),
                mos("n", SIZE["mirror5o_n"], ["ga"], ["vss", "out"]),
                mos("n", SIZE["gate5_n"], ["rst"], ["vss", "ga"]),
                mos("n", SIZE["s6_n"], ["rst"], ["out", "park"])],
          "p": [mos("p", SIZE["in5_p"], ["z"], ["sp", "out"]),
                mos("p", SIZE["mirror5_p"], ["za", "za"], ["za", "vdd", "ga"]),
                mos("p", SIZE["gate5_p"], ["rst"], ["vdd", "sp"]),
                mos("p", SIZE["s6_p"], ["rst_b"], ["out", "park"])]}

# floorplan, bottom to top
# The output stage's NMOS share the string's row, next to the core, and the string's taps run down to the
# selectors. The NMOS of I6's copy on z goes there too, beside XMN5. In the core's NMOS row it would shift
# that row against the PMOS row and cost z a second track.
TAPS = {0: "vddt", 15: "trim_hi", 16: "agnd", 17: "trim_lo", 32: "vss"}
rows = [Row(control("n", BITS[:3], sign=True)), Row(control("p", BITS[:3], sign=True)),
        Row(control("n", BITS[3:])), Row(control("p", BITS[3:]))]
rows += [Row(units(pattern)) for pattern in PLAN]
rows += [Row(core("n")), Row(core("p") + OUTPUT["p"] + [tap("p")])]
rows += [Row([string(32, TAPS, SIZE["string"]), string(2, {0: "park", 2: "agnd"}, SIZE["string"]),
              tap("n"), mos("n", SIZE["load_n"], ["agnd"], ["z", "vss"]), *OUTPUT["n"], tap("n")])]

# nets by channel: channel c holds the wires going up from row c-1 (group 0) and down from row c (group 1)
# Every row is drawn once at y = 0 only to learn its pins, because the channel heights set the rows' places.
for index, row in enumerate(rows):
    row.place(0)
def key_of(net, side, index):
    key = {"up": (index + 1, 0), "down": (index, 1), "inner": (index + 0.5, 2)}[side]
    return (key[0], 0) if (net, key[0]) in merged else key


merged, pins = set(), {}
for index, row in enumerate(rows):
    for net, x, side, y in row.pins:
        pins.setdefault(net, {}).setdefault(key_of(net, side, index), []).append(x)

# a and z take one track in a channel that they reach from both sides, unless a stub coming down would
# pass a stub going up
for net in ("a", "z"):
    for channel, group in list(pins[net]):
        if group != 1 or (channel, 0) not in pins[net]:
            continue
        rising = [x for other, groups in pins.items() if other != net for x in groups.get((channel, 0), [])]
        if all(abs(x - other) >= 0.45 for x in pins[net][channel, 1] for other in rising):
            merged.add((net, channel))
            pins[net][channel, 0] += pins[net].pop((channel, 1))

# one Metal3 spine for each net in more than one group, at one of its own pins or else near them
spines = {}
for net, groups in sorted(pins.items(), key=lambda item: -len(item[1])):
    if len(groups) < 2:
        continue
    low, high = min(c for c, _ in groups), max(c for c, _ in groups)
    xs = sorted(x for found in groups.values() for x in found)
    middle = xs[len(xs) // 2]
    near = [snap(middle + 0.5 * (step // 2 + 1) * (1 if step % 2 else -1)) for step in range(200)]
    for x in sorted(xs, key=lambda x: abs(x - middle)) + near:
        if all(abs(x - other) >= 0.5 or low > top or high < bottom for other, bottom, top in spines.values()):
            spines[net] = (x, low, high)
            break
    else:
        raise SystemExit(f"no room for the spine of {net}")

# tracks, packed into slots from the row outwards
spans, slots, track = {}, {}, {}
for net, groups in pins.items():
    for key, xs in groups.items():
        ends = xs + ([spines[net][0]] if net in spines else [])
        left, right = min(ends) - 0.2, max(ends) + 0.2
        if right - left < 1.0:
            left, right = (left + right) / 2 - 0.5, (left + right) / 2 + 0.5
        spans.setdefault(key, []).append((left, right, net))

# The super-diode loop's nets go outermost, z and a each with an empty slot inside it, because their wire
# load sets the loop's poles. A first fit packs the other nets.
QUIET = ["bo", "n3", "z", "a"]
for key, found in spans.items():
    ends = []
    for left, right, net in sorted(found, key=lambda span: (QUIET.index(span[2]) if span[2] in QUIET else -1, span)):
        if net in QUIET:
            slot = len(ends) + (len(ends) > 0 and net in ("z", "a"))
            ends += [-math.inf] * (slot - len(ends))
        else:
            slot = next((number for number, end in enumerate(ends) if end + 0.3 <= left), len(ends))
        ends[slot:slot + 1] = [right]
        track[net, key] = (slot, left, right)
    slots[key] = len(ends)

# rows and channel heights
cell.remove(*cell.polygons)
ndiff.clear(), ptaps.clear(), pdiff.clear(), ntaps.clear()
level, bases = 0.0, []
for index, row in enumerate(rows + [None]):
    below, above = slots.get((index, 0), 0), slots.get((index, 1), 0)
    height = 0.9 + (below + above) * PITCH if index else 0.45 + above * PITCH
    bases.append(level)
    level = snap(level + height)
    if row:
        row.pins = []
        row.place(level)
        level = snap(level + row.height)


def slot_y(key, slot):
    channel, group = key
    if group == 2:
        return snap(rows[int(channel)].y + 0.9 + slot * PITCH)
    if group == 0:
        return snap(bases[channel] + 0.45 + slot * PITCH)
    return snap(rows[channel].y - 0.45 - slot * PITCH)


# pins down or up to their tracks
for index, row in enumerate(rows):
    for net, x, side, y in row.pins:
        key = key_of(net, side, index)
        level = slot_y(key, track[net, key][0])
        rect("m1", x - 0.105, min(y, level - 0.145), x + 0.105, max(y, level + 0.145))
        square("via1", x, level, 0.095)
for (net, key), (slot, left, right) in track.items():
    level = slot_y(key, slot)
    rect("m2", left, level - 0.1, right, level + 0.1)
    if net in spines:
        square("via2", spines[net][0], level, 0.095)
for net, (x, _, _) in spines.items():
    levels = [slot_y(key, track[net, key][0]) for key in pins[net]]
    rect("m3", x - 0.1, min(levels) - 0.145, x + 0.1, max(levels) + 0.145)

# port labels, in the order of the .subckt line
for port in "inm inp agnd out b bo zload rst rst_b sign mag4 mag3 mag2 mag1 mag0 round vdd vddt vss".split():
    key = max(pins[port])
    level = slot_y(key, track[port, key][0])
    x, layer = (spines[port][0], 30) if port in spines else (pins[port][key][0], 10)
    cell.add(gdstk.Label(port, (x, level), layer=layer, texttype=25))


# latch-up distances: every point of N+ outside the well to a substrate tie, of P+ to a well tie
def farthest(boxes, ties):
    def points(box):
        across, up = math.ceil((box[2] - box[0]) / 0.5), math.ceil((box[3] - box[1]) / 0.5)
        return [(box[0] + (box[2] - box[0]) * i / across, box[1] + (box[3] - box[1]) * j / up)
                for i in range(across + 1) for j in range(up + 1)]

    def gap(x, y, tie):
        return math.hypot(max(tie[0] - x, x - tie[2], 0), max(tie[1] - y, y - tie[3], 0))
    return max(min(gap(x, y, tie) for tie in ties) for box in boxes for x, y in points(box))


(x0, y0), (x1, y1) = [(snap(x), snap(y)) for x, y in cell.bounding_box()]
print(f"ota_core: {x1 - x0:.2f} um x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
print(f"farthest N+ from a substrate tie {farthest(ndiff, ptaps):.1f} um, "
      f"P+ from a well tie {farthest(pdiff, ntaps):.1f} um")

# write the layout and its picture
out = ROOT / "build" / "gds" / "ota_core.gds"
out.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library("kettle_trim", unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(out)
print(f"wrote {out.relative_to(ROOT)}")


def picture(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = [("nwell", "#d8d0a0"), ("activ", "#40a040"), ("psd", "#e0b0b0"), ("polyres", "#a05050"),
               ("poly", "#c03030"), ("m1", "#3050c0"), ("m2", "#30a0c0"), ("m3", "#a040c0")]
    figure = plt.figure(figsize=(6.4, 6.4 * (y1 - y0) / (x1 - x0)), dpi=100)
    axes = figure.add_axes([0, 0, 1, 1])
    for layer, colour in colours:
        number, datatype = LAYER[layer]
        shapes = [shape.points for shape in cell.polygons if (shape.layer, shape.datatype) == (number, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_axis_off()
    figure.savefig(path, dpi=100)
    print(f"wrote {path.relative_to(ROOT)}")


picture(ROOT / "doc" / "ota_core_layout.png")
