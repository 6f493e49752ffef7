"""Transistor-level curves and tables of the datasheet, from runs on the extracted core."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from swaref import kit, trim
from swaref.measure import finite_array, line_sensitivity_ppm_per_v, settling_time, step_figures
from swaref.ngspice import read_columns, run

FORWARD_LIMIT_MV = 150.0
FORWARD_SWEEP = (0, 70, 1)
LINE_TEMPS = (27, 70)
CURRENT_TEMPS = (0, 27, 70)
TRIM_VDD = 1.8
PSRR_AT_HZ = 100.0
LOAD_STEP_V = 1e-3

# Load currents from 1 fA to 100 nA, ten a decade
LOAD_CURRENTS = [10 ** (exponent / 10) for exponent in range(-150, -69)]

# Plot size: 6 in wide at 100 dpi keeps every PNG well under 60 kB
FIGURE_WIDTH = 6.0
DPI = 100

WELLS = Path(__file__).resolve().parents[1] / "bench" / "deep_wells.sp"
NODESET = ".nodeset v(xdut.vreg)=0.5 v(xdut.vb)=0.2 v(xdut.vcore)=0.2 v(vref)=0.2"

EXTRACTED = "extracted core, schematic buffer"


# Runs

def parallel(context, function, items):
    """function(item) for every item, at most context.jobs at once, in order."""
    items = list(items)
    with ThreadPoolExecutor(max_workers=max(1, int(context.jobs))) as pool:
        return list(pool.map(function, items))


def ip_netlist(context, name):
    return kit.ip_netlist(context.root, context.work / name)


def bits(code):
    if type(code) is not int or not 0 <= code <= 7:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to 7")
    return [(code >> k) & 1 for k in range(3)]


def fixture(code, supply="{vdd}"):
    """Source, trim pins and load around the IP, as the sign-off benches set them."""
    lines = [f"vsup vsup 0 {supply}", "rsup vsup vdd 10", "",
             "* Trim pins follow the supply, as the fuse register's outputs do"]
    for k, bit in enumerate(bits(code)):
        lines += [f"ebit{k} drive{k} 0 vsup 0 {bit}", f"rtrim{k} drive{k} trim{k} 1k"]
    lines += ["", "cload vref 0 5p", "xdut vdd vref trim0 trim1 trim2 0 swaref", f".include {WELLS}", NODESET]
    return "\n".join(lines)


def compose(title, header, netlist, body, control):
    lines = [f"* swaref datasheet, {title}", header.rstrip(), f".include {netlist}", "", body.rstrip(), "",
             ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_trace(path, names, minimum=2):
    scale, columns = read_columns(path, names)
    return (finite_array(scale, f"{Path(path).name} scale", minimum),
            {name: finite_array(columns[name], f"{Path(path).name} {name}", minimum) for name in names})


def trace(folder, kind, title, header, netlist, body, analysis, probes, names, minimum, counted="v(vref)"):
    """One deck in folder: the analysis, its probes written to kind.txt, read back as scale and columns."""
    data = folder / f"{kind}.txt"
    data.unlink(missing_ok=True)
    control = [*analysis, f"wrdata {data.name} {probes}", f"let points = length({counted})", "print points"]
    run(compose(title, header, netlist, body, control), folder, kind)
    return read_trace(data, names, minimum)


# Trim codes

def trim_folder(context, kind, corner):
    """The run folder work/kind/corner, with the corner's header at the trim rows' 1.8 V in it."""
    folder = context.work / kind / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.corner_header(corner, context.root, vdd=TRIM_VDD))
    return folder, header


def trim_searches(context):
    """Each corner's trim search on the extracted core at 1.8 V, kept in context.trim."""
    if context.trim:
        return context.trim
    netlist = ip_netlist(context, "codes")

    def search(corner):
        return trim.search(*trim_folder(context, "codes", corner), netlist, context.root)

    found = parallel(context, search, kit.CORNERS)
    context.trim.update(zip(kit.CORNERS, found))
    return context.trim


def corner_codes(context):
    return {corner: figures["code"] for corner, figures in trim_searches(context).items()}


# Measurements

