"""Trim population: mismatch samples, each trimmed by its own code on the model."""

import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from swaref import fit, kit, model
from swaref.measure import box_tc_ppm
from swaref.ngspice import report
from swaref.trim import pick_code

SAMPLES = 200
FIRST_SEED = 1
# Every core this process may use, because the population is the longest bench
# of a sign-off run and each sample is its own seed, whatever the order
WORKERS = len(os.sched_getaffinity(0))
TABLE = "population.csv"
LIMIT = 100.0


def sample_header(text, seed):
    """A corner header with the kit's mismatch switched on and its own seed."""
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.I | re.M)
    if not switch.search(text):
        raise ValueError("the header has no MC_MM_SWITCH line")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    seeded = re.compile(r"(^\.option[^\n]*\bseed\s*=\s*)\d+", re.I | re.M)
    if seeded.search(text):
        return seeded.sub(lambda match: f"{match.group(1)}{seed}", text)
    return text + f".option seed={seed}\n"


def trimmed(sweeps, temps):
    """The code picked from 0 and 70 C, as the transistor trim picks it, and its box TC."""
    cold = {code: float(sweeps[f"code_{code}"][0]) for code in fit.CODES}
    hot = {code: float(sweeps[f"code_{code}"][-1]) for code in fit.CODES}
    code = pick_code(cold, hot)
    return code, box_tc_ppm(temps, sweeps[f"code_{code}"])


def compare_temps():
    start, stop, step = model.COMPARE_TEMPS
    return np.arange(start, stop + step / 2, step)


def one_sample(folder, header_text, netlist, root, levels, params, nominal, osdi, seed):
    folder = Path(folder) / f"sample_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(sample_header(header_text, seed))
    data = fit.run_terms(folder, header, netlist, root, params, levels)
    moved = fit.with_terms(params, fit.fit_terms(data, params), nominal)
    sweeps = model.run_model(folder / "model", osdi, moved)
    code, tc = trimmed(sweeps, compare_temps())
    return {"seed": seed, "code": code, "tc_ppm": tc, "vref_mv": float(sweeps[f"code_{code}"][7]) * 1e3,
            "weight_error_pct": fit.weight_error_pct(moved)}


def population(folder, header, netlist, root, levels=(), samples=SAMPLES, workers=WORKERS):
    """The nominal fit, then every sample's terms, model sweep and trim."""
    folder = Path(folder)
    osdi = model.check_osdi(root)
    header_text = Path(header).read_text()
    params = fit.fit(fit.run_blocks(folder / "blocks", header, netlist, root, levels))
    nominal = fit.fit_terms(fit.run_terms(folder / "nominal", header, netlist, root, params, levels), params)
    seeds = range(FIRST_SEED, FIRST_SEED + samples)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(lambda seed: one_sample(folder, header_text, netlist, root, levels,
                                                     params, nominal, osdi, seed), seeds))
    write_table(folder / TABLE, rows)
    return rows


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["seed", "code", "tc_ppm", "vref_mv", "weight_error_pct"])
        writer.writeheader()
        writer.writerows(rows)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: run make mc-trim first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no samples")
    try:
        return [{"seed": int(row["seed"]), "code": int(row["code"]), "tc_ppm": float(row["tc_ppm"]),
                 "vref_mv": float(row["vref_mv"]), "weight_error_pct": float(row["weight_error_pct"])}
                for row in rows]
    except (KeyError, TypeError, ValueError) as exc:
        raise ValueError(f"{path}: unreadable row") from exc


def summary(rows):
    """Worst, spread and code counts of the trimmed TC."""
    if not rows:
        raise ValueError("no samples")
    tc = np.array([row["tc_ppm"] for row in rows], dtype=float)
    if not np.all(np.isfinite(tc)):
        raise ValueError("a sample's TC is not finite")
    worst = int(np.argmax(tc))
    figures = {"tc_ppm": float(tc.max()), "worst_seed": rows[worst]["seed"], "samples": len(rows),
               "tc_mean_ppm": float(tc.mean()), "tc_sigma_ppm": float(tc.std(ddof=1)) if tc.size > 1 else 0.0,
               "tc_median_ppm": float(np.median(tc)), "tc_p95_ppm": float(np.percentile(tc, 95)),
               "over_limit": int(np.sum(tc > LIMIT))}
    for code in fit.CODES:
        figures[f"code{code}_count"] = sum(1 for row in rows if row["code"] == code)
    return figures


# Datasheet

RUNS = (("make mc-trim", Path("build") / "signoff" / "mc-trim"),
        ("the sign-off run", Path("build") / "signoff" / "swaref"))


def latest_table(root):
    """The samples' table of make mc-trim, or else of the sign-off run."""
    for name, folder in RUNS:
        path = Path(root) / folder / "spec" / "trim_population" / "tt" / TABLE
        if path.is_file():
            return name, path
    raise ValueError("no trim population table: run make mc-trim first")


def section(context):
    from swaref import curves

    name, path = latest_table(context.root)
    rows = read_table(path)
    figures = summary(rows)
    tc = np.array([row["tc_ppm"] for row in rows])

    plot, axes = curves.figure(height=3.2)
    axis = axes[0][0]
    axis.hist(tc, bins=np.arange(0, max(LIMIT, tc.max()) + 10, 5), color="tab:blue")
    axis.axvline(LIMIT, color="red", linestyle="--", label=f"stretch limit, {LIMIT:.0f} ppm/C")
    axis.set_xlabel("TC after the sample's own trim (ppm/C)")
    axis.set_ylabel("samples")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    picture = curves.save(context, plot, "population.png")

    counts = [figures[f"code{code}_count"] for code in fit.CODES]
    text = [
        "## Trim population",
        "",
        f"{figures['samples']} mismatch samples at tt, each trimmed with its own code by the same search "
        "as the transistor trim (the flattest code between 0 and 70 C), then its box TC over 0 to 70 C "
        "at 1.8 V. Each sample's mismatch terms come from short block runs of that sample at 0, 35 and "
        "70 C on the extracted core with the kit's mismatch models and a fixed seed, and move the "
        "parameters of the tt model, which then gives the sample's curve at every code. "
        f"The table is that of {name} ({path.relative_to(context.root)}), so these figures are from the model.",
        "",
        curves.table(["Worst (ppm/C)", "Mean", "Sigma", "Median", "95th percentile", "Over 100 ppm/C"],
                     [[f"{figures['tc_ppm']:.1f} (seed {figures['worst_seed']})", f"{figures['tc_mean_ppm']:.1f}",
                       f"{figures['tc_sigma_ppm']:.1f}", f"{figures['tc_median_ppm']:.1f}",
                       f"{figures['tc_p95_ppm']:.1f}", figures["over_limit"]]]),
        "",
        curves.table(["Code"] + [str(code) for code in fit.CODES], [["Samples"] + counts]),
        "",
        curves.image(f"TC after trim over {figures['samples']} mismatch samples, tt (model, from {name})", picture),
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swaref.population")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    if arguments.samples < 2 or arguments.workers < 1:
        print("swaref.population: at least 2 samples and 1 worker", file=sys.stderr)
        return 1
    root = Path.cwd()

    def figures():
        header, netlist, folder = kit.signoff_paths()
        return summary(population(folder, header, netlist, root, model.levels_for(netlist),
                                  arguments.samples, arguments.workers))

    return report("swaref.population", figures)


if __name__ == "__main__":
    sys.exit(main())
