"""Datasheet section: the body-bias prediction of VCORE against a replica p-type stage."""

import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from swaref import curves, kit
from swaref.measure import finite_array
from swaref.ngspice import SimulationError, read_columns, run
from swaref.size import SIZES, TableError, read_table
from swaref.tables import OUTPUT as TABLES

NAME = "prediction"
TYPICAL_CODE = 3
SWEEP = (0, 70, 5)
VDD = 1.8
FIXTURE = Path("bench") / "trim_fixture.sp"
REPLICA = Path("netlist") / "swaref_ptype.spice"

RAISE = 0.01

CORE_PROBES = {"vref": "v(vref)", "vb": "v(xdut.vb)", "vcore": "v(xdut.vcore)", "vreg": "v(xdut.vreg)"}

# Replicas of the p-type stage on the IP's VREG, each at the IP's trim code
REPLICAS = {
    "source": ["xsource xdut.vreg vsource vsource trim0 trim1 trim2 vdd 0 swaref_ptype"],
    "well": ["xwell xdut.vreg xdut.vb vwell trim0 trim1 trim2 vdd 0 swaref_ptype"],
    "raised": [f"vraise raised xdut.vb dc {RAISE:g}",
               "xraised xdut.vreg raised vraised trim0 trim1 trim2 vdd 0 swaref_ptype"],
}

# The prediction sweep, one without any replica for its load on VREG, and one whose
# replicas sit with their wells on VB and 10 mV above it for the coupling in place
RUNS = {"prediction": ("source",), "alone": (), "coupling": ("source", "well", "raised")}


def load_length(sizes=SIZES):
    with open(sizes, "rb") as handle:
        return float(tomllib.load(handle)["swaref_ptype"]["m8"]["l"])


# C3 from the body-factor tables

class BodyTable:
    """C3 of one process and load length, on the grid of temperature and reference VSG.

    body.csv holds the secant C3 of each 50 mV step of forward bias (source above
    well) and of the whole 0 to 0.2 V span; only the steps are kept here.
    """

    def __init__(self, rows, process, length):
        curves = {}
        for row in rows:
            if row["process"] != process or not math.isclose(row["l_um"], length, abs_tol=1e-9):
                continue
            low, high, c3 = row["forward_low_v"], row["forward_high_v"], row["c3"]
            if not high > low or not math.isfinite(c3) or c3 <= 0:
                raise TableError(f"body.csv: {process} L = {length} has a bad row {low}, {high}, {c3}")
            curves.setdefault((row["temp_c"], row["reference_vsg_v"]), []).append((low, high, c3))
        if not curves:
            raise TableError(f"body.csv has no C3 for {process} at L = {length}")

        self.temps = sorted({temp for temp, _ in curves})
        self.references = sorted({reference for _, reference in curves})
        self.steps = {}
        for temp in self.temps:
            for reference in self.references:
                if (temp, reference) not in curves:
                    raise TableError(f"body.csv has no C3 for {process} at {temp} C, VSG {reference} V")
                self.steps[temp, reference] = chain(curves[temp, reference])
        if len(self.temps) < 2:
            raise TableError(f"body.csv holds {process} at one temperature only")

    def c3(self, temp, vsg, forward):
        """C3 at a temperature, the load's VSG and its forward bias (VCORE - VB)."""
        if not self.temps[0] - 1e-9 <= temp <= self.temps[-1] + 1e-9:
            raise TableError(f"{temp} C lies outside the tables' {self.temps[0]:g} to {self.temps[-1]:g} C")
        per_temp = []
        for table_temp in self.temps:
            values = [secant(self.steps[table_temp, reference], forward) for reference in self.references]
            per_temp.append(np.interp(vsg, self.references, values))
        return float(np.interp(temp, self.temps, per_temp))


def chain(intervals):
    """The adjacent steps that tile the forward bias from 0 V upward."""
    steps, edge = [], 0.0
    while True:
        following = [step for step in intervals if math.isclose(step[0], edge, abs_tol=1e-9)]
        if not following:
            break
        step = min(following, key=lambda item: item[1])
        steps.append(step)
        edge = step[1]
    if not steps:
        raise TableError("body.csv: no step starts at 0 V of forward bias")
    return steps


def secant(steps, forward):
    """C3 as the formula uses it, from the well at the source to the bias forward.

    Reverse bias (the well above the source) lies outside the tables, and takes
    the C3 of the first step.
    """
    first_high = steps[0][1]
    if forward <= first_high:
        return steps[0][2]
    if forward > steps[-1][1] + 1e-9:
        raise TableError(f"forward bias {forward * 1e3:.0f} mV lies beyond the tables' "
                         f"{steps[-1][1] * 1e3:.0f} mV")
    shift = sum(c3 * max(0.0, min(forward, high) - low) for low, high, c3 in steps)
    return shift / forward