def load_threshold(currents, vrefs, step=LOAD_STEP_V):
    """The load current at which VREF has moved by step from its unloaded value.

    currents start at 0 and rise; the crossing is interpolated on a log scale
    of current between the last point inside and the first point outside.
    """
    currents = finite_array(currents, "currents", 3)
    vrefs = finite_array(vrefs, "vrefs", 3)
    if currents.size != vrefs.size:
        raise ValueError(f"{currents.size} currents against {vrefs.size} values")
    if currents[0] != 0 or np.any(np.diff(currents) <= 0):
        raise ValueError("currents must start at 0 and rise")
    if step <= 0:
        raise ValueError("step must be positive")
    moved = np.abs(vrefs - vrefs[0])
    beyond = np.flatnonzero(moved >= step)
    if beyond.size == 0:
        raise ValueError(f"VREF moves by at most {moved.max() * 1e3:.3g} mV, "
                         f"never by {step * 1e3:g} mV, up to {currents[-1]:g} A")
    first = beyond[0]
    if first == 1:
        raise ValueError(f"VREF moves by {step * 1e3:g} mV at the smallest load of {currents[1]:g} A")
    low, high = math.log(currents[first - 1]), math.log(currents[first])
    fraction = (step - moved[first - 1]) / (moved[first] - moved[first - 1])
    return float(math.exp(low + fraction * (high - low)))


def value_at(frequencies, values, frequency):
    """values at frequency, interpolated on a log scale of frequency."""
    frequencies = finite_array(frequencies, "frequencies", 2)
    values = finite_array(values, "values", 2)
    if frequencies.size != values.size:
        raise ValueError(f"{frequencies.size} frequencies against {values.size} values")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if not frequencies[0] * (1 - 1e-9) <= frequency <= frequencies[-1] * (1 + 1e-9):
        raise ValueError(f"{frequency:g} Hz lies outside {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    return float(np.interp(math.log(frequency), np.log(frequencies), values))


def unity_gain(frequencies, gain_db, phase_deg):
    """Unity-gain frequency and phase margin of a loop gain.

    The phase is that of the loop gain T itself, 0 degrees at low frequency
    for negative feedback, so the margin is 180 degrees plus the phase where
    |T| first falls through 0 dB.
    """
    frequencies = finite_array(frequencies, "frequencies", 2)
    gain_db = finite_array(gain_db, "gain", 2)
    phase_deg = finite_array(phase_deg, "phase", 2)
    if not frequencies.size == gain_db.size == phase_deg.size:
        raise ValueError("frequencies, gain and phase differ in length")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if gain_db[0] <= 0:
        raise ValueError(f"loop gain of {gain_db[0]:.3g} dB at {frequencies[0]:g} Hz, no crossing to measure")
    falling = np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))
    if falling.size == 0:
        raise ValueError(f"the loop gain never falls through 0 dB up to {frequencies[-1]:g} Hz")
    k = falling[0]
    fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    logf = math.log(frequencies[k]) + fraction * math.log(frequencies[k + 1] / frequencies[k])
    phase = phase_deg[k] + fraction * (phase_deg[k + 1] - phase_deg[k])
    return float(math.exp(logf)), float(180.0 + phase)


def mean_over(times, values, start, stop):
    """Time average of a trace from start to stop, trapezoidal."""
    times = finite_array(times, "times", 2)
    values = finite_array(values, "values", 2)
    if times.size != values.size:
        raise ValueError(f"{times.size} times against {values.size} values")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times: not strictly increasing")
    if not times[0] <= start < stop <= times[-1] * (1 + 1e-9):
        raise ValueError(f"window {start:g} to {stop:g} lies outside the trace, {times[0]:g} to {times[-1]:g}")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    trace = np.interp(grid, times, values)
    return float(np.sum((trace[1:] + trace[:-1]) / 2 * np.diff(grid)) / (stop - start))


def settled_current(times, currents, start, stop, tolerance=0.02):
    """Mean current from start to stop, which must agree between both halves of the window."""
    middle = (start + stop) / 2
    early, late = mean_over(times, currents, start, middle), mean_over(times, currents, middle, stop)
    whole = mean_over(times, currents, start, stop)
    if whole == 0 or abs(late - early) > tolerance * abs(whole):
        raise ValueError(f"current {early:.4g} A in the first half of the window and {late:.4g} A "
                         f"in the second, not settled")
    return whole


