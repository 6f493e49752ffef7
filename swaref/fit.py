"""Block runs of the IP and the fit of the Verilog-A model's parameters to them."""

import math
from pathlib import Path

import numpy as np

from swaref.ngspice import SimulationError, read_columns, run

FIXTURE = Path("bench") / "trim_fixture.sp"
MODEL_VDD = 1.8
TEMPS = (0, 70, 10)
WEIGHT_TEMPS = (0, 70, 35)
CODES = tuple(range(8))

# Temperature axis of the model, x = (T - 35) / 35
T_CENTRE = 35.0
T_HALF = 35.0

# Block-run points
PREREG_SUPPLIES = (1.4, 1.6, 1.8, 1.95)
REG_STEP = 0.05
VB_STEPS = (-0.06, -0.02, 0.02, 0.06)
VIN_STEPS = (-0.04, 0.0, 0.04)
BUFFER_SUPPLIES = (1.4, 1.95)
BLOCK_CODE = 3

# M8 is four units of the trim unit's size, and code c selects trim units 1
# to c. Each unit's load comes from its own run, with M9 idle.
LOAD_UNITS = 4.0
UNITS = tuple(range(1, 8))
WEIGHT_FLOOR = 1e-3
LOAD_VB_STEP = 0.06

# A forcing resistor is either a short or an open
SHORT = "1m"
OPEN = "1e18"
METER = "1"
FORCED = {"vreg": "xdut.vreg", "vb": "xdut.vb", "vcore": "xdut.vcore"}

BOLTZMANN_OVER_Q = 8.617333262e-5


def axis(temps):
    return (np.asarray(temps, dtype=float) - T_CENTRE) / T_HALF


def thermal_voltage(temps):
    return BOLTZMANN_OVER_Q * (np.asarray(temps, dtype=float) + 273.15)


def bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def selected(levels):
    """Thermometer decode of three bit levels into the seven unit selections.

    The product form takes levels between 0 and 1 as the model's smooth pins
    give them, and is exact at 0 and 1.
    """
    b0, b1, b2 = levels
    return [1 - (1 - b0) * (1 - b1) * (1 - b2),
            1 - (1 - b1) * (1 - b2),
            1 - (1 - b2) * (1 - b1 * b0),
            b2,
            b2 * (1 - (1 - b1) * (1 - b0)),
            b2 * b1,
            b2 * b1 * b0]


class Deck:
    """An unrolled .control script of DC temperature sweeps, one data file a sweep."""

    def __init__(self, temps=TEMPS):
        self.lines = []
        self.files = []
        self.temps = temps
        self.grids = {}

    def code(self, code, vdd):
        for bit, value in enumerate(bits(code)):
            self.lines.append(f"alter vbit{bit} dc = {value * vdd:g}")

    def force(self, node, vector, step=0.0):
        # alter takes a number, not an expression, so the value is made first
        self.lines += [f"let forced_{node} = ${vector} + {step}",
                       f"alter vforce_{node} dc = $&forced_{node}", f"alter rforce_{node} {SHORT}"]

    def release(self, node):
        self.lines.append(f"alter rforce_{node} {OPEN}")

    def sweep(self, name, probe, temps=None):
        temps = temps or self.temps
        start, stop, step = temps
        self.lines += [f"dc temp {start} {stop} {step}", f"wrdata {name}.txt {probe}"]
        self.files.append(name)
        self.grids[name] = temps

    def grid(self, name):
        return self.grids.get(name, self.temps)

    def load_runs(self, prefix="load", temps=WEIGHT_TEMPS):
        """The current into VCORE at every code with VREG, VB and VCORE forced.

        The forcing source on VCORE feeds M8 and the selected units, less M9's
        current and VCORE's junctions, which no code moves. A second run with
        VB raised scales the loads alone, which separates the two. VREG is
        left at its working value because with VREG at VCORE an unselected
        unit's gate would sit at VSG = 0, where at fs and 0 C it still carries
        a few percent of a selected unit. VREG and VB must already be forced,
        and vcore_forced set.
        """
        self.force("vcore", "vcore_forced")

        # The source's current is solved through the forcing resistor, and at
        # 1 mOhm the rounding of VCORE alone is 0.04 pA, 1% of the load at ss,
        # 0 C. At 1 Ohm the load moves VCORE by nanovolts.
        self.lines.append(f"alter rforce_vcore {METER}")
        for name, step in ((prefix, 0.0), (f"{prefix}_raised", LOAD_VB_STEP)):
            self.force("vb", "vb_forced", step)
            for code in CODES:
                self.code(code, MODEL_VDD)
                self.sweep(f"{name}_{code}", "i(vforce_vcore)", temps)
        self.force("vb", "vb_forced")
        self.release("vcore")

    def at_centre(self, vector, probe):
        # A let vector lives in its plot only, so the value is kept as a variable
        self.lines += [f"dc temp {T_CENTRE} {T_CENTRE} 1", f"let centre = {probe}",
                       f'set {vector} = "$&centre"']


