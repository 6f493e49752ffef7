"""The vg monitor's supply current and its DC load on vg, from the core's schematic."""

import os
import sys
from pathlib import Path

from swaref import kit
from swaref.ngspice import SimulationError, run
from swaref.stage import CORE_BLOCKS, core_devices, probe, total

MONITOR = "xstartup."
GATE_CURRENTS = ("igs", "igd", "igb")


def monitor_devices(devices):
    return [device for device in devices if device[0].startswith(MONITOR)]


def supply_terms(devices):
    """Channel currents of the monitor's devices with a drain or source on vdd.

    A device with both on vdd is a capacitor and carries none.
    """
    terms = []
    for path, model, net in monitor_devices(devices):
        on_supply = [net["d"] == "vdd", net["s"] == "vdd"]
        if any(on_supply) and not all(on_supply):
            terms.append(f"abs({probe(path, model, 'id')})")
    return terms


def load_terms(devices, node="vg"):
    """Every current between node and the monitor: drains, sources, junctions and gates."""
    terms = []
    for path, model, net in monitor_devices(devices):
        if net["d"] == node:
            terms += [f"abs({probe(path, model, 'id')})", f"abs({probe(path, model, 'ibd')})"]
        if net["s"] == node:
            terms += [f"abs({probe(path, model, 'id')})", f"abs({probe(path, model, 'ibs')})"]
        if net["g"] == node:
            terms += [f"abs({probe(path, model, quantity)})" for quantity in GATE_CURRENTS]
        if net["b"] == node:
            terms += [f"abs({probe(path, model, 'ibd')})", f"abs({probe(path, model, 'ibs')})"]
    if not terms:
        raise ValueError(f"no monitor device touches {node}")
    return terms


def deck(header, netlist, root):
    """The monitor deck on the core's schematic.

    Device currents need the schematic's device names, which an extraction
    renumbers, so the core's blocks come from netlist/ and only the buffer
    from the netlist that sign-off supplies.
    """
    devices = core_devices(root)
    lines = ["* swaref vg monitor, core from its schematic", f".include {header}", f".include {netlist}"]
    lines += [f".include {Path(root) / 'netlist' / cell}.spice" for cell in CORE_BLOCKS + ("swaref",)]
    lines += [".param bit0=0 bit1=0 bit2=1", f".include {Path(root) / 'bench' / 'trim_fixture.sp'}",
              ".control", "set num_threads=1", "op"]
    lines += [f"let monitor_na = ({total(supply_terms(devices))}) * 1e9",
              f"let vg_load_fa = ({total(load_terms(devices))}) * 1e15",
              "let trip_v = v(xdut.xcore.xstartup.trip)"]
    lines += [f'echo "{name} = $&{name}"' for name in ("monitor_na", "vg_load_fa", "trip_v")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    unset = [name for name in names if not os.environ.get(name)]
    if unset:
        print(f"swaref.monitor: {', '.join(unset)} not set", file=sys.stderr)
        return 1
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        supplied = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        others = folder / "others.spice"
        others.write_text(kit.without_subcircuits(supplied, CORE_BLOCKS))
        text = deck(Path(os.environ["SIGNOFF_HEADER"]).resolve(), others.resolve(), root)
        figures = run(text, folder, "monitor")
    except (OSError, ValueError, SimulationError) as exc:
        print(f"swaref.monitor: {exc}", file=sys.stderr)
        return 1
    for name in ("monitor_na", "vg_load_fa", "trip_v"):
        if name not in figures:
            print(f"swaref.monitor: the run printed no {name}", file=sys.stderr)
            return 1
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
