"""Draws swaref_core (pre-regulator, both 2T stages, start-up kick) into build/gds."""

import math
import sys
from pathlib import Path

import gdstk

NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)

SD = 0.29
CUT = 0.17
BUS = 0.34
BUS_PITCH = 0.68
TRUNK = 0.3
TRUNK_PITCH = 0.7

# Global nets run as met2 trunks on the left of every block, one column each.
# Magic couples parallel met2 up to about 9 um apart, and 270 um of vdd trunk
# 5.6 um from vreg's gave 1.1 fF, which a supply step puts on VREG for good.
# vreg's trunk therefore sits farthest from vdd's, and vdd's stands apart.
GLOBAL = ("vdd", "kick", "trim0", "trim1", "trim2", "vss", "vb", "vcore", "vreg")
SUPPLY_GAP = 4.0
TRUNK_X = {net: -TRUNK_PITCH * (len(GLOBAL) - k) for k, net in enumerate(GLOBAL)}
TRUNK_X["vdd"] -= SUPPLY_GAP
BLOCK_GAP = 3.0


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cut(cell, layer, x, y, size=CUT):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts_along(cell, layer, start, stop, fixed, pitch, vertical, margin):
    """A line of cuts between start and stop, centred, at least margin from each end."""
    span = stop - start - 2 * margin
    count = max(1, int(math.floor((span - CUT) / pitch + 1e-9)) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    for k in range(count):
        position = first + k * pitch
        if vertical:
            cut(cell, layer, fixed, position)
        else:
            cut(cell, layer, position, fixed)


class Block:
    """One block cell: devices, met1 buses by net, and the trunks they end on."""

    def __init__(self, name, local=(), trunks=None):
        self.cell = gdstk.Cell(name)
        self.trunks = TRUNK_X if trunks is None else trunks
        self.buses = []
        self.local_x = {net: 0.8 + TRUNK_PITCH * k for k, net in enumerate(local)}
        self.start = 0.8 + TRUNK_PITCH * len(local) + 1.0
        self.right = self.start
        self.deep_wells = []
        self.marks = []

    def band(self, nets, y):
        """Bus rows for nets, from y upwards; None leaves a row empty."""
        return {net: y + k * BUS_PITCH for k, net in enumerate(nets) if net}

    def mos(self, x, y, w, l, strips, gates, kind, below, above, lvt=False, flip=False,
            tie_gates=False, dummies=None, tie=False, reach=None):
        """A row of fingers on one diffusion, S/D contacts run to below, gates to above.

        strips holds the net of each source/drain strip, or None for an uncontacted
        one between series devices. With flip the row is mirrored about y.

        Dummies are poly lines on the field just past each end of the diffusion,
        tied to the net named by dummies. Fully shorted dummy transistors were
        tried first, but Magic gives the terminal that it leaves at zero area the
        whole net's junction area, so the extracted netlist gained a false junction
        (68 um2 of vss in the vb well). Floating dummies leave nodes with only
        capacitance, which broke the operating point at gmin = 1e-17.

        Strips are shared between neighbouring fingers, so each finger gets half
        the junction area and perimeter of the netlists' one-device diffusion.
        With tie, a gate on the same net as a strip beside it is joined to that
        strip in li, so that net needs no gate bus. With reach as well, a tied
        strip is contacted only within reach of the top and runs up to its bus,
        the others only within reach of the bottom, so that the li of source and
        drain do not run side by side along the finger. In M7 and M9 that cut the
        extracted wiring capacitance from vreg to vcore from 30 fF to 3.5 fF.
        """
        cell = self.cell
        sign = -1 if flip else 1

        def box(layer, x0, d0, x1, d1):
            rect(cell, layer, x0, y + sign * d0, x1, y + sign * d1)

        widths = [SD if net else 0.21 for net in strips]
        edges = [x]
        for k, width in enumerate(widths):
            edges.append(edges[-1] + width)
            if k < len(gates):
                edges.append(edges[-1] + l)
        end = edges[-1]
        self.right = max(self.right, end + (0.08 + l if dummies else 0))

        box(DIFF, x, 0, end, w)
        box(NSDM if kind == "n" else PSDM, x - 0.125, -0.125, end + 0.125, w + 0.125)
        if lvt:
            box(LVTN, x - 0.18, -0.18, end + 0.18, w + 0.18)

        # Gates tied to a strip beside them
        tied = {}
        for k, net in enumerate(gates):
            if tie and net == strips[k]:
                tied[k] = k
            elif tie and net == strips[k + 1]:
                tied[k] = k + 1

        # Source and drain contacts, each to its bus
        for k, net in enumerate(strips):
            if not net:
                continue
            centre = edges[2 * k] + SD / 2
            upward = reach is not None and k in tied.values()
            low, high = 0.0, w
            if reach is not None:
                low, high = (w - reach, w) if upward else (0.0, reach)
            count = max(1, int(math.floor((high - low - 0.16 - CUT) / 0.34 + 1e-9)) + 1)
            middles = [(low + high) / 2 + (j - (count - 1) / 2) * 0.34 for j in range(count)]
            for middle in middles:
                box(LICON, centre - CUT / 2, middle - CUT / 2, centre + CUT / 2, middle + CUT / 2)
            if upward:
                bus_y = above[net]
                box(LI, centre - CUT / 2, middles[0] - CUT / 2 - 0.08, centre + CUT / 2,
                    sign * (bus_y - y) + CUT / 2)
            else:
                top = w + 0.5 if k in tied.values() else middles[-1] + CUT / 2 + 0.08
                bus_y = below[net]
                box(LI, centre - CUT / 2, top, centre + CUT / 2, sign * (bus_y - y) - CUT / 2)
            cut(cell, MCON, centre, bus_y)

        # Gates, with a contacted pad above the diffusion
        pad_low, pad_high = w + 0.17, w + 0.5
        centres = []
        for k in range(len(gates)):
            left, right = edges[2 * k + 1], edges[2 * k + 2]
            centres.append((left + right) / 2)
            top = pad_low + 0.01 if tie_gates else w + 0.13 if k in tied else pad_high
            box(POLY, left, -0.13, right, top)
        if tie_gates:
            box(POLY, edges[1], pad_low, edges[-2], pad_high)
            contacted = [(centres[len(centres) // 2], gates[0])]
        else:
            contacted = [(centre, net) for k, (centre, net) in enumerate(zip(centres, gates))
                         if k not in tied]
        for k, side in tied.items():
            strip_x = edges[2 * side] + SD / 2
            inward = 0.135 if side == k else -0.135
            edge = edges[2 * k + 1] if side == k else edges[2 * k + 2]
            self.gate_contact(edge + inward, y, w, l, None, flip, strip_x)
            contacted.append((edge + inward, None))
        ends = (x - 0.08 - l, end + 0.08) if dummies else ()
        for left in ends:
            self.dummy(left, y, w, l, dummies, above, flip)
        for centre, net in contacted:
            if net:
                self.gate_contact(centre, y, w, l, above[net], flip)
        low = min([c for c, _ in contacted] + [e + l / 2 for e in ends]) - 0.235
        high = max([c for c, _ in contacted] + [e + l / 2 for e in ends]) + 0.235
        box(NPC, low, w + 0.15, high, w + 0.52)
        return end

    def gate_contact(self, centre, y, w, l, bus_y, flip=False, strip_x=None):
        """Poly pad and contact on a gate, in li up to its bus or across to a strip."""
        sign = -1 if flip else 1

        def box(layer, x0, d0, x1, d1):
            rect(self.cell, layer, x0, y + sign * d0, x1, y + sign * d1)

        pad = 0.27 if strip_x is not None else max(l, 0.27)
        box(POLY, centre - pad / 2, w + (0.13 if strip_x is not None else 0.17),
            centre + pad / 2, w + 0.5)
        box(LICON, centre - CUT / 2, w + 0.25, centre + CUT / 2, w + 0.42)
        box(NPC, centre - 0.235, w + 0.15, centre + 0.235, w + 0.52)
        if strip_x is not None:
            box(LI, min(centre, strip_x) - CUT / 2, w + 0.17, max(centre, strip_x) + CUT / 2,
                w + 0.5)
            return
        box(LI, centre - CUT / 2, w + 0.17, centre + CUT / 2, sign * (bus_y - y) + CUT / 2)
        cut(self.cell, MCON, centre, bus_y)

    def dummy(self, left, y, w, l, net, above, flip=False):
        """A dummy poly line beside a row, contacted to net."""
        sign = -1 if flip else 1
        rect(self.cell, POLY, left, y - sign * 0.13, left + l, y + sign * (w + 0.5))
        self.gate_contact(left + l / 2, y, w, l, above[net], flip)
        self.right = max(self.right, left + l)

    def islands(self, x, y, w, l, fingers, kind, below, above, lvt=False, dummies=None,
                tie=False, reach=None, flip=False):
        """Fingers side by side, each on its own diffusion with both strips unshared.

        fingers holds (source, drain, gate) nets. The netlists' ad, as, pd and ps
        are those of one device with a strip of its own on each side. Shared strips
        halve the M7 and M9 junctions, and the curvature that the trim balances
        comes from them: the trim_tc run at tt on the extracted core gave 64 ppm/C
        with shared strips and 36 ppm/C with islands. The load row and M6 sit on
        islands too, so that no junction on vb or vcore is halved.
        """
        sign = -1 if flip else 1
        start = x
        if dummies:
            self.dummy(x, y, w, l, dummies, above, flip)
            x += l + 0.08
        for k, (source, drain, gate) in enumerate(fingers):
            strips = [source, drain] if k % 2 == 0 else [drain, source]
            x = self.mos(x, y, w, l, strips, [gate], kind, below, above, lvt=lvt, flip=flip,
                         tie=tie, reach=reach) + 0.27
        end = x - 0.27
        if dummies:
            self.dummy(x - 0.19, y, w, l, dummies, above, flip)
            end = x - 0.19 + l

            # A dummy's pad can sit closer than npc.2 to its neighbour's, so one
            # NPC strip covers every pad of the row
            rect(self.cell, NPC, start + l / 2 - 0.235, y + sign * (w + 0.15),
                 end - l / 2 + 0.235, y + sign * (w + 0.52))

        # One implant over the row, because the gaps are narrower than its spacing
        rect(self.cell, NSDM if kind == "n" else PSDM, start - 0.125, y - sign * 0.125,
             end + 0.125, y + sign * (w + 0.125))
        if lvt:
            rect(self.cell, LVTN, start - 0.18, y - sign * 0.18, end + 0.18, y + sign * (w + 0.18))
        return end

    def tap(self, x0, x1, y, kind):
        """A contacted tap strip under a bus at y (p tap to the substrate, n tap to a well)."""
        cell = self.cell
        rect(cell, TAP, x0, y - 0.145, x1, y + 0.145)
        rect(cell, PSDM if kind == "p" else NSDM, x0 - 0.125, y - 0.27, x1 + 0.125, y + 0.27)
        cuts_along(cell, LICON, x0, x1, y, 0.34, False, 0.12)
        rect(cell, LI, x0 + 0.04, y - CUT / 2, x1 - 0.04, y + CUT / 2)
        cuts_along(cell, MCON, x0 + 0.04, x1 - 0.04, y, 0.36, False, 0.0)

    def column(self, x, y, height, bus_y, kind="p"):
        """A tap column beside a row, joined in li to the bus at bus_y below or above it."""
        cell = self.cell
        centre = x + SD / 2
        rect(cell, TAP, x, y, x + SD, y + height)
        rect(cell, PSDM if kind == "p" else NSDM, x - 0.125, y - 0.125, x + SD + 0.125,
             y + height + 0.125)
        cuts_along(cell, LICON, y, y + height, centre, 0.34, True, 0.12)
        if bus_y < y:
            rect(cell, LI, centre - CUT / 2, bus_y - CUT / 2, centre + CUT / 2, y + height - 0.04)
        else:
            rect(cell, LI, centre - CUT / 2, y + 0.04, centre + CUT / 2, bus_y + CUT / 2)
        cut(cell, MCON, centre, bus_y)
        self.right = max(self.right, x + SD)
        return x + SD

    def contacts(self, y, x0=-math.inf, x1=math.inf):
        """Centres of the li-to-met1 contacts on row y between x0 and x1."""
        spots = []
        for polygon in self.cell.polygons:
            if (polygon.layer, polygon.datatype) == MCON:
                (left, low), (right, high) = polygon.bounding_box()
                centre = (left + right) / 2
                if abs((low + high) / 2 - y) < 0.003 and x0 <= centre <= x1:
                    spots.append(centre)
        return spots

    def strap(self, y, spots):
        """A met1 segment on row y across the given x positions, for a net of one slice."""
        rect(self.cell, MET1, min(spots) - 0.2, y - BUS / 2, max(spots) + 0.2, y + BUS / 2)

    def riser(self, x, rows):
        """A met2 line at x with a via onto each row."""
        for y in rows:
            cut(self.cell, VIA, x, y, 0.15)
        rect(self.cell, MET2, x - TRUNK / 2, min(rows) - 0.25, x + TRUNK / 2, max(rows) + 0.25)

    def buses_for(self, rows, start=None):
        """Remember the bus rows of a band so that finish() draws them.

        With start the bus begins at that x, on a riser, instead of at its trunk
        or column, so that it shares its row with other nets further left.
        """
        for net, y in rows.items():
            self.buses.append((net, y, start))

    def joint(self, x, rows):
        """A riser at x whose buses must reach it even with no contact there."""
        self.riser(x, rows)
        for y in rows:
            self.marks.append((round(y / 0.005), x))

    def origin(self, net, start):
        return start if start is not None else self.trunks.get(net, self.local_x.get(net))

    def finish(self):
        """Draw every bus from its trunk, column or riser to its last contact.

        Buses stop at their last contact rather than at the block's right end,
        because full-width buses gave VREG 14 fF of wiring to vdd, and VREG's
        pA currents hold such a coupled step for the whole step window. A bus
        ends before the next bus that starts further right on its row.
        """
        cell = self.cell
        contacts = {}
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == MCON:
                (left, low), (right, top) = polygon.bounding_box()
                row = round((low + top) / 2 / 0.005)
                contacts.setdefault(row, []).append(((left + right) / 2, right))
        for row, x in self.marks:
            contacts.setdefault(row, []).append((x, x + 0.075))
        starts = {}
        for net, y, start in self.buses:
            starts.setdefault(round(y / 0.005), set()).add(self.origin(net, start))

        self.spans = {}
        for net, y, start in self.buses:
            low, high = self.spans.get(net, (y, y))
            self.spans[net] = (min(low, y), max(high, y))
            row = round(y / 0.005)
            x = self.origin(net, start)
            stop = min((s for s in starts[row] if s > x + 0.001), default=math.inf)
            ends = [right for centre, right in contacts.get(row, []) if x - 0.001 <= centre < stop]
            end = max(ends, default=self.right)
            rect(cell, MET1, x - 0.16, y - BUS / 2, end + 0.3, y + BUS / 2)
            if start is None:
                cut(cell, VIA, x, y, 0.15)
                rect(cell, MET2, x - TRUNK / 2, y - 0.25, x + TRUNK / 2, y + 0.25)
        for net, x in self.local_x.items():
            ys = [y for name, y, start in self.buses if name == net and start is None]
            rect(cell, MET2, x - TRUNK / 2, min(ys) - 0.25, x + TRUNK / 2, max(ys) + 0.25)
        return self


def ring_tap(cell, x0, y0, x1, y1):
    """An n tap ring joined in li, with its metal bus along the bottom side only."""
    half = 0.145
    for a, b, c, d in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
        rect(cell, TAP, a - half, b - half, c + half, d + half)
        rect(cell, LI, a - CUT / 2, b - CUT / 2, c + CUT / 2, d + CUT / 2)
        vertical = a == c
        if vertical:
            cuts_along(cell, LICON, b + 0.3, d - 0.3, a, 0.34, True, 0.0)
        else:
            cuts_along(cell, LICON, a + 0.3, c - 0.3, b, 0.34, False, 0.0)
    grow = half + 0.125
    outer = gdstk.rectangle((x0 - grow, y0 - grow), (x1 + grow, y1 + grow))
    inner = gdstk.rectangle((x0 + grow, y0 + grow), (x1 - grow, y1 - grow))
    cell.add(*gdstk.boolean(outer, inner, "not", layer=NSDM[0], datatype=NSDM[1]))
    cuts_along(cell, MCON, x0 + 0.3, x1 - 0.3, y0, 0.36, False, 0.0)


def well(cell, layer, x0, y0, x1, y1, margin):
    rect(cell, layer, x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def deep_well(block, x0, y0, x1, y1, net):
    """A deep n-well with its n-well ring and ring tap, all on net, bus along the bottom."""
    rect(block.cell, DNWELL, x0, y0, x1, y1)
    outer = gdstk.rectangle((x0 - 0.5, y0 - 0.5), (x1 + 0.5, y1 + 0.5))
    inner = gdstk.rectangle((x0 + 1.1, y0 + 1.1), (x1 - 1.1, y1 - 1.1))
    block.cell.add(*gdstk.boolean(outer, inner, "not", layer=NWELL[0], datatype=NWELL[1]))
    ring_tap(block.cell, x0 + 0.4, y0 + 0.4, x1 - 0.4, y1 - 0.4)
    block.buses_for({net: y0 + 0.4})
    block.right = max(block.right, x1)
    block.deep_wells.append((net, x1 - x0, y1 - y0))


# Blocks

def ptype():
    unit_w, unit_l = 0.42, 0.25
    logic_w, logic_l = 0.42, 0.5

    # Load row, one place a unit between two end dummies. Code c selects trim
    # units 1 to c, so unit 1 takes the centre and each later unit the nearest
    # free place on alternate sides. The selected units' centroid then stays
    # within half a pitch of the row's centre, so a linear gradient along the
    # row barely moves any code's load. M8's always-on units fill both ends.
    order = ["vss", "vss", "gate6", "gate4", "gate2", "gate1", "gate3", "gate5", "gate7",
             "vss", "vss"]

    # Decoder gate of each unit as n strips, n gates, p strips and p gates, one
    # diffusion each. The p row starts with the unit's inverter pMOS, and None
    # is an uncontacted strip between series devices. Units 1 to 3 decode on<k>
    # and invert it to off<k>, units 4 to 7 the other way round.
    decoder = {
        1: (["on1", None, None, "vss"], ["trimb0", "trimb1", "trimb2"],
            ["off1", "vdd", "on1", "vdd", "on1"], ["on1", "trimb0", "trimb1", "trimb2"]),
        2: (["on2", None, "vss"], ["trimb1", "trimb2"],
            ["off2", "vdd", "on2", "vdd"], ["on2", "trimb1", "trimb2"]),
        3: (["on3", None, "vss", None, "notboth3"], ["trimb2", "notboth3", "trim0", "trim1"],
            ["off3", "vdd", "on3", "vdd", "notboth3", "vdd"],
            ["on3", "trimb2", "notboth3", "trim1", "trim0"]),
        4: (["off4", "vss"], ["trim2"],
            ["on4", "vdd", "off4"], ["off4", "trim2"]),
        5: (["off5", None, "vss", None, "either5"], ["trim2", "either5", "trimb0", "trimb1"],
            ["on5", "vdd", "off5", "vdd", "either5", "vdd"],
            ["off5", "trim2", "either5", "trimb1", "trimb0"]),
        6: (["off6", None, "vss"], ["trim2", "trim1"],
            ["on6", "vdd", "off6", "vdd"], ["off6", "trim2", "trim1"]),
        7: (["off7", None, None, "vss"], ["trim2", "trim1", "trim0"],
            ["on7", "vdd", "off7", "vdd", "off7"], ["off7", "trim2", "trim1", "trim0"]),
    }
    inner = {3: "notboth3", 5: "either5"}

    block = Block("swaref_ptype")

    # Bands of the decoder: n strips, shared gates, p strips. Names without a
    # digit are rows that each slice uses for its own nets.
    y = 0.0
    block.buses_for({"vss": y})
    nsd = block.band(("vss", "vreg", "gate", "on", "off", "d"), y + BUS_PITCH * 1.5)
    block.buses_for({net: nsd[net] for net in ("vss", "vreg")})
    n_y = max(nsd.values()) + 0.9
    pins = ("trim0", "trim1", "trim2", "trimb0", "trimb1", "trimb2")
    gates = block.band(pins + ("d", "off", "on"), n_y + logic_w + 1.0)
    block.buses_for({net: gates[net] for net in ("trim0", "trim1", "trim2")})
    p_y = max(gates.values()) + 1.0 + logic_w
    psd = block.band(("d", "off", "on", "vdd"), p_y + 0.9)
    block.buses_for({"vdd": psd["vdd"]})
    vdd_tap_y = psd["vdd"] + BUS_PITCH
    block.buses_for({"vdd": vdd_tap_y})

    # Unit gates run left to the load row, vss nearest it as a shield
    routing = block.band([f"gate{k}" for k in range(7, 0, -1)] + ["vss"],
                         vdd_tap_y + 1.6)
    block.buses_for({"vss": routing["vss"]})

    def slice_rows(names):
        """The strip bands with a slice's own nets in place of the row names."""
        return tuple({names.get(key, key): row for key, row in band.items()}
                     for band in (nsd, psd))

    def straps(left, right, keys, extra):
        """Straps of one slice, each across its contacts and the risers in extra."""
        for band, key in keys:
            spots = block.contacts(band[key], left, right) + extra.get(band[key], [])
            if len(spots) > 1:
                block.strap(band[key], spots)

    # Pin inverters, trimb<j> on the slice rows on, off and d
    x = block.start
    pin_keys = {"trimb0": "on", "trimb1": "off", "trimb2": "d"}
    n_rows, p_rows = slice_rows({key: net for net, key in pin_keys.items()})
    end = block.mos(x, n_y, logic_w, logic_l, ["trimb0", "vss", "trimb1"], ["trim0", "trim1"],
                    "n", n_rows, gates)
    pin_x = {"trimb0": end + 0.5, "trimb1": end + 1.2}
    end = block.mos(end + 1.7, n_y, logic_w, logic_l, ["vss", "trimb2"], ["trim2"], "n",
                    n_rows, gates)
    pin_x["trimb2"] = end + 0.5
    end = block.mos(end + 1.0, p_y, logic_w, logic_l, ["trimb0", "vdd", "trimb1"],
                    ["trim0", "trim1"], "p", p_rows, gates, flip=True)
    end = block.mos(end + 1.0, p_y, logic_w, logic_l, ["vdd", "trimb2"], ["trim2"], "p",
                    p_rows, gates, flip=True)
    extra = {}
    for net, key in pin_keys.items():
        block.riser(pin_x[net], (nsd[key], gates[net], psd[key]))
        extra.setdefault(nsd[key], []).append(pin_x[net])
        extra.setdefault(psd[key], []).append(pin_x[net])
    straps(x, end + 0.5, [(band, key) for band in (nsd, psd) for key in pin_keys.values()],
           extra)
    x = end + 1.0

    # One slice a unit: switches with the inverter's nMOS, the decoder's nMOS,
    # then the p row. Each local net rises in met2 in the gap after a diffusion.
    gate_risers = []
    for k, (n_strips, n_gates, p_strips, p_gates) in decoder.items():
        decoded, inverted = (f"on{k}", f"off{k}") if k <= 3 else (f"off{k}", f"on{k}")
        names = {"gate": f"gate{k}", "on": f"on{k}", "off": f"off{k}", "d": inner.get(k, "d")}
        n_rows, p_rows = slice_rows(names)
        gate_rows = {names.get(key, key): row for key, row in gates.items()}
        left = x

        end = block.mos(x, n_y, logic_w, logic_l, ["vreg", f"gate{k}", "vss", inverted],
                        [f"off{k}", f"on{k}", decoded], "n", n_rows, gate_rows)
        riser_x = {"gate": end + 0.5}
        end = block.mos(end + 1.0, n_y, logic_w, logic_l, n_strips, n_gates, "n", n_rows,
                        gate_rows)
        riser_x["on"] = end + 0.5
        if k in inner:
            riser_x["d"] = end + 1.2
            end += 0.7
        end = block.mos(end + 1.0, p_y, logic_w, logic_l, p_strips, p_gates, "p", p_rows,
                        gate_rows, flip=True)
        riser_x["off"] = end + 0.5
        x = end + 1.0

        # Local straps and risers
        extra = {}
        for key, spot in riser_x.items():
            bands = (nsd,) if key == "gate" else (nsd, gates, psd)
            for band in bands:
                extra.setdefault(band[key], []).append(spot)
        keys = [(nsd, "gate")] + [(band, key) for band in (nsd, gates, psd)
                                  for key in ("on", "off", "d") if key in riser_x]
        straps(left, x, keys, extra)
        block.riser(riser_x["gate"], (nsd["gate"], routing[f"gate{k}"]))
        for key in ("on", "off", "d"):
            if key in riser_x:
                block.riser(riser_x[key], (nsd[key], gates[key], psd[key]))
        gate_risers.append(riser_x["gate"])
    decoder_end = x - 1.0

    # Inverted pins from their risers to the last gate on them
    for net in ("trimb0", "trimb1", "trimb2"):
        block.strap(gates[net], block.contacts(gates[net]) + [pin_x[net]])

    block.tap(block.start, decoder_end, y, "p")
    block.tap(block.start, decoder_end, vdd_tap_y, "n")
    well(block.cell, NWELL, block.start, p_y - logic_w, decoder_end, vdd_tap_y + 0.145, 0.2)

    # Load row, gates down to the routing band and strips up, in the well at vb
    load_y = max(routing.values()) + 1.0 + unit_w
    load_sd = block.band(("vcore", "vss"), load_y + 0.9)
    block.buses_for(load_sd)
    vb_tap_y = load_sd["vss"] + BUS_PITCH
    block.buses_for({"vb": vb_tap_y})
    units = [("vcore", "vss", gate) for gate in order]
    x = block.start + 1.0
    load_end = block.islands(x, load_y, unit_w, unit_l, units, "p", load_sd, routing,
                             dummies="vss", flip=True)
    block.tap(x, load_end, vb_tap_y, "n")
    well(block.cell, NWELL, x, load_y - unit_w, load_end, vb_tap_y + 0.145, 0.2)

    # Unit gates from their risers to the load row
    for k, riser in enumerate(gate_risers, start=1):
        row = routing[f"gate{k}"]
        block.strap(row, block.contacts(row) + [riser])
    return block.finish()


def sources():
    """M7 and M9 fingers side by side in one row, with M7's spread along it."""
    finger_w, finger_l = 12.5, 0.5
    m7_fingers, m9_fingers = 32, 36

    block = Block("swaref_sources")
    # Half the row with M7 spread evenly, mirrored into the other half
    half, spread = (m7_fingers + m9_fingers) // 2, m7_fingers // 2
    sources = ["vb" if round((k + 1) * spread / half) > round(k * spread / half) else "vcore"
               for k in range(half)]
    fingers = [(net, "vreg", net) for net in sources + sources[::-1]]

    y = 0.0
    block.buses_for({"vss": y})
    below = {"vreg": y + BUS_PITCH * 1.5}
    block.buses_for(below)
    row_y = max(below.values()) + 0.9
    above = block.band(("vb", "vss", "vcore"), row_y + finger_w + 1.0)
    block.buses_for(above)
    x = block.start + 1.0
    end = block.islands(x, row_y, finger_w, finger_l, fingers, "n", below, above, lvt=True,
                        dummies="vss", tie=True, reach=1.5)
    block.tap(x, end, y, "p")
    return block.finish()


def ntype():
    diode_w, diode_l = 0.42, 16
    pairs, per_row = 2, 5

    # M6 diodes on islands, gates tied to their drains in li, in pairs of rows
    # mirrored about one shared band
    block = Block("swaref_ntype")
    y = 0.0
    block.buses_for({"vss": y})
    diodes = [("vss", "vb", "vb")] * per_row
    for pair in range(pairs):
        lower_y = y + 1.1 + diode_w
        band = block.band(("vb", "vss"), lower_y + 0.9)
        block.buses_for(band)
        upper_y = max(band.values()) + 0.9
        block.islands(block.start, lower_y, diode_w, diode_l, diodes, "n", band, {}, tie=True,
                      flip=True)
        end = block.islands(block.start, upper_y, diode_w, diode_l, diodes, "n", band, {},
                            tie=True)
        y = upper_y + diode_w + 0.5
    tap_y = y + BUS_PITCH * 1.5
    block.buses_for({"vss": tap_y})
    block.tap(block.start, end, 0.0, "p")
    block.tap(block.start, end, tap_y, "p")
    return block.finish()


def startup():
    cap_w, cap_l = 8, 8
    small_w = 0.42
    hold_w, hold_l = 2, 2
    clamp_l, pullup_l, clear_w = 7, 8, 2
    kick_w, kick_l = 1, 0.5
    lift_w, lift_l = 2, 0.5
    pair_w, pair_l, branch = 1, 1, 12
    tail_w, tail_l = 20, 0.5
    mirror_l, inverter_l, diode_l, switch_l = 2, 0.5, 20, 0.5

    block = Block("swaref_startup", local=("hold",))
    y = 0.0
    block.buses_for({"vss": y})
    # vb and vcore sit below vss and vreg, which shield them from kick's bus
    below = block.band(("vb", "vcore", "vss", "vreg", "kick", "hold", "vdd"),
                       y + BUS_PITCH * 1.5)
    block.buses_for(below)
    row_y = max(below.values()) + 0.9
    above = block.band(("vb", "vss", "kick", "hold"), row_y + max(hold_w, lift_w) + 1.0)
    block.buses_for(above)

    # Leaker, latch nMOS, hold capacitor, latch clear and the kick devices
    x = block.start
    x = block.mos(x, row_y, small_w, 2, ["kick", "vss"], ["vb"], "n", below, above,
                  lvt=True) + 1.0

    # A vss bus between vb's and kick's, as far as vb's, because kick next to vb
    # put 0.68 fF onto VB
    block.marks.append((round(above["vss"] / 0.005), x - 0.5))
    # Gaps of 0.65 um from here on, the least the implant spacing allows, keep
    # x's riser right of the kick devices within the pre-regulator's x bus
    x = block.mos(x, row_y, small_w, 1, ["hold", "vss"], ["kick"], "n", below, above) + 0.65
    x = block.mos(x, row_y, small_w, clamp_l, ["kick", "vss"], ["hold"], "n", below, above) + 0.65
    x = block.mos(x, row_y, hold_w, hold_l, ["vss", "vss"], ["hold"], "n", below, above) + 0.65
    x = block.mos(x, row_y, clear_w, 0.5, ["hold", "vdd", "hold"], ["hold", "hold"], "n", below,
                  above, lvt=True, tie=True) + 0.65
    x = block.mos(x, row_y, kick_w, kick_l, ["vdd", "vreg"], ["kick"], "n", below, above) + 0.65
    kick_end = block.mos(x, row_y, lift_w, lift_l, ["vb", "vreg", "vcore"], ["kick", "kick"],
                         "n", below, above)
    block.tap(block.start, kick_end, y, "p")

    # Kick capacitor and the latch pull-up in a well at vdd, gates down to the band
    cap_y = max(above.values()) + 1.0 + cap_w
    cap_below = block.band(("hold", "vdd"), cap_y + 0.9)
    block.buses_for(cap_below)
    # The offset keeps the capacitor's gate contact clear of the latch nMOS's one
    left = block.start + 1.0
    x = block.mos(left, cap_y, cap_w, cap_l, ["vdd", "vdd"], ["kick"], "p", cap_below, above,
                  flip=True) + 1.0
    end = block.mos(x, cap_y, small_w, pullup_l, ["hold", "vdd"], ["kick"], "p", cap_below, above,
                    flip=True)
    ntap_y = cap_below["vdd"] + BUS_PITCH
    block.buses_for({"vdd": ntap_y})
    block.tap(left, end, ntap_y, "n")
    well(block.cell, NWELL, left, cap_y - cap_w, end, ntap_y + 0.145, 0.2)

    # Monitor to the right of the kick devices, on columns of its own. Its rows
    # reuse the kick devices' band heights as separate buses, and the swinging
    # nets take the heights that vreg, kick, hold and vdd use on the left, so
    # that none of them lines up with the end of vb's or vcore's bus.
    vss_riser = kick_end + 3.5
    vreg_riser = vss_riser + TRUNK_PITCH
    monitor_nets = ("mirror", "trip", "bias", "refmid", "common", "sense")
    for k, net in enumerate(monitor_nets, start=2):
        block.local_x[net] = vss_riser + TRUNK_PITCH * k
    monitor = vss_riser + TRUNK_PITCH * (len(monitor_nets) + 2) + 0.8

    sd = {"common": below["vb"], "refmid": below["vcore"], "sense": below["vreg"],
          "mirror": below["hold"], "trip": below["vdd"]}
    block.buses_for(sd)
    gate = block.band(("vreg", "vss", "x", "sense", "bias", "trip", "mirror"), above["vb"])
    block.buses_for({net: gate[net] for net in ("sense", "trip", "mirror", "bias")})
    block.buses_for({"vreg": gate["vreg"]}, start=vreg_riser)
    block.buses_for({"vss": gate["vss"]}, start=vss_riser)
    block.joint(vreg_riser, [below["vreg"], gate["vreg"]])
    block.joint(vss_riser, [below["vss"], gate["vss"]])
    sd_all = dict(sd, vss=below["vss"])

    # Comparator pair, the x device central among the twelve on vreg, and the
    # trip inverter's nMOS
    pair = [("common", "sense", "vreg")] * (branch // 2)
    fingers = pair + [("common", "mirror", "x")] + pair
    x = block.islands(monitor, row_y, pair_w, pair_l, fingers, "n", sd_all, gate,
                      dummies="vss") + 1.0
    # x leaves between the kick devices and the monitor's columns, where it can
    # run straight up to the pre-regulator's x bus
    block.local_x["x"] = kick_end + 1.5
    block.buses_for({"x": gate["x"]})
    x = block.mos(x, row_y, small_w, inverter_l, ["trip", "vss"], ["sense"], "n", sd_all,
                  gate) + 1.0
    block.tap(monitor, x - 1.0, y, "p")

    # pMOS of the monitor in a well at vdd, flipped, strips up to their band
    p_y = cap_below["vdd"] - 0.9 - BUS_PITCH * 6
    p_sd = block.band(("sense", "bias", "trip", "mirror", "refmid", "vg"), p_y + 0.9)
    block.buses_for({net: p_sd[net] for net in ("mirror", "sense", "trip", "bias", "refmid")})
    p_sd.update(vdd=cap_below["vdd"])
    block.local_x["vg"] = monitor
    block.buses_for({"vg": p_sd["vg"]})
    left = monitor + 0.6
    x = block.mos(left, p_y, small_w, switch_l, ["vg", "vdd"], ["bias"], "p", p_sd, gate,
                  flip=True) + 1.0
    x = block.mos(x, p_y, small_w, switch_l, ["vdd", "bias"], ["trip"], "p", p_sd, gate,
                  flip=True) + 1.0
    x = block.mos(x, p_y, small_w, diode_l, ["bias", "vdd"], ["bias"], "p", p_sd, gate,
                  flip=True, tie=True) + 1.0
    x = block.mos(x, p_y, small_w, inverter_l, ["trip", "vdd"], ["sense"], "p", p_sd, gate,
                  flip=True) + 1.0
    end = block.mos(x, p_y, small_w, mirror_l, ["mirror", "vdd", "sense"], ["mirror", "mirror"],
                    "p", p_sd, gate, flip=True, tie=True)
    block.tap(left, end, ntap_y, "n")
    well(block.cell, NWELL, left, p_y - small_w, end, ntap_y + 0.145, 0.2)

    # Re-lift switch nMOS beside the well, next to the tail row's tap column
    x = block.mos(end + 1.5, p_y, small_w, switch_l, ["refmid", "bias"], ["trip"], "n", p_sd,
                  gate, flip=True) + 0.8

    # Tail and reference in one lvt row, the reference central, with dummies and
    # a p tap column at each end. Every gate is tied to a vss strip beside it.
    tails = ["vss", "common"] * 5
    strips = tails + ["vss", "refmid", "vss", "refmid", "vss"] + tails[::-1]
    top = {"vss": row_y + tail_w + 1.5}
    x = block.column(x, row_y, tail_w, below["vss"]) + 0.3 + 0.08 + tail_l
    end = block.mos(x, row_y, tail_w, tail_l, strips, ["vss"] * (len(strips) - 1), "n", sd_all,
                    top, lvt=True, dummies="vss", tie=True)
    right = block.column(end + 0.08 + tail_l + 0.3, row_y, tail_w, below["vss"])
    riser = right + 0.8
    block.strap(top["vss"], block.contacts(top["vss"]) + [riser])
    block.joint(riser, [below["vss"], top["vss"]])
    block.tap(x - 0.08 - tail_l - 0.3, right, y, "p")

    block.jumpers = {"x": (block.local_x["x"], gate["x"]), "vg": (monitor, p_sd["vg"])}
    return block.finish()


def prereg():
    finger_w, finger_l, fingers = 100, 0.5, 14
    cascode_w, cascode_l = 2, 8
    source_w, source_l = 5, 0.5
    stack_w, stack_l, stack = 0.42, 0.18, 20
    cap_w, cap_l, caps = 8, 8, 4
    small_w, small_l = 0.42, 0.5
    diode_l = 16
    ring = 1.5

    block = Block("swaref_prereg", local=("lift", "x", "vg"))

    # M2 stack, the inverter's nMOS and the vg capacitors on the substrate
    y = 0.0
    block.buses_for({"vss": y})
    below = block.band(("vss", "vreg", None, "lift"), y + BUS_PITCH * 1.5)
    block.buses_for(below)
    row_y = max(below.values()) + 0.9
    above = block.band(("vg", "vreg", "kick", None, "lift"), row_y + cap_w + 1.0)
    block.buses_for(above)
    vg_row = above["vg"]
    strips = ["vreg"] + [None] * (stack - 1) + ["vss"]
    x = block.start
    x = block.mos(x, row_y, stack_w, stack_l, strips, ["vreg"] * stack, "n", below, above,
                  tie_gates=True) + 1.0
    x = block.mos(x, row_y, small_w, small_l, ["lift", "vss"], ["kick"], "n", below,
                  above) + 1.0
    for _ in range(caps):
        x = block.mos(x, row_y, cap_w, cap_l, ["vss", "vss"], ["vg"], "n", below, above) + 1.0
    block.tap(block.start, x - 1.0, y, "p")

    # Pull-up and inverter pMOS in a well at vdd, the pull-up first so that
    # vg's bus barely enters the well
    prow_y = max(above.values()) + 1.0 + small_w
    pbelow = block.band(("vg", None, "lift", "vdd"), prow_y + 0.9)
    block.buses_for(pbelow)
    vdd_tap_y = pbelow["vdd"] + BUS_PITCH
    block.buses_for({"vdd": vdd_tap_y})
    x = block.start
    x = block.mos(x, prow_y, small_w, small_l, ["vg", "vdd"], ["lift"], "p", pbelow, above,
                  flip=True) + 1.0
    end = block.mos(x, prow_y, small_w, small_l, ["vdd", "lift"], ["kick"], "p", pbelow, above,
                    flip=True)
    block.tap(block.start, end, vdd_tap_y, "n")
    well(block.cell, NWELL, block.start, prow_y - small_w, end, vdd_tap_y + 0.145, 0.2)

    # The vg diode in a well at vg, a row of its own so that no vreg or vg bus
    # runs over the well at vdd
    diode_gate = {"vreg": vdd_tap_y + 2.0}
    block.buses_for(diode_gate)
    drow_y = diode_gate["vreg"] + 1.0 + small_w
    dbelow = block.band(("vreg", "vg"), drow_y + 0.9)
    block.buses_for(dbelow)
    vg_tap_y = dbelow["vg"] + BUS_PITCH
    block.buses_for({"vg": vg_tap_y})
    end = block.mos(block.start, drow_y, small_w, diode_l, ["vg", "vreg"], ["vreg"], "p", dbelow,
                    diode_gate, flip=True)
    block.tap(block.start, end, vg_tap_y, "n")
    well(block.cell, NWELL, block.start, drow_y - small_w, end, vg_tap_y + 0.145, 0.2)

    # M1 and the cascode in a deep n-well at vreg. M1's fingers are long, with a
    # p tap column at vreg beside them (LU.2.1, 15 um), because 480 narrow
    # fingers at the kit's default nrd and nrs left the operating point at 0 C
    # unsolvable.
    dnwell_y0 = vg_tap_y + 6.5
    ring_y = dnwell_y0 + 0.4
    below = block.band(("x", "vreg", None, "vdd"), ring_y + BUS_PITCH * 2)
    block.buses_for(below)
    row_y = max(below.values()) + 0.9
    gate = block.band(("vreg", "vg"), row_y + finger_w + 1.0)
    block.buses_for(gate)
    block.landings = {"x": below["x"], "vg": vg_row}
    # The cascode sits first, so that vdd's bus crosses as little of the p-well
    # at vreg as it can
    x = block.start + ring + 1.0
    x = block.column(x, row_y, finger_w, below["vreg"]) + 0.3
    x = block.mos(x, row_y, cascode_w, cascode_l, ["vdd", "x"], ["vg"], "n", below, gate,
                  lvt=True) + 0.3
    x = block.column(x, row_y, finger_w, below["vreg"]) + 0.3
    strips = ["x" if k % 2 == 0 else "vreg" for k in range(fingers + 1)]
    x = block.mos(x, row_y, finger_w, finger_l, strips, ["vreg"] * fingers, "n", below, gate,
                  lvt=True) + 0.3
    row_end = block.column(x, row_y, finger_w, below["vreg"])
    top = max(gate.values()) + 1.0 + ring
    deep_well(block, block.start, dnwell_y0, row_end + 1.0 + ring, top, "vreg")

    # The cascode's gate source in a deep n-well of its own, ring and p-well at vg
    dnwell_y0 = top + 7.0
    ring_y = dnwell_y0 + 0.4
    below = block.band(("vg", None, "vdd"), ring_y + BUS_PITCH * 2)
    block.buses_for(below)
    row_y = max(below.values()) + 0.9
    x = block.start + ring + 1.0
    x = block.column(x, row_y, source_w, below["vg"]) + 0.3
    x = block.mos(x, row_y, source_w, source_l, ["vdd", "vg"], ["vg"], "n", below, {},
                  lvt=True, tie=True) + 0.3
    row_end = block.column(x, row_y, source_w, below["vg"])
    top = row_y + source_w + 0.5 + 1.0 + ring
    deep_well(block, block.start, dnwell_y0, row_end + 1.0 + ring, top, "vg")
    return block.finish()


# Top cell

SIDE_GAP = 3.0
RAIL = 0.8
LANE = 0.4


def via2(cell, x, y):
    """A met2-to-met3 via with its met3 pad, on a met2 line at x."""
    cut(cell, VIA2, x, y, 0.2)
    rect(cell, MET3, x - LANE / 2, y - LANE / 2, x + LANE / 2, y + LANE / 2)


def lane(cell, y, x0, x1):
    """A met3 lane at y between two met2 lines, with a via at each end."""
    rect(cell, MET3, x0 - LANE / 2, y - LANE / 2, x1 + LANE / 2, y + LANE / 2)
    via2(cell, x0, y)
    via2(cell, x1, y)


def vline(cell, x, y0, y1):
    rect(cell, MET2, x - TRUNK / 2, min(y0, y1) - 0.25, x + TRUNK / 2, max(y0, y1) + 0.25)


class Floorplan:
    """Where core() put the blocks and trunks, for the level above."""

    def __init__(self):
        self.origin = {}
        self.spans = {}
        self.regulator_spans = {}
        self.stack_x = 0.0
        self.top = 0.0
        self.rail = (0.0, 0.0)
        self.kick_row = 0.0
        self.deep_wells = []


def core():
    library = gdstk.Library("swaref", unit=1e-6, precision=5e-9)
    top = gdstk.Cell("swaref_core")
    library.add(top)
    plan = Floorplan()

    blocks = {}
    for build in (ptype, sources, ntype, startup, prereg):
        block = build()
        plan.deep_wells += [(net, block.cell.name, width, height)
                            for net, width, height in block.deep_wells]
        library.add(block.cell)
        blocks[build.__name__] = block

    # Pre-regulator on the left, its bottom row at y = 0
    regulator = blocks["prereg"]
    regulator_y = -regulator.cell.bounding_box()[0][1]
    top.add(gdstk.Reference(regulator.cell, (0, regulator_y)))
    plan.origin["prereg"] = (0.0, regulator_y)
    shapes = [polygon.bounding_box() for polygon in regulator.cell.polygons]

    # The other blocks stack in a column beside the deep n-wells and above the
    # pre-regulator's bottom row, which is wider than the wells
    column = max(right for (_, low), (right, _) in shapes if low > regulator.landings["vg"] + 1.0)
    stack_x = snap(column + SIDE_GAP - min(TRUNK_X.values()) + TRUNK / 2)
    floor = max(high for (_, _), (right, high) in shapes
                if right > stack_x + min(TRUNK_X.values()) - 0.5)
    y = floor + regulator_y + BLOCK_GAP
    plan.stack_x = stack_x
    for name in ("ptype", "sources", "ntype", "startup"):
        block = blocks[name]
        (_, low), (_, high) = block.cell.bounding_box()
        top.add(gdstk.Reference(block.cell, (stack_x, y - low)))
        plan.origin[name] = (stack_x, y - low)
        for net, (first, last) in block.spans.items():
            if net in TRUNK_X:
                bottom, upper = plan.spans.get(net, (math.inf, -math.inf))
                plan.spans[net] = (min(bottom, first + y - low), max(upper, last + y - low))
        y += high - low + BLOCK_GAP
    plan.top = y - BLOCK_GAP

    # Trunks of the column, labelled, and the pre-regulator's own
    for net, (bottom, upper) in plan.spans.items():
        x = stack_x + TRUNK_X[net]
        vline(top, x, bottom, upper)
        top.add(gdstk.Label(net, (x, bottom), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    regulator_spans = {net: (first + regulator_y, last + regulator_y)
                       for net, (first, last) in regulator.spans.items() if net in TRUNK_X}
    for net, (bottom, upper) in regulator_spans.items():
        vline(top, TRUNK_X[net], bottom, upper)
    plan.regulator_spans = regulator_spans

    # VSS rail under both, which the column's vss trunk reaches through the
    # pre-regulator's bottom row
    (left, _), (right, _) = top.bounding_box()
    rail_top = -0.27 - 0.5
    plan.rail = (rail_top - RAIL, rail_top)
    rect(top, MET1, left, rail_top - RAIL, right, rail_top)
    for x, upper in ((TRUNK_X["vss"], regulator_spans["vss"][0]),
                     (stack_x + TRUNK_X["vss"], plan.spans["vss"][0])):
        vline(top, x, rail_top - RAIL / 2, upper)
        cut(top, VIA, x, rail_top - RAIL / 2, 0.15)

    # vreg crosses the deep n-well in met3, in a gap between the column's
    # blocks where no bus ends on a trunk
    lane_y = plan.origin["sources"][1] + blocks["sources"].cell.bounding_box()[1][1] + BLOCK_GAP / 2
    lane(top, lane_y, TRUNK_X["vreg"], stack_x + TRUNK_X["vreg"])

    wells = sorted(polygon.bounding_box() for polygon in regulator.cell.polygons
                   if (polygon.layer, polygon.datatype) == DNWELL)

    # VSS shield between the deep n-well at vreg and the column's vdd trunk,
    # which alone put 1.1 fF of VDD onto VREG through the well's ring
    shield_x = snap((column + stack_x + min(TRUNK_X.values()) - TRUNK / 2) / 2)
    vline(top, shield_x, rail_top - RAIL / 2, wells[0][1][1] + regulator_y)
    cut(top, VIA, shield_x, rail_top - RAIL / 2, 0.15)

    # vdd crosses between the two deep n-wells instead, because a met3 lane
    # over M1's fingers put 3.5 fF of VDD onto VREG
    between = snap((wells[0][1][1] + wells[1][0][1]) / 2 + regulator_y)
    vline(top, stack_x + TRUNK_X["vdd"], plan.spans["vdd"][1], between)
    lane(top, between, TRUNK_X["vdd"], stack_x + TRUNK_X["vdd"])

    # kick rises on the pre-regulator's trunk to the start-up block's rows
    kick_y = sum(plan.spans["kick"]) / 2
    vline(top, TRUNK_X["kick"], regulator_spans["kick"][0], kick_y)
    lane(top, kick_y, TRUNK_X["kick"], stack_x + TRUNK_X["kick"])

    # x and vg leave the monitor upwards and cross to the pre-regulator in
    # met3 above the column. vg lands on its own trunk, x on its bus at the
    # foot of M1. Both are labelled in the top cell, so that the extraction
    # names them as nets of swaref_core itself.
    monitor = blocks["startup"]
    monitor_x, monitor_y = plan.origin["startup"]
    row_of = {"x": regulator.landings["x"] + regulator_y}
    bus = [polygon.bounding_box() for polygon in regulator.cell.polygons
           if (polygon.layer, polygon.datatype) == MET1
           and abs(sum(polygon.bounding_box()[k][1] for k in (0, 1)) / 2
                   - regulator.landings["x"]) < 0.003]
    (bus_left, _), (bus_right, _) = max(bus, key=lambda box: box[1][0] - box[0][0])
    landing_x = {"x": snap((bus_left + bus_right) / 2), "vg": regulator.local_x["vg"]}
    for k, (net, (x, row)) in enumerate(sorted(monitor.jumpers.items())):
        x += monitor_x
        low = row + monitor_y
        cross = plan.top + 0.9 + k * (LANE + 0.3)
        vline(top, x, low, cross)
        lane(top, cross, landing_x[net], x)
        if net in row_of:
            vline(top, landing_x[net], row_of[net], cross)
            cut(top, VIA, landing_x[net], row_of[net], 0.15)
        top.add(gdstk.Label(net, (x, low), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    plan.kick_row = monitor.spans["kick"][1]
    return library, plan


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/swaref_core.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library, plan = core()
    for net, name, width, height in plan.deep_wells:
        print(f"deep n-well at {net} in {name}: {width:.2f} x {height:.2f} um, "
              f"area {width * height:.1f} um2, perimeter {2 * (width + height):.1f} um")
    library.write_gds(output)


if __name__ == "__main__":
    main()
