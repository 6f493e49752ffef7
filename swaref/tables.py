"""Device tables for sizing: zero_vgs, gm_id, leakage, pfet_iv and body CSV files in build/tables/."""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from swaref import kit, ngspice

TEMPERATURES = (0, 27, 70)
OUTPUT = Path(__file__).resolve().parents[1] / "build" / "tables"
GMIN = 1e-15
OPTIONS = f".option gmin={GMIN:g} abstol=1e-18 reltol=1e-6"
MODEL = "sky130_fd_pr__"
FLAVOURS = ("nfet_01v8_lvt", "nfet_01v8")

ZERO_VGS_LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1, 2, 4)
ZERO_VGS_VSB = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5)
ZERO_VGS_VDS = (0.15, 1.0)

GM_ID_DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
GM_ID_LENGTHS = (0.15, 0.5, 1, 2)
GM_ID_VDS = 0.5
GM_ID_STEP = 0.005

PFET_LENGTHS = (0.18, 0.2, 0.22, 0.25, 0.3, 0.35, 0.5)
# Well minus source: negative is forward bias of the source junction
PFET_WELL_OFFSETS = (0.0, -0.05, -0.1, -0.15, 0.1)
BODY_FORWARD = (0.0, 0.05, 0.1, 0.15, 0.2)
BODY_REFERENCE_VSG = (0.2, 0.25, 0.3)
DIODE_LENGTHS = (0.15, 0.5, 1, 2, 4, 8)
DIODE_WIDTHS = (1.0, 0.42)
IV_STEP = 0.005
IV_POINTS = 101

LEAKAGE_BIAS = (0.3, 1.0)
# The unit layout (W = 1 um, single finger) and one of larger area and edge. The
# models subtract part of the gate side from pd, which two terms cannot show, so
# the unit layout is one of the pair and its own leakage is reproduced exactly.
LEAKAGE_LAYOUTS = ((0.29, 2.58), (2.0, 8.0))
LEAKAGE_WIDTH = 1.0
LEAKAGE_LENGTH = 0.5
JUNCTIONS = (("nfet_01v8", "n+ to p-substrate"),
             ("nfet_01v8_lvt", "n+ to p-substrate"),
             ("pfet_01v8", "p+ to n-well"))

FREQUENCY = 1e3


def gmin_current(volts):
    """The current that ngspice's gmin adds across one junction biased at volts.

    Every MOS junction gets gmin in parallel, and at 1e-15 S that is as large as the
    leakage and the nfet_01v8 channel current when cold. We subtract it from every
    terminal current, so the tables hold the devices alone.
    """
    return GMIN * volts


def diffusion(width):
    area = 0.29 * width
    perimeter = 2 * width + 0.58
    return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def mos(name, drain, gate, source, body, device, width, length, junctions=None):
    if junctions is None:
        sizes = diffusion(width)
    else:
        area, perimeter = junctions
        sizes = f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
    return f"x{name} {drain} {gate} {source} {body} {MODEL}{device} w={width:g} l={length:g} {sizes}"


def preamble(title, process, temp):
    return [f"* {title} {process} {temp}C", kit.header(process).rstrip("\n"), OPTIONS, f".temp {temp}"]


def control(body):
    return [".control", "set num_threads=1", *body, ".endc", ".end"]


def assign_and_print(pairs):
    lines = [f"let {name} = {expression}" for name, expression in pairs]
    names = [name for name, _ in pairs]
    for start in range(0, len(names), 40):
        lines.append("print " + " ".join(names[start:start + 40]))
    return lines


# zero_vgs deck

def zero_vgs_devices():
    return [(flavour, length, vds) for flavour in FLAVOURS for length in ZERO_VGS_LENGTHS
            for vds in ZERO_VGS_VDS]