def forcing_lines():
    lines = []
    for node, net in FORCED.items():
        lines += [f"vforce_{node} force_{node} 0 0", f"rforce_{node} force_{node} {net} {OPEN}"]
    return lines


def block_script(temps=TEMPS, whole=True):
    """Block runs, each block alone with its input forced and loaded by its next stage.

    The pre-regulator runs the whole core at four supplies. The n-type stage
    runs with VREG forced, its output on the load's well. The p-type stage runs
    with VREG and VB forced at every code, and the buffer with VCORE forced.
    Each forced value is taken at 35 C from the block before it. The load
    runs give each trim unit's weight. Without whole, only the forced values
    and the load runs are taken, for the short weight bench.
    """
    deck = Deck(temps)
    deck.code(BLOCK_CODE, MODEL_VDD)
    if whole:
        for index, supply in enumerate(PREREG_SUPPLIES):
            deck.lines.append(f"alter vsup dc = {supply}")
            deck.sweep(f"prereg_{index}", "v(xdut.vreg)")
        deck.lines.append(f"alter vsup dc = {MODEL_VDD}")
    deck.at_centre("vreg_forced", "v(xdut.vreg)")

    deck.force("vreg", "vreg_forced")
    if whole:
        deck.sweep("ntype_0", "v(xdut.vb)")
    deck.at_centre("vb_forced", "v(xdut.vb)")
    if whole:
        deck.force("vreg", "vreg_forced", REG_STEP)
        deck.sweep("ntype_1", "v(xdut.vb)")

    deck.force("vreg", "vreg_forced")
    if whole:
        for code in CODES:
            deck.code(code, MODEL_VDD)
            for index, step in enumerate(VB_STEPS):
                deck.force("vb", "vb_forced", step)
                deck.sweep(f"ptype_{code}_{index}", "v(xdut.vcore)")
        deck.code(0, MODEL_VDD)
        deck.force("vb", "vb_forced")
        deck.force("vreg", "vreg_forced", REG_STEP)
        deck.sweep("ptype_reg", "v(xdut.vcore)")
        deck.force("vreg", "vreg_forced")

    deck.force("vb", "vb_forced")
    deck.code(BLOCK_CODE, MODEL_VDD)
    deck.at_centre("vcore_forced", "v(xdut.vcore)")
    deck.load_runs()
    deck.code(BLOCK_CODE, MODEL_VDD)
    if not whole:
        deck.lines += [f'echo "{name} = ${name}"' for name in ("vreg_forced", "vb_forced", "vcore_forced")]
        return deck
    deck.release("vreg")
    deck.release("vb")
    for index, step in enumerate(VIN_STEPS):
        deck.force("vcore", "vcore_forced", step)
        deck.sweep(f"buffer_{index}", "v(vref)")
    deck.force("vcore", "vcore_forced")
    for index, supply in enumerate(BUFFER_SUPPLIES):
        deck.lines.append(f"alter vsup dc = {supply}")
        deck.code(BLOCK_CODE, supply)
        deck.sweep(f"buffer_supply_{index}", "v(vref)")
    deck.lines.append(f"alter vsup dc = {MODEL_VDD}")
    deck.release("vcore")

    deck.lines += [f'echo "{name} = ${name}"' for name in ("vreg_forced", "vb_forced", "vcore_forced")]
    return deck


def ip_deck(title, header, netlist, root, script, levels=()):
    includes = [header, netlist] + [Path(root) / "netlist" / f"{level}.spice" for level in levels]
    lines = [f"* {title}"] + [f".include {path}" for path in includes]
    lines += [".param bit0=0 bit1=0 bit2=0", f".include {Path(root) / FIXTURE}"]
    lines += forcing_lines()
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale"]
    lines += script.lines
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(folder, name, temps):
    path = Path(folder) / f"{name}.txt"
    if not path.is_file():
        raise SimulationError(f"{path}: the run wrote no data")
    rows = []
    for line in path.read_text().splitlines():
        if line.strip():
            try:
                rows.append([float(word) for word in line.split()])
            except ValueError as exc:
                raise SimulationError(f"{path}: unreadable row {line!r}") from exc
    data = np.asarray(rows)
    start, stop, step = temps
    expected = np.arange(start, stop + step / 2, step)
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] != expected.size:
        raise SimulationError(f"{path}: expected {expected.size} rows of temperature and value")
    if not np.allclose(data[:, 0], expected, atol=1e-6):
        raise SimulationError(f"{path}: swept {data[0, 0]:g} to {data[-1, 0]:g} C")
    if not np.all(np.isfinite(data[:, 1])):
        raise SimulationError(f"{path}: holds a value that is not finite")
    return data[:, 1]


