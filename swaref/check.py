"""Runs that cover design-review cases with no sign-off row of their own."""

import argparse
import re
import sys
from pathlib import Path

from swaref import kit
from swaref.ngspice import SimulationError, run

# Each check and the (corner, temperature) pairs it runs at; None keeps the
# corner's own temperature.
CHECKS = {
    "stage_currents": [("ss_cold", 0), ("ss_cold", 70), ("ff_hot", 70)],
    "trim_gates": [("sf_hot", None), ("ss_cold", None)],
    "gmin": [("ss_cold", None), ("tt", None)],
}

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)

def body(path):
    """The check deck with its relative .include paths made absolute."""
    text = path.read_text()

    def absolute(match):
        target = Path(match.group(1))
        if not target.is_absolute():
            target = (path.parent / target).resolve()
        if not target.is_file():
            raise ValueError(f"{path}: no file {target}")
        return f".include {target}"

    return INCLUDE.sub(absolute, text)

def run_check(name, corner, temp, root):
    deck_path = root / "bench" / "checks" / f"{name}.sp"
    lines = [f"* swaref check {name}, {corner}", kit.corner_header(corner, root, temp=temp)]
    lines += [f".include {root / 'netlist' / cell}.spice" for cell in kit.LEAVES + kit.LEVELS]
    lines += [body(deck_path), ".end"]
    label = corner if temp is None else f"{corner}_temp_{temp}"
    return run("\n".join(lines), root / "build" / "checks" / name / label, name)

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swaref.check")
    parser.add_argument("name", choices=[*CHECKS, "all"])
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    names = list(CHECKS) if arguments.name == "all" else [arguments.name]
    failed = False
    for name in names:
        for corner, temp in CHECKS[name]:
            where = corner if temp is None else f"{corner} temp={temp}"
            try:
                figures = run_check(name, corner, temp, root)
            except (OSError, ValueError, SimulationError) as exc:
                print(f"{name} {where}: failed: {exc}")
                failed = True
                continue
            shown = ", ".join(f"{key}={value:.5g}" for key, value in figures.items())
            print(f"{name} {where}: {shown}")
    return 1 if failed else 0

if __name__ == "__main__":
    sys.exit(main())
