"""Datasheet section: the output noise of VREF from .noise on the extracted core."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from swaref import curves, kit
from swaref.measure import finite_array
from swaref.ngspice import SimulationError, read_columns, run
from swaref.prediction import check_netlist, check_operating_point

NAME = "noise"
CORNERS = ("tt", "ss_cold", "fs_cold")
BAND = (0.1, 1e5)
LOW_BAND = (0.1, 10.0)
SPOTS = (10.0, 1e3)
POINTS_PER_DECADE = 20
FIXTURE = Path("bench") / "trim_fixture.sp"

# Our integral of the plotted density against ngspice's own total
AGREEMENT = 0.02


# Density and its integral

def spectrum(freqs, density):
    freqs = finite_array(freqs, "frequencies")
    density = finite_array(density, "noise density")
    if freqs.size != density.size:
        raise ValueError(f"{freqs.size} frequencies against {density.size} densities")
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise ValueError("frequencies must be positive and strictly increasing")
    if np.any(density <= 0):
        raise ValueError("noise density must be positive")
    return freqs, density


def spot(freqs, density, frequency):
    """The density at one frequency, interpolated as a power law between points."""
    freqs, density = spectrum(freqs, density)
    if not freqs[0] * (1 - 1e-9) <= frequency <= freqs[-1] * (1 + 1e-9):
        raise ValueError(f"{frequency:g} Hz lies outside {freqs[0]:g} to {freqs[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(frequency), np.log(freqs), np.log(density))))


def integrate(freqs, density, low, high):
    """RMS noise from low to high, from a density in V/sqrt(Hz).

    The power density is taken as a power law between points, which is exact for
    white and 1/f noise and is how ngspice integrates its own total.
    """
    freqs, density = spectrum(freqs, density)
    if not low < high:
        raise ValueError(f"band {low:g} to {high:g} Hz is empty")
    inside = (freqs > low) & (freqs < high)
    points = np.concatenate(([low], freqs[inside], [high]))
    power = np.array([spot(freqs, density, frequency) for frequency in points]) ** 2

    total = 0.0
    for k in range(len(points) - 1):
        ratio = points[k + 1] / points[k]
        exponent = math.log(power[k + 1] / power[k]) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += power[k] * points[k] * math.log(ratio)
        else:
            total += power[k] * points[k] * (ratio ** (exponent + 1) - 1) / (exponent + 1)
    return math.sqrt(total)


def agrees(own, reference, tolerance=AGREEMENT):
    if not (math.isfinite(own) and math.isfinite(reference)) or reference <= 0:
        raise ValueError(f"cannot compare {own!r} with {reference!r}")
    return abs(own - reference) <= tolerance * reference


# Runs

def noise_netlist(netlist, path):
    """A copy of the IP netlist whose buffer devices take the kit's nrd and nrs.

    The buffer sets nrd = nrs = 0 so that its transients do not stall. In a noise
    analysis the kit's devices get internal drain and source nodes, which ngspice
    ties with 1000 S when the resistance is zero, and no operating point at
    abstol = 1e-17 resolves that. ngspice then falls back to a pseudo-transient
    point that is far from the real one.
    """
    kept, inside, changed = [], False, 0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == "swaref_buffer"
        if inside and words and words[0].lower().startswith("x"):
            trimmed = [word for word in words if word.lower() not in ("nrd=0", "nrs=0")]
            if len(trimmed) < len(words):
                changed += 1
                line = " ".join(trimmed)
        if words and words[0].lower() == ".ends":
            inside = False
        kept.append(line)
    Path(path).write_text("\n".join(kept) + "\n")
    return changed


POINT_NODES = {"vref": "v(vref)", "vcore": "v(xdut.vcore)", "vb": "v(xdut.vb)", "vreg": "v(xdut.vreg)"}

# The noise analysis must sit at the operating point of the netlist as signed off
POINT_TOLERANCE = 0.1e-3


def point_deck(header, netlist, root, code):
    bits = " ".join(f"bit{k}={(code >> k) & 1}" for k in range(3))
    lines = [f"* swaref operating point for the noise runs, code {code}",
             f".include {header}", f".include {netlist}", f".param {bits}",
             f".include {root / FIXTURE}", "", ".control", "set num_threads=1", "op"]
    lines += [f"let op_{name} = {probe}" for name, probe in POINT_NODES.items()]
    lines += ["print " + " ".join(f"op_{name}" for name in POINT_NODES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(header, netlist, root, code, data):
    bits = " ".join(f"bit{k}={(code >> k) & 1}" for k in range(3))
    low, high = BAND
    lines = [
        f"* swaref output noise, code {code}",
        f".include {header}",
        f".include {netlist}",
        f".param {bits}",
        f".include {root / FIXTURE}",
        "",
        "* ngspice 45 refuses .noise under KLU, so the sparse solver is selected.",
        "* keepopinfo keeps the noise run's own operating point for the check.",
        ".options sparse keepopinfo",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* the fixture's supply has no AC value, which .noise needs for its input",
        "alter vsup ac = 1",
        "",
        "* density over the whole band",
        f"noise v(vref) vsup dec {POINTS_PER_DECADE} {low:g} {high:g}",
        "let band_total = onoise_total",
        "print band_total",
        "setplot previous",
        f"wrdata {data} onoise_spectrum",
        "setplot previous",
    ]
    lines += [f"let noise_{name} = {probe}" for name, probe in POINT_NODES.items()]
    lines += [
        "print " + " ".join(f"noise_{name}" for name in POINT_NODES),
        "",
        "* total of the low band alone",
        f"noise v(vref) vsup dec {POINTS_PER_DECADE} {LOW_BAND[0]:g} {LOW_BAND[1]:g}",
        "let low_total = onoise_total",
        "print low_total",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_point(reference, noise, tolerance=POINT_TOLERANCE):
    """The largest difference between the noise run's operating point and the reference."""
    worst = 0.0
    for name in POINT_NODES:
        for figures, prefix in ((reference, "op"), (noise, "noise")):
            if not math.isfinite(figures.get(f"{prefix}_{name}", math.nan)):
                raise SimulationError(f"{prefix}_{name} was not printed")
        difference = noise[f"noise_{name}"] - reference[f"op_{name}"]
        if abs(difference) > tolerance:
            raise SimulationError(f"the noise run sits {difference * 1e3:+.3f} mV away from the "
                                  f"operating point at {name}")
        worst = max(worst, abs(difference))
    return worst