def body_table(process, length, folder=TABLES):
    return BodyTable(read_table(folder, "body"), process, length)


# Prediction and its error

def predicted(v2tp, v2tn, c3):
    """VREF = (VREF,2TP + C3 VREF,2TN)/(1 + C3), point by point."""
    v2tp = finite_array(np.atleast_1d(v2tp), "VREF,2TP", minimum=1)
    v2tn = finite_array(np.atleast_1d(v2tn), "VREF,2TN", minimum=1)
    c3 = finite_array(np.broadcast_to(c3, v2tp.shape), "C3", minimum=1)
    if v2tn.shape != v2tp.shape:
        raise ValueError(f"{v2tp.size} points of VREF,2TP against {v2tn.size} of VREF,2TN")
    if np.any(c3 <= 0):
        raise ValueError("C3 must be positive")
    return (v2tp + c3 * v2tn) / (1 + c3)


def worst(temps, difference):
    """The difference of largest magnitude, with its sign, and the temperature where it falls."""
    temps = finite_array(temps, "temperatures", minimum=1)
    difference = finite_array(difference, "difference", minimum=1)
    if temps.size != difference.size:
        raise ValueError(f"{temps.size} temperatures against {difference.size} values")
    index = int(np.argmax(np.abs(difference)))
    return float(difference[index]), float(temps[index])


# Runs

def deck(header, netlist, root, code, data, replicas):
    start, stop, step = SWEEP
    bits = " ".join(f"bit{k}={(code >> k) & 1}" for k in range(3))
    probes = dict(CORE_PROBES)
    probes.update({name: f"v(v{name})" for name in replicas})
    lines = [f"* swaref body-bias prediction, code {code}",
             f".include {header}", f".include {netlist}"]
    if replicas:
        lines.append(f".include {root / REPLICA}")
    lines += [f".param {bits}", f".include {root / FIXTURE}", ""]
    for name in replicas:
        lines += REPLICAS[name] + [f".nodeset v(v{name})=0.2"]
    lines += ["", ".control", "set num_threads=1", f"dc temp {start} {stop} {step}",
              f"wrdata {data} " + " ".join(probes.values()),
              "let points = length(v(vref))", "print points", ".endc", ".end"]
    return "\n".join(lines) + "\n", list(probes)


def sweep(folder, header, netlist, root, code, name):
    folder = Path(folder)
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    text, vectors = deck(header, netlist, root, code, data.name, RUNS[name])
    figures = run(text, folder, name)
    check_operating_point(folder / f"{name}.log")

    start, stop, step = SWEEP
    expected = np.arange(start, stop + step / 2, step)
    temps, columns = read_columns(data, vectors)
    if figures.get("points") != len(expected) or not np.allclose(temps, expected, atol=1e-6):
        raise SimulationError(f"{data}: swept {len(temps)} temperatures, expected {start} to {stop} C")
    return np.asarray(temps), {vector: finite_array(columns[vector], f"{data.name} {vector}")
                               for vector in vectors}


def check_operating_point(log):
    # With every stepping method failed, ngspice falls back to a pseudo-transient
    # operating point that can leave a replica or the core off without an error
    if "source stepping failed" in Path(log).read_text():
        raise SimulationError(f"{log}: the operating point failed every stepping method")


def coupling_c3(well, raised, step=RAISE):
    """C3 from the slope of a replica's output against its well voltage.

    The output follows the well with a slope of C3/(1 + C3).
    """
    well = finite_array(np.atleast_1d(well), "well replica", minimum=1)
    raised = finite_array(np.atleast_1d(raised), "raised replica", minimum=1)
    if well.shape != raised.shape:
        raise ValueError(f"{well.size} points of the well replica against {raised.size} raised")
    slope = (raised - well) / step
    if np.any(slope <= 0) or np.any(slope >= 1):
        raise ValueError("the replica's output does not follow its well with a slope between 0 and 1")
    return slope / (1 - slope)


def check_netlist(netlist):
    # A hierarchical extraction would define its own swaref_ptype, which the replica must not take
    if "swaref_ptype" in kit.subcircuit_names(Path(netlist).read_text()):
        raise RuntimeError(f"{netlist} defines swaref_ptype, so the schematic replica cannot be included")