def parse_where(where):
    """The corner and the at-values of a values.csv where field, such as 'fs_cold temp=0 vdd=1.4'."""
    words = str(where).split()
    if not words or words[0] not in kit.CORNERS:
        raise ValueError(f"where {where!r} does not start with a sign-off corner")
    at = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        try:
            at[name] = float(value)
        except ValueError:
            equals = ""
        if not equals or name not in ("temp", "vdd"):
            raise ValueError(f"where {where!r}: cannot read {word!r}")
    return words[0], at


def worst_point(values, row):
    """The corner and at-values where a row's figure is largest, with the figure."""
    points = [entry for entry in values if entry.get("row") == row]
    if not points:
        raise ValueError(f"sign-off values hold no row {row}")
    figures = [float(entry["value"]) for entry in points]
    if not all(math.isfinite(figure) for figure in figures):
        raise ValueError(f"row {row} holds a value that is not finite")
    largest = max(range(len(points)), key=lambda k: figures[k])
    corner, at = parse_where(points[largest]["where"])
    return corner, at, figures[largest]


# Plots

def figure(height=3.6, rows=1, sharex=True):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot.subplots(rows, 1, figsize=(FIGURE_WIDTH, height), dpi=DPI, squeeze=False,
                           sharex=sharex, constrained_layout=True)


def save(context, plot, name):
    """Write a plot as a PNG of at most 256 colours, which keeps it near a third of its size."""
    import io
    from matplotlib import pyplot
    from PIL import Image
    context.out.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    plot.savefig(buffer, dpi=DPI, format="png")
    pyplot.close(plot)
    buffer.seek(0)
    with Image.open(buffer) as picture:
        picture.convert("RGB").quantize(colors=256).save(context.out / name, optimize=True)
    return name


def image(caption, name):
    return f"![{caption}]({name})"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# DC load on VREF

def load_sweep(context, netlist, corner, code, sign):
    """VREF against a DC current drawn from (sign 1) or pushed into (sign -1) the output."""
    header = kit.corner_header(corner, context.root)
    body = fixture(code) + "\niload vref 0 dc 0"
    control = ["op", "let vref_0 = v(vref)", "print vref_0"]
    for k, current in enumerate(LOAD_CURRENTS, start=1):
        control += [f"alter iload dc={sign * current:.6e}", "op", f"let vref_{k} = v(vref)", f"print vref_{k}"]
    name = "source" if sign > 0 else "sink"
    figures = run(compose(f"DC load, {name}, {corner}", header, netlist, body, control),
                  context.work / "load" / f"{corner}_{name}", "load")
    vrefs = [figures.get(f"vref_{k}", math.nan) for k in range(len(LOAD_CURRENTS) + 1)]
    return vrefs[0], load_threshold([0.0] + LOAD_CURRENTS, vrefs)


def load_table(context, corners=("tt", "ss_cold")):
    """VREF and the DC load current that moves it by 1 mV, sourced and sunk, at each corner."""
    codes = corner_codes(context)
    netlist = ip_netlist(context, "load")
    jobs = [(corner, sign) for corner in corners for sign in (1, -1)]
    found = parallel(context, lambda job: load_sweep(context, netlist, job[0], codes[job[0]], job[1]), jobs)
    result = {}
    for (corner, sign), (vref, current) in zip(jobs, found):
        entry = result.setdefault(corner, {"code": codes[corner], "vref_mv": vref * 1e3})
        entry["source_a" if sign > 0 else "sink_a"] = current
    return result


# Load forward bias

