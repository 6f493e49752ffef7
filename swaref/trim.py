"""TC trim search: the code that flattens VREF from 0 to 70 C, and its box TC."""

import argparse
import math
import sys
from collections.abc import Mapping
from pathlib import Path

import numpy as np

from swaref import kit
from swaref.measure import box_tc_ppm, finite_array
from swaref.ngspice import SimulationError, read_columns, run

CODES = tuple(range(8))
PICK_SWEEP = (0, 70, 70)
TC_SWEEP = (0, 70, 5)
TRIM_VDD = 1.8

LEAVES = kit.LEAVES
LEVELS = kit.LEVELS
FIXTURE = Path("bench") / "trim_fixture.sp"
VECTORS = ("vref", "vcore", "vb")
PROBES = "v(vref) v(xdut.vcore) v(xdut.vb)"


def pick_code(cold, hot):
    for name, table in (("cold", cold), ("hot", hot)):
        if not isinstance(table, Mapping):
            raise ValueError(f"{name}: expected a map from code to VREF")
        strange = [code for code in table if type(code) is not int]
        if strange:
            raise ValueError(f"{name}: codes must be integers, got {strange!r}")
        if set(table) != set(CODES):
            raise ValueError(f"{name}: holds codes {sorted(table)}, expected 0 to 7")
        for code, value in table.items():
            try:
                number = float(value)
            except (TypeError, ValueError):
                number = math.nan
            if isinstance(value, (str, bytes)) or not math.isfinite(number):
                raise ValueError(f"{name}: code {code} has VREF {value!r}")
    return min(CODES, key=lambda code: (abs(float(hot[code]) - float(cold[code])), code))


def reversals(cold, hot):
    """Code steps at which VREF at 0 C, at 70 C or its slope turns against the whole range.

    The direction of each curve is that from code 0 to code 7, and a step that
    reverses any of the three counts once. A step that leaves a curve exactly
    where it was does not count.
    """
    pick_code(cold, hot)
    curves = [[float(cold[code]) for code in CODES], [float(hot[code]) for code in CODES]]
    curves.append([high - low for low, high in zip(*curves)])
    count = 0
    for step in range(len(CODES) - 1):
        for curve in curves:
            direction = math.copysign(1.0, curve[-1] - curve[0])
            if (curve[step + 1] - curve[step]) * direction < 0:
                count += 1
                break
    return count


def bit_params(code):
    return " ".join(f"bit{k}={(code >> k) & 1}" for k in range(3))