def run_blocks(folder, header, netlist, root, levels=(), temps=TEMPS, whole=True):
    """Run the block runs and return their data: sweeps by name and the forced values."""
    folder = Path(folder)
    script = block_script(temps, whole)
    for name in script.files:
        (folder / f"{name}.txt").unlink(missing_ok=True)
    figures = run(ip_deck("swaref block runs", header, netlist, root, script, levels), folder, "blocks")
    data = {name: read_sweep(folder, name, script.grid(name)) for name in script.files}
    for name in ("vreg_forced", "vb_forced", "vcore_forced"):
        if name not in figures:
            raise SimulationError(f"{folder}: the block runs printed no {name}")
        data[name] = figures[name]
    data["temps"] = grid(temps)
    data["load_temps"] = grid(WEIGHT_TEMPS)
    return data


def grid(temps):
    start, stop, step = temps
    return np.arange(start, stop + step / 2, step)


def least_squares(columns, values):
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the fit is singular: too few distinct points")
    return solution


def polynomial(x, degree):
    return [x ** power for power in range(degree + 1)]


def code_log(code, weights):
    """ln(1 + units / 4) of a code, with unit weights as numbers or curves against temperature."""
    added = sum(unit * weight for unit, weight in zip(selected(bits(code)), weights))
    return np.log(1.0 + np.asarray(added) / LOAD_UNITS)


def m8_current(loads, raised):
    """M8's own current at code 0, the forcing current less M9's and the junctions'.

    Raising VB scales every load unit's current by one factor k, which the
    whole trim's current gives, and leaves the junction current alone, so
    M8 = (I(0) - I_raised(0)) / (1 - k).
    """
    loads = {code: np.asarray(values, dtype=float) for code, values in loads.items()}
    raised = {code: np.asarray(values, dtype=float) for code, values in raised.items()}
    trim, trim_raised = loads[7] - loads[0], raised[7] - raised[0]
    if not np.all(np.isfinite(trim)) or np.any(trim == 0):
        raise ValueError("the load run shows no current for the trim units")
    factor = trim_raised / trim
    if np.any(factor <= 0) or np.any(factor >= 0.95):
        raise ValueError(f"raising VB scaled the trim units' current by {factor}, expected well below 1")
    return (loads[0] - raised[0]) / (1 - factor)


def added_units(loads, raised):
    """Units of load that each code adds, 4 (I(c) - I(0)) / I_M8, from the load currents."""
    base = m8_current(loads, raised)
    if not np.all(np.isfinite(base)) or np.any(base == 0):
        raise ValueError("the load run carries no current at code 0")
    return {code: LOAD_UNITS * (np.asarray(loads[code], dtype=float) - loads[0]) / base for code in CODES}


def load_data(data, prefix="load"):
    """The load currents and the raised-VB currents of a run, by code."""
    return ({code: data[f"{prefix}_{code}"] for code in CODES},
            {code: data[f"{prefix}_raised_{code}"] for code in CODES})


def fit_weights(temps, loads, raised):
    """Each unit's weight and its drift against temperature from the load currents.

    Unit k's weight is the load that code k adds beyond code k - 1, in units
    of M8's mean unit. A unit's threshold offset scales its current by
    exp(-dVTH / n VT), so the weight carries an exponential slope against
    temperature. A unit that adds nothing is held at a small floor so that
    its logarithm exists.
    """
    x = axis(temps)
    added = added_units(loads, raised)
    params = {}
    for unit in UNITS:
        weight = np.maximum(added[unit] - added[unit - 1], WEIGHT_FLOOR)
        level, tilt = least_squares(polynomial(x, 1), np.log(weight))
        params[f"weight_{unit}"] = math.exp(level)
        params[f"weight_tc_{unit}"] = tilt
    return {name: float(value) for name, value in params.items()}


def weight_curves(temps, params):
    x = axis(temps)
    return [params[f"weight_{unit}"] * np.exp(params[f"weight_tc_{unit}"] * x) for unit in UNITS]


