"""Stage currents of the core against the junction currents on their output nodes."""

import os
import sys
from pathlib import Path

from swaref import kit
from swaref.ngspice import SimulationError, run

CORE = "swaref_core"
CORE_BLOCKS = ("swaref_prereg", "swaref_ntype", "swaref_ptype", "swaref_startup", CORE)
PREFIX = "sky130_fd_pr__"
TERMINALS = ("d", "g", "s", "b")


def subcircuits(text):
    """{name: (ports, [instance words])} of every subcircuit in text."""
    found = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0].lower().startswith("x"):
            found[name][1].append([word for word in words if "=" not in word])
    return found


def core_devices(root):
    """Each kit device of the core as (path, model, {terminal: core net})."""
    text = "\n".join(path.read_text() for path in sorted((Path(root) / "netlist").glob("swaref_*.spice")))
    cells = subcircuits(text)
    if CORE not in cells:
        raise ValueError(f"no subcircuit {CORE} in netlist/")
    core_ports, blocks = cells[CORE]
    devices = []
    for words in blocks:
        instance, nets, cell = words[0], words[1:-1], words[-1]
        if cell not in cells:
            raise ValueError(f"{CORE} instantiates {cell}, which is not in netlist/")
        ports, members = cells[cell]
        if len(ports) != len(nets):
            raise ValueError(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        outside = dict(zip(ports, nets))
        for member in members:
            model = member[-1]
            if not model.startswith(PREFIX):
                raise ValueError(f"{cell}.{member[0]} is a {model}; only kit devices are expected")
            terminals = {terminal: outside.get(net, f"{instance}.{net}")
                         for terminal, net in zip(TERMINALS, member[1:5])}
            devices.append((f"{instance}.{member[0]}", model, terminals))
    return devices


def probe(path, model, quantity):
    return f"@m.xdut.xcore.{path}.m{model}[{quantity}]"


def total(terms):
    return " + ".join(terms) if terms else "0"


def stage_lines(devices, node, name):
    """Control lines that sum a stage's channel current and the junction currents on node.

    The stage's current is that of its VGS = 0 source: drain on vreg, gate and
    source on node. A junction touches node through a drain or source on it, or
    through a body on it (the load's n-well on vb).
    """
    channel = [probe(path, model, "id") for path, model, net in devices
               if net["d"] == "vreg" and net["g"] == node and net["s"] == node]
    if not channel:
        raise ValueError(f"no VGS = 0 source from vreg to {node}")
    junctions = []
    for path, model, net in devices:
        if net["b"] == node:
            junctions += [f"abs({probe(path, model, 'ibd')})", f"abs({probe(path, model, 'ibs')})"]
            continue
        if net["d"] == node:
            junctions.append(f"abs({probe(path, model, 'ibd')})")
        if net["s"] == node:
            junctions.append(f"abs({probe(path, model, 'ibs')})")
    return [f"let {name} = {total(channel)}", f"let {name}_leak = {total(junctions)}",
            f"let {name}_pa = {name} * 1e12", f"let {name}_over_leak = {name} / {name}_leak",
            f'echo "{name}_pa = $&{name}_pa"', f'echo "{name}_over_leak = $&{name}_over_leak"']


def schematic_deck(title, header, netlist, root, measures):
    """A deck of operating-point measures on the core's schematic.

    Device currents need the schematic's device names, which an extraction
    renumbers, so the core's blocks come from netlist/ and only the rest
    (the buffer) from the netlist that sign-off supplies.
    """
    lines = [f"* {title}, core from its schematic", f".include {header}", f".include {netlist}"]
    lines += [f".include {Path(root) / 'netlist' / cell}.spice" for cell in CORE_BLOCKS + ("swaref",)]
    lines += [".param bit0=0 bit1=0 bit2=1", f".include {Path(root) / 'bench' / 'trim_fixture.sp'}",
              ".control", "set num_threads=1", "op"]
    lines += measures
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_schematic_bench(program, name, deck_of, figure_names):
    """Run a schematic deck in sign-off's folder and print its figures; the exit status."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    unset = [variable for variable in names if not os.environ.get(variable)]
    if unset:
        print(f"{program}: {', '.join(unset)} not set", file=sys.stderr)
        return 1
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        supplied = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        others = folder / "others.spice"
        others.write_text(kit.without_subcircuits(supplied, CORE_BLOCKS))
        text = deck_of(Path(os.environ["SIGNOFF_HEADER"]).resolve(), others.resolve(), root)
        figures = run(text, folder, name)
    except (OSError, ValueError, SimulationError) as exc:
        print(f"{program}: {exc}", file=sys.stderr)
        return 1
    for figure in figure_names:
        if figure not in figures:
            print(f"{program}: the run printed no {figure}", file=sys.stderr)
            return 1
        print(f"{figure} = {figures[figure]:.6g}")
    return 0


def deck(header, netlist, root):
    devices = core_devices(root)
    measures = stage_lines(devices, "vcore", "ptype") + stage_lines(devices, "vb", "ntype")
    return schematic_deck("swaref stage currents", header, netlist, root, measures)


def main():
    return run_schematic_bench("swaref.stage", "stage", deck,
                               ("ptype_pa", "ptype_over_leak", "ntype_pa", "ntype_over_leak"))


if __name__ == "__main__":
    sys.exit(main())