def deck(header, netlist, root, runs, levels=LEVELS):
    """One ngspice session for runs of (code, sweep, data file), so the kit's models load once."""
    includes = [header, netlist] + [root / "netlist" / f"{level}.spice" for level in levels]
    lines = [f"* swaref trim search, codes {' '.join(str(code) for code, _, _ in runs)}"]
    lines += [f".include {path}" for path in includes]
    lines += [
        f".param {bit_params(runs[0][0])}",
        f".include {root / FIXTURE}",
        "",
        ".control",
        "set num_threads=1",
    ]
    for index, (code, (start, stop, step), data) in enumerate(runs):
        lines += [f"alterparam {bit}" for bit in bit_params(code).split()]
        lines += [
            "reset",
            f"dc temp {start} {stop} {step}",
            f"wrdata {data} {PROBES}",
            f"let points{index} = length(v(vref))",
            f"print points{index}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_codes(folder, header, netlist, root, runs, name, levels=LEVELS):
    """Temperatures and probe columns of each run of (code, sweep, data stem)."""
    folder = Path(folder)
    paths = [folder / f"{stem}.txt" for _, _, stem in runs]
    for path in paths:
        path.unlink(missing_ok=True)
    deck_runs = [(code, sweep, path.name) for (code, sweep, _), path in zip(runs, paths)]
    figures = run(deck(header, netlist, root, deck_runs, levels), folder, name)

    results = []
    for index, ((_, (start, stop, step), _), data) in enumerate(zip(runs, paths)):
        expected = np.arange(start, stop + step / 2, step)
        temps, columns = read_columns(data, VECTORS)
        if figures.get(f"points{index}") != len(expected) or len(temps) != len(expected):
            raise SimulationError(f"{data}: {len(temps)} temperatures, expected {len(expected)}")
        if not np.allclose(temps, expected, rtol=0, atol=1e-6):
            raise SimulationError(f"{data}: swept {temps[0]:g} to {temps[-1]:g} C, expected {start} to {stop} C")
        results.append((np.asarray(temps), {vector: finite_array(columns[vector], f"{data.name} {vector}")
                                            for vector in VECTORS}))
    return results


def sweep_code(folder, header, netlist, root, code, sweep, name, levels=LEVELS):
    return sweep_codes(folder, header, netlist, root, [(code, sweep, name)], name, levels)[0]


def search(folder, header, netlist, root):
    folder = Path(folder)

    # A drawn core comes extracted in the supplied netlist, so its schematic level is left out
    defined = kit.subcircuit_names(Path(netlist).read_text()) if Path(netlist).is_file() else set()
    levels = [level for level in LEVELS if level not in defined]

    cold, hot = {}, {}
    runs = [(code, PICK_SWEEP, f"code{code}") for code in CODES]
    for code, (_, columns) in zip(CODES, sweep_codes(folder, header, netlist, root, runs, "codes", levels)):
        cold[code], hot[code] = columns["vref"][0], columns["vref"][-1]
    code = pick_code(cold, hot)

    temps, columns = sweep_code(folder, header, netlist, root, code, TC_SWEEP, "chosen", levels)
    return {
        "tc_ppm": box_tc_ppm(temps, columns["vref"]),
        "code": code,
        "well_forward_mv": float((columns["vcore"] - columns["vb"]).max()) * 1e3,
        "reversals": reversals(cold, hot),
    }


def check_root(root):
    needed = [root / "netlist" / f"{level}.spice" for level in LEVELS] + [root / FIXTURE]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise ValueError(f"not found: {', '.join(missing)}")


def signoff_search(root):
    header, netlist, folder = kit.signoff_paths()
    check_root(root)
    return search(folder, header, netlist, root)


def corner_search(corner, root):
    check_root(root)

    # Trim rows run at 1.8 V at every corner, not at the corner's own supply
    folder = root / "build" / "trim" / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.corner_header(corner, root, vdd=TRIM_VDD))
    netlist = folder / "netlist.spice"
    netlist.write_text("".join(f".include {root / 'netlist' / leaf}.spice\n" for leaf in LEAVES))
    return search(folder, header, netlist, root)


def print_figures(figures):
    print(f"tc_ppm = {figures['tc_ppm']:.6g}")
    print(f"code = {figures['code']}")
    print(f"well_forward_mv = {figures['well_forward_mv']:.6g}")
    print(f"reversals = {figures['reversals']}")


def print_table(root):
    failed = False
    print(f"{'corner':<8} {'code':>4} {'tc_ppm':>8} {'well_forward_mv':>16} {'reversals':>9}")
    for corner in kit.CORNERS:
        try:
            figures = corner_search(corner, root)
        except (OSError, ValueError, RuntimeError) as exc:
            print(f"swaref.trim {corner}: {exc}", file=sys.stderr)
            print(f"{corner:<8} {'failed':>4}")
            failed = True
            continue
        print(f"{corner:<8} {figures['code']:>4} {figures['tc_ppm']:>8.1f} "
              f"{figures['well_forward_mv']:>16.1f} {figures['reversals']:>9}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swaref.trim")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--corner", help="search one corner outside sign-off")
    mode.add_argument("--table", action="store_true", help="search all five corners")
    arguments = parser.parse_args(argv)

    # signoff and make both start us in the project root
    root = Path.cwd()

    if arguments.table:
        return print_table(root)
    try:
        if arguments.corner:
            figures = corner_search(arguments.corner, root)
        else:
            figures = signoff_search(root)
    except (OSError, ValueError, RuntimeError) as exc:
        print(f"swaref.trim: {exc}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
