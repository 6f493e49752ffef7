"""The swaref datasheet: doc/datasheet.md and its plots, built section by section."""

import argparse
import csv
import fnmatch
import importlib
import math
import sys
import tomllib
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from swaref import curves

CONFIGS = ("swaref", "swaref_core")
VALUE_FIELDS = ["row", "where", "value", "unit", "netlist"]

# Datasheet order
SECTIONS = (
    "swaref.datasheet.pins",
    "swaref.model.section",
    "swaref.prediction.section",
    "swaref.curves.well_forward",
    "swaref.curves.line",
    "swaref.curves.startup",
    "swaref.curves.steps",
    "swaref.curves.psrr",
    "swaref.curves.loop",
    "swaref.curves.current",
    "swaref.population.section",
    "swaref.noise.section",
    "swaref.datasheet.layout",
    "swaref.datasheet.signoff_rows",
)

# Key figures of the opening, as sign-off rows
KEY_ROWS = (
    ("VREF, typical", "vref_typical"),
    ("VREF, every corner", "vref_corners"),
    ("TC after trim, typical", "tc_typical"),
    ("TC after trim, every corner", "tc_corners"),
    ("Line sensitivity", "line_sensitivity"),
    ("Whole-IP power, 1.8 V, 27 C", "power"),
    ("Buffer phase margin into 5 pF", "phase_margin"),
    ("Start-up to 1%", "startup"),
    ("VREF excursion, 10 us supply drop", "supply_step"),
    ("VREF excursion, 10 us supply rise", "supply_rise"),
    ("PSRR at 100 Hz", "psrr_100hz"),
)


@dataclass
class Context:
    root: Path    # project root (the current folder)
    out: Path     # doc/, where PNGs go
    work: Path    # build/datasheet/; each section uses only its own sub-folder, work / NAME
    values: list  # rows of sign-off's spec/values.csv of both configurations, as dicts
    jobs: int = 4
    trim: dict = field(default_factory=dict)   # each corner's trim search on the extracted core

    @property
    def codes(self):
        return curves.corner_codes(self)


def section_name(path):
    module, function = path.rsplit(".", 1)
    return module.rsplit(".", 1)[1] if function == "section" else function


def load_section(path):
    module, function = path.rsplit(".", 1)
    return getattr(importlib.import_module(module), function)


# Sign-off values and limits

def values_path(root, config):
    return Path(root) / "build" / "signoff" / config / "spec" / "values.csv"


