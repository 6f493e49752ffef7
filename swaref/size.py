"""Sizing gates of the swaref core, worked out from the device tables."""

import argparse
import csv
import math
import sys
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

# Budgets
VCORE_WINDOW = (0.200, 0.350)
VCORE_TARGET = 0.240
VB_WINDOW = (0.150, 0.300)
HEADROOM = 0.130
FORWARD_TARGET = 0.100
FORWARD_LIMIT = 0.150
STAGE_MINIMUM = 4e-12
M2_SHARE = 0.70
CORE_CURRENT = 5e-9
VREG_MOVE = 0.002
LEAKAGE_MARGIN = 10.0
SUPPLY = (1.4, 1.95)
STARTUP_BUDGET = {"vreg": 3e-3, "vb": 7e-3, "vcore": 9e-3}

# Candidates
M9_FLAVOURS = ("nfet_01v8_lvt", "nfet_01v8")
M9_LENGTHS = (0.15, 0.25, 0.5, 1.0)
M8_LENGTHS = (0.18, 0.2, 0.22, 0.25, 0.3)
M7_LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0)
M6_LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0, 8.0)
M1_LENGTHS = (1.0, 2.0, 4.0)
M2_LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0, 8.0)
M2_COUNTS = (1, 2, 4, 8, 16)
M2_WIDTHS = (1.0, 0.42)
M6_COUNTS = (1, 2, 4, 8)

# The load is 8 unit pfets, and the trim adds 1, 2 and 4 more of the same unit
LOAD_UNITS = 8
TRIM_UNITS = (1, 2, 4)
WELL_UNITS = LOAD_UNITS + sum(TRIM_UNITS)
UNIT_AREA = 0.29
UNIT_EDGE = 2.58

# Allowance for wires, the n-well to substrate and the buffer input on each node,
# until the core has a layout. The kit has no model for the well's own capacitance.
WIRE_LOAD = 50e-15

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


# p-type stage

class PType:
    def __init__(self, flavour, length9, length8):
        self.flavour, self.length9, self.length8 = flavour, length9, length8

    @property
    def name(self):
        return f"M9 {self.flavour} L={self.length9:g}, M8 L={self.length8:g}"

    def curves(self, tables, process, temp, vds=VDS_LOW):
        load = tables.load(process, temp, self.length8, GRID)
        top = tables.top(process, temp, self.flavour, self.length9, GRID, vds)
        return load, top

    def zero_tc(self, tables, process):
        load, top = {}, {}
        for temp in TEMPERATURES:
            load[temp], top[temp] = self.curves(tables, process, temp)
        return zero_tc(GRID, load, top)

    def vcore(self, tables, process, temp, ratio):
        return operating_point(GRID, *self.curves(tables, process, temp), ratio)


def ptype_candidates():
    return [PType(flavour, length9, length8) for flavour in M9_FLAVOURS for length9 in M9_LENGTHS
            for length8 in M8_LENGTHS]


def pick_ptype(results):
    """Zero-TC VCORE at tt in the window and nearest the target, in the window at every process.

    When no candidate is in the window at every process, the one that leaves it by
    the least at its worst process is taken, so the numbers can still be carried on.
    """
    def excursion(values):
        worst = 0.0
        for value in values:
            if math.isnan(value):
                return math.inf
            worst = max(worst, VCORE_WINDOW[0] - value, value - VCORE_WINDOW[1])
        return worst

    typical = [item for item in results if box(item[1]["tt"][0], VCORE_WINDOW)]
    meeting = [item for item in typical if excursion(v for v, _ in item[1].values()) == 0]
    pool = meeting or typical
    if meeting:
        best = min(pool, key=lambda item: abs(item[1]["tt"][0] - VCORE_TARGET))
    else:
        best = min(pool, key=lambda item: (excursion(v for v, _ in item[1].values()),
                                           abs(item[1]["tt"][0] - VCORE_TARGET)))
    return best[0], bool(meeting)


def nearest(value, options):
    return min(options, key=lambda option: abs(option - value))


def log_slope(function, volts, step=0.002):
    return float((np.log(function(volts + step)) - np.log(function(volts - step))) / (2 * step))