def measure(folder, corner, code, root, netlist):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.corner_header(corner, root))
    reference = run(point_deck(header, netlist, root, code), folder, "point")
    check_operating_point(folder / "point.log")

    adapted = folder / "noise_netlist.spice"
    adapted_devices = noise_netlist(netlist, adapted)
    data = folder / "spectrum.txt"
    data.unlink(missing_ok=True)
    figures = run(deck(header, adapted, root, code, data.name), folder, "noise")
    check_operating_point(folder / "noise.log")
    shift = check_point(reference, figures)

    scale, columns = read_columns(data, ["onoise"])
    freqs, density = spectrum(scale, columns["onoise"])
    if freqs[0] > BAND[0] * (1 + 1e-6) or freqs[-1] < BAND[1] * (1 - 1e-6):
        raise SimulationError(f"{data}: runs {freqs[0]:g} to {freqs[-1]:g} Hz, expected {BAND[0]:g} to {BAND[1]:g} Hz")
    for name in ("band_total", "low_total"):
        if name not in figures:
            raise SimulationError(f"{folder / 'noise.log'}: {name} was not printed")

    low_own = integrate(freqs, density, *LOW_BAND)
    band_own = integrate(freqs, density, *BAND)
    for own, name in ((low_own, "low_total"), (band_own, "band_total")):
        if not agrees(own, figures[name]):
            raise SimulationError(f"{corner}: the plotted density integrates to {own:.4g} V rms, "
                                  f"ngspice's {name} is {figures[name]:.4g} V rms")

    _, vdd, temp, _ = kit.CORNERS[corner]
    return SimpleNamespace(
        corner=corner, code=code, vdd=vdd, temp=temp, freqs=freqs, density=density,
        spots={frequency: spot(freqs, density, frequency) for frequency in SPOTS},
        low_total=figures["low_total"], low_own=low_own,
        band_total=figures["band_total"], band_own=band_own,
        point_shift=shift, adapted_devices=adapted_devices)


# Section