def zero_vgs_deck(process, temp):
    lines = preamble("VGS = 0 current and node capacitance", process, temp)
    lines += ["vs s 0 dc 0 ac 1"]
    for index, vds in enumerate(ZERO_VGS_VDS):
        lines.append(f"vd{index} dn{index} 0 dc {vds:g}")
    for k, (flavour, length, vds) in enumerate(zero_vgs_devices()):
        lines += [f"vmd{k} dn{ZERO_VGS_VDS.index(vds)} d{k} dc 0",
                  f"vms{k} s s{k} dc 0",
                  mos(k, f"d{k}", f"s{k}", f"s{k}", "0", flavour, 1.0, length)]

    # Drain held at fixed DC, so it is an AC ground
    body = []
    count = len(zero_vgs_devices())
    for j, vsb in enumerate(ZERO_VGS_VSB):
        body.append(f"alter vs dc = {vsb:g}")
        body += [f"alter vd{index} dc = {vsb + vds:g}" for index, vds in enumerate(ZERO_VGS_VDS)]
        body.append("op")
        body += assign_and_print([(f"i_{k}_{j}", f"i(vmd{k})") for k in range(count)])
        body.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        body += assign_and_print([(f"c_{k}_{j}", f"imag(i(vms{k}))/(2*pi*{FREQUENCY:g})")
                                  for k in range(count)])
    return "\n".join(lines + control(body)) + "\n"


def zero_vgs_rows(process, temp, figures):
    rows = []
    for k, (flavour, length, vds) in enumerate(zero_vgs_devices()):
        for j, vsb in enumerate(ZERO_VGS_VSB):
            current = figures[f"i_{k}_{j}"] - gmin_current(vsb + vds)
            capacitance = figures[f"c_{k}_{j}"]
            rows.append([process, temp, flavour, length, vsb, vds, current, capacitance,
                         current / capacitance])
    return rows


# gm_id deck

def gm_id_devices():
    return [(device, length) for device in GM_ID_DEVICES for length in GM_ID_LENGTHS]


def gm_id_deck(process, temp):
    lines = preamble("gm/ID sweep", process, temp)
    lines += ["vg g 0 dc 0", "egp gp 0 g 0 -1",
              f"vdn dn 0 dc {GM_ID_VDS:g}", f"vdp dp 0 dc {-GM_ID_VDS:g}"]
    for k, (device, length) in enumerate(gm_id_devices()):
        if device.startswith("pfet"):
            lines += [f"vmd{k} d{k} dp dc 0", mos(k, f"d{k}", "gp", "0", "0", device, 1.0, length)]
        else:
            lines += [f"vmd{k} dn d{k} dc 0", mos(k, f"d{k}", "g", "0", "0", device, 1.0, length)]
    names = " ".join(f"i(vmd{k})" for k in range(len(gm_id_devices())))
    body = [f"dc vg 0 0.9 {GM_ID_STEP:g}", f"wrdata gm_id.dat {names}",
            "let points = length(v(g))", "print points"]
    return "\n".join(lines + control(body)) + "\n"


def gm_id_rows(process, temp, folder):
    names = [f"i{k}" for k in range(len(gm_id_devices()))]
    scale, columns = ngspice.read_columns(Path(folder) / "gm_id.dat", names)
    vgs = np.array(scale)
    rows = []
    for k, (device, length) in enumerate(gm_id_devices()):
        current = np.abs(np.array(columns[f"i{k}"])) - gmin_current(GM_ID_VDS)
        gm_over_id = np.gradient(np.log(current), vgs)
        for index in range(0, len(vgs), 2):
            rows.append([process, temp, device, length, round(vgs[index], 4), current[index],
                         gm_over_id[index]])
    return rows


# pfet_iv deck, with the nfet_01v8 diodes and the extra well offset for body.csv

def pfet_devices():
    offsets = list(PFET_WELL_OFFSETS) + [-forward for forward in BODY_FORWARD
                                         if -forward not in PFET_WELL_OFFSETS]
    return [(length, offset) for length in PFET_LENGTHS for offset in offsets]


def diode_devices():
    return [(length, width) for length in DIODE_LENGTHS for width in DIODE_WIDTHS]


