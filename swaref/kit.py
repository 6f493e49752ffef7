"""Model headers for ngspice runs outside sign-off (tables, sizing, checks)."""

import fcntl
import os
import subprocess
import tomllib
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Netlist cells in include order: the leaves sign-off lists, then the levels above
LEAVES = ("swaref_prereg", "swaref_ntype", "swaref_ptype", "swaref_startup", "swaref_buffer")
LEVELS = ("swaref_core", "swaref")

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "swaref.limits.toml"


def read_corners(path=LIMITS):
    """The sign-off corners of the limits file, as name: (process, vdd, temp, res/cap)."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {}
    for corner in limits.get("corner", []):
        passives = {corner.get("res", "nom"), corner.get("cap", "nom")}
        if len(passives) != 1:
            raise ValueError(f"{path}: corner {corner.get('name')} mixes res and cap")
        corners[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]),
                                   passives.pop())
    if not corners:
        raise ValueError(f"{path} has no [[corner]]")
    return corners


CORNERS = read_corners()


def subcircuit_names(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def without_subcircuits(text, names):
    """The netlist with the named subcircuits taken out."""
    names = {name.lower() for name in names}
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    if skipping:
        raise ValueError("a subcircuit has no .ends")
    return "\n".join(kept) + "\n"


def combined_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    if not (path / "continuous" / "models_fet.spice").is_file():
        raise RuntimeError(f"no sky130 models under {path}")
    return path


def header(process, passives="nom", mismatch=False):
    """The .param and .include lines of one process corner, as sign-off loads them.

    The section's files are included one by one, which loads in about a second
    against about 12 s for the .lib call of the same section.
    """
    if process not in PROCESSES:
        raise ValueError(f"unknown process {process!r}")
    if passives not in ("nom", "high", "low"):
        raise ValueError(f"unknown passives {passives!r}")
    base = combined_dir()
    rescap = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high",
              "low": "res_low__cap_low"}[passives]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{passives}.spice",
             f"continuous/parameters_cap_{passives}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in files:
        if not (base / name).is_file():
            raise RuntimeError(f"missing model file {base / name}")
        lines.append(f".include {base / name}")
    return "\n".join(lines) + "\n"


def spice_options(root):
    """The [spice] options of the sign-off configuration, for runs outside it."""
    with open(Path(root) / "signoff" / "swaref.toml", "rb") as handle:
        config = tomllib.load(handle)
    spice = config.get("spice")
    options = spice.get("options") if isinstance(spice, dict) else None
    if not isinstance(options, str) or not options.strip():
        raise ValueError("signoff/swaref.toml has no [spice] options")
    return options


def corner_header(corner, root, vdd=None, temp=None):
    """A header like the one sign-off writes for a corner, for runs outside it.

    vdd and temp default to the corner's own supply and temperature.
    """
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    process, corner_vdd, corner_temp, passives = CORNERS[corner]
    vdd = corner_vdd if vdd is None else vdd
    temp = corner_temp if temp is None else temp
    return (header(process, passives) + f".option {spice_options(root)}\n"
            + f".temp {temp}\n.param vdd={vdd}\n")


def extracted_core(root):
    """The drawn core's extraction, made by sign-off's own extractor from build/gds.

    Runs outside sign-off (the datasheet, the trim population) simulate the
    same netlist that the sign-off rows see. The extraction is redone whenever
    the GDS is newer, and parallel runs wait for each other on a lock.
    """
    root = Path(root)
    gds = root / "build" / "gds" / "swaref_core.gds"
    if not gds.is_file():
        raise RuntimeError("build/gds/swaref_core.gds is missing: run make layout first")
    netlist = root / "build" / "extracted" / "swaref_core.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    with open(netlist.parent / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if netlist.is_file() and netlist.stat().st_mtime > gds.stat().st_mtime:
            return netlist
        netlist.unlink(missing_ok=True)
        done = subprocess.run(["signoff", "extract", "signoff/swaref_core.toml", "swaref_core"],
                              cwd=root, capture_output=True, text=True)
        if done.returncode != 0 or not netlist.is_file():
            raise RuntimeError(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return netlist


def ip_netlist(root, folder):
    """A netlist file of the whole IP with the extracted core, for runs outside sign-off."""
    root, folder = Path(root), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "netlist.spice"
    files = [extracted_core(root), root / "netlist" / "swaref_buffer.spice", root / "netlist" / "swaref.spice"]
    # Written out in full, so that a reader can see which subcircuits it defines
    path.write_text("".join(f"* from {name.resolve()}\n{name.read_text()}\n" for name in files))
    return path


def signoff_paths():
    """Header, netlist and run folder that sign-off gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    unset = [name for name in names if not os.environ.get(name)]
    if unset:
        raise ValueError(f"{', '.join(unset)} not set")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise ValueError(f"not found: {path}")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"]).resolve()
