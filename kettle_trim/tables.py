"""Self-biased inverter tables."""

import argparse
import csv
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from kettle_trim import delays, ngspice

CORNERS = ("typical", "slow_cold", "fast_hot")
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 0.8, 1.0, 2.0)
WIDTHS_UM = (0.5, 1.0, 2.0, 4.0)
REFERENCE_WIDTH_UM = 1.0
RATIO_PASSES = 6
RATIO_TOLERANCE = 1e-3
PROBE_HZ = 1e7
MAX_FINGER_UM = 5.0
JOBS = 2
OUT = ngspice.ROOT / "build" / "tables"


def log(text=""):
    print(text, flush=True)


def tag(value):
    """Return a length as a name part, 0.5 as 0p50."""
    return f"{value:.2f}".replace(".", "p")


def fingers(w_um):
    """Return the finger count and finger width for a total width."""
    count = math.ceil(w_um / MAX_FINGER_UM - 1e-9)
    return count, w_um / count


def device(name, kind, drain, gate, source, w_um, l_um):
    """Return a device as repeated equal fingers, and a function that sums one of its operating-point variables.

    The PSP model's threshold rises steeply for single fingers wider than
    about 15 um (the current of a 40 um PMOS finger falls below that of a
    2 um one), so every device is split into fingers of at most 5 um.
    """
    count, finger_um = fingers(w_um)
    names = [f"{name}f{j}" for j in range(count)]
    lines = [ngspice.mos(instance, kind, drain, gate, source, finger_um, l_um) for instance in names]

    def total(variable):
        return " + ".join(f"@n.{instance.lower()}.nsg13_lv_{kind}[{variable}]" for instance in names)

    return lines, total


def figure(values, name, low=0.0, high=math.inf):
    """Return a figure of a run, raising if it is missing or outside (low, high)."""
    if name not in values:
        raise RuntimeError(f"figure {name} missing from the run")
    value = values[name]
    if not (math.isfinite(value) and low < value < high):
        raise RuntimeError(f"figure {name} = {value} is out of range")
    return value


def run_all(jobs):
    """Run (folder, deck) pairs, at most JOBS at a time, and return their figures in order."""
    results = [None] * len(jobs)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {pool.submit(ngspice.run, deck, folder): index for index, (folder, deck) in enumerate(jobs)}
        for future in as_completed(futures):
            index = futures[future]
            results[index] = ngspice.figures(future.result())
            log(f"  {Path(jobs[index][0]).name} done after {time.monotonic() - start:.1f} s")
    return results


