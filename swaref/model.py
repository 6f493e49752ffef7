"""The Verilog-A model against the transistors: parameters from block runs, then both swept."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from swaref import fit, kit
from swaref.ngspice import report, run

OSDI = Path("build") / "model" / "swaref.osdi"
COMPARE_TEMPS = (0, 70, 5)
COMPARE_SUPPLIES = (1.4, 1.95)
SUPPLY_CODE = 3


def comparison_script(temps=COMPARE_TEMPS, prefix="", probe="v(vref)"):
    """VREF at every code at 1.8 V, and at one code at the ends of the supply."""
    deck = fit.Deck(temps)
    for code in fit.CODES:
        deck.code(code, fit.MODEL_VDD)
        deck.sweep(f"{prefix}code_{code}", probe)
    for index, supply in enumerate(COMPARE_SUPPLIES):
        deck.lines.append(f"alter vsup dc = {supply}")
        deck.code(SUPPLY_CODE, supply)
        deck.sweep(f"{prefix}supply_{index}", probe)
    deck.lines.append('echo "sweeps = 1"')
    return deck


def model_deck(osdi, params, script):
    """The model in the trim fixture's place: supply, trim pins and 5 pF."""
    lines = ["* swaref Verilog-A model", fit.model_card(params).rstrip(),
             f"vsup vdd 0 {fit.MODEL_VDD}",
             "vbit0 trim0 0 0", "vbit1 trim1 0 0", "vbit2 trim2 0 0",
             "nref vdd vref trim0 trim1 trim2 0 swaref_fit", "cload vref 0 5p",
             "", ".control", f"pre_osdi {Path(osdi).resolve()}", "set wr_singlescale"]
    lines += script.lines + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweeps(folder, script):
    return {name: fit.read_sweep(folder, name, script.temps) for name in script.files}


def run_transistors(folder, header, netlist, root, levels=()):
    script = comparison_script()
    for name in script.files:
        (Path(folder) / f"{name}.txt").unlink(missing_ok=True)
    run(fit.ip_deck("swaref against temperature, code and supply", header, netlist, root, script, levels),
        folder, "transistors")
    return read_sweeps(folder, script)


def run_model(folder, osdi, params, temps=COMPARE_TEMPS):
    script = comparison_script(temps, prefix="model_")
    for name in script.files:
        (Path(folder) / f"{name}.txt").unlink(missing_ok=True)
    run(model_deck(osdi, params, script), folder, "model")
    return {name.removeprefix("model_"): values for name, values in read_sweeps(folder, script).items()}


def agreement(model, transistors):
    """Largest |model - transistors| in mV at 1.8 V over every code, and at the supply ends."""
    missing = sorted(set(transistors) - set(model))
    if missing:
        raise ValueError(f"the model run lacks {', '.join(missing)}")
    worst = {name: float(np.max(np.abs(model[name] - transistors[name]))) * 1e3 for name in transistors}
    codes = [worst[f"code_{code}"] for code in fit.CODES]
    supplies = [worst[f"supply_{k}"] for k in range(len(COMPARE_SUPPLIES))]
    return {"error_mv": max(codes), "error_supply_mv": max(supplies),
            **{f"error_code{code}_mv": value for code, value in zip(fit.CODES, codes)}}


def check_osdi(root):
    osdi = Path(root) / OSDI
    if not osdi.is_file():
        raise ValueError(f"{OSDI} is missing: run make model first")
    return osdi


def compare(folder, header, netlist, root, levels=()):
    """Block runs and the transistor sweep side by side, then the model from the fit."""
    folder = Path(folder)
    osdi = check_osdi(root)
    blocks, whole = folder / "blocks", folder / "transistors"
    with ThreadPoolExecutor(max_workers=2) as pool:
        fitted = pool.submit(fit.run_blocks, blocks, header, netlist, root, levels)
        swept = pool.submit(run_transistors, whole, header, netlist, root, levels)
        data, transistors = fitted.result(), swept.result()
    params = fit.fit(data)
    (folder / "swaref_fit.model").write_text(fit.model_card(params))
    model = run_model(folder / "model", osdi, params)
    figures = agreement(model, transistors)
    figures["weight_error_pct"] = fit.weight_error_pct(params)
    figures["c3"] = params["c3_0"]
    return figures, params, model, transistors


def levels_for(netlist):
    """The schematic levels that the supplied netlist does not define."""
    defined = kit.subcircuit_names(Path(netlist).read_text())
    return [level for level in kit.LEVELS if level not in defined]


def weights_only(folder, header, netlist, root, levels=()):
    """The trim unit weights alone, from the load runs, for the short weight bench."""
    data = fit.run_blocks(folder, header, netlist, root, levels, temps=fit.WEIGHT_TEMPS, whole=False)
    loads, raised = fit.load_data(data)
    params = fit.fit_weights(data["load_temps"], loads, raised)
    return {"weight_error_pct": fit.weight_error_pct(params),
            **{f"weight_{unit}": params[f"weight_{unit}"] for unit in fit.UNITS}}


# Datasheet