def measure(folder, corner, code, root, netlist, length, tables=TABLES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.corner_header(corner, root, vdd=VDD))
    temps, columns = sweep(folder, header, netlist, root, code, "prediction")
    _, alone = sweep(folder, header, netlist, root, code, "alone")
    _, coupled = sweep(folder, header, netlist, root, code, "coupling")

    process = kit.CORNERS[corner][0]
    table = body_table(process, length, tables)
    forward = columns["vcore"] - columns["vb"]
    c3 = np.array([table.c3(temp, vsg, bias) for temp, vsg, bias
                   in zip(temps, columns["vcore"], forward)])
    prediction = predicted(columns["source"], columns["vb"], c3)

    measured = coupling_c3(coupled["well"], coupled["raised"])
    remeasured = predicted(coupled["source"], coupled["vb"], measured)
    return SimpleNamespace(
        corner=corner, code=code, temps=temps, c3=c3, prediction=prediction, forward=forward,
        vref=columns["vref"], vb=columns["vb"], vcore=columns["vcore"], replica=columns["source"],
        vcore_error=worst(temps, prediction - columns["vcore"]),
        vref_error=worst(temps, prediction - columns["vref"]),
        vreg_shift=worst(temps, columns["vreg"] - alone["vreg"]),
        vcore_shift=worst(temps, columns["vcore"] - alone["vcore"]),
        measured_c3=measured,
        measured_error=worst(temps, remeasured - coupled["vcore"]),
        replica_error=worst(temps, coupled["well"] - coupled["vcore"]),
        vb_shift=worst(temps, coupled["vb"] - columns["vb"]))


# Section

