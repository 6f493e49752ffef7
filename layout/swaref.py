"""Draws swaref, the core and the output buffer as one top cell, into build/gds."""

import sys
from pathlib import Path

import gdstk

from swaref_buffer import buffer
from swaref_core import (MET1, MET2, MET2_LABEL, RAIL, TRUNK_X, VIA, core, cut, rect, snap, vline)

MET1_LABEL = (68, 5)

# Gap between the start-up block and the buffer, for the kick and vss jogs
BUFFER_GAP = 2.0
KICK_JOG = 0.5
VSS_JOG = 1.2


def rows(block, net):
    found = [y for name, y, start in block.buses if name == net and start is None]
    return min(found), max(found)


def label(cell, net, x, y, layer=MET2_LABEL):
    cell.add(gdstk.Label(net, (x, y), layer=layer[0], texttype=layer[1]))


def swaref():
    library, plan = core()
    top = gdstk.Cell("swaref")
    library.add(top)
    core_cell = next(cell for cell in library.cells if cell.name == "swaref_core")
    top.add(gdstk.Reference(core_cell))

    # Buffer above the start-up block, its vin trunk on the line of the
    # column's vcore trunk, so that VCORE runs straight up into it
    follower = buffer()
    library.add(follower.cell)
    stack = plan.stack_x
    buffer_x = snap(stack + TRUNK_X["vcore"] - follower.local_x["vin"])
    buffer_y = snap(plan.top + BUFFER_GAP - follower.cell.bounding_box()[0][1])
    top.add(gdstk.Reference(follower.cell, (buffer_x, buffer_y)))

    def trunk(net):
        return buffer_x + follower.local_x[net]

    def first(net):
        return buffer_y + rows(follower, net)[0]

    def last(net):
        return buffer_y + rows(follower, net)[1]

    # VCORE into vin
    vline(top, trunk("vin"), plan.spans["vcore"][1], first("vin"))

    # kick and vss jog across the trunks in the gap; kick's jog is the lower
    # one, so the column's vss rises past it to its own
    kick_y = plan.top + KICK_JOG
    vss_y = plan.top + VSS_JOG
    for net, jog_y in (("kick", kick_y), ("vss", vss_y)):
        column_x = stack + TRUNK_X[net]
        vline(top, column_x, plan.spans[net][1], jog_y)
        vline(top, trunk(net), jog_y, first(net))
        rect(top, MET1, column_x - 0.16, jog_y - 0.17, trunk(net) + 0.16, jog_y + 0.17)
        cut(top, VIA, column_x, jog_y, 0.15)
        cut(top, VIA, trunk(net), jog_y, 0.15)

    # vfb tied to vout on vfb's row, and vout up to the vref pin
    vfb_y = first("vfb")
    rect(top, MET1, trunk("vout") - 0.16, vfb_y - 0.17, trunk("vfb"), vfb_y + 0.17)
    cut(top, VIA, trunk("vout"), vfb_y, 0.15)

    # VDD rail along the top edge, fed by the pre-regulator's vdd trunk and
    # the buffer's; the core's own met3 lane carries it to the column
    (left, _), (right, high) = top.bounding_box()
    rail_low = snap(high + 0.5)
    rail_high = rail_low + RAIL
    rect(top, MET1, left, rail_low, right, rail_high)
    feeds = [(TRUNK_X["vdd"], plan.regulator_spans["vdd"][1]), (trunk("vdd"), last("vdd"))]
    for x, upper in feeds:
        vline(top, x, upper, rail_low + RAIL / 2)
        cut(top, VIA, x, rail_low + RAIL / 2, 0.15)
    label(top, "vdd", left + 1.0, rail_low + RAIL / 2, MET1_LABEL)

    vref_x = trunk("vout")
    rect(top, MET2, vref_x - 0.15, last("vout"), vref_x + 0.15, rail_high)
    label(top, "vref", vref_x, rail_high - 0.1)

    # Trim pins down across the VSS rail to the bottom edge
    rail_bottom, rail_top = plan.rail
    label(top, "vss", left + 1.0, (rail_bottom + rail_top) / 2, MET1_LABEL)
    for net in ("trim0", "trim1", "trim2"):
        x = stack + TRUNK_X[net]
        rect(top, MET2, x - 0.15, rail_bottom, x + 0.15, plan.spans[net][0])
        label(top, net, x, rail_bottom + 0.1)
    return library, top


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/swaref.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library, top = swaref()
    (left, low), (right, high) = top.bounding_box()
    print(f"swaref: {right - left:.2f} x {high - low:.2f} um, "
          f"area {(right - left) * (high - low):.0f} um2")
    library.write_gds(output)


if __name__ == "__main__":
    main()
