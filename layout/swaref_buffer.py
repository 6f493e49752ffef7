"""Draws swaref_buffer, the output follower, into build/gds."""

import sys
from pathlib import Path

import gdstk

from swaref_core import BUS_PITCH, MET2_LABEL, NWELL, Block, well

PORTS = ("vdd", "vin", "vfb", "vout", "kick", "vss")

# Trunks from left to right. vin sits between vfb and vss, away from vdd and kick.
TRUNKS = ("vdd", "bias", "tail", "mirror", "diode", "vout", "vfb", "vin", "vss", "kick")


def buffer():
    pair_w, pair_l = 20, 1.5                # xm1 and xm2, two fingers each
    mirror_w, mirror_l = 4, 8               # xm3 and xm4
    cascode_w, cascode_l = 3, 20            # xm3c
    tail_w, tail_l, stack = 1, 0.18, 6      # xm5_1 to xm5_6
    diode_w, diode_l = 1, 8                 # xm6
    sink_w, sink_l = 10, 2                  # xm7, its nf = 2
    sink_cascode_w, sink_cascode_l = 1, 1   # xm8
    finger_w, finger_l = 1, 2               # xm9
    kick_w, kick_l = 0.42, 1                # xm10
    cap_w, cap_l = 20, 20                   # xm11

    block = Block("swaref_buffer", local=TRUNKS, trunks={})

    # Mirror, bias sink and start-up nMOS, gates up to a band shared with the cascode
    y = 0.0
    block.buses_for({"vss": y})
    below = block.band(("vss", "bias", "sink", "vout", "diode"), y + BUS_PITCH * 1.5)
    block.buses_for({net: row for net, row in below.items() if net != "sink"})
    row_y = max(below.values()) + 0.9
    gates = block.band(("mirror", "vss", "kick", "tail"), row_y + sink_w + 1.0)
    block.buses_for(gates)

    mirror = [("diode", "vss", "mirror"), ("vout", "vss", "mirror")]
    x = block.islands(block.start, row_y, mirror_w, mirror_l, mirror, "n", below, gates,
                      dummies="vss") + 1.0
    block.buses_for({"sink": below["sink"]}, start=x)
    x = block.mos(x, row_y, sink_w, sink_l, ["vss", "sink", "vss"], ["vss", "vss"], "n", below,
                  gates, lvt=True, tie=True) + 1.0
    x = block.mos(x, row_y, sink_cascode_w, sink_cascode_l, ["sink", "bias"], ["tail"], "n",
                  below, gates) + 1.0
    x = block.mos(x, row_y, finger_w, finger_l, ["bias", "vss"], ["vss"], "n", below, gates,
                  lvt=True, tie=True) + 1.0
    end = block.mos(x, row_y, kick_w, kick_l, ["bias", "vss"], ["kick"], "n", below, gates)
    block.tap(block.start, end, y, "p")

    # Diode-side cascode, flipped onto the shared gate band
    cascode_y = max(gates.values()) + 1.0 + cascode_w
    above = block.band(("mirror", "diode"), cascode_y + 0.9)
    block.buses_for(above)
    end = block.mos(block.start, cascode_y, cascode_w, cascode_l, ["diode", "mirror"], ["tail"],
                    "n", above, gates, flip=True)
    tap_y = max(above.values()) + BUS_PITCH
    block.buses_for({"vss": tap_y})
    block.tap(block.start, end, tap_y, "p")

    # pMOS row, flipped: the input pair in a well at tail, then the tail stack,
    # bias diode and bias capacitor in a well at vdd
    p_gates = block.band(("tail", "vin", "vfb", "bias"), tap_y + BUS_PITCH * 1.5)
    block.buses_for(p_gates)
    p_y = max(p_gates.values()) + 1.0 + cap_w
    p_sd = block.band(("mirror", "vout", "tail", "bias", "vdd"), p_y + 0.9)
    block.buses_for(p_sd)
    tail_tap_y = max(p_sd.values()) + BUS_PITCH
    vdd_tap_y = tail_tap_y + BUS_PITCH
    block.buses_for({"tail": tail_tap_y, "vdd": vdd_tap_y})

    # Input pair as A B B A, xm1 outside and xm2 inside, so both share one
    # centroid. The 20 um fingers need a tap column at each end (LU.3, 15 um).
    left = block.start
    x = block.column(left, p_y - pair_w, pair_w, p_sd["tail"], "n") + 0.3 + 0.08 + pair_l
    pair_end = block.mos(x, p_y, pair_w, pair_l, ["mirror", "tail", "vout", "tail", "mirror"],
                         ["vin", "vfb", "vfb", "vin"], "p", p_sd, p_gates, flip=True,
                         dummies="tail")
    right = block.column(pair_end + 0.08 + pair_l + 0.3, p_y - pair_w, pair_w, p_sd["tail"], "n")
    block.tap(left, right, tail_tap_y, "n")
    well(block.cell, NWELL, left, p_y - pair_w, right, tail_tap_y + 0.145, 0.2)

    # Tail stack, bias diode and the capacitor between two tap columns
    left = right + 2.0
    strips = ["vdd"] + [None] * (stack - 1) + ["tail"]
    x = block.mos(left, p_y, tail_w, tail_l, strips, ["bias"] * stack, "p", p_sd, p_gates,
                  flip=True, tie_gates=True) + 1.0
    x = block.mos(x, p_y, diode_w, diode_l, ["bias", "vdd"], ["bias"], "p", p_sd, p_gates,
                  flip=True, tie=True) + 1.0
    x = block.column(x, p_y - cap_w, cap_w, p_sd["vdd"], "n") + 0.5
    x = block.mos(x, p_y, cap_w, cap_l, ["vdd", "vdd"], ["bias"], "p", p_sd, p_gates,
                  flip=True) + 0.5
    end = block.column(x, p_y - cap_w, cap_w, p_sd["vdd"], "n")
    block.tap(left, end, vdd_tap_y, "n")
    well(block.cell, NWELL, left, p_y - cap_w, end, vdd_tap_y + 0.145, 0.2)

    block.finish()

    # Port labels on the met2 trunks
    for net in PORTS:
        x = block.local_x[net]
        low = min(row for name, row, start in block.buses if name == net and start is None)
        block.cell.add(gdstk.Label(net, (x, low), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    return block


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/swaref_buffer.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("swaref_buffer", unit=1e-6, precision=5e-9)
    block = buffer()
    library.add(block.cell)
    (left, low), (right, high) = block.cell.bounding_box()
    print(f"swaref_buffer: {right - left:.2f} x {high - low:.2f} um, "
          f"area {(right - left) * (high - low):.0f} um2")
    library.write_gds(output)


if __name__ == "__main__":
    main()