def fit_trim(temps, drops, weights):
    """Slope and bend of the trim from the drop of VREF,2TP at each code, the weights held.

    drops[code] holds VREF,2TP at code 0 minus that at the code, against
    temperature. The drop is VT (slope L + bend L^2) with L = ln(1 + units / 4),
    and the units come from the load runs, so the fit is linear.
    """
    x = axis(temps)
    vt = thermal_voltage(temps)
    curves = weight_curves(temps, weights)
    columns, values = [[], [], []], []
    for code in CODES[1:]:
        log = code_log(code, curves)
        columns[0].append(vt * log)
        columns[1].append(vt * x * log)
        columns[2].append(vt * log * log)
        values.append(drops[code])
    solution = least_squares([np.concatenate(c) for c in columns], np.concatenate(values))
    return dict(zip(("trim_slope_0", "trim_slope_1", "trim_bend"), (float(v) for v in solution)))


def fit_ptype(data):
    """VREF,2TP, C3 and the trim from the p-type runs with VREG and VB forced.

    Each run gives VCORE against VB. With u = VCORE - VB the stage follows
    VCORE = VREF,2TP - C3 u - c3_bend u^2, so at each temperature and code a
    linear fit of the four VB points gives VREF,2TP, C3 and the bend.
    """
    temps = data["temps"]
    x = axis(temps)
    points = len(VB_STEPS)
    c3 = np.zeros((len(CODES), temps.size))
    bend = np.zeros_like(c3)
    for code in CODES:
        for index in range(temps.size):
            vb = np.array([data["vb_forced"] + step for step in VB_STEPS])
            vcore = np.array([data[f"ptype_{code}_{k}"][index] for k in range(points)])
            gap = vcore - vb
            _, c3[code, index], bend[code, index] = least_squares(
                [np.ones(points), -gap, -gap * gap], vcore)
    c3_0, c3_1 = least_squares(polynomial(x, 1), c3.mean(axis=0))
    c3_bend = float(bend.mean())
    coupling = c3_0 + c3_1 * x

    def replica(vcore, vb):
        gap = vcore - vb
        return vcore + coupling * gap + c3_bend * gap * gap

    vp = {code: np.mean([replica(data[f"ptype_{code}_{k}"], data["vb_forced"] + step)
                         for k, step in enumerate(VB_STEPS)], axis=0) for code in CODES}
    # The short weight run has three temperatures, too few for the full curve
    degree = min(4, temps.size - 1)
    params = {f"vp_{k}": value for k, value in enumerate(least_squares(polynomial(x, degree), vp[0]))}
    moved = replica(data["ptype_reg"], data["vb_forced"])
    params.update(zip(("vp_reg_0", "vp_reg_1"), least_squares(polynomial(x, 1), (moved - vp[0]) / REG_STEP)))
    params.update(fit_weights(data["load_temps"], *load_data(data)))
    params.update(fit_trim(temps, {code: vp[0] - vp[code] for code in CODES}, params))
    params.update(c3_0=c3_0, c3_1=c3_1, c3_bend=c3_bend)
    return params, vp


def fit(data):
    """The model's parameters from the block runs."""
    temps = data["temps"]
    x = axis(temps)
    n = temps.size
    params = {"tcentre": T_CENTRE, "thalf": T_HALF, "vdd0": MODEL_VDD, "load_units": LOAD_UNITS,
              "vreg_forced": data["vreg_forced"], "vb_forced": data["vb_forced"],
              "vcore_forced": data["vcore_forced"]}

    # Pre-regulator against temperature and supply
    columns = [np.tile(c, len(PREREG_SUPPLIES)) for c in polynomial(x, 3)]
    moved = np.repeat(np.array(PREREG_SUPPLIES) - MODEL_VDD, n)
    columns += [moved, moved * np.tile(x, len(PREREG_SUPPLIES))]
    values = np.concatenate([data[f"prereg_{k}"] for k in range(len(PREREG_SUPPLIES))])
    names = ["vreg_0", "vreg_1", "vreg_2", "vreg_3", "vreg_line_0", "vreg_line_1"]
    params.update(zip(names, least_squares(columns, values)))

    # n-type stage against temperature and VREG
    params.update({f"vb_{k}": value for k, value in enumerate(least_squares(polynomial(x, 4), data["ntype_0"]))})
    params.update(zip(("vb_reg_0", "vb_reg_1"),
                      least_squares(polynomial(x, 1), (data["ntype_1"] - data["ntype_0"]) / REG_STEP)))

    # p-type stage
    ptype, _ = fit_ptype(data)
    params.update(ptype)

    # Buffer error against temperature, input and supply
    columns, values = [[] for _ in range(9)], []
    runs = [(data["vcore_forced"] + step, MODEL_VDD, data[f"buffer_{k}"]) for k, step in enumerate(VIN_STEPS)]
    runs += [(data["vcore_forced"], supply, data[f"buffer_supply_{k}"]) for k, supply in enumerate(BUFFER_SUPPLIES)]
    for vin, supply, vref in runs:
        moved = vin - data["vcore_forced"]
        line = supply - MODEL_VDD
        for column, value in zip(columns, [1, x, x ** 2, x ** 3, moved, moved * x, moved ** 2, line, line * x]):
            column.append(np.broadcast_to(value, x.shape))
        values.append(vref - vin)
    names = ["err_00", "err_10", "err_20", "err_30", "err_01", "err_11", "err_02", "err_line_0", "err_line_1"]
    params.update(zip(names, least_squares([np.concatenate(c) for c in columns], np.concatenate(values))))
    return {name: float(value) for name, value in params.items()}