def iv_deck(process, temp):
    lines = preamble("pfet_01v8 load and nfet_01v8 diode sweep", process, temp)
    lines.append("vs s 0 dc 0 ac 1")
    for k, (length, offset) in enumerate(pfet_devices()):
        lines += [f"vms{k} s s{k} dc 0", f"vw{k} w{k} s dc {offset:g}",
                  f"vmd{k} d{k} 0 dc 0",
                  mos(f"p{k}", f"d{k}", "0", f"s{k}", f"w{k}", "pfet_01v8", 1.0, length)]
    for k, (length, width) in enumerate(diode_devices()):
        lines += [f"vmn{k} s n{k} dc 0", mos(f"n{k}", f"n{k}", f"n{k}", "0", "0", "nfet_01v8", width, length)]

    vectors = []
    for k in range(len(pfet_devices())):
        vectors += [f"i(vms{k})", f"i(vmd{k})"]
    vectors += [f"i(vmn{k})" for k in range(len(diode_devices()))]
    body = [f"dc vs 0 {IV_STEP * (IV_POINTS - 1):g} {IV_STEP:g}",
            "wrdata iv.dat " + " ".join(vectors)]

    # Capacitance of the swept node, one AC point per bias
    for j in range(IV_POINTS):
        body.append(f"alter vs dc = {j * IV_STEP:g}")
        body.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        pairs = []
        for k in range(len(pfet_devices())):
            pairs.append((f"cs_{k}_{j}", f"imag(i(vms{k}))/(2*pi*{FREQUENCY:g})"))
            pairs.append((f"cw_{k}_{j}", f"-imag(i(vw{k}))/(2*pi*{FREQUENCY:g})"))
        pairs += [(f"cn_{k}_{j}", f"imag(i(vmn{k}))/(2*pi*{FREQUENCY:g})")
                  for k in range(len(diode_devices()))]
        body += assign_and_print(pairs)
    return "\n".join(lines + control(body)) + "\n"


def read_iv(folder):
    names = []
    for k in range(len(pfet_devices())):
        names += [f"source{k}", f"drain{k}"]
    names += [f"diode{k}" for k in range(len(diode_devices()))]
    scale, columns = ngspice.read_columns(Path(folder) / "iv.dat", names)
    return np.array(scale), {name: np.array(values) for name, values in columns.items()}


def pfet_iv_rows(process, temp, folder, figures):
    volts, columns = read_iv(folder)
    rows = []
    for k, (length, offset) in enumerate(pfet_devices()):
        if offset not in PFET_WELL_OFFSETS:
            continue
        source = columns[f"source{k}"] - gmin_current(-offset)
        drain = columns[f"drain{k}"] - gmin_current(volts + offset)
        for j, vsg in enumerate(volts):
            rows.append([process, temp, "pfet_01v8", length, 1.0, round(vsg, 4), round(offset, 4),
                         source[j], drain[j], figures[f"cs_{k}_{j}"], figures[f"cw_{k}_{j}"]])
    for k, (length, width) in enumerate(diode_devices()):
        for j, vgs in enumerate(volts):
            current = (columns[f"diode{k}"][j] - gmin_current(vgs)) / width
            capacitance = figures[f"cn_{k}_{j}"] / width
            rows.append([process, temp, "nfet_01v8", length, width, round(vgs, 4), "",
                         current, current, capacitance, ""])
    return rows


def level_crossing(volts, current, level):
    """The voltage where a rising current first reaches level, interpolated in log."""
    logs = np.log(np.maximum(current, 1e-30))
    target = np.log(level)
    above = np.nonzero(logs >= target)[0]
    if len(above) == 0 or above[0] == 0:
        return float("nan")
    upper = above[0]
    lower = upper - 1
    fraction = (target - logs[lower]) / (logs[upper] - logs[lower])
    return float(volts[lower] + fraction * (volts[upper] - volts[lower]))


def body_rows(process, temp, folder):
    volts, columns = read_iv(folder)
    devices = pfet_devices()
    rows = []
    for length in PFET_LENGTHS:
        drains = {}
        for forward in BODY_FORWARD:
            offset = -forward if forward else 0.0
            drains[forward] = columns[f"drain{devices.index((length, offset))}"] - gmin_current(volts + offset)
        for reference in BODY_REFERENCE_VSG:
            level = float(np.exp(np.interp(reference, volts, np.log(np.maximum(drains[0.0], 1e-30)))))
            vsg = {forward: level_crossing(volts, drains[forward], level) for forward in BODY_FORWARD}
            pairs = list(zip(BODY_FORWARD[:-1], BODY_FORWARD[1:])) + [(BODY_FORWARD[0], BODY_FORWARD[-1])]
            for low, high in pairs:
                c3 = (vsg[low] - vsg[high]) / (high - low)
                rows.append([process, temp, length, reference, level, low, high, c3])
    return rows


# leakage deck

