# OTA core layout
import math
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

# device sizes as (w, l) in um, one entry for each schematic size
SIZE = {
    "pair_n": (1.0, 1.0),    # I1, I1', I2, I2', two fingers each
    "pair_p": (16.0, 1.0),   # four fingers each
    "aux_n": (0.15, 1.0),    # I3, I4
    "aux_p": (0.5, 0.5),
    "auxr_n": (0.15, 1.3),   # I4', I3'
    "auxr_p": (0.5, 0.65),
    "load_n": (0.3, 1.5),    # I6
    "load_p": (3.2, 1.0),
    "loadr_n": (0.15, 1.5),  # I6'
    "loadr_p": (1.6, 1.0),
    "out_n": (0.15, 2.5),    # I5
    "out_p": (1.0, 1.0),
    "s5_n": (0.15, 0.13),
    "s5_p": (0.3, 0.13),
    "s6_n": (4.0, 1.0),
    "s6_p": (4.0, 0.3),
    "inv_n": (0.15, 0.13),   # trim_inv
    "inv_p": (0.3, 0.13),
    "tg_n": (1.0, 1.0),      # bit switches
    "tg_p": (1.0, 0.3),
    "tg4_n": (2.0, 1.0),     # bit 4 switches
    "tg4_p": (2.0, 0.3),
    "sign_n": (4.0, 1.0),    # source and sink switches
    "sign_p": (4.0, 0.3),
    "unit_n": (0.15, 4.0),   # trim DAC units
    "unit_p": (0.6, 1.0),
    "half_n": (0.15, 8.0),
    "half_p": (0.3, 1.0),
    "string": (0.5, 16.9),   # rhigh units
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


def mos(kind, size, gates, diffs, fingers=1):
    """A strip of gates sharing diffusion, with the gate contacts above and the diffusion taken below."""
    w, l = size[0] / fingers, size[1]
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


def upright(kind, size, gate, drain):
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
    rail = "vss" if kind == "n" else "vdd"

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


def tap(kind, top=False):
    """A substrate tie in an NMOS run (kind n), a well tie in a PMOS run (kind p)."""

    def draw(x, y):
        (ntaps if kind == "p" else ptaps).append(rect("activ", x, y, x + 0.36, y + 0.5))
        square("cont", x + 0.18, y + 0.25, 0.08)
        rect("m1", x + 0.075, y, x + 0.285, y + 0.5)
        if kind == "n":
            rect("psd", x - 0.1, y - 0.1, x + 0.46, y + 0.6)
        return [("vss" if kind == "n" else "vdd", x + 0.18, "down", y + 0.25)]

    return Part(kind, 0.36, 0.5, draw, tap=True, top=top)


def string(count, taps, pitch=1.0):
    """Equal rhigh units in one row, joined end to end, with a shorted dummy at each end.

    taps names the net of a junction: 0 is the free end of the first unit, count that of the last.
    """
    w, l = SIZE["string"]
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
def units(pattern, kind):
    rail = "vss" if kind == "n" else "vdd"
    net = {"4": "g4", "3": "g3", "2": "g2", "1": "g1", "0": "g0", "r": "gr", "a": "agnd", "h": "agnd", "d": rail}
    parts = [tap(kind, top=True)]
    for index, token in enumerate("d" + pattern + "d"):
        size = SIZE[("half_" if token in "rh" else "unit_") + kind]
        parts.append(upright(kind, size, net[token], "a" if token in "ah" else rail if token == "d" else "z"))
        if index in (8, 16, 24):
            parts.append(tap(kind, top=True))
    return parts + [tap(kind, top=True)]


# first row of the unit plan; the second is its point reflection
PLAN = ["a4a3a4a2a4a3a41" + "0r" + "a4a3a4a2a4a3a4a"]
PARTNER = {"0": "a", "r": "h"}
PLAN.append("".join(PARTNER.get(token, token) for token in reversed(PLAN[0])))
assert sorted("".join(PLAN)) == sorted("4" * 16 + "3" * 8 + "2" * 4 + "1" * 2 + "0r" + "a" * 31 + "h")

# control switches, one group for each bit: inverter and selector switches, NMOS then PMOS
BITS = [("sign", "sign_b", ["lo", "ref", "hi"], "sign"), ("mag4", "mag4_b", ["ref", "g4", "agnd"], "tg4"),
        ("mag3", "mag3_b", ["ref", "g3", "agnd"], "tg"), ("mag2", "mag2_b", ["ref", "g2", "agnd"], "tg"),
        ("mag1", "mag1_b", ["ref", "g1", "agnd"], "tg"), ("mag0", "mag0_b", ["ref", "g0", "agnd"], "tg"),
        ("round", "round_b", ["ref", "gr", "agnd"], "tg")]


def control():
    """Every other group is mirrored, so that neighbours share their taps and wells."""
    parts = [tap("n")]
    for index, (on, off, ends, size) in enumerate(BITS):
        group = []
        for kind, rail, gates in (("n", "vss", [on, off]), ("p", "vdd", [off, on])):
            switch = (SIZE[f"{size}_{kind}"], gates, ends)
            inverter = (SIZE["inv_" + kind], [on], [rail, off])
            if index % 2:
                switch, inverter = [(size_, gates_[::-1], ends_[::-1]) for size_, gates_, ends_ in (switch, inverter)]
            pair = [mos(kind, *inverter), mos(kind, *switch)]
            group += pair if kind == "n" else pair[::-1] + [tap("p")]
        parts += group if index % 2 == 0 else group[-2::-1] + [tap("n")]
    return parts


def core():
    """The aux amplifier at one end, so that n3 and bo stay short, then the loads and the common-centroid pairs
    around the middle, and the output stage at the other end."""
    def half(kind):
        rail = "vss" if kind == "n" else "vdd"
        fingers = 2 if kind == "n" else 4
        pair = ["a"] + [rail, "z", rail, "a"] * (fingers // 2)
        crossed = ["inm", "inp", "inp", "inm"] * (fingers // 2)
        switch = "rst" if kind == "n" else "rst_b"
        aux = [mos(kind, SIZE[size + kind], [gate], [rail, drain])
               for size, gate, drain in (("aux_", "a", "n3"), ("auxr_", "agnd", "bo"), ("aux_", "n3", "n3"),
                                         ("auxr_", "n3", "bo"))]
        loads = [tap(kind), mos(kind, SIZE["loadr_" + kind], ["z"], ["z", rail]),
                 mos(kind, SIZE["load_" + kind], ["a"], ["a", rail]), tap(kind),
                 mos(kind, SIZE["pair_" + kind], ["b"] * 2 * fingers, pair, fingers), tap(kind),
                 mos(kind, SIZE["pair_" + kind], crossed, pair, fingers), tap(kind)]
        output = [mos(kind, SIZE["out_" + kind], ["z"], ["out", rail]),
                  mos(kind, SIZE["s5_" + kind], [switch], ["z", "out"]),
                  mos(kind, SIZE["s6_" + kind], [switch], ["out", "agnd"])]
        return aux, loads, output

    aux_n, loads_n, output_n = half("n")
    aux_p, loads_p, output_p = half("p")
    return [tap("n"), *aux_n, *aux_p[::-1], tap("p"), *loads_n, *loads_p[::-1], *output_p, *output_n, tap("n")]


# floorplan, bottom to top
rows = [Row([string(32, {0: "vdd", 15: "hi", 16: "agnd", 17: "lo", 32: "vss"})]), Row(control())]
rows += [Row(units(pattern, kind)) for kind in "np" for pattern in PLAN]
rows += [Row(core())]

# nets by channel: channel c holds the wires going up from row c-1 (group 0) and down from row c (group 1)
# Every row is drawn once at y = 0 only to learn its pins, because the channel heights set the rows' places.
for index, row in enumerate(rows):
    row.place(0)
pins = {}
for index, row in enumerate(rows):
    for net, x, side, y in row.pins:
        key = (index + 1, 0) if side == "up" else (index, 1)
        pins.setdefault(net, {}).setdefault(key, []).append(x)

# one Metal3 spine for each net in more than one group, at one of its own pins
spines = {}
for net, groups in sorted(pins.items(), key=lambda item: -len(item[1])):
    if len(groups) < 2:
        continue
    low, high = min(c for c, _ in groups), max(c for c, _ in groups)
    xs = sorted(x for found in groups.values() for x in found)
    middle = xs[len(xs) // 2]
    for x in sorted(xs, key=lambda x: abs(x - middle)):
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

# The super-diode loop's nets go outermost, each with an empty slot inside it, because their wire load sets
# the loop's poles. A first fit packs the other nets.
QUIET = ["bo", "n3", "z", "a"]
for key, found in spans.items():
    ends = []
    for left, right, net in sorted(found, key=lambda span: (QUIET.index(span[2]) if span[2] in QUIET else -1, span)):
        if net in QUIET:
            slot = len(ends) + (len(ends) > 0)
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
    if group == 0:
        return snap(bases[channel] + 0.45 + slot * PITCH)
    return snap(rows[channel].y - 0.45 - slot * PITCH)


# pins down or up to their tracks
for index, row in enumerate(rows):
    for net, x, side, y in row.pins:
        key = (index + 1, 0) if side == "up" else (index, 1)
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
for port in "inm inp agnd out b bo rst rst_b sign mag4 mag3 mag2 mag1 mag0 round vdd vss".split():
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
