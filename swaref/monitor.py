"""The vg monitor's supply current and its DC load on vg, from the core's schematic."""

import sys

from swaref.stage import core_devices, probe, run_schematic_bench, schematic_deck, total

MONITOR = "xstartup."
GATE_CURRENTS = ("igs", "igd", "igb")
FIGURES = ("monitor_na", "vg_load_fa", "trip_v")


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
    devices = core_devices(root)
    measures = [f"let monitor_na = ({total(supply_terms(devices))}) * 1e9",
                f"let vg_load_fa = ({total(load_terms(devices))}) * 1e15",
                "let trip_v = v(xdut.xcore.xstartup.trip)"]
    measures += [f'echo "{name} = $&{name}"' for name in FIGURES]
    return schematic_deck("swaref vg monitor", header, netlist, root, measures)


def main():
    return run_schematic_bench("swaref.monitor", "monitor", deck, FIGURES)


if __name__ == "__main__":
    sys.exit(main())
