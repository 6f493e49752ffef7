"""Views of the drawn swaref for an integrating team: GDS, LEF, blackbox and LVS netlist."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL = "swaref"

# Pin, direction and LEF use, in the subcircuit's order
PINS = {
    "vdd": ("inout", "power"),
    "vref": ("output", "signal"),
    "trim0": ("input", "signal"),
    "trim1": ("input", "signal"),
    "trim2": ("input", "signal"),
    "vss": ("inout", "ground"),
}

# The LVS schematic, as signoff/swaref_ip.toml lists it
SCHEMATIC = ["swaref_prereg", "swaref_ntype", "swaref_ptype", "swaref_startup", "swaref_core",
             "swaref_buffer", "swaref"]

LEF_SCRIPT = """\
gds read {gds}
load {cell}
select top cell
port makeall
{ports}
select top cell
lef write {lef} -hide
quit -noprompt
"""

PORT_LINES = """\
select clear
goto {name}
select area label
port use {use}
port class {direction}"""


def subcircuit_ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"no .subckt {cell} in the schematic")


def blackbox(cell, ports, pins):
    missing = [port for port in ports if port not in pins]
    if missing or set(pins) != set(ports):
        raise ValueError(f"pin table and ports of {cell} differ: {sorted(set(pins) ^ set(ports))}")
    lines = [f"// {cell}: blackbox of the hard macro, written by layout/views.py",
             "(* blackbox *)",
             f"module {cell} ("]
    lines += [f"    {pins[port][0]} {port}{',' if k < len(ports) - 1 else ''}" for k, port in enumerate(ports)]
    lines += [");", "endmodule", ""]
    return "\n".join(lines)


def lvs_netlist(cell, files):
    parts = [f"* {cell}: LVS netlist, the hand-written blocks joined by layout/views.py\n"]
    for path in files:
        parts.append(f"\n* from {path.relative_to(ROOT)}\n")
        parts.append(path.read_text())
    return "".join(parts)


def write_lef(gds, cell, pins, lef):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    ports = "\n".join(PORT_LINES.format(name=name, direction=direction, use=use)
                      for name, (direction, use) in pins.items())
    script = lef.with_suffix(".tcl")
    script.write_text(LEF_SCRIPT.format(gds=gds.resolve(), cell=cell, ports=ports, lef=lef.resolve()))
    lef.unlink(missing_ok=True)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                          cwd=lef.parent, capture_output=True, text=True, timeout=600)
    lef.with_suffix(".lef.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not lef.is_file():
        raise RuntimeError(f"Magic wrote no LEF for {cell}, see {lef.with_suffix('.lef.log')}")

    check_lef(lef.read_text(), cell, pins, lef)


def check_lef(text, cell, pins, source="LEF"):
    """Every pin in the macro with its direction, use and a port shape on metal."""
    if f"MACRO {cell}\n" not in text or "  OBS\n" not in text:
        raise RuntimeError(f"{source}: no macro {cell} with obstructions")
    for name, (direction, use) in pins.items():
        parts = text.split(f"  PIN {name}\n", 1)
        pin = parts[1].split(f"  END {name}\n", 1)[0] if len(parts) == 2 else ""
        needed = (f"DIRECTION {direction.upper()} ;", f"USE {use.upper()} ;", "LAYER met")
        if not all(word in pin for word in needed):
            raise RuntimeError(f"{source}: pin {name} is missing, or lacks {direction}, {use} or a metal shape")


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    views = Path(arguments[0]) if arguments else ROOT / "build" / "views"
    gds = ROOT / "build" / "gds" / f"{CELL}.gds"
    if not gds.is_file():
        print(f"views: {gds} is missing, run make layout", file=sys.stderr)
        return 1
    views.mkdir(parents=True, exist_ok=True)

    files = [ROOT / "netlist" / f"{name}.spice" for name in SCHEMATIC]
    try:
        ports = subcircuit_ports(files[-1].read_text(), CELL)
        (views / f"{CELL}.v").write_text(blackbox(CELL, ports, PINS))
        (views / f"{CELL}.spice").write_text(lvs_netlist(CELL, files))
        shutil.copyfile(gds, views / f"{CELL}.gds")
        write_lef(views / f"{CELL}.gds", CELL, PINS, views / f"{CELL}.lef")
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as exc:
        print(f"views: {exc}", file=sys.stderr)
        return 1
    for name in sorted(path.name for path in views.iterdir() if path.suffix in (".gds", ".lef", ".v", ".spice")):
        print(f"views: {views / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