def read_values(path, config):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run signoff run signoff/{config}.toml first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_FIELDS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {VALUE_FIELDS}")
        rows = []
        for number, entry in enumerate(reader, start=2):
            if None in entry or any(entry[name] is None for name in VALUE_FIELDS):
                raise ValueError(f"{path}, line {number}: expected {len(VALUE_FIELDS)} fields")
            try:
                value = float(entry["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or not entry["row"]:
                raise ValueError(f"{path}, line {number}: row {entry['row']!r} has value {entry['value']!r}")
            rows.append({**entry, "value": value, "config": config})
    if not rows:
        raise ValueError(f"{path} holds no values")
    return rows


def read_all_values(root):
    return [entry for config in CONFIGS for entry in read_values(values_path(root, config), config)]


def read_specs(path, root, seen=None):
    """Every [[spec]] row of a configuration and the files that it includes."""
    path = Path(root) / path if not Path(path).is_absolute() else Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        raise ValueError(f"{path} is included twice")
    seen.add(path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    specs = []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        specs += read_specs(name, root, seen)
    return specs + list(config.get("spec", []))


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise ValueError(f"spec {spec.get('name')} has neither min nor max")


def summarize(spec, values):
    """The worst point of a row against its limits, with its margin.

    The margin is the distance to the nearer limit, negative when missed.
    Returns None for a row that has no values.
    """
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        raise ValueError(f"spec {spec.get('name')} has neither min nor max")
    points = [entry for entry in values if entry["row"] == spec["name"]]
    if not points:
        return None

    def margin(entry):
        value = float(entry["value"])
        if not math.isfinite(value):
            raise ValueError(f"row {spec['name']} at {entry['where']}: value {entry['value']!r}")
        gaps = ([value - low] if low is not None else []) + ([high - value] if high is not None else [])
        return min(gaps)

    worst = min(points, key=margin)
    return {
        "value": float(worst["value"]),
        "where": worst["where"],
        "margin": margin(worst),
        "least": min(float(entry["value"]) for entry in points),
        "greatest": max(float(entry["value"]) for entry in points),
        "count": len(points),
        "netlist": ", ".join(sorted({entry["netlist"] for entry in points})),
    }


def pending_keys(root):
    path = Path(root) / "signoff" / "pending"
    text = path.read_text()
    return text, [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")]


def is_pending(keys, config, row):
    return any(fnmatch.fnmatchcase(f"{config}:spec:{row}", key) for key in keys)


def number(value):
    return f"{value:.4g}"


def config_specs(root):
    return {config: read_specs(f"signoff/{config}.toml", root) for config in CONFIGS}


# Opening

def block_diagram(root):
    text = (Path(root) / "README.md").read_text()
    parts = text.split("```")
    if len(parts) < 3:
        raise ValueError("README.md holds no block diagram")
    return "```" + parts[1].rstrip() + "\n```"


def opening(context):
    specs = {spec["name"]: spec for spec in config_specs(context.root)["swaref"]}
    rows = []
    for label, name in KEY_ROWS:
        if name not in specs:
            raise ValueError(f"no sign-off row {name}")
        summary = summarize(specs[name], context.values)
        if summary is None:
            raise ValueError(f"sign-off values hold no row {name}")
        spread = (f"{number(summary['least'])} to {number(summary['greatest'])}"
                  if summary["count"] > 1 else number(summary["value"]))
        rows.append([label, spread, specs[name].get("unit", ""), summary["where"], limit_text(specs[name])])
    text = [
        "# swaref datasheet",
        "",
        "swaref is an always-on, all-MOS nanopower voltage reference for the standby domain of a SKY130 "
        "power-management chip. It sets the threshold of the brown-out comparator and the reference of the "
        "always-on LDO, and drives 5 pF from a follower buffer. An n-type two-transistor (2T) stage makes VB, "
        "which drives the n-well of the load of a p-type 2T stage, so the concave curve of one cancels the "
        "convex curve of the other through the load's body effect (Azimi, Habibi and Crovetto, \"A Two-Stage "
        "Sub-Threshold Voltage Reference Generator Using Body Bias Curvature Compensation\", Sections 3 and 5). "
        "A 2T nMOS pre-regulator makes VREG for both stages, a 3-bit trim of seven equal load units, selected as a "
        "thermometer code, sets the TC, a kick starts the core at power-up, and a monitor restores the "
        "pre-regulator's cascode gate after a supply dip. Only nfet_01v8, nfet_01v8_lvt and pfet_01v8 are used.",
        "",
        block_diagram(context.root),
        "",
        "The key figures below are sign-off's, over its five corners (tt at 1.8 V and 27 C, ss_cold at 1.4 V "
        "and 0 C, ff_hot at 1.95 V and 70 C, sf_hot at 1.4 V and 70 C, fs_cold at 1.95 V and 0 C). The core is "
        "simulated from the extraction of its layout and the buffer from its schematic. The range gives the "
        "least and greatest figure, and the corner is that of the figure nearest its limit.",
        "",
        curves.table(["Figure", "Sign-off", "Unit", "Nearest its limit at", "Limit"], rows),
    ]
    return "\n".join(text)


# Pins

def pins(context):
    specs = {spec["name"]: spec for spec in config_specs(context.root)["swaref"]}
    vref = summarize(specs["vref_corners"], context.values)
    typical = summarize(specs["vref_typical"], context.values)
    if vref is None or typical is None:
        raise ValueError("sign-off values hold no VREF")
    loads = curves.load_table(context)
    least_source = min(entry["source_a"] for entry in loads.values())
    least_sink = min(entry["sink_a"] for entry in loads.values())
    pin_rows = [
        ["vdd", "supply", "supply of every block", "1.4 to 1.95 V"],
        ["vss", "supply", "ground", "0 V"],
        ["vref", "output", f"buffered reference into 5 pF, {typical['value']:.0f} mV at tt; DC load up to "
         f"{si_amps(least_source)} drawn or {si_amps(least_sink)} pushed in, for 1 mV",
         f"{vref['least']:.0f} to {vref['greatest']:.0f} mV over the corners"],
        ["trim0", "input", "TC trim code, bit 0; code c selects c of seven equal load units", "0 or VDD"],
        ["trim1", "input", "TC trim code, bit 1; code c selects c of seven equal load units", "0 or VDD"],
        ["trim2", "input", "TC trim code, bit 2; code c selects c of seven equal load units", "0 or VDD"],
    ]
    load_rows = [[corner, entry["code"], curves.corner_conditions(corner), f"{entry['vref_mv']:.2f}",
                  si_amps(entry["source_a"]), si_amps(entry["sink_a"]),
                  f"{curves.LOAD_STEP_V / entry['source_a'] / 1e6:.0f} Mohm"] for corner, entry in loads.items()]
    text = [
        "## Pins",
        "",
        curves.table(["Pin", "Direction", "Function", "Voltage range"], pin_rows),
        "",
        "The trim bits are pins driven from the chip's fuse register at VDD levels. Their only logic is the "
        "static decoder of the trim code, a few NAND gates inside the p-type stage that the trim rows exercise "
        "at every code, so there is no logic bench, OpenROAD flow or logic fault.",
        "",
        "VREF is specified into 5 pF with no DC load. The follower's output resistance is about 1/gm of its input pair, "
        "which runs on a share of a tail of a few nanoamps, so VREF takes a DC load of picoamps only. "
        "The table gives the current, drawn from VREF or pushed into it, that moves VREF by 1 mV from "
        "its unloaded value, found with a current source on the output stepped ten to a decade from "
        "1 fA (datasheet run load, extracted core, schematic buffer). The slow corner when cold sets "
        "the limit.",
        "",
        curves.table(["Corner", "Code", "Conditions", "Unloaded VREF (mV)", "Drawn from VREF", "Pushed into VREF",
                      "1 mV over the drawn current"], load_rows),
    ]
    return "\n".join(text)


def si_amps(current):
    for scale, prefix in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if abs(current) >= scale:
            return f"{current / scale:.3g} {prefix}"
    return f"{current / 1e-15:.3g} fA"


# Layout

def core_area(gds, cell="swaref_core"):
    """Width, height and area in um of a cell's bounding box in a GDS file."""
    import gdstk
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing: run make layout first")
    library = gdstk.read_gds(str(gds))
    found = [entry for entry in library.cells if entry.name == cell]
    if len(found) != 1:
        raise ValueError(f"{gds} holds {len(found)} cells named {cell}")
    box = found[0].bounding_box()
    if box is None:
        raise ValueError(f"{cell} in {gds} is empty")
    scale = library.unit / 1e-6
    (left, bottom), (right, top) = box
    width, height = (right - left) * scale, (top - bottom) * scale
    return width, height, width * height


def layout(context):
    picture = context.out / "layout.png"
    if not picture.is_file():
        raise FileNotFoundError(f"{picture} is missing: layout/png.py writes it")
    width, height, area = core_area(context.root / "build" / "gds" / "swaref.gds", "swaref")
    text = [
        "## Layout",
        "",
        f"swaref is drawn as one cell by gdstk scripts (make layout): the core and the buffer with "
        f"the wiring between them, VDD along the top edge and VSS along the bottom edge. Its bounding "
        f"box is {width:.2f} x {height:.2f} um, or {area:.0f} um2, as gdstk reads it from the drawn GDS.",
        "",
        curves.image("Layout of swaref (layout/png.py, drawn GDS)", picture.name),
    ]
    return "\n".join(text)


# Sign-off rows

def signoff_rows(context):
    pending_text, keys = pending_keys(context.root)
    specs = config_specs(context.root)
    rows = []
    for config in CONFIGS:
        values = [entry for entry in context.values if entry["config"] == config]
        for spec in specs[config]:
            stretch = " (stretch)" if spec.get("stretch") else ""
            summary = summarize(spec, values)
            if summary is None:
                if not (spec.get("stretch") or is_pending(keys, config, spec["name"])):
                    raise ValueError(f"{config} row {spec['name']} has no value and is not pending")
                rows.append([config, spec["name"] + stretch, spec.get("about", ""), limit_text(spec), "",
                             spec.get("unit", ""), "", "", "not measured", ""])
                continue
            status = "met" if summary["margin"] >= 0 else "missed"
            if status == "missed" and is_pending(keys, config, spec["name"]):
                status = "missed, pending"
            rows.append([config, spec["name"] + stretch, spec.get("about", ""), limit_text(spec),
                         number(summary["value"]), spec.get("unit", ""), number(summary["margin"]),
                         summary["where"], status, summary["netlist"]])
    text = [
        "## Sign-off rows",
        "",
        "Every row of the swaref and swaref_core configurations, at its worst point, which is the point "
        "nearest its limit. The margin is in the row's unit and is negative when the row is missed. The "
        "source is the netlist column of sign-off's values. Sign-off marks every row of the swaref "
        "configuration schematic because that configuration still simulates the buffer from its "
        "schematic, while the core in those runs is its extraction. The "
        "stage-current rows build the core from its schematic, as their words say, and the swaref_core "
        "row simulates the drawn core alone (layout).",
        "",
        curves.table(["Configuration", "Row", "About", "Limit", "Worst", "Unit", "Margin", "Where", "Status",
                                   "Source"],
                     rows),
        "",
        "What is not met or not built stands in the pending list, as follows.",
        "",
        "```",
        pending_text.rstrip(),
        "```",
    ]
    return "\n".join(text)


# Assembly

def first_line():
    runs = " and ".join(f"`signoff run signoff/{config}.toml`" for config in CONFIGS)
    return (f"*Written by `make datasheet` from the sign-off values of {runs} and from its own ngspice "
            "runs under build/datasheet, each named in its caption.*")


def build(context, names=None):
    chosen = [path for path in SECTIONS if names is None or section_name(path) in names]
    parts = [] if names else [first_line(), opening(context)]
    for path in chosen:
        try:
            text = load_section(path)(context)
        except Exception as exc:
            raise RuntimeError(f"section {section_name(path)} ({path}): {exc}") from exc
        if not isinstance(text, str) or not text.strip():
            raise RuntimeError(f"section {section_name(path)} ({path}) returned no text")
        parts.append(text.strip())
    return "\n\n".join(parts) + "\n"


def main(argv=None):
    names = [section_name(path) for path in SECTIONS]
    parser = argparse.ArgumentParser(prog="python -m swaref.datasheet")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--only", nargs="+", choices=names, metavar="SECTION",
                        help=f"build these sections and print them ({', '.join(names)})")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    root = Path.cwd()
    try:
        context = Context(root=root, out=root / "doc", work=root / "build" / "datasheet",
                          values=read_all_values(root), jobs=arguments.jobs)
        text = build(context, arguments.only)
    except Exception as exc:
        traceback.print_exc()
        print(f"swaref.datasheet: {exc}", file=sys.stderr)
        return 1

    # A partial build is printed, so doc/datasheet.md always holds every section
    if arguments.only:
        print(text, end="")
    else:
        (root / "doc" / "datasheet.md").write_text(text)
        print(f"wrote {root / 'doc' / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