FINE_TEMPS = (0, 70, 1)


def corner_agreement(context, corner, netlist):
    from swaref.curves import trim_folder
    folder, header = trim_folder(context, "model", corner)
    figures, params, _, transistors = compare(folder, header, netlist, context.root, levels=[])
    fine = run_model(folder / "fine", check_osdi(context.root), params, FINE_TEMPS)
    return figures, params, transistors, fine


def section(context):
    """VREF against temperature from the model on a 1 C grid, with the extracted points."""
    from swaref import curves
    from swaref.measure import box_tc_ppm

    codes = curves.corner_codes(context)
    netlist = curves.ip_netlist(context, "model")
    runs = dict(zip(kit.CORNERS, curves.parallel(
        context, lambda corner: corner_agreement(context, corner, netlist), kit.CORNERS)))
    coarse = np.arange(COMPARE_TEMPS[0], COMPARE_TEMPS[1] + 1, COMPARE_TEMPS[2])
    fine = np.arange(FINE_TEMPS[0], FINE_TEMPS[1] + 1, FINE_TEMPS[2])

    # Every code at tt
    plot, axes = curves.figure(height=4.0)
    axis = axes[0][0]
    _, _, transistors, model_fine = runs["tt"]
    for code in fit.CODES:
        line, = axis.plot(fine, model_fine[f"code_{code}"] * 1e3, linewidth=1, label=f"code {code}")
        axis.plot(coarse, transistors[f"code_{code}"] * 1e3, "o", markersize=3, color=line.get_color())
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=4)
    codes_png = curves.save(context, plot, "model_codes.png")

    # Each corner at its own code
    plot, axes = curves.figure(height=4.0)
    axis = axes[0][0]
    rows = []
    for corner, (figures, params, transistors, model_fine) in runs.items():
        code = codes[corner]
        modelled, simulated = model_fine[f"code_{code}"], transistors[f"code_{code}"]
        centre = modelled.mean()
        line, = axis.plot(fine, (modelled - centre) * 1e3, linewidth=1, label=f"{corner}, code {code}")
        axis.plot(coarse, (simulated - centre) * 1e3, "o", markersize=3, color=line.get_color())
        rows.append([corner, code, f"{figures['error_mv']:.3f}", f"{figures['error_supply_mv']:.3f}",
                     f"{box_tc_ppm(fine, modelled):.1f}", f"{box_tc_ppm(coarse, simulated):.1f}",
                     f"{params['c3_0']:.3f}",
                     " / ".join(f"{params[f'weight_{unit}']:.2f}" for unit in fit.UNITS)])
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF - its mean on the model (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    trimmed_png = curves.save(context, plot, "model_trimmed.png")

    text = [
        "## VREF against temperature and the model",
        "",
        "The Verilog-A model (model/swaref.va, compiled with OpenVAF) gives VREF from the pre-regulator's "
        "VREG(T, VDD), the n-type stage's VREF,2TN(T, VREG), the p-type stage's VREF,2TP(T, VREG, code) "
        "with the load's body coupling C3, and the buffer's error. Its parameters are fitted at each "
        "corner to block runs of that corner on the extracted core, each block alone with its input "
        "forced and loaded by its next stage, never to VREF itself. The model is then compared with "
        "the whole IP on transistors over 0 to 70 C at 1.8 V at every code, and at 1.4 and 1.95 V at code 3.",
        "",
        curves.table(["Corner", "Code", "Model error, 8 codes (mV)", "Model error, 1.4 and 1.95 V (mV)",
                      "TC after trim, model (ppm/C)", "TC after trim, extracted (ppm/C)", "C3 at 35 C",
                      "Unit weights, 1 to 7 (units)"], rows),
        "",
        "Model errors are the largest |model - transistors| over 0 to 70 C in 5 C steps. The model's TC "
        "is taken on its 1 C grid and the extracted TC on the 5 C points (datasheet run model, "
        f"{curves.EXTRACTED}). The sign-off row model_agreement holds the tt figure to 1.5 mV.",
        "",
        curves.image(f"VREF at every code at tt, 1.8 V: lines from the model on a 1 C grid, points from "
                     f"the {curves.EXTRACTED} (datasheet run model)", codes_png),
        "",
        curves.image(f"VREF after trim at each corner at its own code, 1.8 V, less the model's mean: lines "
                     f"from the model, points from the {curves.EXTRACTED} (datasheet run model)", trimmed_png),
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swaref.model")
    parser.add_argument("--weights", action="store_true", help="measure the trim unit weights alone")
    arguments = parser.parse_args(argv)
    root = Path.cwd()

    def figures():
        header, netlist, folder = kit.signoff_paths()
        levels = levels_for(netlist)
        if arguments.weights:
            return weights_only(folder, header, netlist, root, levels)
        found, params, _, _ = compare(folder, header, netlist, root, levels)
        for unit in fit.UNITS:
            found[f"weight_{unit}"] = params[f"weight_{unit}"]
        return found

    return report("swaref.model", figures)


if __name__ == "__main__":
    sys.exit(main())
