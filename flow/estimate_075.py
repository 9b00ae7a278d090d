"""Logic delay estimate at 0.75 V."""

import bisect
import csv
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
TABLES = ROOT / "build" / "tables" / "delay_cells.csv"
CONDITION = "slow_cold"
PERIOD_NS = 10000.0
# phase_driver sets the S5 latch from phi1 "10 ns or more after phi1 rises, once cal_int has settled"
CAL_INT_WINDOW_NS = 10.0
# phi2 rises 5 us after phi1; the comparator latches decision on phi2, so decision is stable about
# 5 us before the next phi1 edge
DECISION_WINDOW_NS = 5000.0
# the table's slews run from 10% to 90% of the supply, Liberty's from 20% to 80%
SLEW_10_90_TO_20_80 = 0.6 / 0.8


def numbers(text):
    return [float(value) for value in re.findall(r"[-+0-9.eE]+", text)]


def liberty_tables(path, cells):
    """Return {(cell, 'cell_rise'|'cell_fall'): (index_1 ns, index_2 pF, values)} for the A arcs."""
    text = path.read_text()
    found = {}
    for cell in cells:
        start = text.index(f"cell ({cell})")
        end = text.find("\n  cell (", start + 1)
        body = text[start:end if end > 0 else len(text)]
        # the first timing group from input A: its cell_rise and cell_fall follow the related_pin line
        arc = body.index('related_pin : "A";')
        for kind in ("cell_rise", "cell_fall"):
            match = re.compile(kind + r" \(\w+\) \{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);"
                               r"\s*values \((.*?)\);", re.S).search(body, arc)
            rows = [numbers(row) for row in re.findall(r"\"([^\"]+)\"", match.group(3))]
            found[(cell, kind)] = (numbers(match.group(1)), numbers(match.group(2)), rows)
    return found


def interpolate(table, slew_ns, load_pf):
    """Bilinear interpolation (linear extrapolation at the edges) of a Liberty table."""
    index_1, index_2, rows = table

    def bracket(index, value):
        k = min(max(bisect.bisect_left(index, value), 1), len(index) - 1)
        return k - 1, k, (value - index[k - 1]) / (index[k] - index[k - 1])

    i0, i1, u = bracket(index_1, slew_ns)
    j0, j1, v = bracket(index_2, load_pf)
    low = rows[i0][j0] + v * (rows[i0][j1] - rows[i0][j0])
    high = rows[i1][j0] + v * (rows[i1][j1] - rows[i1][j0])
    return low + u * (high - low)


def ratios(tables_csv, liberty):
    """Return [(cell, load_ff, edge, table ps, liberty ps, ratio)] at CONDITION."""
    rows = [row for row in csv.DictReader(open(tables_csv)) if row["condition"] == CONDITION]
    if not rows:
        raise RuntimeError(f"no {CONDITION} rows in {tables_csv}; run make tables")
    cells = sorted({row["cell"] for row in rows})
    lib = liberty_tables(liberty, cells)
    result = []
    for row in rows:
        inverting = row["cell"] != "sg13g2_buf_1"
        for edge in ("rise", "fall"):
            input_edge = ({"rise": "fall", "fall": "rise"} if inverting else {"rise": "rise", "fall": "fall"})[edge]
            slew_ns = float(row[f"in_slew_{input_edge}_ps"]) * 1e-3 * SLEW_10_90_TO_20_80
            lib_ps = 1e3 * interpolate(lib[(row["cell"], f"cell_{edge}")], slew_ns, float(row["load_ff"]) * 1e-3)
            table_ps = float(row[f"delay_{edge}_ps"])
            result.append((row["cell"], int(float(row["load_ff"])), edge, table_ps, lib_ps, table_ps / lib_ps))
    return result


def checks(path):
    return json.loads(path.read_text())["checks"]


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "flow"
    table = ratios(TABLES, LIBERTY)
    print(f"{'cell':<16}{'load fF':>8}{'edge':>6}{'0.75 V ps':>11}{'Liberty ps':>12}{'ratio':>7}")
    for cell, load, edge, table_ps, lib_ps, ratio in table:
        print(f"{cell:<16}{load:>8}{edge:>6}{table_ps:>11.1f}{lib_ps:>12.1f}{ratio:>7.2f}")
    scale = max(item[-1] for item in table)
    print(f"\nlargest ratio, {CONDITION} at 0.75 V over the slow Liberty: {scale:.2f}")

    # register to register: clock-to-Q, logic and setup, with the tree's skew as timed at slow
    reg = checks(out / "paths_slow_reg.json")[0]
    launch = reg["source_clock_path"][-1]["arrival"]
    capture = reg["target_clock_path"][-1]["arrival"]
    path_ns = (reg["data_arrival_time"] - launch + reg["margin"]) * 1e9
    skew_ns = (launch - capture) * 1e9
    estimate = path_ns * scale + max(skew_ns, 0) * scale
    print(f"\nregister to register, {reg['startpoint']} to {reg['endpoint']}:")
    print(f"  slow Liberty: clock-to-Q, logic and setup {path_ns:.3f} ns, skew {skew_ns:.3f} ns")
    print(f"  0.75 V {CONDITION} estimate: {estimate:.2f} ns against the {PERIOD_NS:.0f} ns period "
          f"({estimate / PERIOD_NS * 100:.3f}% of it)")

    # decision to a register, against the time from the comparator's strobe to the next phi1 edge
    for check in checks(out / "paths_slow_in.json"):
        start = check["source_path"][0]["arrival"]
        data_ns = (check["data_arrival_time"] - start + check["margin"]) * 1e9
        print(f"\ndecision to {check['endpoint']}: {data_ns:.3f} ns at slow Liberty, "
              f"{data_ns * scale:.2f} ns estimated at 0.75 V, against about {DECISION_WINDOW_NS:.0f} ns")

    # clock pin to each output, tree included, against the phase driver's window for cal_int
    print("\nclock pin to output (tree, clock-to-Q and wire into 10 fF):")
    for check in checks(out / "paths_slow_out.json"):
        arrival_ns = check["data_arrival_time"] * 1e9
        note = f", against the phase driver's {CAL_INT_WINDOW_NS:.0f} ns" if check["endpoint"] == "cal_int" else ""
        print(f"  {check['endpoint']:<12} {arrival_ns:.3f} ns at slow Liberty, {arrival_ns * scale:.2f} ns "
              f"estimated at 0.75 V{note}")


if __name__ == "__main__":
    main(sys.argv)
