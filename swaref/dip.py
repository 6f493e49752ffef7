"""Recovery of VREF after a supply dip below the range, from the dip decks' waveforms."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from swaref.measure import settling_time
from swaref.ngspice import read_columns, report

NODES = ("vsup", "vref", "vg")
FINAL_NODES = ("vref", "vg")
TOLERANCE = 0.01
FULL_DEPTH_MV = 1300
NEAR_TRIP_MV = (0, 10, 20)

# Each run must go on this long after the supply is back
WINDOW = 27e-3

# A run trips when vg rises this far above its final value after the return
LIFT = 0.1

# The supply counts as back within this much of its final value
SUPPLY_BAND = 1e-3

RUN_NAME = re.compile(r"^dip_(\d+)us_(\d+)mv\.txt$")
PLAN = re.compile(r"^plan holdus (\d+) gridmv (\d+)\s*$")


def read_plan(folder):
    path = folder / "plan.txt"
    if not path.exists():
        raise ValueError(f"{path} is missing")
    match = PLAN.match(path.read_text().strip())
    if not match:
        raise ValueError(f"{path}: not a plan line")
    hold_us, grid_mv = int(match.group(1)), int(match.group(2))
    if not 0 < grid_mv <= 200:
        raise ValueError(f"{path}: grid step of {grid_mv} mV, at most 200 mV allowed")
    return hold_us, grid_mv


def grid_depths(grid_mv):
    depths = list(range(0, FULL_DEPTH_MV, grid_mv))
    return depths + [FULL_DEPTH_MV]


def read_finals(folder):
    _, finals = read_columns(folder / "final.txt", FINAL_NODES)
    if len(finals["vref"]) != 1:
        raise ValueError(f"final.txt holds {len(finals['vref'])} rows, expected one operating point")
    return {node: finals[node][0] for node in FINAL_NODES}


def return_time(times, supply):
    """The last moment the supply reaches its final value after the dip."""
    final = supply[-1]
    low = np.flatnonzero(supply < final - SUPPLY_BAND)
    if low.size == 0:
        raise ValueError("the supply never dips")
    last = low[-1]
    if last + 1 >= supply.size:
        raise ValueError("the supply is still low at the end of the run")
    return float(times[last + 1])


def recovery(path, finals):
    """Recovery time, return time and vg at the return for one run."""
    times, traces = read_columns(path, NODES)
    times = np.asarray(times, dtype=float)
    traces = {node: np.asarray(traces[node], dtype=float) for node in NODES}
    if not all(np.all(np.isfinite(trace)) for trace in traces.values()):
        raise ValueError(f"{path.name}: holds a value that is not finite")
    back = return_time(times, traces["vsup"])
    window = times[-1] - back
    if window < WINDOW * (1 - 1e-6):
        raise ValueError(f"{path.name}: runs {window * 1e3:.3g} ms after the return, "
                         f"{WINDOW * 1e3:g} ms needed")
    try:
        settle = settling_time(times, traces["vref"], finals["vref"], TOLERANCE, start=back)
    except ValueError as exc:
        if "outside the band" in str(exc):
            raise ValueError(f"{path.name}: VREF never settles, recover_ms = {window * 1e3:.6g}") from exc
        raise ValueError(f"{path.name}: {exc}") from exc
    sag = finals["vg"] - float(np.interp(back, times, traces["vg"]))
    lifted = bool(np.max(traces["vg"][times > back]) > finals["vg"] + LIFT)
    return {"recover_s": settle, "vg_sag_v": sag, "lifted": lifted}


def dip_figures(folder):
    folder = Path(folder)
    hold_us, grid_mv = read_plan(folder)
    finals = read_finals(folder)

    found = {}
    for path in sorted(folder.glob("*.txt")):
        match = RUN_NAME.match(path.name)
        if not match:
            continue
        hold, depth = int(match.group(1)), int(match.group(2))
        if hold != hold_us:
            raise ValueError(f"{path.name}: hold of {hold} us in a run of {hold_us} us")
        found[depth] = path
    if not found:
        raise ValueError("no dip run was found")
    results = {depth: recovery(path, finals) for depth, path in found.items()}

    # The bisection ends at the lowest bottom voltage that did not trip above
    # the highest one that did, and the runs 10 and 20 mV below it must be there
    tripped = [depth for depth in results if results[depth]["lifted"]]
    highest_trip = max(tripped, default=-1)
    untripped = [depth for depth in results if depth > highest_trip and not results[depth]["lifted"]]
    trip_mv = min(untripped) if untripped else FULL_DEPTH_MV

    expected = {trip_mv - step for step in NEAR_TRIP_MV if trip_mv - step >= 0}
    expected |= set(grid_depths(grid_mv))
    missing = sorted(depth for depth in expected if depth not in found)
    if missing:
        raise ValueError(f"no run at {', '.join(f'{depth} mV' for depth in missing)}")

    worst_depth = max(results, key=lambda depth: results[depth]["recover_s"])
    worst = results[worst_depth]
    return {
        "recover_ms": worst["recover_s"] * 1e3,
        "recover_depth_v": worst_depth / 1e3,
        "vg_sag_mv": worst["vg_sag_v"] * 1e3,
        "trip_depth_v": trip_mv / 1e3,
        "hold_ms": hold_us / 1e3,
        "runs": len(results),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("swaref.dip: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    return report("swaref.dip", lambda: dip_figures(folder))


if __name__ == "__main__":
    sys.exit(main())