def weight_error_pct(params):
    """Largest error, in %, of a fitted unit weight against one M8 unit or of a code's load against its units."""
    weights = [params[f"weight_{unit}"] for unit in UNITS]
    errors = [abs(weight - 1) for weight in weights]
    errors += [abs(sum(weights[:code]) / code - 1) for code in UNITS]
    return max(errors) * 100


# Kept with the fit for the mismatch terms, but not a parameter of the model
FIT_ONLY = ("vb_forced",)


def model_card(params, name="swaref_fit"):
    lines = [f".model {name} swaref_model"]
    lines += [f"+ {key}={value:.12g}" for key, value in sorted(params.items()) if key not in FIT_ONLY]
    return "\n".join(lines) + "\n"


# Mismatch terms: a short run of every block at three temperatures, with the
# inputs forced at the nominal run's values, so that a sample's terms are the
# difference of its short fit from the same short fit without mismatch
TERM_TEMPS = (0, 70, 35)
TERM_DEGREE = 2


def terms_script(forced, temps=TERM_TEMPS):
    deck = Deck(temps)
    for name in ("vreg_forced", "vb_forced", "vcore_forced"):
        deck.lines.append(f'set {name} = "{forced[name]:.9g}"')
    deck.code(0, MODEL_VDD)
    deck.sweep("terms_prereg", "v(xdut.vreg)")
    deck.force("vreg", "vreg_forced")
    deck.sweep("terms_ntype", "v(xdut.vb)")
    deck.force("vb", "vb_forced")
    for code in CODES:
        deck.code(code, MODEL_VDD)
        deck.sweep(f"terms_ptype_{code}", "v(xdut.vcore)")
    deck.load_runs("terms_load", temps)
    deck.release("vreg")
    deck.release("vb")
    deck.force("vcore", "vcore_forced")
    deck.sweep("terms_buffer", "v(vref)")
    deck.lines.append('echo "sweeps = 1"')
    return deck


def run_terms(folder, header, netlist, root, forced, levels=(), name="terms"):
    folder = Path(folder)
    script = terms_script(forced)
    for sweep in script.files:
        (folder / f"{sweep}.txt").unlink(missing_ok=True)
    run(ip_deck("swaref mismatch terms", header, netlist, root, script, levels), folder, name)
    data = {sweep: read_sweep(folder, sweep, script.grid(sweep)) for sweep in script.files}
    data["temps"] = grid(script.temps)
    return data


def fit_terms(data, params):
    """The low-order parameters that a short run fixes, with C3 taken from params."""
    temps = data["temps"]
    x = axis(temps)
    curve = polynomial(x, TERM_DEGREE)
    coupling = params["c3_0"] + params["c3_1"] * x

    def replica(vcore):
        gap = vcore - params["vb_forced"]
        return vcore + coupling * gap + params["c3_bend"] * gap * gap

    terms = {}
    for prefix, values in (("vreg", data["terms_prereg"]), ("vb", data["terms_ntype"]),
                           ("vp", replica(data["terms_ptype_0"]))):
        terms.update({f"{prefix}_{k}": value for k, value in enumerate(least_squares(curve, values))})
    error = data["terms_buffer"] - params["vcore_forced"]
    terms.update({f"err_{k}0": value for k, value in enumerate(least_squares(curve, error))})
    drops = {code: replica(data["terms_ptype_0"]) - replica(data[f"terms_ptype_{code}"]) for code in CODES}
    terms.update(fit_weights(temps, *load_data(data, "terms_load")))
    terms.update(fit_trim(temps, drops, terms))
    return {name: float(value) for name, value in terms.items()}


def with_terms(params, sample, nominal):
    """params moved by a sample's terms less the nominal run's."""
    moved = dict(params)
    for name, value in sample.items():
        moved[name] = params[name] + value - nominal[name]
    return moved