def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for result in results:
        axes.loglog(result.freqs, result.density * 1e6,
                    label=f"{result.corner}, code {result.code}, {result.vdd:g} V, {result.temp:g} C")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("uV/sqrt(Hz)")
    axes.grid(which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Noise runs, .noise at vref (extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def text(results, picture):
    rows = ["| Corner | Code | Supply, temperature | 10 Hz (uV/sqrt(Hz)) | 1 kHz (uV/sqrt(Hz)) "
            "| 0.1 to 10 Hz (uV rms) | 0.1 to 10 Hz, integral of the plot (uV rms) "
            "| 0.1 Hz to 100 kHz (uV rms) |",
            "|---|---|---|---|---|---|---|---|"]
    for result in results:
        rows.append(
            f"| {result.corner} | {result.code} | {result.vdd:g} V, {result.temp:g} C "
            f"| {result.spots[10.0] * 1e6:.2f} | {result.spots[1e3] * 1e6:.3f} "
            f"| {result.low_total * 1e6:.2f} | {result.low_own * 1e6:.2f} | {result.band_total * 1e6:.1f} |")
    shift = max(result.point_shift for result in results)
    adapted_devices = max(result.adapted_devices for result in results)
    return "\n".join([
        "## Output noise",
        "",
        "VREF's noise sets the threshold jitter of the brown-out comparator. It comes from "
        ".noise on the whole IP with its extracted core, in the trim search's fixture (10 ohm "
        "supply, trim pins through 1 kohm, 5 pF on vref), from 0.1 Hz to 100 kHz at "
        f"{POINTS_PER_DECADE} points a decade. Each corner runs at its sign-off supply and "
        "temperature and at its own code from the trim search on the extracted core at 1.8 V. "
        "The input source of the analysis is the supply, and only the output noise is used.",
        "",
        *rows,
        "",
        f"![Output noise density at vref, .noise runs at {', '.join(CORNERS)} "
        f"(extracted core)]({picture})",
        "",
        "The 0.1 to 10 Hz figure is ngspice's own total from a second .noise run over that "
        "band. Next to it is our integral of the plotted density, with the power density "
        "taken as a power law between points. The two must agree within "
        f"{AGREEMENT:.0%} at every corner, and the full-band total is checked the same way.",
        "",
        "These are small-signal figures at the operating point. ngspice's devices make no "
        "noise in a transient run, so no transient check of the noise exists. The deck selects "
        "the sparse solver (.options sparse), because ngspice 45 refuses .noise under KLU.",
        "",
        "The buffer's devices carry nrd = nrs = 0, which keeps its transients from stalling. "
        "A noise analysis gives the kit's devices internal drain and source nodes, and with "
        "zero resistance ngspice ties them with 1000 S, which the operating point cannot "
        "resolve at abstol = 1e-17. ngspice then falls back to a pseudo-transient point with "
        "the core far from its working point, without an error. The noise runs therefore use a "
        f"copy of the netlist in which the buffer's {adapted_devices} devices take the kit's "
        "default nrd and nrs. Every noise run keeps its own operating point, and the section "
        "fails if VREF, VCORE, VB or "
        f"VREG there is more than {POINT_TOLERANCE * 1e3:g} mV from an operating point of the "
        f"netlist as signed off. The largest difference was {shift * 1e6:.1f} uV.",
        "",
    ])


def section(context):
    root = Path(context.root)
    work = Path(context.work) / NAME
    netlist = kit.ip_netlist(root, work)
    check_netlist(netlist)
    jobs = max(1, int(context.jobs))

    codes = [curves.corner_codes(context)[corner] for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(
            lambda point: measure(work / point[0], point[0], point[1], root, netlist),
            zip(CORNERS, codes)))

    for result in results:
        print(f"{result.corner} code {result.code}: 10 Hz {result.spots[10.0] * 1e9:.1f} nV/sqrt(Hz), "
              f"1 kHz {result.spots[1e3] * 1e9:.1f} nV/sqrt(Hz), 0.1 to 10 Hz {result.low_total * 1e6:.2f} "
              f"uV rms (own integral {result.low_own * 1e6:.2f}), 0.1 Hz to 100 kHz "
              f"{result.band_total * 1e6:.2f} uV rms (own {result.band_own * 1e6:.2f}), "
              f"operating point within {result.point_shift * 1e6:.2f} uV", file=sys.stderr)

    out = Path(context.out)
    out.mkdir(parents=True, exist_ok=True)
    picture = "noise.png"
    plot(results, out / picture)
    return text(results, picture)
