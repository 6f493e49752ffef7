"""Figures of the reference benches: box TC, line sensitivity and settling time."""

import os
import sys
from pathlib import Path

import numpy as np

from swaref.ngspice import read_columns, report

TEMP_RANGE = (0.0, 70.0)
TEMP_STEP = 5.0
SUPPLY_RANGE = (1.4, 1.95)
SUPPLY_POINTS = 12

# Sweep ends printed by ngspice can be off by a rounding error
EDGE = 1e-6

STARTUP_NODES = ("vref", "vreg", "vb", "vcore")
STEP_NODES = ("vsup", "vref", "vcore", "vreg", "tail", "kick")

# A supply step is judged for 30 ms after its last edge
STEP_HOLD = 30e-3
SUPPLY_QUIET = 1e-3


def finite_array(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not a list of numbers") from exc
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a flat list")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds a value that is not finite")
    return array


def sweep(axis, values, axis_name, minimum):
    axis = finite_array(axis, axis_name, minimum)
    values = finite_array(values, "values", minimum)
    if values.size != axis.size:
        raise ValueError(f"{axis.size} {axis_name} against {values.size} values")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{axis_name}: not strictly increasing")
    return axis, values


def covers(axis, span, axis_name, unit):
    low, high = span
    if axis[0] > low + EDGE or axis[-1] < high - EDGE:
        raise ValueError(f"{axis_name} run {axis[0]:g} to {axis[-1]:g} {unit}, "
                         f"which does not cover {low:g} to {high:g} {unit}")


def spread_ppm(axis, values):
    mean = values.mean()
    if mean <= 0:
        raise ValueError(f"mean value {mean:g} is not positive")
    return (values.max() - values.min()) / (mean * (axis[-1] - axis[0])) * 1e6


def box_tc_ppm(temps, values):
    temps, values = sweep(temps, values, "temperatures", 2)
    covers(temps, TEMP_RANGE, "temperatures", "C")
    widest = np.diff(temps).max()
    if widest > TEMP_STEP + EDGE:
        raise ValueError(f"temperature step of {widest:g} C, at most {TEMP_STEP:g} C allowed")
    return float(spread_ppm(temps, values))


def line_sensitivity_ppm_per_v(supplies, values):
    supplies, values = sweep(supplies, values, "supplies", SUPPLY_POINTS)
    covers(supplies, SUPPLY_RANGE, "supplies", "V")
    return float(spread_ppm(supplies, values))


def settling_time(times, values, final, tolerance=0.01, start=0.0):
    times, values = sweep(times, values, "times", 2)
    final, tolerance, start = finite_array([final, tolerance, start], "final, tolerance and start", 3)
    if final == 0:
        raise ValueError("final value is zero, so the band has no width")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    if start >= times[-1]:
        raise ValueError(f"start {start:g} lies after the trace, which ends at {times[-1]:g}")
    band = tolerance * abs(final)

    # ngspice drops the t = 0 row of a uic transient, so a trace may begin after start.
    # It is decided only when its first point lies outside the band.
    if start > times[0]:
        later = times > start
        first = np.interp(start, times, values)
        times = np.concatenate(([start], times[later]))
        values = np.concatenate(([first], values[later]))
    elif start < times[0] and abs(values[0] - final) <= band:
        raise ValueError(f"the trace begins at {times[0]:g}, after start, already inside the band")

    outside = np.abs(values - final) > band
    if outside[-1]:
        raise ValueError(f"the trace ends {values[-1] - final:+g} from its final value, "
                         f"outside the band of {band:g}")
    if not outside.any():
        return 0.0

    # Interpolate where the trace last enters the band
    last = np.flatnonzero(outside)[-1]
    edge = final + np.sign(values[last] - final) * band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def line_figures(folder):
    supplies, columns = read_columns(folder / "line.txt", ["vref", "vreg"])
    vreg = finite_array(columns["vreg"], "vreg", SUPPLY_POINTS)
    return {
        "ls_ppm_per_v": line_sensitivity_ppm_per_v(supplies, columns["vref"]),
        "vreg_move_mv": float(vreg.max() - vreg.min()) * 1e3,
    }


def startup_figures(folder):
    _, finals = read_columns(folder / "final.txt", STARTUP_NODES)
    if len(finals["vref"]) != 1:
        raise ValueError(f"final.txt holds {len(finals['vref'])} rows, expected one operating point")
    times, traces = read_columns(folder / "startup.txt", STARTUP_NODES)
    figures = {}
    for node in STARTUP_NODES:
        name = "settle_ms" if node == "vref" else f"{node}_settle_ms"
        try:
            figures[name] = settling_time(times, traces[node], finals[node][0]) * 1e3
        except ValueError as exc:
            raise ValueError(f"{node}: {exc}") from exc
    return figures


def step_figures(times, traces):
    """VREF's largest excursion after a supply step, with the nodes that explain it.

    The step starts where the supply first leaves its starting value, and the
    trace must run on for STEP_HOLD after the supply last moves.
    """
    times = finite_array(times, "times", 3)
    if np.any(np.diff(times) <= 0):
        raise ValueError("times: not strictly increasing")
    traces = {node: finite_array(traces[node], node, times.size) for node in STEP_NODES}
    if any(trace.size != times.size for trace in traces.values()):
        raise ValueError("traces and times differ in length")
    supply = traces["vsup"]
    moving = np.flatnonzero(np.abs(supply - supply[0]) > SUPPLY_QUIET)
    if moving.size == 0:
        raise ValueError("the supply never moves, so no step was applied")
    first = moving[0] - 1 if moving[0] > 0 else 0
    if first == 0:
        raise ValueError("the supply moves from the first point, so there is no value before the step")
    settled = np.flatnonzero(np.abs(np.diff(supply)) > SUPPLY_QUIET * 1e-3)
    last_edge = times[settled[-1] + 1]
    if times[-1] - last_edge < STEP_HOLD * (1 - 1e-6):
        raise ValueError(f"the trace ends {(times[-1] - last_edge) * 1e3:.3g} ms after the last "
                         f"supply edge, {STEP_HOLD * 1e3:g} ms needed")

    def deviation(node):
        trace = traces[node]
        return float(np.abs(trace[first:] - trace[first]).max())

    error = traces["vref"] - traces["vcore"]

    before = traces["vref"][first]
    if before <= 0:
        raise ValueError(f"VREF before the step is {before:g} V, not positive")
    return {
        "step_v": deviation("vsup"),
        "step_dev_pct": deviation("vref") / before * 100,
        "vcore_dev_pct": deviation("vcore") / traces["vcore"][first] * 100,
        "buffer_dev_mv": float(np.abs(error[first:] - error[first]).max()) * 1e3,
        "vreg_dev_mv": deviation("vreg") * 1e3,
        "tail_dev_mv": deviation("tail") * 1e3,
        "kick_mv": float(traces["kick"][first:].max()) * 1e3,
    }


def supply_step_figures(folder):
    times, traces = read_columns(folder / "step.txt", STEP_NODES)
    return step_figures(times, traces)


COMMANDS = {"line": line_figures, "startup": startup_figures, "step": supply_step_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print("usage: python -m swaref.measure line|startup|step", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("swaref.measure: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    return report(f"swaref.measure {argv[0]}", lambda: COMMANDS[argv[0]](Path(folder)))


if __name__ == "__main__":
    sys.exit(main())