def leakage_deck(process, temp):
    # Drain, source and gate are tied, so VDS = 0 and VGD = 0: no channel current and
    # no GIDL reach the body, and the body current is the two junctions alone.
    lines = preamble("junction leakage", process, temp)
    lines.append("vr r 0 dc 0.3")
    pairs = []
    k = 0
    for device, _ in JUNCTIONS:
        for junctions in LEAKAGE_LAYOUTS:
            if device.startswith("pfet"):
                lines += [f"vmb{k} r b{k} dc 0",
                          mos(k, "0", "0", "0", f"b{k}", device, LEAKAGE_WIDTH, LEAKAGE_LENGTH, junctions)]
            else:
                lines += [f"vmb{k} b{k} 0 dc 0",
                          mos(k, "r", "r", "r", f"b{k}", device, LEAKAGE_WIDTH, LEAKAGE_LENGTH, junctions)]
            k += 1
    body = []
    for j, bias in enumerate(LEAKAGE_BIAS):
        body += [f"alter vr dc = {bias:g}", "op"]
        body += assign_and_print([(f"j_{index}_{j}", f"i(vmb{index})") for index in range(k)])
    return "\n".join(lines + control(body)) + "\n"


def solve_junction(currents, layouts):
    """Area and edge leakage densities from the body currents of two layouts.

    Each device has two equal junctions (drain and source), and the edge is pd.
    """
    matrix = np.array([[2 * area, 2 * perimeter] for area, perimeter in layouts])
    area_density, edge_density = np.linalg.solve(matrix, np.array(currents))
    return float(area_density), float(edge_density)


def leakage_rows(process, temp, figures):
    rows = []
    k = 0
    for device, junction in JUNCTIONS:
        indices = range(k, k + len(LEAKAGE_LAYOUTS))
        for j, bias in enumerate(LEAKAGE_BIAS):
            currents = [figures[f"j_{index}_{j}"] - 2 * gmin_current(bias) for index in indices]
            area_density, edge_density = solve_junction(currents, LEAKAGE_LAYOUTS)
            rows.append([process, temp, device, junction, bias, area_density, edge_density])
        k += len(LEAKAGE_LAYOUTS)
    return rows


# Tables

HEADERS = {
    "zero_vgs": ["process", "temp_c", "device", "l_um", "vsb_v", "vds_v", "id_a_per_um",
                 "c_f_per_um", "i_over_c_v_per_s"],
    "gm_id": ["process", "temp_c", "device", "l_um", "vgs_v", "id_a_per_um", "gm_over_id_per_v"],
    "leakage": ["process", "temp_c", "device", "junction", "reverse_v", "area_a_per_um2",
                "edge_a_per_um"],
    "pfet_iv": ["process", "temp_c", "device", "l_um", "w_um", "gate_drive_v", "well_minus_source_v",
                "i_source_a_per_um", "i_drain_a_per_um", "c_source_f_per_um", "c_well_f_per_um"],
    "body": ["process", "temp_c", "l_um", "reference_vsg_v", "id_a_per_um", "forward_low_v",
             "forward_high_v", "c3"],
}


def run_point(process, temp, runs):
    folder = runs / f"{process}_{temp}"
    figures = {}
    for name, deck in (("zero_vgs", zero_vgs_deck), ("gm_id", gm_id_deck),
                       ("iv", iv_deck), ("leakage", leakage_deck)):
        figures[name] = ngspice.run(deck(process, temp), folder, name)
    return {
        "zero_vgs": zero_vgs_rows(process, temp, figures["zero_vgs"]),
        "gm_id": gm_id_rows(process, temp, folder),
        "leakage": leakage_rows(process, temp, figures["leakage"]),
        "pfet_iv": pfet_iv_rows(process, temp, folder, figures["iv"]),
        "body": body_rows(process, temp, folder),
    }


def write_table(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.7g}" if isinstance(value, float) else value for value in row])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    runs = args.out / "runs"
    points = [(process, temp) for process in kit.PROCESSES for temp in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        results = list(pool.map(lambda point: run_point(*point, runs), points))

    args.out.mkdir(parents=True, exist_ok=True)
    for name, header in HEADERS.items():
        rows = [row for result in results for row in result[name]]
        write_table(args.out / f"{name}.csv", header, rows)
        print(f"{name}.csv: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
