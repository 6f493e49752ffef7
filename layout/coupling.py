"""Prints the extracted coupling of the swinging nets onto VCORE and VB, in fF.

Reads the core's extraction or the whole IP's, where the core's inner nets
carry the instance's prefix and the buffer's bias node, which follows VDD
through its capacitor, joins the swinging nets.
"""

import re
import sys
from pathlib import Path

VICTIMS = ("vcore", "vb")
PINS = ("vdd", "trim0", "trim1", "trim2")
SLICE_NETS = [f"xptype_{kind}{k}" for kind in ("off", "on", "gate") for k in range(1, 8)]
# Decoder nets: inverted pins, inner gate outputs and the nodes of the nMOS stacks
DECODER_NETS = [f"xptype_{net}" for net in (
    "trimb0", "trimb1", "trimb2", "notboth3", "either5", "d1s0", "d1s1", "d2s0", "e3s0",
    "d3s0", "e5s0", "d5s0", "d6s0", "d7s0", "d7s1")]
# Start-up latch and the monitor's trip path
STARTUP_NETS = ["kick"] + [f"xstartup_{net}" for net in ("hold", "sense", "trip", "bias")]
# The buffer's bias node sits on a capacitor to VDD and moves with it
BUFFER_NETS = ["xbuffer_bias"]
LIMIT_FF = 0.2

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum]?)f?$")


def farads(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    value, suffix = match.groups()
    return float(value) * (1e6 if suffix == "meg" else SCALE[suffix])


def cards(path):
    """Logical lines of a SPICE file, continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def couplings(path):
    """Capacitance between every pair of nets, and every net named in the file."""
    pairs, nets = {}, set()
    for card in cards(path):
        fields = card.lower().split()
        head = fields[0]
        if head.startswith("c"):
            if len(fields) < 4:
                raise ValueError(f"short capacitor card: {card}")
            first, second = fields[1], fields[2]
            key = tuple(sorted((first, second)))
            pairs[key] = pairs.get(key, 0.0) + farads(fields[3])
            nets.update((first, second))
        elif head.startswith("x"):
            nets.update(field for field in fields[1:] if "=" not in field)
        elif head == ".subckt":
            nets.update(fields[2:])
    return pairs, nets


def main():
    if len(sys.argv) != 2:
        print("usage: coupling.py EXTRACTED.spice", file=sys.stderr)
        return 2
    path = Path(sys.argv[1])
    if not path.is_file():
        print(f"coupling: {path} not found", file=sys.stderr)
        return 1
    try:
        pairs, nets = couplings(path)
    except ValueError as error:
        print(f"coupling: {path}: {error}", file=sys.stderr)
        return 1

    # Every net must be there, or the names changed and the zeros would mean nothing
    inner = SLICE_NETS + DECODER_NETS + STARTUP_NETS[1:]
    if "xbuffer_bias" in nets:
        aggressors = list(PINS) + STARTUP_NETS[:1] + [f"xcore_{net}" for net in inner] + BUFFER_NETS
    else:
        aggressors = list(PINS) + STARTUP_NETS[:1] + inner
    missing = [net for net in list(VICTIMS) + aggressors if net not in nets]
    if missing:
        print(f"coupling: {path} lacks nets {', '.join(missing)}", file=sys.stderr)
        return 1

    over = 0
    print(f"{'net':22} {'onto vcore':>11} {'onto vb':>11}")
    for net in aggressors:
        values = [pairs.get(tuple(sorted((net, victim))), 0.0) * 1e15 for victim in VICTIMS]
        flag = "  over" if max(values) > LIMIT_FF else ""
        over += bool(flag)
        print(f"{net:22} {values[0]:8.3f} fF {values[1]:8.3f} fF{flag}")
    if over:
        print(f"coupling: {over} nets above {LIMIT_FF} fF", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