def well_forward(context):
    searches = trim_searches(context)
    netlist = ip_netlist(context, "well_forward")

    def sweep(corner):
        folder, header = trim_folder(context, "well_forward", corner)
        return trim.sweep_code(folder, header, netlist, context.root, searches[corner]["code"],
                               FORWARD_SWEEP, "forward", levels=[])

    curves = dict(zip(kit.CORNERS, parallel(context, sweep, kit.CORNERS)))

    plot, axes = figure()
    axis = axes[0][0]
    rows = []
    for corner, (temps, columns) in curves.items():
        forward = (columns["vcore"] - columns["vb"]) * 1e3
        axis.plot(temps, forward, label=f"{corner}, code {searches[corner]['code']}")
        rows.append([corner, searches[corner]["code"], f"{searches[corner]['tc_ppm']:.1f}",
                     f"{forward.max():.1f}", f"{temps[forward.argmax()]:.0f}",
                     f"{FORWARD_LIMIT_MV - forward.max():.1f}"])
    axis.axhline(FORWARD_LIMIT_MV, color="red", linestyle="--", label="limit, 150 mV")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VCORE - VB (mV)")
    axis.grid(True, alpha=0.3)
    axis.set_ylim(top=FORWARD_LIMIT_MV + 80)
    axis.legend(fontsize=7, ncol=3, loc="upper center")
    name = save(context, plot, "well_forward.png")

    text = [
        "## Load forward bias",
        "",
        "The load's n-well sits at VB and its source at VCORE, so VCORE - VB is the forward bias of "
        "the load's source-to-well junction. The specification allows at most 150 mV up to 70 C. "
        "Each corner runs at 1.8 V at the code that the project's trim search picks on the extracted "
        "core, and that code is used at that corner in every later run of this datasheet.",
        "",
        table(["Corner", "Code", "TC after trim (ppm/C)", "Largest VCORE - VB (mV)", "at (C)", "Margin (mV)"], rows),
        "",
        "The TC is the search's box TC over 0 to 70 C in 5 C steps. The forward bias comes from a "
        "sweep in 1 C steps at the same code (datasheet runs codes and well_forward, extracted core). "
        "A negative value is a reverse bias.",
        "",
        image("VCORE - VB against temperature at 1.8 V, each corner at its own code "
              f"(datasheet run well_forward, {EXTRACTED})", name),
    ]
    return "\n".join(text)


# Line sensitivity