def held_deck(corner, sizes, capacitance=True):
    """Return a deck of inverters with input and output held at AGND.

    Each size is (l_um, wn_um, wp_um). With capacitance, every size gets a
    second copy driven at its output for Cout and a third copy with its input
    tied to its output for the self-biased trip point.
    """
    lines = [f"inverters at agnd, {corner['name']}", ngspice.header(corner), ".param agnd={vdd/2}"]
    probes = []
    for k, (l_um, wn_um, wp_um) in enumerate(sizes):
        # drive the input, hold the output
        nmos_lines, nmos = device(f"XN{k}", "nmos", f"o{k}", f"i{k}", "0", wn_um, l_um)
        pmos_lines, pmos = device(f"XP{k}", "pmos", f"o{k}", f"i{k}", f"s{k}", wp_um, l_um)
        lines += [f"VS{k} s{k} 0 {{vdd}}", f"VI{k} i{k} 0 {{agnd}} ac 1", f"VO{k} o{k} 0 {{agnd}}"]
        lines += nmos_lines + pmos_lines
        probes += [f"let k{k}_in = abs({nmos('ids')})",
                   f"let k{k}_ip = abs({pmos('ids')})",
                   f"let k{k}_gmn = {nmos('gm')}",
                   f"let k{k}_gmp = {pmos('gm')}",
                   f"let k{k}_gdsn = {nmos('gds')}",
                   f"let k{k}_gdsp = {pmos('gds')}",
                   f"let k{k}_vthn = abs({nmos('vth')})/{fingers(wn_um)[0]}",
                   f"let k{k}_vthp = abs({pmos('vth')})/{fingers(wp_um)[0]}"]
        if not capacitance:
            continue

        # drive the output, hold the input
        lines += [f"VU{k} u{k} 0 {{vdd}}", f"VJ{k} j{k} 0 {{agnd}}", f"VQ{k} q{k} 0 {{agnd}} ac 1"]
        lines += device(f"XNQ{k}", "nmos", f"q{k}", f"j{k}", "0", wn_um, l_um)[0]
        lines += device(f"XPQ{k}", "pmos", f"q{k}", f"j{k}", f"u{k}", wp_um, l_um)[0]

        # tie the input to the output
        trip_lines, trip = device(f"XNT{k}", "nmos", f"b{k}", f"b{k}", "0", wn_um, l_um)
        lines += [f"VT{k} t{k} 0 {{vdd}}"] + trip_lines
        lines += device(f"XPT{k}", "pmos", f"b{k}", f"b{k}", f"t{k}", wp_um, l_um)[0]

        # split Cout into junction and gate-drain parts as a check on the ac figure
        probes += [f"let k{k}_cjd = {nmos('cjd')} + {pmos('cjd')}",
                   f"let k{k}_cgd = {nmos('cgd')} + {nmos('cgdol')} + {pmos('cgd')} + {pmos('cgdol')}",
                   f"let k{k}_vtrip = v(b{k})",
                   f"let k{k}_itrip = abs({trip('ids')})"]

    lines += [".control", "op"]
    for probe in probes:
        lines += [probe, f"print {probe.split()[1]}"]

    # read capacitances from the source currents, because the model's cgg leaves out the overlap
    if capacitance:
        lines.append(f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}")
        for k in range(len(sizes)):
            for name, source in (("cin", "vi"), ("cout", "vq")):
                lines += [f"let k{k}_{name} = -imag(i({source}{k}))/(2*pi*{PROBE_HZ:g})", f"print k{k}_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def find_ratios(corner, folder):
    """Return, per length, the PMOS/NMOS width ratio whose inverter trips at AGND."""
    ratios = {l_um: 2.0 for l_um in LENGTHS_UM}
    for step in range(RATIO_PASSES):
        sizes = [(l_um, REFERENCE_WIDTH_UM, REFERENCE_WIDTH_UM * ratios[l_um]) for l_um in LENGTHS_UM]
        deck = held_deck(corner, sizes, capacitance=False)
        values = ngspice.figures(ngspice.run(deck, Path(folder) / f"pass{step}"))
        worst = 0.0
        for k, l_um in enumerate(LENGTHS_UM):
            balance = figure(values, f"k{k}_in") / figure(values, f"k{k}_ip")
            worst = max(worst, abs(balance - 1))
            ratios[l_um] *= balance
        log(f"  pass {step}: worst current imbalance {worst:.2e}")
        if worst < RATIO_TOLERANCE:
            return ratios
    raise RuntimeError(f"width ratio not within {RATIO_TOLERANCE} after {RATIO_PASSES} passes")


def inverter_rows(corner, sizes, values):
    """Return one corner's table rows."""
    rows = []
    vdd = corner["vdd"]
    for k, (l_um, wn_um, wp_um) in enumerate(sizes):
        current_n = figure(values, f"k{k}_in")
        current_p = figure(values, f"k{k}_ip")
        gm_n = figure(values, f"k{k}_gmn")
        gm_p = figure(values, f"k{k}_gmp")
        gm = gm_n + gm_p
        gds = figure(values, f"k{k}_gdsn") + figure(values, f"k{k}_gdsp")
        current = (current_n + current_p) / 2
        trip = figure(values, f"k{k}_vtrip", 0.0, vdd)
        rows.append({
            "corner": corner["name"], "vdd_v": vdd, "temp_c": corner["temp"],
            "l_um": l_um, "wn_um": wn_um, "wp_um": wp_um, "wp_fingers": fingers(wp_um)[0],
            "in_ua": current_n * 1e6, "ip_ua": current_p * 1e6, "isum_ua": (current_n + current_p) * 1e6,
            "gmn_us": gm_n * 1e6, "gmp_us": gm_p * 1e6, "gm_us": gm * 1e6, "gds_us": gds * 1e6,
            "vthn_v": figure(values, f"k{k}_vthn"), "vthp_v": figure(values, f"k{k}_vthp"),
            "gain": gm / gds, "gain_db": 20 * math.log10(gm / gds),
            "i_over_gm_mv": current / gm * 1e3, "gm_over_i": gm / current,
            "cin_ff": figure(values, f"k{k}_cin") * 1e15,
            "cout_ff": figure(values, f"k{k}_cout") * 1e15,
            "cout_junction_ff": figure(values, f"k{k}_cjd") * 1e15,
            "cout_gate_ff": figure(values, f"k{k}_cgd") * 1e15,
            "vtrip_v": trip, "vtrip_offset_mv": (trip - vdd / 2) * 1e3,
            "itrip_ua": figure(values, f"k{k}_itrip") * 1e6,
        })
    return rows


def current_factors(rows, ratios):
    """Return, per length at the reference width, the current and gm ratios between corners."""
    reference = {(row["corner"], row["l_um"]): row for row in rows if row["wn_um"] == REFERENCE_WIDTH_UM}
    factors = []
    for l_um in LENGTHS_UM:
        slow, typical, fast = (reference[(name, l_um)] for name in ("slow_cold", "typical", "fast_hot"))
        factors.append({
            "l_um": l_um, "wn_um": REFERENCE_WIDTH_UM, "wp_over_wn": ratios[l_um],
            "i_slow_cold_ua": slow["isum_ua"] / 2,
            "i_typical_ua": typical["isum_ua"] / 2,
            "i_fast_hot_ua": fast["isum_ua"] / 2,
            "typical_over_slow_cold": typical["isum_ua"] / slow["isum_ua"],
            "fast_hot_over_typical": fast["isum_ua"] / typical["isum_ua"],
            "trip_typical_over_slow_cold": typical["itrip_ua"] / slow["itrip_ua"],
            "trip_fast_hot_over_typical": fast["itrip_ua"] / typical["itrip_ua"],
            "gm_typical_over_slow_cold": typical["gm_us"] / slow["gm_us"],
            "gm_fast_hot_over_typical": fast["gm_us"] / typical["gm_us"],
        })
    return factors


def write_csv(path, rows):
    """Write rows under a header line, refusing an empty or non-finite cell."""
    fields = list(rows[0])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        for row in rows:
            cells = []
            for field in fields:
                value = row.get(field)
                if value is None or value == "":
                    raise RuntimeError(f"{path.name}: {field} is empty")
                if isinstance(value, float):
                    if not math.isfinite(value):
                        raise RuntimeError(f"{path.name}: {field} is {value}")
                    value = f"{value:.5g}"
                cells.append(value)
            writer.writerow(cells)
    log(f"  wrote {path.name}, {len(rows)} rows")


def summarise_inverters(rows):
    log(f"\ninverter at Wn = {REFERENCE_WIDTH_UM:g} um, input and output at AGND; trip point with input tied to output")
    log(f"{'corner':<10} {'L um':>5} {'Wp/Wn':>6} {'In uA':>8} {'Ip uA':>8} {'I/gm mV':>8} {'gm/gds':>7} "
        f"{'Cin fF':>7} {'Cout fF':>7} {'Vtrip V':>8} {'Itrip uA':>9}")
    for row in rows:
        if row["wn_um"] == REFERENCE_WIDTH_UM:
            log(f"{row['corner']:<10} {row['l_um']:>5.2f} {row['wp_um'] / row['wn_um']:>6.3f} "
                f"{row['in_ua']:>8.4g} {row['ip_ua']:>8.4g} {row['i_over_gm_mv']:>8.2f} {row['gain']:>7.1f} "
                f"{row['cin_ff']:>7.2f} {row['cout_ff']:>7.2f} {row['vtrip_v']:>8.4f} {row['itrip_ua']:>9.4g}")


def summarise_delays(cell_rows, driver_rows):
    log("\ndelays of sg13g2_inv_1 into 10 fF and of the 2/4 um switch driver into 50 fF")
    for row in cell_rows:
        if row["cell"] == "sg13g2_inv_1" and row["load_ff"] == 10:
            log(f"{row['condition']:<10} inv_1   rise {row['delay_rise_ps']:7.1f} ps  fall {row['delay_fall_ps']:7.1f} ps")
    for row in driver_rows:
        if row["wn_um"] == 2.0 and row["load_ff"] == 50:
            log(f"{row['condition']:<10} driver  rise {row['delay_rise_ps']:7.1f} ps  fall {row['delay_fall_ps']:7.1f} ps")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the inverter and delay tables at the locked corners.")
    parser.add_argument("--out", type=Path, default=OUT, help="run folder and CSV destination")
    out = parser.parse_args(argv).out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    corners = ngspice.corners()
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise RuntimeError(f"corners {', '.join(missing)} missing from {ngspice.LIMITS.name}")

    # find the width ratio at typical
    log("width ratio that trips at AGND, typical")
    ratios = find_ratios(corners["typical"], out / "ratio")
    write_csv(out / "inverter_ratio.csv", [{"l_um": l_um, "wp_over_wn": ratios[l_um]} for l_um in LENGTHS_UM])

    # run the corner and delay decks
    sizes = [(l_um, wn_um, wn_um * ratios[l_um]) for l_um in LENGTHS_UM for wn_um in WIDTHS_UM]
    conditions = delays.conditions(corners)
    cells = delays.kit_cells()
    jobs = [(out / f"inverter_{name}", held_deck(corners[name], sizes)) for name in CORNERS]
    jobs += [(out / f"delay_{condition['name']}", delays.deck(condition, cells)) for condition in conditions]
    log(f"running {len(jobs)} decks, {JOBS} at a time")
    results = run_all(jobs)

    # write the inverter tables
    rows = []
    for name, values in zip(CORNERS, results):
        rows += inverter_rows(corners[name], sizes, values)
    write_csv(out / "inverter.csv", rows)
    trip_fields = ("corner", "vdd_v", "temp_c", "l_um", "wn_um", "wp_um", "vtrip_v", "vtrip_offset_mv", "itrip_ua")
    write_csv(out / "inverter_trip.csv", [{field: row[field] for field in trip_fields} for row in rows])
    factors = current_factors(rows, ratios)
    write_csv(out / "current_factor.csv", factors)

    # write the delay tables
    cell_rows, driver_rows = [], []
    for condition, values in zip(conditions, results[len(CORNERS):]):
        cell_part, driver_part = delays.rows(condition, values)
        cell_rows += cell_part
        driver_rows += driver_part
    write_csv(out / "delay_cells.csv", cell_rows)
    write_csv(out / "delay_switch_driver.csv", driver_rows)

    # print the summary and the factors
    summarise_inverters(rows)
    summarise_delays(cell_rows, driver_rows)
    log()
    for name in ("wp_over_wn", "typical_over_slow_cold", "fast_hot_over_typical",
                 "gm_typical_over_slow_cold", "gm_fast_hot_over_typical"):
        for factor in factors:
            log(f"{name}_l{tag(factor['l_um'])} = {factor[name]:.4g}")
    log(f"run_seconds = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, KeyError, ValueError) as error:
        print(f"tables: {error}", file=sys.stderr)
        sys.exit(1)
