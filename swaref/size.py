"""Device sizes of the swaref netlists, and the gates that the device tables give at those sizes."""

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from swaref import kit
from swaref.tables import HEADERS, OUTPUT

BOLTZMANN_OVER_Q = 8.617333e-5
COLD, ROOM, HOT = 0.0, 27.0, 70.0
TEMPERATURES = (COLD, ROOM, HOT)
TINY = 1e-30

TEXT_COLUMNS = {"process", "device", "junction"}
BLANK_ALLOWED = {("pfet_iv", "well_minus_source_v"), ("pfet_iv", "c_well_f_per_um")}

# Budgets from the plan
VCORE_WINDOW = (0.100, 0.350)
STAGE_MINIMUM = 4e-12
M2_SHARE = 0.70
HEADROOM = 0.100
STARTUP_BUDGET = {"vb": 7e-3, "vcore": 9e-3}

# The tables hold the unit junction (W = 1 um, one finger) for leakage
UNIT_AREA = 0.29
UNIT_EDGE = 2.58

VDS_LOW, VDS_HIGH = 0.15, 1.0
GRID = np.round(np.arange(0.05, 0.4951, 0.001), 4)


class TableError(RuntimeError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# Reading the tables

def read_table(folder, name):
    path = Path(folder) / f"{name}.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing; run 'make tables' first")
    header = HEADERS[name]
    rows = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        found = next(reader, None)
        if found != header:
            raise TableError(f"{path}: header {found} is not {header}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise TableError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
            row = {}
            for column, text in zip(header, fields):
                if column in TEXT_COLUMNS:
                    if not text:
                        raise TableError(f"{path} line {number}: {column} is empty")
                    row[column] = text
                elif not text and (name, column) in BLANK_ALLOWED:
                    row[column] = math.nan
                else:
                    try:
                        value = float(text)
                    except ValueError:
                        raise TableError(f"{path} line {number}: {column} = {text!r} is not a number") from None
                    if not math.isfinite(value):
                        raise TableError(f"{path} line {number}: {column} = {text!r}")
                    row[column] = value
            rows.append(row)
    if not rows:
        raise TableError(f"{path} has no rows")
    return rows


def group(rows, keys, axis, source):
    curves = {}
    for row in rows:
        curves.setdefault(tuple(row[key] for key in keys), []).append(row)
    grouped = {}
    for key, members in curves.items():
        members.sort(key=lambda row: row[axis])
        columns = {column: np.array([row[column] for row in members]) for column in members[0]
                   if column not in TEXT_COLUMNS}
        if len(columns[axis]) < 2 or np.any(np.diff(columns[axis]) <= 0):
            raise TableError(f"{source}: the {axis} axis of {key} has repeated or too few points")
        grouped[key] = columns
    return grouped


def log_interp(x, xs, ys):
    return np.exp(np.interp(x, xs, np.log(np.maximum(ys, TINY))))


class Tables:
    def __init__(self, folder=OUTPUT):
        self.folder = Path(folder)
        self.zero = group(read_table(folder, "zero_vgs"),
                          ("process", "temp_c", "device", "l_um", "vds_v"), "vsb_v", "zero_vgs.csv")
        self.gm = group(read_table(folder, "gm_id"), ("process", "temp_c", "device", "l_um"),
                        "vgs_v", "gm_id.csv")
        self.iv = group(read_table(folder, "pfet_iv"),
                        ("process", "temp_c", "device", "l_um", "w_um", "well_minus_source_v"),
                        "gate_drive_v", "pfet_iv.csv")
        self.junctions = group(read_table(folder, "leakage"), ("process", "temp_c", "device"),
                               "reverse_v", "leakage.csv")
        self.body = read_table(folder, "body")

    @staticmethod
    def curve(store, key, source):
        # Blank offsets of the diode rows read as nan, which never compares equal
        key = tuple("" if isinstance(part, float) and math.isnan(part) else part for part in key)
        for stored, columns in store.items():
            normal = tuple("" if isinstance(part, float) and math.isnan(part) else part for part in stored)
            if normal == key:
                return columns
        raise TableError(f"{source} has no curve for {key}")

    def top(self, process, temp, device, length, vsb, vds=VDS_LOW):
        """Current per um of a VGS = 0 device, interpolated in VSB and in VDS (log)."""
        points = {}
        for corner_vds in (VDS_LOW, VDS_HIGH):
            columns = self.curve(self.zero, (process, temp, device, length, corner_vds), "zero_vgs.csv")
            points[corner_vds] = np.log(log_interp(vsb, columns["vsb_v"], columns["id_a_per_um"]))
        fraction = (np.asarray(vds) - VDS_LOW) / (VDS_HIGH - VDS_LOW)
        return np.exp(points[VDS_LOW] + fraction * (points[VDS_HIGH] - points[VDS_LOW]))

    def dibl(self, process, temp, device, length, vsb):
        """d ln I / d VDS of a VGS = 0 device from the two VDS points."""
        low = self.top(process, temp, device, length, vsb, VDS_LOW)
        high = self.top(process, temp, device, length, vsb, VDS_HIGH)
        return np.log(high / low) / (VDS_HIGH - VDS_LOW)

    def top_capacitance(self, process, temp, device, length, vsb, vds=VDS_LOW):
        key = (process, temp, device, length, VDS_HIGH if vds > 0.5 else VDS_LOW)
        columns = self.curve(self.zero, key, "zero_vgs.csv")
        return np.interp(vsb, columns["vsb_v"], columns["c_f_per_um"])

    def load(self, process, temp, length, volts, offset=0.0):
        """Drain current of a unit pfet_01v8 (W = 1 um) at VSG = volts."""
        columns = self.curve(self.iv, (process, temp, "pfet_01v8", length, 1.0, offset), "pfet_iv.csv")
        return log_interp(volts, columns["gate_drive_v"], columns["i_drain_a_per_um"])

    def load_capacitance(self, process, temp, length, volts):
        columns = self.curve(self.iv, (process, temp, "pfet_01v8", length, 1.0, 0.0), "pfet_iv.csv")
        source = np.interp(volts, columns["gate_drive_v"], columns["c_source_f_per_um"])
        well = np.interp(volts, columns["gate_drive_v"], columns["c_well_f_per_um"])
        return source, well

    def well_forward(self, process, temp, length, vsg, forward):
        """Current from a unit pfet's source into its well, forward biased by forward."""
        if forward <= 0:
            return 0.0
        offsets = (0.0, -0.05, -0.1, -0.15)
        currents = []
        for offset in offsets:
            columns = self.curve(self.iv, (process, temp, "pfet_01v8", length, 1.0, offset), "pfet_iv.csv")
            source = np.interp(vsg, columns["gate_drive_v"], columns["i_source_a_per_um"])
            drain = np.interp(vsg, columns["gate_drive_v"], columns["i_drain_a_per_um"])
            currents.append(max(source - drain, TINY))
        return float(log_interp(min(forward, 0.15), [-offset for offset in offsets], currents))

    def diode(self, process, temp, length, volts, width=1.0):
        columns = self.curve(self.iv, (process, temp, "nfet_01v8", length, width, math.nan), "pfet_iv.csv")
        return log_interp(volts, columns["gate_drive_v"], columns["i_drain_a_per_um"])

    def diode_capacitance(self, process, temp, length, volts, width=1.0):
        columns = self.curve(self.iv, (process, temp, "nfet_01v8", length, width, math.nan), "pfet_iv.csv")
        return np.interp(volts, columns["gate_drive_v"], columns["c_source_f_per_um"])

    def slope_factor(self, process, temp, device, length):
        columns = self.curve(self.gm, (process, temp, device, length), "gm_id.csv")
        return 1.0 / (thermal_voltage(temp) * float(np.max(columns["gm_over_id_per_v"])))

    def junction(self, process, temp, device, reverse):
        """Leakage of one unit junction (W = 1 um, single finger) at a reverse bias."""
        columns = self.curve(self.junctions, (process, temp, device), "leakage.csv")
        bias = np.clip(reverse, columns["reverse_v"][0], columns["reverse_v"][-1])
        area = np.interp(bias, columns["reverse_v"], columns["area_a_per_um2"])
        edge = np.interp(bias, columns["reverse_v"], columns["edge_a_per_um"])
        return float(area * UNIT_AREA + edge * UNIT_EDGE)

    def c3(self, process, temp, length, reference=0.25):
        for row in self.body:
            if (row["process"], row["temp_c"], row["l_um"], row["reference_vsg_v"],
                    row["forward_low_v"], row["forward_high_v"]) == (process, temp, length, reference, 0.0, 0.2):
                return row["c3"]
        raise TableError(f"body.csv has no C3 for {process} {temp} C, L = {length}")


# Solvers

def crossings(volts, difference):
    """Every voltage where difference changes sign, interpolated linearly."""
    volts = np.asarray(volts, dtype=float)
    difference = np.asarray(difference, dtype=float)
    roots = []
    for k in range(len(volts) - 1):
        low, high = difference[k], difference[k + 1]
        if low == 0:
            roots.append(float(volts[k]))
        elif low * high < 0:
            roots.append(float(volts[k] + (volts[k + 1] - volts[k]) * low / (low - high)))
    return roots


def zero_tc(volts, load, top):
    """Zero-TC voltage of a 2T stage between COLD and HOT, and its unit ratio.

    load and top map each temperature to per-unit currents on volts (the top device
    taken at VSB = volts). At the returned V, ln(load/top) is the same cold and hot,
    so a fixed ratio of top units to load units holds V at both ends. The ratio is
    load/top at ROOM. Returns (nan, nan) when there is no such V on the grid.
    """
    gap = {temp: np.log(np.maximum(load[temp], TINY)) - np.log(np.maximum(top[temp], TINY))
           for temp in TEMPERATURES}
    roots = crossings(volts, gap[COLD] - gap[HOT])
    if not roots:
        return math.nan, math.nan
    voltage = roots[0]
    ratio = float(np.exp(np.interp(voltage, volts, gap[ROOM])))
    return voltage, ratio


def operating_point(volts, load, top, ratio):
    """The V where ratio top units carry what one load unit does."""
    gap = np.log(np.maximum(load, TINY)) - np.log(np.maximum(top, TINY)) - math.log(ratio)
    roots = crossings(volts, gap)
    return roots[0] if roots else math.nan


def settle_time(capacitance, swing, current, slope, temp_c):
    """Time for a node to slew by swing and settle to 1% on a constant current."""
    return capacitance * (swing + 4.6 * slope * thermal_voltage(temp_c)) / current


def line_rejection(gm_over_id_load, body_top, dibl_top, vds, temp_c):
    """Rejection from the top device's drain into a 2T stage's output.

    The table's VDS points give the DIBL term only, so the subthreshold
    1 - exp(-VDS/VT) term of the top device is added here at its own VDS.
    """
    if vds <= 0:
        return math.nan
    vt = thermal_voltage(temp_c)
    saturation = math.exp(-vds / vt) / (vt * (1 - math.exp(-vds / vt)))
    return 1 + (gm_over_id_load + body_top) / (dibl_top + saturation)


def box(value, window):
    return window[0] <= value <= window[1]


def table_text(header, rows):
    cells = [[str(item) for item in header]] + [[str(item) for item in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in cells]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def mv(volts):
    return "-" if math.isnan(volts) else f"{1e3 * volts:.1f}"


# Sizes

SIZES = Path(__file__).with_name("sizes.toml")
BLOCKS = ("swaref_prereg", "swaref_ntype", "swaref_ptype", "swaref_startup", "swaref_buffer")
MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
TRIM_BITS = 3
TRIM_UNITS = 2 ** TRIM_BITS - 1
MID_CODE = 3


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    copies: int
    nf: int
    set_by: str

    @property
    def width(self):
        return self.w * self.copies


def read_sizes(path=SIZES):
    """The sizes that simulation set, as {cell: {device: Device}}."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    unknown = set(data) - set(BLOCKS)
    if unknown:
        raise ValueError(f"{path}: unknown cells {sorted(unknown)}")
    sizes = {}
    for cell in BLOCKS:
        devices = data.get(cell)
        if not devices:
            raise ValueError(f"{path}: no devices for {cell}")
        sizes[cell] = {}
        for name, row in devices.items():
            missing = {"model", "w", "l", "copies", "reason"} - set(row)
            if missing:
                raise ValueError(f"{path}: {cell}.{name} lacks {', '.join(sorted(missing))}")
            if row["model"] not in MODELS:
                raise ValueError(f"{path}: {cell}.{name} has model {row['model']!r}")
            device = Device(name, row["model"], float(row["w"]), float(row["l"]), int(row["copies"]),
                            int(row.get("nf", 1)), f"simulation: {row['reason']}")
            if min(device.w, device.l, device.copies, device.nf) <= 0:
                raise ValueError(f"{path}: {cell}.{name} has a size that is not positive")
            sizes[cell][name] = device
    return sizes


def trim_units(load):
    """Seven copies of the load's unit, switched as a thermometer code, so code c adds c units."""
    return [Device(f"u{unit}", load.model, load.w, load.l, 1, 1,
                   f"equation: one unit of {load.name}, selected by codes {unit} and up")
            for unit in range(1, TRIM_UNITS + 1)]


def block_devices(sizes):
    """Every device of every block: the simulated sizes and those that follow by equation."""
    devices = {cell: list(sizes[cell].values()) for cell in BLOCKS}
    devices["swaref_ptype"] += trim_units(sizes["swaref_ptype"]["m8"])
    return devices


def device_table(devices):
    rows = []
    for cell in BLOCKS:
        for device in devices[cell]:
            rows.append([cell, device.name, device.model, f"{device.w:g}", f"{device.l:g}",
                         device.nf, device.copies, device.set_by])
    return table_text(["cell", "device", "model", "w_um", "l_um", "nf", "copies", "set_by"], rows)


# Gates from the tables at these sizes

class Core:
    """The core's operating point from the tables, at the sizes of the netlists."""

    m9_model = "nfet_01v8_lvt"

    def __init__(self, tables, sizes):
        self.tables = tables
        ptype, ntype = sizes["swaref_ptype"], sizes["swaref_ntype"]
        self.m8 = ptype["m8"]
        self.m9_width = sum(device.width for name, device in ptype.items() if name.startswith("m9"))
        self.m9_length = ptype["m9"].l
        self.m7 = ntype["m7"]
        self.m6 = ntype["m6"]
        self.m1 = sizes["swaref_prereg"]["m1"]

    def load_width(self, code):
        return self.m8.width + code * self.m8.w

    def vcore(self, process, temp, code=MID_CODE):
        """VCORE where M9's VGS = 0 current meets the load's, with the well at the source.

        The table's pfet is 1 um wide, so the narrow load unit is taken at its width
        alone, without its narrow-width shift.
        """
        load = self.tables.load(process, temp, self.m8.l, GRID)
        top = self.tables.top(process, temp, self.m9_model, self.m9_length, GRID, vds=0.3)
        return operating_point(GRID, load, top, self.m9_width / self.load_width(code))

    def zero_tc_vcore(self, process):
        load, top = {}, {}
        for temp in TEMPERATURES:
            load[temp] = self.tables.load(process, temp, self.m8.l, GRID)
            top[temp] = self.tables.top(process, temp, self.m9_model, self.m9_length, GRID, vds=0.3)
        return zero_tc(GRID, load, top)

    def ptype_current(self, process, temp):
        vcore = self.vcore(process, temp)
        return self.m9_width * float(self.tables.top(process, temp, self.m9_model, self.m9_length, vcore, 0.3))

    def diode_per_um(self, process, temp, volts):
        """M6's current per um, scaled from the table's longest diode by 1/L."""
        longest = 8.0
        return self.tables.diode(process, temp, longest, volts, width=0.42) * longest / self.m6.l

    def vb(self, process, temp):
        diode = self.diode_per_um(process, temp, GRID)
        top = self.tables.top(process, temp, self.m7.model, self.m7.l, GRID, vds=0.3)
        return operating_point(GRID, diode, top, self.m7.width / self.m6.width)

    def ntype_current(self, process, temp):
        vb = self.vb(process, temp)
        return self.m7.width * float(self.tables.top(process, temp, self.m7.model, self.m7.l, vb, 0.3))

    def vb_settling(self, process, temp):
        """VB's settling from 0 V on M7's current into M7's own capacitance."""
        vb = self.vb(process, temp)
        current = self.ntype_current(process, temp)
        capacitance = self.m7.width * float(self.tables.top_capacitance(process, temp, self.m7.model,
                                                                         self.m7.l, vb))
        slope = self.tables.slope_factor(process, temp, self.m7.model, 0.5)
        return settle_time(capacitance, vb, current, slope, temp)

    def m1_current(self, process, temp, vds=VDS_LOW):
        """M1's VGS = 0 current, its body tied to VREG in the deep n-well."""
        return self.m1.width * float(self.tables.top(process, temp, self.m1.model, self.m1.l, 0.0, vds))

    def m2_share(self, process, temp):
        stages = self.ptype_current(process, temp) + self.ntype_current(process, temp)
        return 1 - stages / self.m1_current(process, temp)

    def trim_span(self, process, temp):
        """Change of the p-type stage's PTAT slope over the whole code, in V/K."""
        slope = self.tables.slope_factor(process, temp, "pfet_01v8", 0.5)
        c3 = self.tables.c3(process, temp, self.m8.l)
        ratio = self.load_width(TRIM_UNITS) / self.load_width(0)
        return slope * BOLTZMANN_OVER_Q * math.log(ratio) / (1 + c3)


def core_gates(core):
    rows = []
    for process in kit.PROCESSES:
        zero, _ = core.zero_tc_vcore(process)
        vcore = [core.vcore(process, temp) for temp in TEMPERATURES]
        vb = [core.vb(process, temp) for temp in TEMPERATURES]
        rows.append([process, mv(zero)] + [mv(value) for value in vcore] + [mv(value) for value in vb]
                    + [f"{1e6 * core.trim_span(process, ROOM):.0f}"])
    header = ["process", "zero-TC VCORE"] + [f"VCORE {temp:g} C" for temp in TEMPERATURES]
    header += [f"VB {temp:g} C" for temp in TEMPERATURES] + ["trim span uV/K"]
    lines = [table_text(header, rows), ""]
    lines.append(f"VCORE with the well at the source, code {MID_CODE}; the well at VB moves it by "
                 f"C3/(1 + C3) of VB - VCORE, with C3 = {core.tables.c3('tt', ROOM, core.m8.l):.2f} "
                 f"at tt and 27 C.")

    lines.append("Stage currents below are taken at these table solutions; the stage_currents bench "
                 "gives the simulated ones.")
    ptype = core.ptype_current("ss", COLD)
    ntype = core.ntype_current("ss", COLD)
    for name, current in (("p-type", ptype), ("n-type", ntype)):
        verdict = "met" if current >= STAGE_MINIMUM else "NOT MET"
        lines.append(f"{name} stage current at ss and 0 C: {1e12 * current:.2f} pA "
                     f"(floor {1e12 * STAGE_MINIMUM:g} pA, {verdict})")
    for process, temp in (("ss", COLD), ("ff", HOT)):
        share = core.m2_share(process, temp)
        verdict = "met" if share >= M2_SHARE else "NOT MET"
        lines.append(f"M2's share of M1's {1e12 * core.m1_current(process, temp):.3g} pA at {process} and "
                     f"{temp:g} C: {100 * share:.0f}% (at least {100 * M2_SHARE:.0f}%, {verdict})")
    settle = core.vb_settling("ss", COLD)
    lines.append(f"VB would take {1e3 * settle:.1f} ms at ss and 0 C to settle from 0 V on M7's current into "
                 f"M7's own capacitance, without the start-up kick (budget {1e3 * STARTUP_BUDGET['vb']:g} ms)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swaref.size")
    parser.add_argument("--devices", action="store_true", help="print the device table alone")
    parser.add_argument("--tables", default=OUTPUT, type=Path, help="folder of the device tables")
    arguments = parser.parse_args(argv)
    try:
        sizes = read_sizes()
        print(device_table(block_devices(sizes)))
        if arguments.devices:
            return 0
        print()
        print(core_gates(Core(Tables(arguments.tables), sizes)))
    except (OSError, ValueError, TableError) as exc:
        print(f"swaref.size: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