def line(context):
    codes = corner_codes(context)
    netlist = ip_netlist(context, "line")
    jobs = [(corner, temp) for corner in kit.CORNERS for temp in LINE_TEMPS]

    def sweep(job):
        corner, temp = job
        return trace(context.work / "line" / f"{corner}_{temp}", "line", f"line sensitivity, {corner}, {temp} C",
                     kit.corner_header(corner, context.root, temp=temp), netlist, fixture(codes[corner]),
                     ["dc vsup 1.4 1.9501 0.025"], "v(vref) v(xdut.vreg)", ["vref", "vreg"], 12)

    curves = dict(zip(jobs, parallel(context, sweep, jobs)))

    plot, axes = figure()
    axis = axes[0][0]
    rows = []
    for (corner, temp), (supplies, columns) in curves.items():
        vref = columns["vref"]
        at_18 = float(np.interp(1.8, supplies, vref))
        ppm = line_sensitivity_ppm_per_v(supplies, vref)
        style = "-" if temp == LINE_TEMPS[0] else "--"
        color = f"C{list(kit.CORNERS).index(corner)}"
        axis.plot(supplies, (vref - at_18) * 1e6, style, color=color, label=f"{corner}, {temp} C")
        rows.append([corner, codes[corner], temp, f"{at_18 * 1e3:.2f}", f"{ppm:.0f}",
                     f"{(columns['vreg'].max() - columns['vreg'].min()) * 1e3:.2f}"])
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("VREF - VREF at 1.8 V (uV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    name = save(context, plot, "line.png")

    text = [
        "## Line sensitivity",
        "",
        "VREF is swept against the supply from 1.4 to 1.95 V in 25 mV steps at 27 and 70 C, each corner "
        "at its own code. Line sensitivity is (max - min) / (mean x 0.55 V), and the specification "
        "allows at most 1000 ppm/V. Steps of a few microvolts in the curves are the simulator's "
        "tolerance (reltol of 1e-5).",
        "",
        table(["Corner", "Code", "Temperature (C)", "VREF at 1.8 V (mV)", "Line sensitivity (ppm/V)",
               "VREG movement (mV)"], rows),
        "",
        image(f"VREF against VDD at 27 C (solid) and 70 C (dashed), moved to its value at 1.8 V "
              f"(datasheet run line, {EXTRACTED})", name),
    ]
    return "\n".join(text)


# Start-up

STARTUP_NODES = ("vsup", "vreg", "vb", "vcore", "vref")
STARTUP_PROBES = "v(vsup) v(xdut.vreg) v(xdut.vb) v(xdut.vcore) v(vref)"


def startup(context):
    corner, at, signoff_ms = worst_point(context.values, "startup")
    temp, vdd = at.get("temp"), at.get("vdd")
    if temp is None or vdd is None:
        raise ValueError(f"startup row at {corner} {at} names no temperature or supply")
    code = corner_codes(context)[corner]
    netlist = ip_netlist(context, "startup")
    folder = context.work / "startup"
    for name in ("final.txt", "startup.txt"):
        (folder / name).unlink(missing_ok=True)
    header = kit.corner_header(corner, context.root, vdd=vdd, temp=temp)
    control = ["op", f"wrdata final.txt {STARTUP_PROBES}", "", "tran 20u 40m", f"wrdata startup.txt {STARTUP_PROBES}",
               "let points = length(v(vref))", "print points"]
    run(compose(f"start-up, {corner}, {temp:g} C, {vdd:g} V", header, netlist,
                fixture(code, "dc {vdd} pwl(0 0 10u {vdd})"), control), folder, "startup")
    _, finals = read_trace(folder / "final.txt", STARTUP_NODES, 1)
    times, traces = read_trace(folder / "startup.txt", STARTUP_NODES, 100)
    final = finals["vref"][0]
    settle_ms = settling_time(times, traces["vref"], final) * 1e3

    plot, axes = figure(5.0, 2, sharex=False)
    top, bottom = axes[0][0], axes[1][0]
    labels = {"vsup": "VDD", "vreg": "VREG", "vb": "VB", "vcore": "VCORE", "vref": "VREF"}
    for node in STARTUP_NODES:
        top.semilogx(times * 1e3, traces[node], "--" if node == "vcore" else "-", label=labels[node])
    top.set_xlim(1e-3, times[-1] * 1e3)
    top.set_xlabel("time after the ramp starts (ms)")
    top.set_ylabel("voltage (V)")
    top.legend(fontsize=7, ncol=5)
    top.grid(True, alpha=0.3)
    bottom.plot(times * 1e3, traces["vref"] * 1e3, color="C4", label="VREF")
    for edge in (0.99, 1.01):
        bottom.axhline(final * edge * 1e3, color="red", linestyle="--", linewidth=0.8)
    bottom.axvline(settle_ms, color="gray", linestyle=":", label=f"within 1% at {settle_ms:.1f} ms")
    bottom.set_ylim(final * 0.9e3, final * 1.05e3)
    bottom.set_xlabel("time after the ramp starts (ms)")
    bottom.set_ylabel("VREF (mV)")
    bottom.legend(fontsize=7)
    bottom.grid(True, alpha=0.3)
    name = save(context, plot, "startup.png")

    text = [
        "## Start-up",
        "",
        f"Start-up is slowest at {corner} and {temp:g} C, where sign-off's startup row reads "
        f"{signoff_ms:.1f} ms after a 10 us ramp to {vdd:g} V. The datasheet repeats that ramp with the "
        f"trim pins rising with the supply at the corner's own code {code}. VREF settles to "
        f"{final * 1e3:.1f} mV and stays within 1% of it from {settle_ms:.1f} ms on, against the "
        "specification's 25 ms. The final values come from an operating point at the same conditions.",
        "",
        image(f"Start-up at {corner}, {temp:g} C, {vdd:g} V, code {code}, with the 1% band around VREF's final "
              f"value (datasheet run startup, {EXTRACTED})", name),
    ]
    return "\n".join(text)


# Supply steps

STEP_PROBES = "v(vsup) v(vref) v(xdut.vcore) v(xdut.vreg) v(xdut.xbuffer.tail) v(xdut.kick)"
STEP_NODES = ("vsup", "vref", "vcore", "vreg", "tail", "kick")
STEP_START = 1e-3
STEP_LIMIT_PCT = 1.0


def step_run(context, netlist, kind, corner, temp, code):
    start, end = (1.95, 1.4) if kind == "drop" else (1.4, 1.95)
    header = kit.corner_header(corner, context.root, vdd=end, temp=temp)
    supply = f"dc {start} pwl(0 {start} 1m {start} 1.01m {{vdd}})"
    times, traces = trace(context.work / "steps" / kind, "step", f"supply {kind}, {corner}, {temp:g} C", header,
                          netlist, fixture(code, supply), ["tran 20u 31.01m"], STEP_PROBES, STEP_NODES, 100)
    return times, traces, step_figures(times, traces)


def steps(context):
    codes = corner_codes(context)
    netlist = ip_netlist(context, "steps")
    jobs = []
    for kind, row in (("drop", "supply_step"), ("rise", "supply_rise")):
        corner, at, signoff_pct = worst_point(context.values, row)
        if "temp" not in at:
            raise ValueError(f"{row} row at {corner} names no temperature")
        jobs.append((kind, row, corner, at["temp"], signoff_pct))
    found = parallel(context, lambda job: step_run(context, netlist, job[0], job[2], job[3], codes[job[2]]), jobs)

    plot, axes = figure(4.2, 2)
    rows = []
    misses = []
    for axis, job, (times, traces, figures) in zip((axes[0][0], axes[1][0]), jobs, found):
        kind, row, corner, temp, signoff_pct = job
        final = traces["vref"][-1]
        axis.plot((times - STEP_START) * 1e3, (traces["vref"] / final - 1) * 100, label=f"{kind}, {corner}, {temp:g} C")
        for edge in (-1, 1):
            axis.axhline(edge, color="red", linestyle="--", linewidth=0.8)
        axis.set_ylabel("VREF change (%)")
        axis.legend(fontsize=7, loc="lower right")
        axis.grid(True, alpha=0.3)
        rows.append([kind, corner, f"{temp:g} C", codes[corner], f"{figures['step_dev_pct']:.3f}",
                     f"{signoff_pct:.3f}", f"{figures['vreg_dev_mv']:.1f}", f"{figures['kick_mv']:.2f}"])
        if figures["step_dev_pct"] > STEP_LIMIT_PCT:
            misses.append(f"the {kind} at code {codes[corner]}")
    axes[1][0].set_xlabel("time after the step starts (ms)")
    name = save(context, plot, "steps.png")

    text = [
        "## Supply steps",
        "",
        "The supply falls from 1.95 to 1.4 V, or rises from 1.4 to 1.95 V, in 10 us, with the trim pins "
        "following it. Each step is run at the corner and temperature where its sign-off row is worst, at "
        "that corner's own code. The excursion is the largest distance of VREF from its value before the "
        f"step, within 30 ms of the edge, and the project holds it to {STEP_LIMIT_PCT:g}%. The plot gives "
        "VREF in percent of its final value.",
        "",
        table(["Step", "Corner", "Temperature", "Code", "Excursion (%)", "Sign-off row (%)",
               "VREG movement (mV)", "Kick node peak (mV)"], rows),
        "",
        step_misses(misses) + "These runs use the buffer's schematic, and on the drawn IP the drop reads "
        "2.03% at fs_cold and 0 C (pending).",
        "",
        "The sign-off rows run at code 4, with only trim bit 2 following the supply.",
        "",
        image(f"VREF through a 10 us supply drop (top) and rise (bottom), in percent of its final value "
              f"(datasheet run steps, {EXTRACTED})", name),
    ]
    return "\n".join(text)


def step_misses(misses):
    """The sentence that names the datasheet's steps over the project's limit, or nothing."""
    if not misses:
        return ""
    names = " and ".join(misses)
    return f"{names[0].upper()}{names[1:]} {'misses' if len(misses) == 1 else 'miss'} the {STEP_LIMIT_PCT:g}%. "


# Supply rejection

def psrr(context):
    codes = corner_codes(context)
    netlist = ip_netlist(context, "psrr")

    def sweep(corner):
        frequencies, columns = trace(context.work / "psrr" / corner, "psrr", f"supply rejection, {corner}",
                                     kit.corner_header(corner, context.root), netlist,
                                     fixture(codes[corner], "dc {vdd} ac 1"),
                                     ["ac dec 20 1 100k", "let rejection = -db(v(vref))"], "rejection",
                                     ["rejection"], 50, counted="rejection")
        return frequencies, columns["rejection"]

    curves = dict(zip(kit.CORNERS, parallel(context, sweep, kit.CORNERS)))

    plot, axes = figure()
    axis = axes[0][0]
    rows = []
    for corner, (frequencies, rejection) in curves.items():
        at_100 = value_at(frequencies, rejection, PSRR_AT_HZ)
        line_plot = axis.semilogx(frequencies, rejection, label=corner_label(corner))
        axis.plot([PSRR_AT_HZ], [at_100], "o", color=line_plot[0].get_color(), markersize=4)
        rows.append([corner, codes[corner], corner_conditions(corner), f"{at_100:.1f}",
                     f"{value_at(frequencies, rejection, 1.0):.1f}", f"{value_at(frequencies, rejection, 1e4):.1f}"])
    axis.axvline(PSRR_AT_HZ, color="gray", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    name = save(context, plot, "psrr.png")

    text = [
        "## Supply rejection",
        "",
        "PSRR is the ratio of a small supply signal at the source (before the 10 ohm feed) to the signal "
        "at VREF into 5 pF. Each corner runs at its own supply, temperature and code. The specification's "
        "stretch row asks for 40 dB at 100 Hz.",
        "",
        "These figures use the buffer's schematic. The drawn buffer gives a lower PSRR, which has not been "
        "run on the whole IP's extraction.",
        "",
        table(["Corner", "Code", "Conditions", "PSRR at 100 Hz (dB)", "at 1 Hz (dB)", "at 10 kHz (dB)"], rows),
        "",
        image(f"PSRR against frequency, 100 Hz marked (datasheet run psrr, {EXTRACTED})", name),
    ]
    return "\n".join(text)


def corner_label(corner):
    return f"{corner} ({corner_conditions(corner)})"


def corner_conditions(corner):
    _, vdd, temp, _ = kit.CORNERS[corner]
    return f"{vdd:g} V, {temp:g} C"


# Buffer loop gain

def loop_level(root):
    """The swaref level with the buffer's inverting input brought out as a port, vfb."""
    text = (Path(root) / "netlist" / "swaref.spice").read_text()
    lines, found, inside = [], 0, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "swaref"]:
            if words[2:] != ["vdd", "vref", "trim0", "trim1", "trim2", "vss"]:
                raise ValueError(f"swaref has ports {' '.join(words[2:])}")
            line, inside = ".subckt swaref_loop vdd vref vfb trim0 trim1 trim2 vss", True
        elif inside and words and words[-1].lower() == "swaref_buffer":
            if not words[0].lower().startswith("x") or len(words) != 8 or words[3] != "vref":
                raise ValueError(f"unexpected buffer instance: {line}")
            words[3] = "vfb"
            line, found = " ".join(words), found + 1
        elif inside and words[:1] == [".ends"]:
            line, inside = ".ends swaref_loop", False
        if inside or line.startswith(".ends swaref_loop"):
            lines.append(line)
    if found != 1:
        raise ValueError(f"swaref holds {found} buffer instances, expected one")
    return "\n".join(lines)


def loop(context):
    codes = corner_codes(context)
    netlist = ip_netlist(context, "loop")
    level = loop_level(context.root)

    def sweep(corner):
        body = fixture(codes[corner]).replace("xdut vdd vref trim0 trim1 trim2 0 swaref",
                                               "xdut vdd vref vfb trim0 trim1 trim2 0 swaref_loop")
        body = "\n".join([level, "", body, "",
                          "* Loop break at vfb, a series voltage and a shunt current at the same cut",
                          "vinj vfb vref dc 0 ac 1", "iinj 0 vref dc 0 ac 0"])
        analysis = ["ac dec 20 0.1 100meg", "let tv = -v(vref)/v(vfb)", "set vplot = $curplot",
                    "alter vinj acmag=0", "alter iinj acmag=1", "ac dec 20 0.1 100meg",
                    "let ti = -(1 + i(vinj))/i(vinj)", "let tv = {$vplot}.tv",
                    "let t = (tv*ti - 1)/(tv + ti + 2)", "let gain = db(t)", "let phase = 180/pi*cph(t)"]
        frequencies, columns = trace(context.work / "loop" / corner, "loop", f"buffer loop gain, {corner}",
                                     kit.corner_header(corner, context.root), netlist, body, analysis,
                                     "gain phase", ["gain", "phase"], 50, counted="gain")
        return frequencies, columns["gain"], columns["phase"]

    curves = dict(zip(kit.CORNERS, parallel(context, sweep, kit.CORNERS)))

    plot, axes = figure(5.0, 2)
    top, bottom = axes[0][0], axes[1][0]
    rows = []
    for corner, (frequencies, gain, phase) in curves.items():
        ugf, margin = unity_gain(frequencies, gain, phase)
        top.semilogx(frequencies, gain, label=corner_label(corner))
        bottom.semilogx(frequencies, phase)
        top.plot([ugf], [0], "o", color=top.lines[-1].get_color(), markersize=4)
        rows.append([corner, codes[corner], corner_conditions(corner), f"{gain[0]:.1f}", si_hertz(ugf), f"{margin:.1f}"])
    top.axhline(0, color="gray", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.legend(fontsize=7)
    top.grid(True, which="both", alpha=0.3)
    bottom.axhline(-180 + 55, color="red", linestyle="--", linewidth=0.8, label="phase for 55 degrees of margin")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("phase (degrees)")
    bottom.legend(fontsize=7)
    bottom.grid(True, which="both", alpha=0.3)
    name = save(context, plot, "loop.png")

    text = [
        "## Buffer loop gain",
        "",
        "The buffer's loop is broken at its inverting input with a series voltage and a shunt current "
        "injected at the same cut, which leaves the DC point alone and takes the gate load on VREF into "
        "account. The whole IP level is kept, with the deep n-well diodes beside it, and VREF "
        "into 5 pF. Each corner runs at its own supply, temperature and code. The specification asks "
        "for at least 55 degrees of phase margin.",
        "",
        table(["Corner", "Code", "Conditions", "Gain at 0.1 Hz (dB)", "Unity-gain frequency", "Phase margin (degrees)"],
              rows),
        "",
        image(f"Loop gain and phase of the buffer into 5 pF, unity gain marked (datasheet run loop, {EXTRACTED})",
              name),
    ]
    return "\n".join(text)


def si_hertz(frequency):
    for scale, prefix in ((1e6, "MHz"), (1e3, "kHz"), (1.0, "Hz")):
        if frequency >= scale:
            return f"{frequency / scale:.3g} {prefix}"
    return f"{frequency:.3g} Hz"


# Supply current

def current(context):
    codes = corner_codes(context)
    netlist = ip_netlist(context, "current")
    jobs = [(corner, temp) for corner in kit.CORNERS for temp in CURRENT_TEMPS]

    def settle(job):
        corner, temp = job
        times, columns = trace(context.work / "current" / f"{corner}_{temp}", "current",
                               f"supply current, {corner}, {temp} C",
                               kit.corner_header(corner, context.root, vdd=TRIM_VDD, temp=temp), netlist,
                               fixture(codes[corner]), ["tran 50u 10m", "let supply = -i(vsup)"], "supply",
                               ["supply"], 50)
        return settled_current(times, columns["supply"], 5e-3, 10e-3)

    currents = dict(zip(jobs, parallel(context, settle, jobs)))

    plot, axes = figure()
    axis = axes[0][0]
    rows = []
    for corner in kit.CORNERS:
        values = [currents[(corner, temp)] * 1e9 for temp in CURRENT_TEMPS]
        axis.semilogy(CURRENT_TEMPS, values, "o-", label=f"{corner}, code {codes[corner]}")
        rows.append([corner, codes[corner]] + [f"{value:.2f}" for value in values]
                    + [f"{values[1] * TRIM_VDD:.1f}", f"{values[-1] * TRIM_VDD:.0f}"])
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("supply current (nA)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    name = save(context, plot, "current.png")

    temps = [f"{temp} C (nA)" for temp in CURRENT_TEMPS]
    text = [
        "## Supply current",
        "",
        "The whole IP's supply current at 1.8 V, each corner at its own code. It is the mean current of "
        "a transient from 5 to 10 ms, because an operating point that fails quietly becomes a "
        "transient one and can report any current, and both halves of that window must agree within 2%. "
        "Every current in swaref is a VGS = 0 leakage, so it grows steeply with temperature, mostly in "
        "the buffer's tail.",
        "",
        table(["Corner", "Code"] + temps + ["Power at 27 C (nW)", "Power at 70 C (nW)"], rows),
        "",
        image(f"Supply current against temperature at 1.8 V (datasheet run current, {EXTRACTED})", name),
    ]
    return "\n".join(text)