def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(result.temps, result.vb * 1e3, label="VREF,2TN (VB)")
    upper.plot(result.temps, result.replica * 1e3, label="VREF,2TP (replica)")
    upper.plot(result.temps, result.vcore * 1e3, label="VCORE")
    upper.plot(result.temps, result.vref * 1e3, label="VREF")
    upper.plot(result.temps, result.prediction * 1e3, "k--", label="predicted")
    upper.set_ylabel("mV")
    upper.legend(fontsize=8, ncol=2)
    upper.grid(alpha=0.3)
    lower.plot(result.temps, (result.prediction - result.vcore) * 1e3, label="predicted - VCORE")
    lower.plot(result.temps, (result.prediction - result.vref) * 1e3, label="predicted - VREF")
    lower.set_xlabel("temperature (C)")
    lower.set_ylabel("mV")
    lower.legend(fontsize=8)
    lower.grid(alpha=0.3)
    figure.suptitle(f"Prediction sweep, {result.corner}, code {result.code}, 1.8 V "
                    "(extracted core, schematic replica)",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def millivolts(figure):
    value, temp = figure
    return f"{value * 1e3:+.2f} mV at {temp:.0f} C"


def text(results, picture):
    typical = results[0]
    prediction_rows = [
        "| Corner | Code | Predicted - VCORE | Predicted - VREF "
        "| C3 from the tables | VCORE - VB |",
        "|---|---|---|---|---|---|"]
    coupling_rows = [
        "| Corner | C3 measured | Predicted - VCORE, measured C3 "
        "| Replica on VB - VCORE | VB shift | VREG shift | VCORE shift |",
        "|---|---|---|---|---|---|---|"]
    for result in results:
        prediction_rows.append(
            f"| {result.corner} | {result.code} | {millivolts(result.vcore_error)} "
            f"| {millivolts(result.vref_error)} | {result.c3.min():.3f} to {result.c3.max():.3f} "
            f"| {result.forward.min() * 1e3:.0f} to {result.forward.max() * 1e3:.0f} mV |")
        coupling_rows.append(
            f"| {result.corner} | {result.measured_c3.min():.3f} to {result.measured_c3.max():.3f} "
            f"| {millivolts(result.measured_error)} | {millivolts(result.replica_error)} "
            f"| {millivolts(result.vb_shift)} | {millivolts(result.vreg_shift)} "
            f"| {millivolts(result.vcore_shift)} |")

    largest = max(results, key=lambda result: abs(result.vcore_error[0]))
    closest = max(abs(result.measured_error[0]) for result in results)
    ratio = largest.measured_c3.mean() / largest.c3.mean()
    return "\n".join([
        "## Body-bias prediction",
        "",
        "The n-type stage's output VB drives the well of the p-type stage's load, so VCORE "
        "should follow (VREF,2TP + C3 VREF,2TN)/(1 + C3). VREF,2TN is VB, and VREF,2TP is the "
        "output of a replica p-type stage whose well is tied to its own source. The replica is "
        "the schematic of swaref_ptype, fed from the IP's own VREG at the IP's trim code. It "
        "sits beside the whole IP with its extracted core, which is fed through 10 ohm, with the "
        "trim pins through 1 kohm and 5 pF on vref. Temperature is swept from 0 to 70 C in 5 C "
        "steps at 1.8 V. C3 comes from the body-factor tables of `make tables` at the corner's "
        "process and the load's length. It is interpolated in temperature over 0, 27 and 70 C "
        "and in the load's VSG (VCORE), and taken as the secant from the well at the source to "
        "the load's own forward bias (VCORE - VB).",
        "",
        "Each corner runs at its own code from the trim search on the extracted core at 1.8 V, "
        f"and tt also runs at code {TYPICAL_CODE}. The table gives the largest difference over "
        "temperature (the value of largest magnitude, with its sign) and the temperature where it falls.",
        "",
        *prediction_rows,
        "",
        f"![VREF, VCORE, VB, the replica and the prediction at {typical.corner}, code "
        f"{typical.code}, 1.8 V, 0 to 70 C (prediction sweep, extracted core, schematic "
        f"replica)]({picture})",
        "",
        "The tables cover forward bias from 0 to 0.2 V and reference VSG from 0.2 to 0.3 V. "
        "Where the well sits above the source (VCORE - VB below zero) C3 takes the value of "
        "the first 50 mV step, and a VCORE outside 0.2 to 0.3 V takes the nearest reference VSG.",
        "",
        "The tables give the load's C3 at a fixed current. In the stage, VCORE is also M9's "
        "source, and M9's own body effect and DIBL lower its current as VCORE rises, so VCORE "
        "follows the well less than the tables say. A second sweep measures the coupling in "
        "place. Two more replicas have their wells on VB and on VB + 10 mV, and C3 follows "
        "from the slope s of their outputs as s/(1 - s). At "
        f"{largest.corner}, where the difference is largest, the measured C3 is "
        f"{ratio:.2f} times the tables' on average. With the measured C3 in the formula, the "
        f"difference is at most {closest * 1e3:.2f} mV at every corner. The replica on VB "
        "checks the schematic replica against the extracted stage at the same VB and VREG, and "
        "the two wells load VB by the shift given (both against the prediction sweep). The "
        "replica with its well at its source draws current from VREG, which moves VREG and "
        "VCORE by the last two columns (against a sweep without any replica).",
        "",
        *coupling_rows,
        "",
    ])


def summary(result):
    return (f"{result.corner} code {result.code}: "
            f"predicted - VCORE {result.vcore_error[0] * 1e3:.3f} mV at {result.vcore_error[1]:.0f} C, "
            f"predicted - VREF {result.vref_error[0] * 1e3:.3f} mV at {result.vref_error[1]:.0f} C, "
            f"C3 {result.c3.min():.4f} to {result.c3.max():.4f}, "
            f"measured C3 {result.measured_c3.min():.4f} to {result.measured_c3.max():.4f}, "
            f"with measured C3 {result.measured_error[0] * 1e3:.3f} mV at {result.measured_error[1]:.0f} C, "
            f"replica at VB - VCORE {result.replica_error[0] * 1e3:.3f} mV, "
            f"VREG shift {result.vreg_shift[0] * 1e3:.3f} mV, VCORE shift {result.vcore_shift[0] * 1e3:.4f} mV, "
            f"VB shift {result.vb_shift[0] * 1e3:.4f} mV")


def section(context):
    root = Path(context.root)
    work = Path(context.work) / NAME
    netlist = kit.ip_netlist(root, work)
    check_netlist(netlist)
    length = load_length(root / "swaref" / "sizes.toml")
    body_table("tt", length, root / "build" / "tables")

    codes = curves.corner_codes(context)
    points = [("tt", TYPICAL_CODE)]
    points += [(corner, code) for corner, code in codes.items() if (corner, code) != ("tt", TYPICAL_CODE)]
    with ThreadPoolExecutor(max_workers=max(1, int(context.jobs))) as pool:
        results = list(pool.map(
            lambda point: measure(work / f"{point[0]}_code{point[1]}", *point, root, netlist, length,
                                  root / "build" / "tables"), points))

    for result in results:
        print(summary(result), file=sys.stderr)

    out = Path(context.out)
    out.mkdir(parents=True, exist_ok=True)
    picture = "prediction_tt.png"
    plot(results[0], out / picture)
    return text(results, picture)
