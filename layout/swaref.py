"""Draws swaref, the core and the output buffer as one top cell, into build/gds."""

import sys
from pathlib import Path

import gdstk

from swaref_buffer import buffer
from swaref_core import (MET1, MET2, MET2_LABEL, MET3, RAIL, TRUNK_X, VIA, core, cut, rect, snap,
                         via2, vline)

MET1_LABEL = (68, 5)

# Gap between the start-up block and the buffer, and the vss jog in it
BUFFER_GAP = 2.0
VSS_JOG = 1.2

# VCORE's shield between the vb and vreg trunks, and kick's riser from the
# column's trunks
SHIELD = 0.82
KICK_RISER = 24.0


def rows(block, net):
    found = [y for name, y, start in block.buses if name == net and start is None]
    return min(found), max(found)


def covered(cell, y, x):
    """Whether a met1 bus of cell on row y runs across x."""
    for polygon in cell.polygons:
        (left, low), (right, high) = polygon.bounding_box()
        if ((polygon.layer, polygon.datatype) == MET1 and abs((low + high) / 2 - y) < 0.003
                and left + 0.2 <= x <= right - 0.2):
            return True
    return False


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

    # VCORE rises in met3 over a VSS shield to vin, and crosses the jumpers'
    # met3 lanes in met2 in the gap. Drawn in met2 up the trunk line, it took
    # 0.23 fF of VDD and 0.28 fF of kick from the start-up block's buses.
    vcore_x = trunk("vin")
    hop = (plan.top + 0.2, plan.top + 2.3)
    entry = first("vin") - 0.55
    for low, high in ((plan.spans["vcore"][1] - 0.34, hop[0]), (hop[1], entry)):
        rect(top, MET3, vcore_x - 0.2, low - 0.2, vcore_x + 0.2, high + 0.2)
        via2(top, vcore_x, low)
        via2(top, vcore_x, high)
    vline(top, vcore_x, *hop)
    vline(top, vcore_x, entry, first("vin"))

    # The shield runs between the vb and vreg trunks, then widens onto the
    # column's vss trunk above their ends
    vss_x = stack + TRUNK_X["vss"]
    # A met2 shape over 3 um wide needs 0.28 um of space (m2.3b)
    clear = max(plan.spans["vb"][1], plan.spans["vreg"][1]) + 0.6
    rect(top, MET2, vcore_x - SHIELD / 2, plan.spans["vcore"][1] + 0.4, vcore_x + SHIELD / 2, clear)
    rect(top, MET2, vss_x - 0.15, clear, vcore_x + 1.7, hop[0] - 0.6)

    # vss jogs across the line in the gap to the buffer's vss trunk, which
    # widens over the line as its shield through the buffer
    vss_y = plan.top + VSS_JOG
    vline(top, vss_x, plan.spans["vss"][1], vss_y)
    vline(top, trunk("vss"), vss_y, first("vss"))
    rect(top, MET1, vss_x - 0.16, vss_y - 0.17, trunk("vss") + 0.16, vss_y + 0.17)
    cut(top, VIA, vss_x, vss_y, 0.15)
    cut(top, VIA, trunk("vss"), vss_y, 0.15)
    rect(top, MET2, vcore_x - SHIELD / 2, hop[1] + 0.4, trunk("vss") + 0.15, entry - 0.45)

    # kick rises from the start-up block's gate band straight into the
    # buffer's kick bus, right of the trunks, so it never crosses VCORE
    kick_x = stack + KICK_RISER
    monitor = next(cell for cell in library.cells if cell.name == "swaref_startup")
    assert covered(monitor, plan.kick_row, KICK_RISER)
    assert covered(follower.cell, rows(follower, "kick")[0], kick_x - buffer_x)
    vline(top, kick_x, plan.origin["startup"][1] + plan.kick_row, first("kick"))
    cut(top, VIA, kick_x, plan.origin["startup"][1] + plan.kick_row, 0.15)
    cut(top, VIA, kick_x, first("kick"), 0.15)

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
