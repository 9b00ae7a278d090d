"""Gate delay tables at the project's supplies."""

import math

from kettle_trim import ngspice

CELLS = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_nor2_1")
INVERTING = {"sg13g2_inv_1": True, "sg13g2_buf_1": False, "sg13g2_nand2_1": True, "sg13g2_nor2_1": True}
SHAPER = "sg13g2_buf_1"
CELL_LOADS_FF = (2, 10, 50)

# switch drivers (NMOS, PMOS width) at minimum length, PMOS at twice the NMOS
DRIVER_SIZES_UM = ((0.5, 1.0), (1.0, 2.0), (2.0, 4.0), (4.0, 8.0))
DRIVER_LENGTH_UM = 0.13
GATE_LOADS_FF = (20, 50, 100)
SUPPLIES_V = (0.75, 0.8, 0.85)
EDGE_NS = 1.0
HALF_PERIOD_NS = 20.0


def conditions(corners):
    """Return each corner at its own supply, plus tt at every supply."""
    typical = corners["typical"]
    result = [corners["slow_cold"]]
    for vdd in SUPPLIES_V:
        if vdd == typical["vdd"]:
            result.append(typical)
        else:
            result.append(dict(typical, name="tt_" + f"{vdd:.2f}".replace(".", "v"), vdd=vdd))
    result.append(corners["fast_hot"])
    return result


def parse_ports(text):
    """Return the port list of every .subckt in a netlist, by lower-case name."""
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    return ports


def kit_cells(path=None):
    """Return the port lists of the cells under test and the input shaper."""
    path = path or ngspice.CELLS
    ports = parse_ports(path.read_text())
    missing = [name for name in CELLS + (SHAPER,) if name not in ports]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not found in {path}")
    return {name: ports[name] for name in CELLS + (SHAPER,)}


def connect(name, ports, output, data, tie):
    """Return a kit cell instance with its nets placed by port name.

    The A input switches. B, where present, is tied to the non-controlling level.
    """
    nets = []
    for port in ports:
        upper = port.upper()
        if upper in ("Y", "X"):
            nets.append(output)
        elif upper == "A":
            nets.append(data)
        elif upper == "B":
            nets.append(tie)
        elif upper == "VDD":
            nets.append("vdd")
        elif upper == "VSS":
            nets.append("0")
        else:
            raise RuntimeError(f"{name}: no rule for port {port}")
    return f"X{output} {' '.join(nets)} {name}"


def cases():
    """Return (kind, cell or size, load, inverting) for every case, in table order."""
    result = []
    for cell in CELLS:
        for load in CELL_LOADS_FF:
            result.append(("cell", cell, load, INVERTING[cell]))
    for size in DRIVER_SIZES_UM:
        for load in GATE_LOADS_FF:
            result.append(("driver", size, load, True))
    return result


def deck(condition, cells):
    """Return the transient deck for one condition."""
    vdd = condition["vdd"]
    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    lines = [f"gate delays, {condition['name']}", ngspice.header(condition), f".include {ngspice.CELLS}",
             "VDD vdd 0 {vdd}",
             f"VA a 0 pulse(0 {{vdd}} {EDGE_NS}n 100p 100p {HALF_PERIOD_NS}n {2 * HALF_PERIOD_NS}n)"]
    measures = []
    saves = []
    for k, (kind, item, load, inverting) in enumerate(cases()):
        # shape the edge with a kit buffer
        lines.append(connect(SHAPER, cells[SHAPER], f"in{k}", "a", "0"))

        # place the case and its load
        if kind == "cell":
            tie = "vdd" if item == "sg13g2_nand2_1" else "0"
            lines.append(connect(item, cells[item], f"out{k}", f"in{k}", tie))
        else:
            wn_um, wp_um = item
            lines += [ngspice.mos(f"XN{k}", "nmos", f"out{k}", f"in{k}", "0", wn_um, DRIVER_LENGTH_UM),
                      ngspice.mos(f"XP{k}", "pmos", f"out{k}", f"in{k}", "vdd", wp_um, DRIVER_LENGTH_UM)]
        lines.append(f"CL{k} out{k} 0 {load}f")
        saves += [f"v(in{k})", f"v(out{k})"]

        # measure delays and slews
        to_fall, to_rise = ("RISE", "FALL") if inverting else ("FALL", "RISE")
        measures += [
            f".meas tran d{k}_delay_fall TRIG v(in{k}) VAL={half:g} {to_fall}=1 TARG v(out{k}) VAL={half:g} FALL=1",
            f".meas tran d{k}_delay_rise TRIG v(in{k}) VAL={half:g} {to_rise}=1 TARG v(out{k}) VAL={half:g} RISE=1",
            f".meas tran d{k}_slew_rise TRIG v(out{k}) VAL={low:g} RISE=1 TARG v(out{k}) VAL={high:g} RISE=1",
            f".meas tran d{k}_slew_fall TRIG v(out{k}) VAL={high:g} FALL=1 TARG v(out{k}) VAL={low:g} FALL=1",
            f".meas tran d{k}_in_slew_rise TRIG v(in{k}) VAL={low:g} RISE=1 TARG v(in{k}) VAL={high:g} RISE=1",
            f".meas tran d{k}_in_slew_fall TRIG v(in{k}) VAL={high:g} FALL=1 TARG v(in{k}) VAL={low:g} FALL=1",
        ]
    lines.append(".save " + " ".join(saves))
    lines.append(f".tran 5p {2 * HALF_PERIOD_NS + 2 * EDGE_NS}n 0 10p")
    lines += measures + [".end", ""]
    return "\n".join(lines)


def rows(condition, values):
    """Return the cell rows and the driver rows of one condition, in picoseconds.

    Rise and fall name the output edge. Slews are 10% to 90% of the supply.
    """
    cell_rows, driver_rows = [], []
    limit = HALF_PERIOD_NS * 1e-9
    for k, (kind, item, load, _) in enumerate(cases()):
        measured = {}
        for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "in_slew_rise", "in_slew_fall"):
            key = f"d{k}_{name}"
            value = values.get(key)
            if value is None or not math.isfinite(value) or not 0 < value < limit:
                raise RuntimeError(f"{condition['name']}: measure {key} = {value}")
            measured[f"{name}_ps"] = value * 1e12
        row = {"condition": condition["name"], "process": condition["process"],
               "temp_c": condition["temp"], "vdd_v": condition["vdd"]}
        if kind == "cell":
            row.update(cell=item, load_ff=load)
            row.update(measured)
            cell_rows.append(row)
        else:
            row.update(wn_um=item[0], wp_um=item[1], l_um=DRIVER_LENGTH_UM, load_ff=load)
            row.update(measured)
            driver_rows.append(row)
    return cell_rows, driver_rows