class Sizing:
    def __init__(self, tables):
        self.tables = tables
        self.lines = []

    def say(self, text=""):
        self.lines.append(text)

    def section(self, title):
        self.say()
        self.say(title)
        self.say("=" * len(title))

    # p-type stage

    def ptype(self):
        self.section("p-type stage: zero-TC VCORE (mV) with the well tied to the source, and M9/M8 unit ratio")
        results = []
        rows = []
        for candidate in ptype_candidates():
            points = {process: candidate.zero_tc(self.tables, process) for process in kit.PROCESSES}
            results.append((candidate, points))
            row = [candidate.flavour, f"{candidate.length9:g}", f"{candidate.length8:g}"]
            for process in kit.PROCESSES:
                voltage, ratio = points[process]
                row += [mv(voltage), "-" if math.isnan(ratio) else f"{ratio:.0f}"]
            rows.append(row)
        header = ["M9", "L9", "L8"]
        for process in kit.PROCESSES:
            header += [f"{process} mV", "ratio"]
        self.say(table_text(header, rows))

        candidate, met = pick_ptype(results)
        voltage, ratio = next(points for item, points in results if item is candidate)["tt"]
        self.p = candidate
        self.p_ratio = ratio
        self.m9_units = int(round(ratio * LOAD_UNITS))
        self.say()
        if met:
            self.say(f"Picked {candidate.name}: zero-TC VCORE {mv(voltage)} mV at tt, inside "
                     f"{mv(VCORE_WINDOW[0])} to {mv(VCORE_WINDOW[1])} mV at every process.")
        else:
            self.say(f"GATE NOT MET: no candidate keeps its zero-TC VCORE inside {mv(VCORE_WINDOW[0])} to "
                     f"{mv(VCORE_WINDOW[1])} mV at every process. Best candidate {candidate.name} "
                     f"(tt {mv(voltage)} mV).")
        self.say(f"M8 is {LOAD_UNITS} units of W = 1 um, the trim adds {', '.join(map(str, TRIM_UNITS))} units, "
                 f"and M9 is {self.m9_units} units of W = 1 um (ratio {ratio:.1f} times {LOAD_UNITS}).")
        cold = self.ptype_current("ss", COLD)
        self.say(f"Stage current {1e12 * self.ptype_current('tt', ROOM):.1f} pA at tt and 27 C, "
                 f"{1e12 * cold:.2f} pA at ss and 0 C (at least {1e12 * STAGE_MINIMUM:g} pA: "
                 f"{'met' if cold >= STAGE_MINIMUM else 'NOT MET'}).")
        self.ptype_trim()

    def vcore(self, process, temp, code=0):
        return self.p.vcore(self.tables, process, temp, self.m9_units / (LOAD_UNITS + code))

    def ptype_trim(self):
        self.say()
        self.say("VCORE at the picked M9 count (well tied to the source) and the trim code that flattens it")
        rows = []
        for process in kit.PROCESSES:
            slopes = []
            for code in range(8):
                cold, hot = self.vcore(process, COLD, code), self.vcore(process, HOT, code)
                slopes.append((hot - cold) / (HOT - COLD))
            best = int(np.nanargmin(np.abs(slopes)))
            rows.append([process, mv(self.vcore(process, COLD)), mv(self.vcore(process, ROOM)),
                         mv(self.vcore(process, HOT)), f"{1e6 * slopes[0]:.0f}", f"{1e6 * slopes[7]:.0f}",
                         best, f"{1e6 * slopes[best]:.1f}"])
        self.say(table_text(["process", "0 C mV", "27 C mV", "70 C mV", "code 0 uV/K", "code 7 uV/K",
                             "best code", "at best uV/K"], rows))

    def ptype_current(self, process, temp):
        vcore = self.vcore(process, temp)
        return self.m9_units * float(self.tables.top(process, temp, self.p.flavour, self.p.length9, vcore))

    # n-type stage

    def ntype(self):
        self.section("n-type stage: zero-TC VB (mV) of M7 nfet_01v8_lvt over an M6 nfet_01v8 diode (W = 1 um)")
        rows = []
        for length7 in M7_LENGTHS:
            for length6 in M6_LENGTHS:
                row = [f"{length7:g}", f"{length6:g}"]
                for process in kit.PROCESSES:
                    load = {temp: self.tables.diode(process, temp, length6, GRID) for temp in TEMPERATURES}
                    top = {temp: self.tables.top(process, temp, "nfet_01v8_lvt", length7, GRID)
                           for temp in TEMPERATURES}
                    voltage, ratio = zero_tc(GRID, load, top)
                    row += [mv(voltage), "-" if math.isnan(ratio) else f"{ratio:.2f}"]
                rows.append(row)
        header = ["L7", "L6"]
        for process in kit.PROCESSES:
            header += [f"{process} mV", "ratio"]
        self.say(table_text(header, rows))

        # VB follows VCORE's well, so the ratio is set for VCORE - VB in the middle of its
        # allowed forward bias at tt and 27 C, and the rest is checked at every process.
        target = self.vcore("tt", ROOM) - FORWARD_TARGET / 2
        best = None
        for length7 in M7_LENGTHS:
            for length6 in M6_LENGTHS:
                load = self.tables.diode("tt", ROOM, length6, target)
                top = self.tables.top("tt", ROOM, "nfet_01v8_lvt", length7, target)
                ratio = float(load / top)
                units6 = 1
                units7 = max(1, int(round(ratio * units6)))
                faults, worst = self.ntype_faults(length7, length6, units7 / units6)
                score = (faults, worst, abs(length7 - 0.15))
                if best is None or score < best[0]:
                    best = (score, length7, length6, ratio)
        score, self.length7, self.length6, ratio = best
        self.n_ratio = ratio
        self.say()
        self.say(f"No zero-TC VB sits inside {mv(VB_WINDOW[0])} to {mv(VB_WINDOW[1])} mV, so VB is sized for "
                 f"VCORE - VB = {mv(FORWARD_TARGET / 2)} mV at tt and 27 C (VB {mv(target)} mV).")
        self.say(f"Picked M7 L={self.length7:g} over M6 L={self.length6:g}, M7/M6 unit ratio {ratio:.2f}; "
                 f"{score[0]} checks fail, worst VCORE - VB {mv(score[1])} mV.")

    def vb(self, process, temp, ratio=None, length7=None, length6=None):
        ratio = self.n_ratio if ratio is None else ratio
        load = self.tables.diode(process, temp, length6 or self.length6, GRID)
        top = self.tables.top(process, temp, "nfet_01v8_lvt", length7 or self.length7, GRID)
        return operating_point(GRID, load, top, ratio)

    def ntype_faults(self, length7, length6, ratio):
        """VB in its window everywhere, VCORE - VB under the limit everywhere and under
        the target at the process of lowest VB."""
        faults = 0
        worst = -math.inf
        lowest = (math.inf, 0.0)
        for process in kit.PROCESSES:
            for temp in TEMPERATURES:
                vb = self.vb(process, temp, ratio, length7, length6)
                if math.isnan(vb):
                    faults += 3
                    continue
                forward = self.vcore(process, temp) - vb
                worst = max(worst, forward)
                lowest = min(lowest, (vb, forward))
                faults += (not box(vb, VB_WINDOW)) + (forward > FORWARD_LIMIT)
        faults += lowest[1] > FORWARD_TARGET
        return faults, worst

    def ntype_count(self):
        # The fewest M6 units whose VB stage beats its node's leakage and starts in time,
        # else the fewest that beat the leakage, else one. M7's own source junction
        # grows with its count, so more units cannot mend a leakage ratio on their own.
        chosen = {}
        for units6 in M6_COUNTS:
            self.m6_units = units6
            self.m7_units = max(1, int(round(self.n_ratio * units6)))
            leakage_ok = all(self.vb_current(process, temp) >= LEAKAGE_MARGIN * self.vb_leakage(process, temp)
                             for process in kit.PROCESSES for temp in (COLD, HOT))
            startup_ok = self.startup_vb()[-1] <= STARTUP_BUDGET["vb"]
            if leakage_ok and startup_ok:
                chosen.setdefault("both", units6)
            if leakage_ok:
                chosen.setdefault("leakage", units6)
        self.m6_units = chosen.get("both", chosen.get("leakage", M6_COUNTS[0]))
        self.m7_units = max(1, int(round(self.n_ratio * self.m6_units)))
        self.say(f"M6 and M7 are {self.m6_units} and {self.m7_units} units of W = 1 um.")
        rows = []
        for process in kit.PROCESSES:
            values = [self.vb(process, temp) for temp in TEMPERATURES]
            forward = max(self.vcore(process, temp) - self.vb(process, temp) for temp in TEMPERATURES)
            rows.append([process] + [mv(value) for value in values] +
                        [f"{1e6 * (values[2] - values[0]) / (HOT - COLD):.0f}", mv(forward),
                         f"{1e12 * self.vb_current(process, ROOM):.1f}"])
        self.say(table_text(["process", "VB 0 C mV", "27 C mV", "70 C mV", "uV/K", "max VCORE-VB mV",
                             "stage pA 27 C"], rows))

    def vb_current(self, process, temp):
        vb = self.vb(process, temp)
        return self.m7_units * float(self.tables.top(process, temp, "nfet_01v8_lvt", self.length7, vb))

    # Junction leakage

    def vb_leakage(self, process, temp):
        vb, vcore = self.vb(process, temp), self.vcore(process, temp)
        nfet = self.tables.junction(process, temp, "nfet_01v8", vb)
        lvt = self.tables.junction(process, temp, "nfet_01v8_lvt", vb)
        pfet = self.tables.junction(process, temp, "pfet_01v8", vb)
        forward = self.tables.well_forward(process, temp, self.p.length8, vcore, vcore - vb)
        return self.m7_units * lvt + self.m6_units * nfet + WELL_UNITS * (pfet + forward)

    def vcore_leakage(self, process, temp):
        vb, vcore = self.vb(process, temp), self.vcore(process, temp)
        top = self.tables.junction(process, temp, self.p.flavour, vcore)
        forward = self.tables.well_forward(process, temp, self.p.length8, vcore, vcore - vb)
        return self.m9_units * top + WELL_UNITS * forward

    def leakage(self):
        self.section("Junction leakage on VB and VCORE against the stage currents")
        rows = []
        failed = False
        for process in kit.PROCESSES:
            for temp in (COLD, HOT):
                vb_ratio = self.vb_current(process, temp) / self.vb_leakage(process, temp)
                vcore_ratio = self.ptype_current(process, temp) / self.vcore_leakage(process, temp)
                failed |= min(vb_ratio, vcore_ratio) < LEAKAGE_MARGIN
                rows.append([process, f"{temp:g}", f"{1e12 * self.vb_current(process, temp):.2f}",
                             f"{1e12 * self.vb_leakage(process, temp):.3f}", f"{vb_ratio:.0f}",
                             f"{1e12 * self.ptype_current(process, temp):.1f}",
                             f"{1e12 * self.vcore_leakage(process, temp):.3f}", f"{vcore_ratio:.0f}"])
        self.say(table_text(["process", "temp C", "VB stage pA", "VB leak pA", "ratio", "VCORE stage pA",
                             "VCORE leak pA", "ratio"], rows))
        self.say("Rule: stage current at least 10 times the leakage on its node: "
                 + ("NOT MET at some corner." if failed else "met at every process, 0 and 70 C."))
        self.say("The leakage counts every n+ and p+ junction on the node and the forward current of the "
                 "load sources into VB. The n-well to substrate junction has no model and is left out.")

    # Pre-regulator

    def stage_current(self, process, temp):
        return self.ptype_current(process, temp) + self.vb_current(process, temp)

    def floor(self, process, temp):
        return max(self.vcore(process, temp), self.vb(process, temp)) + HEADROOM

    def vreg(self, process, temp, vdd, length1, units1, length2, units2):
        supply = units1 * self.tables.top(process, temp, "nfet_01v8_lvt", length1, GRID, vdd - GRID)
        sink = (units2 * self.width2 * self.tables.diode(process, temp, length2, GRID, self.width2)
                + self.stage_current(process, temp))
        roots = crossings(GRID, np.log(supply) - np.log(sink))
        return roots[0] if roots else math.nan

    def prereg_check(self, length1, units1, length2, units2):
        faults = 0
        worst_move = 0.0
        for process in kit.PROCESSES:
            for temp in TEMPERATURES:
                low = self.vreg(process, temp, SUPPLY[0], length1, units1, length2, units2)
                high = self.vreg(process, temp, SUPPLY[1], length1, units1, length2, units2)
                if math.isnan(low) or math.isnan(high):
                    faults += 4
                    continue
                share = self.m2_share(process, temp, low, length1, units1, length2, units2)
                worst_move = max(worst_move, abs(high - low))
                faults += (low < self.floor(process, temp)) + (share < M2_SHARE) + (abs(high - low) > VREG_MOVE)
        vreg = self.vreg("tt", ROOM, 1.8, length1, units1, length2, units2)
        current = units1 * float(self.tables.top("tt", ROOM, "nfet_01v8_lvt", length1, vreg, 1.8 - vreg))
        faults += current > CORE_CURRENT
        return faults, worst_move, current

    def m2_share(self, process, temp, vreg, length1, units1, length2, units2):
        vdd = SUPPLY[0]
        supply = units1 * float(self.tables.top(process, temp, "nfet_01v8_lvt", length1, vreg, vdd - vreg))
        diode = self.width2 * float(self.tables.diode(process, temp, length2, vreg, self.width2))
        return units2 * diode / supply

    def prereg(self):
        self.section("Pre-regulator: M1 nfet_01v8_lvt (VGS = 0) over an M2 nfet_01v8 diode")
        # M1 is sized for M2 to take 80% of its current at tt and 27 C, which leaves margin on
        # the 70% rule; the search then keeps the combination with the fewest failed checks.
        best = None
        for length1 in M1_LENGTHS:
            for length2 in M2_LENGTHS:
                for units2, width2 in ((units, width) for units in M2_COUNTS for width in M2_WIDTHS):
                    needed = self.stage_current("tt", ROOM) / (1 - 0.8)
                    diode = units2 * width2 * self.tables.diode("tt", ROOM, length2, GRID, width2)
                    vreg = crossings(GRID, diode - 0.8 * needed)
                    if not vreg:
                        continue
                    unit = float(self.tables.top("tt", ROOM, "nfet_01v8_lvt", length1, vreg[0], 1.8 - vreg[0]))
                    units1 = max(1, int(math.ceil(needed / unit)))
                    self.width2 = width2
                    faults, move, current = self.prereg_check(length1, units1, length2, units2)
                    score = (faults, current)
                    if best is None or score < best[0]:
                        best = (score, length1, units1, length2, units2, width2)
        (faults, current), self.length1, self.m1_units, self.length2, self.m2_units, self.width2 = best
        self.say(f"Picked M1 L={self.length1:g} x {self.m1_units} units of W = 1 um and M2 L={self.length2:g} x "
                 f"{self.m2_units} units of W = {self.width2:g} um; M1 carries {1e9 * current:.2f} nA at tt and 27 C "
                 f"(budget {1e9 * CORE_CURRENT:g} nA); {faults} checks fail.")
        rows = []
        for process in kit.PROCESSES:
            for temp in TEMPERATURES:
                low = self.prereg_vreg(process, temp, SUPPLY[0])
                high = self.prereg_vreg(process, temp, SUPPLY[1])
                share = self.m2_share(process, temp, low, self.length1, self.m1_units, self.length2, self.m2_units)
                rows.append([process, f"{temp:g}", mv(low), mv(high), f"{1e3 * (high - low):.2f}",
                             mv(low - self.vcore(process, temp)), mv(low - self.vb(process, temp)),
                             f"{100 * share:.0f}"])
        self.say(table_text(["process", "temp C", "VREG 1.4 V mV", "1.95 V mV", "move mV", "VREG-VCORE mV",
                             "VREG-VB mV", "M2 share %"], rows))
        self.say(f"Rules: VREG - VCORE and VREG - VB at least {mv(HEADROOM)} mV, move at most "
                 f"{1e3 * VREG_MOVE:g} mV, M2 share at least {100 * M2_SHARE:.0f}%.")

    def prereg_vreg(self, process, temp, vdd):
        return self.vreg(process, temp, vdd, self.length1, self.m1_units, self.length2, self.m2_units)

    # Line rejection

    def line(self):
        self.section("Line rejection from VREG into VCORE and VB")
        rows = []
        for process in kit.PROCESSES:
            for temp in (ROOM, HOT):
                vreg = self.prereg_vreg(process, temp, SUPPLY[0])
                move = self.prereg_vreg(process, temp, SUPPLY[1]) - vreg
                vcore, vb = self.vcore(process, temp), self.vb(process, temp)
                gain_load = log_slope(lambda v: self.tables.load(process, temp, self.p.length8, v), vcore)
                body_top = -log_slope(lambda v: self.tables.top(process, temp, self.p.flavour, self.p.length9, v), vcore)
                dibl = float(self.tables.dibl(process, temp, self.p.flavour, self.p.length9, vcore))
                core = line_rejection(gain_load, body_top, dibl, vreg - vcore, temp)
                gain_diode = log_slope(lambda v: self.tables.diode(process, temp, self.length6, v), vb)
                body_seven = -log_slope(lambda v: self.tables.top(process, temp, "nfet_01v8_lvt", self.length7, v), vb)
                dibl_seven = float(self.tables.dibl(process, temp, "nfet_01v8_lvt", self.length7, vb))
                bias = line_rejection(gain_diode, body_seven, dibl_seven, vreg - vb, temp)
                share = 100 * abs(move) / core / vcore
                rows.append([process, f"{temp:g}", f"{core:.0f}", f"{1e6 * move / core:.1f}", f"{share:.4f}",
                             f"{bias:.0f}", f"{1e6 * move / bias:.1f}"])
        self.say(table_text(["process", "temp C", "rejection VCORE", "VCORE move uV", "% of VCORE",
                             "rejection VB", "VB move uV"], rows))
        self.say("The moves are for VDD from 1.4 to 1.95 V through VREG alone. The allotment to the core "
                 "is 0.02% of VREF.")

    # Start-up

    def startup_vreg(self):
        process, temp, vdd = "ss", COLD, SUPPLY[0]
        vreg = self.prereg_vreg(process, temp, vdd)
        capacitance = (self.m1_units * self.top_capacitance(process, temp, "nfet_01v8_lvt", self.length1, vreg, vdd - vreg)
                       + self.m2_units * self.width2 * float(
                           self.tables.diode_capacitance(process, temp, self.length2, vreg, self.width2))
                       + self.m9_units * self.drain_capacitance(process, temp, self.p.flavour, vreg)
                       + self.m7_units * self.drain_capacitance(process, temp, "nfet_01v8_lvt", vreg)
                       + WIRE_LOAD)
        current = self.m1_units * float(self.tables.top(process, temp, "nfet_01v8_lvt", self.length1, vreg, vdd - vreg))
        slope = self.tables.slope_factor(process, temp, "nfet_01v8", nearest(self.length2, (0.15, 0.5, 1, 2)))
        return vreg, capacitance, current, slope, settle_time(capacitance, vreg, current, slope, temp)

    def startup_vb(self):
        process, temp = "ss", COLD
        vb, vcore = self.vb(process, temp), self.vcore(process, temp)
        _, well = self.tables.load_capacitance(process, temp, self.p.length8, vcore)
        capacitance = (self.m7_units * self.top_capacitance(process, temp, "nfet_01v8_lvt", self.length7, vb)
                       + self.m6_units * float(self.tables.diode_capacitance(process, temp, self.length6, vb))
                       + WELL_UNITS * float(well) + WIRE_LOAD)
        current = self.vb_current(process, temp)
        slope = self.tables.slope_factor(process, temp, "nfet_01v8", nearest(self.length6, (0.15, 0.5, 1, 2)))
        return vb, capacitance, current, slope, settle_time(capacitance, vb, current, slope, temp)

    def startup_vcore(self):
        process, temp = "ss", COLD
        vcore = self.vcore(process, temp)
        source, _ = self.tables.load_capacitance(process, temp, self.p.length8, vcore)
        capacitance = (self.m9_units * self.top_capacitance(process, temp, self.p.flavour, self.p.length9, vcore)
                       + WELL_UNITS * float(source) + WIRE_LOAD)
        current = self.ptype_current(process, temp)
        slope = self.tables.slope_factor(process, temp, "pfet_01v8", nearest(self.p.length8, (0.15, 0.5, 1, 2)))
        return vcore, capacitance, current, slope, settle_time(capacitance, vcore, current, slope, temp)

    def top_capacitance(self, process, temp, device, length, vsb, vds=VDS_LOW):
        return float(self.tables.top_capacitance(process, temp, device, length, vsb, vds))

    def drain_capacitance(self, process, temp, device, volts):
        # A drain carries junction and overlap much like the gate-source node of a
        # minimum-length device, so that node's capacitance stands in for it.
        return self.top_capacitance(process, temp, device, 0.15, volts)

    def startup(self):
        self.section("Start-up at ss and 0 C, 1.4 V: C (V + 4.6 n VT) / I for each node")
        rows = []
        for node, values in (("vreg", self.startup_vreg()), ("vb", self.startup_vb()),
                             ("vcore", self.startup_vcore())):
            volts, capacitance, current, slope, time = values
            rows.append([node, mv(volts), f"{1e12 * capacitance:.3f}", f"{1e12 * current:.2f}",
                         f"{current / capacitance:.2f}", f"{slope:.2f}", f"{1e3 * time:.2f}",
                         f"{1e3 * STARTUP_BUDGET[node]:g}", "yes" if time <= STARTUP_BUDGET[node] else "NO"])
        self.say(table_text(["node", "V mV", "C pF", "I pA", "I/C V/s", "n", "time ms", "budget ms", "met"], rows))
        self.say(f"Each node includes {1e15 * WIRE_LOAD:g} fF of estimated wire load. VREG is timed without "
                 "its start-up aid.")

    # Summary

    def summary(self):
        self.section("Sizes")
        c3 = self.tables.c3("tt", ROOM, self.p.length8)
        rows = [
            ["M1", "nfet_01v8_lvt", f"{self.length1:g}", self.m1_units, "drain vdd, gate and source vreg"],
            ["M2", "nfet_01v8", f"{self.length2:g}", f"{self.m2_units} of W = {self.width2:g}", "diode vreg to vss"],
            ["M7", "nfet_01v8_lvt", f"{self.length7:g}", self.m7_units, "drain vreg, gate and source vb"],
            ["M6", "nfet_01v8", f"{self.length6:g}", self.m6_units, "diode vb to vss"],
            ["M9", self.p.flavour, f"{self.p.length9:g}", self.m9_units, "drain vreg, gate and source vcore"],
            ["M8", "pfet_01v8", f"{self.p.length8:g}", LOAD_UNITS, "source vcore, gate and drain vss, well vb"],
            ["trim", "pfet_01v8", f"{self.p.length8:g}", "+".join(map(str, TRIM_UNITS)), "beside M8 in its well"],
        ]
        self.say(table_text(["device", "type", "L um", "units of W = 1 um", "connection"], rows))
        total = self.stage_current("tt", ROOM) + self.m2_units * self.width2 * float(
            self.tables.diode("tt", ROOM, self.length2, self.prereg_vreg("tt", ROOM, 1.8), self.width2))
        self.say(f"Core current at tt, 27 C and 1.8 V: {1e9 * total:.2f} nA "
                 f"(M2 {1e9 * (total - self.stage_current('tt', ROOM)):.2f} nA, stages "
                 f"{1e9 * self.stage_current('tt', ROOM):.2f} nA). C3 of M8 at tt and 27 C: {c3:.3f}.")

    def run(self):
        self.say(f"swaref sizing from {self.tables.folder}")
        self.ptype()
        self.ntype()
        self.ntype_count()
        self.leakage()
        self.prereg()
        self.line()
        self.startup()
        self.summary()
        return "\n".join(self.lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        tables = Tables(args.tables)
    except TableError as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    print(Sizing(tables).run())
    return 0


if __name__ == "__main__":
    sys.exit(main())
