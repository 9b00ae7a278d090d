"""Latch-up and wide-metal spacing rules on a GDS file."""

import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path

import gdstk
import numpy as np

# Boolean grid, arc sag and search slack (um)
GRID = 0.001
SAG = 0.0005
SLACK = 0.01

# Kit layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_LIMIT = 20.0

# Wide-metal rules: rule, figure, layer name, layer, width, run, space
WIDE_RULES = [
    ("M1.e", "metal1_wide_space_um", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "metal1_very_wide_space_um", "Metal1", (8, 0), 10.0, 10.0, 0.6),
]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    WIDE_RULES += [
        (f"M{number}.e", f"metal{number}_wide_space_um", f"Metal{number}", layer, 0.39, 1.0, 0.24),
        (f"M{number}.f", f"metal{number}_very_wide_space_um", f"Metal{number}", layer, 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(("TM2.bR", "topmetal2_wide_space_um", "TopMetal2", (134, 0), 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


def log(text):
    print(text, flush=True)


def load(path, cell_name=None):
    """Return the named cell, or the only top cell, of a GDS file in um."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        with path.open("rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise LayoutError(f"{path}: cannot be read ({error.strerror})")

    # Check the HEADER record first, because gdstk reads some files without
    # one as an empty library instead of refusing them.
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise LayoutError(f"{path}: not a GDS file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise LayoutError(f"{path}: not a readable GDS file ({error})")

    if cell_name is not None:
        cells = {cell.name: cell for cell in library.cells}
        if cell_name not in cells:
            raise LayoutError(f"{path}: no cell named {cell_name} (cells: {', '.join(sorted(cells)) or 'none'})")
        return cells[cell_name]
    tops = library.top_level()
    if not tops:
        raise LayoutError(f"{path}: the library contains no cells")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{path}: several top cells ({names}), choose one with --cell")
    return tops[0]


def shapes(cell, *layers):
    """Return the merged polygons of the given layers, flattened."""
    polygons = []
    for layer, datatype in layers:
        polygons += cell.get_polygons(layer=layer, datatype=datatype)
    return gdstk.boolean(polygons, [], "or", precision=GRID)


def subtract(polygons, others):
    return gdstk.boolean(polygons, others, "not", precision=GRID) if others else polygons


def corner_points(radius):
    """Return the points per circle that keep round offsets within SAG of the true arc."""
    if radius <= SAG:
        return 8
    return max(8, math.ceil(math.pi / math.acos(1 - SAG / radius)))


def uncovered(nplus, ties, radius):
    grown = gdstk.offset(ties, radius, join="round", tolerance=corner_points(radius),
                         precision=GRID, use_union=True)
    return gdstk.boolean(nplus, grown, "not", precision=GRID)


def latchup(cell):
    """Return the LU.b figure line and whether it passes."""
    log("LU.b: deriving N+ area and substrate ties outside NWell")
    activ = shapes(cell, ACTIV)
    wells = shapes(cell, NWELL, PWELL_BLOCK)
    psd = shapes(cell, PSD)
    nplus = subtract(subtract(activ, psd + shapes(cell, NSD_BLOCK)), wells)
    ties = subtract(gdstk.boolean(activ, psd, "and", precision=GRID), wells)
    log(f"LU.b: {len(nplus)} N+ areas, {len(ties)} substrate ties")

    limit = f"LU.b max {LU_B_LIMIT:g}"
    if not nplus:
        return f"lu_b_worst_um = none (no N+ area outside NWell, {limit}, pass)", True
    if not ties:
        area = sum(polygon.area() for polygon in nplus)
        return f"lu_b_worst_um = none (no substrate tie for {area:.3f} um2 of N+ area, {limit}, FAIL)", False

    # Grow the ties by the limit for the verdict. Every N+ point is measured, as
    # the rule text says, whereas the kit's deck only flags N+ areas that no
    # grown tie touches.
    left = uncovered(nplus, ties, LU_B_LIMIT)
    passed = not left
    worst_place = None if passed else left[0].points.mean(axis=0)

    # Bisect the tie growth until every N+ point is covered. The round offset
    # lies inside the true circle, so the figure errs high by at most SAG.
    if passed:
        low, high = 0.0, LU_B_LIMIT
    else:
        corners = np.concatenate([polygon.points for polygon in nplus + ties])
        low, high = LU_B_LIMIT, float(np.hypot(*np.ptp(corners, axis=0))) + 1.0
    log(f"LU.b: bisecting the tie distance between {low:g} and {high:.1f} um")
    while high - low > GRID:
        middle = (low + high) / 2
        left = uncovered(nplus, ties, middle)
        if left:
            low = middle
            worst_place = left[0].points.mean(axis=0)
        else:
            high = middle

    where = "" if worst_place is None else f" near x={worst_place[0]:.3f} y={worst_place[1]:.3f}"
    verdict = "pass" if passed else "FAIL"
    return f"lu_b_worst_um = {high:.3f} ({limit}, {verdict}{where})", passed


def edges(polygons):
    """Return start and end points of every polygon edge, interiors on the left."""
    starts, ends = [], []
    for polygon in polygons:
        points = polygon.points
        area = np.sum(points[:, 0] * np.roll(points[:, 1], -1) - np.roll(points[:, 0], -1) * points[:, 1])
        if area < 0:
            points = points[::-1]
        starts.append(points)
        ends.append(np.roll(points, -1, axis=0))
    if not starts:
        return np.zeros((0, 2)), np.zeros((0, 2))
    starts, ends = np.concatenate(starts), np.concatenate(ends)

    # drop keyhole cuts, which gdstk uses for holes and which come as reversed twins
    keys = [tuple(key) for key in np.round(np.hstack([starts, ends]) / GRID).astype(int)]
    twins = set(keys)
    keep = np.array([(key[2], key[3], key[0], key[1]) not in twins for key in keys], dtype=bool)
    keep &= np.hypot(*(ends - starts).T) > GRID / 2
    return starts[keep], ends[keep]


def direction(vectors):
    """Return edge directions in degrees, rounded so that parallel edges share a key."""
    angles = np.round(np.degrees(np.arctan2(vectors[..., 1], vectors[..., 0])), 3)
    return np.where(angles <= -180, angles + 360, angles)


class Outline:
    """Polygon edges grouped by direction and sorted by offset along their outward normal."""

    def __init__(self, polygons):
        starts, ends = edges(polygons)
        angles = direction(ends - starts)
        self.groups = {}
        for angle in np.unique(angles):
            pick = angles == angle
            normal = np.array([np.sin(np.radians(angle)), -np.cos(np.radians(angle))])
            offsets = starts[pick] @ normal
            order = np.argsort(offsets)
            self.groups[angle] = (normal, offsets[order], starts[pick][order], ends[pick][order])

    def near(self, angle, point, low, high):
        """Return the edges of one direction offset from point by low to high."""
        if angle not in self.groups:
            return np.zeros((0, 2)), np.zeros((0, 2))
        normal, offsets, starts, ends = self.groups[angle]
        first, last = np.searchsorted(offsets, point @ normal + np.array([low, high]))
        return starts[first:last], ends[first:last]


class Grid:
    """Polygon bounding boxes hashed on a square grid for window queries."""

    def __init__(self, polygons, size=10.0):
        self.polygons = polygons
        self.boxes = np.array([polygon.bounding_box() for polygon in polygons]).reshape(-1, 2, 2)
        self.size = size
        self.cells = defaultdict(list)
        for index, box in enumerate(self.boxes):
            (i0, j0), (i1, j1) = np.floor(box / size).astype(int)
            for i in range(i0, i1 + 1):
                for j in range(j0, j1 + 1):
                    self.cells[i, j].append(index)

    def within(self, low, high):
        (i0, j0), (i1, j1) = np.floor(np.array([low, high]) / self.size).astype(int)
        found = {index for i in range(i0, i1 + 1) for j in range(j0, j1 + 1) for index in self.cells.get((i, j), ())}
        return [self.polygons[index] for index in found
                if np.all(self.boxes[index, 0] < high) and np.all(self.boxes[index, 1] > low)]


def outline_segments(wide, outline):
    """Yield origin, direction, length and angle of wide-line edges that lie on the metal outline."""
    wide_starts, wide_ends = edges(wide)
    for start, end, angle in zip(wide_starts, wide_ends, direction(wide_ends - wide_starts)):
        length = np.hypot(*(end - start))
        along = (end - start) / length
        starts, ends = outline.near(angle, start, -SLACK, SLACK)
        same = np.abs((starts - start) @ np.array([-along[1], along[0]])) < SAG
        lows = np.maximum(0.0, (starts[same] - start) @ along)
        highs = np.minimum(length, (ends[same] - start) @ along)
        overlap = highs - lows > GRID / 2
        for low, high in zip(lows[overlap], highs[overlap]):
            yield start + low * along, along, high - low, angle


def clear_run(grid, origin, along, normal, low, high, space):
    """Return the longest stretch of a gap that no metal crosses."""
    inset = min(GRID, space / 4)
    corners = np.array([origin + low * along + inset * normal,
                        origin + high * along + inset * normal,
                        origin + high * along + (space - inset) * normal,
                        origin + low * along + (space - inset) * normal])
    near = grid.within(corners.min(axis=0), corners.max(axis=0))
    pieces = gdstk.boolean(near, gdstk.Polygon(corners), "and", precision=GRID) if near else []
    blocked = sorted((((piece.points - origin) @ along).min(), ((piece.points - origin) @ along).max())
                     for piece in pieces)

    longest, start = 0.0, low
    for block_low, block_high in blocked:
        longest = max(longest, block_low - start)
        start = max(start, block_high)
    return max(longest, high - start)


def wide_space(metal, wide, run):
    """Return the smallest space beside the wide lines over a clear run longer than run, and where."""
    outline, grid = Outline(metal), Grid(metal)
    best, place = math.inf, None

    # Check facing edges nearest first and stop at the first clear run, so
    # only pairs that could lower the figure reach the boolean step.
    for origin, along, length, angle in outline_segments(wide, outline):
        normal = np.array([along[1], -along[0]])
        facing = round(angle - 180 if angle > 0 else angle + 180, 3)
        starts, ends = outline.near(facing, origin, -best - SLACK, SLACK)
        space = (starts - origin) @ normal
        first, second = (starts - origin) @ along, (ends - origin) @ along
        low = np.maximum(0.0, np.minimum(first, second))
        high = np.minimum(length, np.maximum(first, second))
        candidates = np.flatnonzero((space > SAG) & (space < best) & (high - low > run + SAG))
        for index in candidates[np.argsort(space[candidates])]:
            if clear_run(grid, origin, along, normal, low[index], high[index], space[index]) > run + SAG:
                best = space[index]
                place = origin + (low[index] + high[index]) / 2 * along + best / 2 * normal
                break
    return (None, None) if place is None else (best, place)


def wide_metal(cell, rule, figure, name, layer, width, run, limit):
    """Return one wide-metal figure line and whether it passes."""
    metal = shapes(cell, layer)

    # Shrink and regrow by half the rule width, as the kit's deck does, so a
    # line of exactly the rule width drops out. TM2.bR skips IND.
    source = subtract(metal, shapes(cell, IND)) if rule == "TM2.bR" else metal
    wide = gdstk.offset(source, -width / 2, join="miter", precision=GRID, use_union=True)
    wide = gdstk.offset(wide, width / 2, join="miter", precision=GRID, use_union=True)
    log(f"{rule}: {len(metal)} {name} shapes, {len(wide)} wider than {width:g} um")

    label = f"{rule} min {limit:g}"
    if not wide:
        return f"{figure} = none (no line wider than {width:g} um, {label})", True
    space, place = wide_space(metal, wide, run)
    if space is None:
        return f"{figure} = none (no neighbour over a run above {run:g} um, {label})", True
    passed = space >= limit - SAG
    verdict = "pass" if passed else "FAIL"
    return f"{figure} = {space:.3f} ({label}, {verdict} at x={place[0]:.3f} y={place[1]:.3f})", passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kettle_trim.rules",
                                     description="Measure LU.b and the wide-metal spacing rules on a GDS file.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    log(f"reading {args.gds}")
    try:
        cell = load(args.gds, args.cell)
    except LayoutError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    count = len(cell.get_polygons())
    log(f"cell {cell.name}: {count} polygons after flattening")
    if count == 0:
        print(f"rules: error: cell {cell.name} contains no polygons", file=sys.stderr)
        return 2

    results = [latchup(cell)]
    for rule in WIDE_RULES:
        results.append(wide_metal(cell, *rule))

    for line, _ in results:
        print(line)
    failed = sum(not passed for _, passed in results)
    print(f"{failed} of {len(results)} figures fail" if failed else f"all {len(results)} figures pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
