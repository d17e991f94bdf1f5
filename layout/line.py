#!/usr/bin/env python3
"""Layout of the line with its replica bias (cells/line.spice), drawn from the kit's PCells."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

# The kit's PCell library writes preprocessed copies of its modules under fixed names into the
# temporary folder, so each run gets its own folder to keep parallel runs apart.
SCRATCH = tempfile.TemporaryDirectory(prefix="line-pcells-")
tempfile.tempdir = SCRATCH.name
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
          "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
CUTS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}
METALS = ["m1", "m2", "m3", "m4", "m5"]

# wiring sizes in nm
TRACK = 300
PITCH = 600
PAD = 380
M1_PAD = 300
CUT = 190
GAP = 700
WELL_GAP = 3000
MARGIN = 300
EDGE = 600
RISER_PITCH = 700
# 0.6 um of a 0.3 um track clears the 0.144 um2 minimum area of Metal2 to Metal5
MIN_TRACK = 600

layout = db.Layout()
layout.dbu = 0.001
layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def um(value):
    return int(round(value * 1000))


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layers[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def via(cell, x, y, lower, upper, along=None):
    """A stack of cuts from metal lower to metal upper, with a pad on each metal.

    Pads on a track (along = {metal: "h" or "v"}) keep to the track's width, so that two pads
    side by side leave no notch.
    """
    along = along or {}
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        metal = METALS[index]
        if metal == "m1":
            square(cell, metal, x, y, M1_PAD)
        elif along.get(metal) == "h":
            rect(cell, metal, x - PAD // 2, y - TRACK // 2, x + PAD // 2, y + TRACK // 2)
        elif along.get(metal) == "v":
            rect(cell, metal, x - TRACK // 2, y - PAD // 2, x + TRACK // 2, y + PAD // 2)
        else:
            square(cell, metal, x, y, PAD)
        if index < last:
            square(cell, CUTS[metal], x, y, CUT)


def label(cell, metal, net, x, y):
    number = LAYERS[metal][0]
    cell.shapes(layout.layer(number, 25)).insert(db.Text(net, db.Trans(x, y)))
    cell.shapes(layout.layer(number, 2)).insert(db.Box(x - 100, y - 100, x + 100, y + 100))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def boxes(cell, layer):
    found = {(box.left, box.bottom, box.right, box.top) for box in
             (shape.box for shape in cell.shapes(layout.layer(*LAYERS[layer])).each() if shape.is_box())}
    return sorted(found)


class Mos:
    """One transistor: kind n or p, size in um, gate net and source and drain nets."""

    def __init__(self, kind, w, l, gate, source, drain, ng=1, well="vdd", outer=False):
        self.kind, self.gate, self.well, self.outer = kind, gate, well, outer
        self.cell = pcell("nmos" if kind == "n" else "pmos", w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        strips = [box for box in boxes(self.cell, "m1") if box[1] == 0]
        self.strips = sorted({(box[0] + box[2]) // 2 for box in strips})
        self.gates = sorted({(box[0], box[2]) for box in boxes(self.cell, "poly")})
        self.height = um(w / ng)
        self.width = max(box[2] for box in boxes(self.cell, "activ"))
        self.nets = [source if index % 2 == 0 else drain for index in range(len(self.strips))]


class Tap:
    """A well or substrate tie (the kit's ntap1 or ptap1) as tall as its row, on its own net."""

    def __init__(self, kind, net):
        self.kind, self.net, self.well = kind, net, net
        self.width = 1000 if kind == "ntap" else 780
        self.height = 0
        self.strips = [self.width // 2]
        self.nets = [net]
        self.gate = None


class Res:
    """One rppd unit: bottom and top nets."""

    def __init__(self, w, l, bottom, top):
        self.kind, self.gate, self.well = "r", None, None
        self.cell = pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b=0)
        self.body = um(w)
        self.width = um(w) + 400
        self.height = um(l)
        self.ends = (bottom, top)


def draw_tap(cell, tap, x, y1, y2):
    # Magic sees a tie only under the nBuLay and Substrate marks that these PCells draw.
    # The ntap1 is 1 um wide for NBL.a.
    width = "1u" if tap.kind == "ntap" else "0.78u"
    tie = pcell(tap.kind + "1", w=width, l=f"{(y2 - y1) / 1000:g}u")
    cell.insert(db.CellInstArray(tie.cell_index(), db.Trans(x, y1)))


class Block:
    """Two rows of devices with wiring channels above, between and below them.

    The PMOS row faces its gates down and the NMOS row up, into the middle channel, and both
    bring source and drain out to the outer channels. Every net has one M2 track in each
    channel that it uses, and a net in more than one channel one M3 riser.
    """

    def __init__(self, name, columns, top=(), mid=(), bot=(), edges=None, risers=None, riser_edges=None,
                 p_height=0, n_height=0, caps=(), min_width=0, wells_to_edges=False):
        self.cell = layout.create_cell(name)
        self.tracks = {}
        self.risers = {}
        cell = self.cell
        edges = edges or {}
        risers = dict(risers or {})
        riser_edges = riser_edges or {}

        # columns
        x = MARGIN
        placed = []
        last_well = None
        for column in columns:
            devices = [device for device in column if device is not None]
            p_device = column[0]
            if p_device is not None and p_device.kind in ("p", "ntap") and last_well not in (None, p_device.well):
                x += WELL_GAP - GAP
            if p_device is not None and p_device.kind in ("p", "ntap"):
                last_well = p_device.well
            placed.append((x, column))
            x += max(device.width for device in devices) + GAP
        self.width = max(x - GAP + MARGIN, min_width)

        p_devices = [column[0] for _, column in placed if column[0] is not None]
        n_devices = [column[1] for _, column in placed if len(column) > 1 and column[1] is not None]
        p_height = max([p_height] + [device.height for device in p_devices])
        n_height = max([n_height] + [device.height for device in n_devices])

        # channels, from the bottom up
        levels = {}
        y = EDGE
        bot_rows = [row if isinstance(row, tuple) else (row,) for row in bot]
        for index, row in enumerate(reversed(bot_rows)):
            for net in row:
                levels[("bot", net)] = y + index * PITCH
        y += max(len(bot_rows) - 1, 0) * PITCH + 500
        n_bottom = y
        n_top = y + n_height
        mid_rows = [row if isinstance(row, tuple) else (row,) for row in mid]
        y = n_top + 800
        for index, row in enumerate(reversed(mid_rows)):
            for net in row:
                levels[("mid", net)] = y + index * PITCH
        y += max(len(mid_rows) - 1, 0) * PITCH + 800
        p_bottom = y
        p_top = y + p_height
        top_rows = [row if isinstance(row, tuple) else (row,) for row in top]
        y = p_top + 500
        for index, row in enumerate(top_rows):
            for net in row:
                levels[("top", net)] = y + index * PITCH
        y += max(len(top_rows) - 1, 0) * PITCH + EDGE
        self.height = y
        self.levels = levels
        self.rows = (n_bottom, n_top, p_bottom, p_top)

        points = {}  # (channel, net) -> x of every connection

        def connect(channel, net, x, y_from):
            if (channel, net) not in levels:
                raise ValueError(f"{name}: net {net} has no track in channel {channel}")
            y_track = levels[(channel, net)]
            rect(cell, "m1", x - 80, y_from, x + 80, y_track)
            via(cell, x, y_track, "m1", "m2", {"m2": "h"})
            points.setdefault((channel, net), []).append(x)

        # devices
        wells = []
        for x, column in placed:
            for slot, device in enumerate(column):
                if device is None:
                    continue
                upper = slot == 0 and device.kind in ("p", "ntap")
                if device.kind == "r":
                    self._resistor(device, x, n_top, connect)
                    continue
                if device.kind in ("ntap", "ptap"):
                    y1, y2 = (p_bottom, p_top) if upper else (n_bottom, n_top)
                    draw_tap(cell, device, x, y1, y2)
                    connect("top" if upper else "bot", device.net, x + device.width // 2, (y1 + y2) // 2)
                    if upper:
                        wells.append((device.well, x, x + device.width))
                    continue
                if upper:
                    # mirrored, gate side down at p_bottom, or source and drain at p_top when outer
                    edge = p_top - device.height if device.outer else p_bottom
                    cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(db.Trans.M0, x, edge + device.height)))
                    outward = -1
                    far = edge + device.height
                    wells.append((device.well, x, x + device.width))
                else:
                    edge = n_bottom + device.height if device.outer else n_top
                    cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(x, edge - device.height)))
                    outward = 1
                    far = edge - device.height
                self._gate(device, x, edge, outward, connect)
                for strip, net in zip(device.strips, device.nets):
                    connect("top" if upper else "bot", net, x + strip, far)

        # wells, one rectangle for each run of devices on one well net
        runs = []
        for well, left, right in sorted(wells, key=lambda item: item[1]):
            if runs and runs[-1][0] == well:
                runs[-1][2] = right
            else:
                runs.append([well, left, right])
        if wells_to_edges and runs:
            runs[0][1], runs[-1][2] = 300, self.width - 300
        for _, left, right in runs:
            rect(cell, "nwell", left - 310, p_bottom - 310, right + 310, p_top + 310)

        cap_list = caps(self) if callable(caps) else list(caps)

        # risers, clear of the caps' via stacks
        channels_of = {}
        for channel, net in levels:
            channels_of.setdefault(net, set()).add(channel)
        wanted = [net for net, channels in channels_of.items() if len(channels) > 1 or net in risers]
        wanted += [net for net in risers if net not in wanted]
        taken = [value for value in risers.values() if value is not None]
        stacks = [cap[5] for cap in cap_list] + [cap[8] for cap in cap_list]
        spot = MARGIN + 200
        for net in wanted:
            if risers.get(net) is None:
                while any(abs(spot - other) < RISER_PITCH for other in taken + stacks):
                    spot += 100
                risers[net] = spot
                taken.append(spot)
        if max(taken, default=0) > self.width - MARGIN:
            self.width = max(taken) + MARGIN + 200
        for net in wanted:
            x = risers[net]
            ys = [levels[(channel, net)] for channel in ("top", "mid", "bot") if (channel, net) in levels]
            low, high = min(ys), max(ys)
            if "T" in riser_edges.get(net, ""):
                high = self.height
            if "B" in riser_edges.get(net, ""):
                low = 0
            rect(cell, "m3", x - TRACK // 2, low, x + TRACK // 2, high)
            for channel in ("top", "mid", "bot"):
                if (channel, net) in levels:
                    via(cell, x, levels[(channel, net)], "m2", "m3", {"m2": "h", "m3": "v"})
                    points.setdefault((channel, net), []).append(x)
            self.risers[net] = (x, low, high)

        for cap in cap_list:
            self._cap(cap, points)

        # tracks
        for (channel, net), y_track in levels.items():
            xs = points.get((channel, net), [])
            edge = edges.get(net, "")
            left = 0 if "L" in edge else (min(xs) - PAD // 2 if xs else None)
            right = self.width if "R" in edge else (max(xs) + PAD // 2 if xs else None)
            if left is None or right is None:
                raise ValueError(f"{name}: track of {net} in {channel} connects nothing")
            if right - left < MIN_TRACK:
                left = (left + right - MIN_TRACK) // 20 * 10
                right = left + MIN_TRACK
            rect(cell, "m2", left, y_track - TRACK // 2, right, y_track + TRACK // 2)
            self.tracks[(channel, net)] = (y_track, left, right)

    def _gate(self, device, x, edge, outward, connect):
        cell = self.cell
        first, last = device.gates[0], device.gates[-1]
        pad_left = min(first[0], (first[0] + first[1]) // 2 - 150)
        pad_right = max(last[1], (last[0] + last[1]) // 2 + 150)
        rect(cell, "poly", x + pad_left, edge + outward * 180, x + pad_right, edge + outward * 480)
        for left, right in device.gates:
            centre = x + (left + right) // 2
            rect(cell, "cont", centre - 80, edge + outward * 250, centre + 80, edge + outward * 410)
        centres = [x + (left + right) // 2 for left, right in device.gates]
        rect(cell, "m1", centres[0] - 130, edge + outward * 250, centres[-1] + 130, edge + outward * 410)
        connect("mid", device.gate, centres[0], edge + outward * 330)

    def _resistor(self, device, x, top, connect):
        cell = self.cell
        bottom = top - device.height
        cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(x + 200, bottom)))
        centre = x + 200 + device.body // 2
        connect("bot", device.ends[0], centre, bottom - 280)
        connect("mid", device.ends[1], centre, top + 280)

    def _cap(self, cap, points):
        """A cap_cmim: top plate by TopMetal1 and TopVia1 to one track, bottom plate by Metal5 to another."""
        cell = self.cell
        side, x, y, top_net, top_channel, top_x, bottom_net, bottom_channel, bottom_x = cap
        mim = pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
        size = um(side)
        cell.insert(db.CellInstArray(mim.cell_index(), db.Trans(x, y)))
        top_y = self.levels[(top_channel, top_net)]
        bottom_y = self.levels[(bottom_channel, bottom_net)]

        # top plate
        low_x, high_x = min(x + size // 2 - 820, top_x - 820), max(x + size // 2 + 820, top_x + 820)
        low_y, high_y = min(y + size // 2 - 820, top_y - 820), max(y + size // 2 + 820, top_y + 820)
        rect(cell, "tm1", low_x, low_y, high_x, high_y)
        square(cell, "topvia1", top_x, top_y, 420)
        square(cell, "m5", top_x, top_y, 620)
        square(cell, "via4", top_x, top_y, CUT)
        via(cell, top_x, top_y, "m2", "m4", {"m2": "h"})
        points.setdefault((top_channel, top_net), []).append(top_x)

        # bottom plate
        centre = y + size // 2
        rect(cell, "m5", bottom_x - 310, min(bottom_y - 310, centre), bottom_x + 310, max(bottom_y + 310, centre))
        via(cell, bottom_x, bottom_y, "m2", "m5", {"m2": "h"})
        points.setdefault((bottom_channel, bottom_net), []).append(bottom_x)


def place(parent, block, x, y):
    cell = block.cell if isinstance(block, Block) else block
    parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))


def ntap(net="vdd"):
    return Tap("ntap", net)


def ptap():
    return Tap("ptap", "vss")


def p(w, l, gate, source, drain, ng=1, well="vdd", outer=False):
    return Mos("p", w, l, gate, source, drain, ng, well, outer)


def n(w, l, gate, source, drain, ng=1, outer=False):
    return Mos("n", w, l, gate, source, drain, ng, outer=outer)


# half stage, a starved inverter and two restoring inverters
def half_cell():
    columns = [
        (ntap(), ptap()),
        (p(8, 0.45, "vbp", "vdd", "sp"), n(6, 1, "vbn", "vss", "sn")),
        # The input switches sit against the outer channels, which keeps st's drain wires short.
        (p(4, 0.13, "in", "sp", "st", outer=True), n(2, 0.13, "in", "sn", "st", outer=True)),
        (p(2, 0.13, "st", "vdd", "rs"), n(1, 0.13, "st", "vss", "rs")),
        (p(3, 0.13, "rs", "vdd", "out"), n(1.5, 0.13, "rs", "vss", "out")),
    ]

    # the cap sits over the NMOS row, its top plate on st's riser
    def caps(block):
        n_bottom = block.rows[0]
        return [(3.5, 5540 - 1750, n_bottom + 300, "st", "mid", 5540, "vss", "bot", 4300)]

    # rs moves against st and out, so its tracks and riser keep away from theirs. Coupling between
    # nodes that swing apart counts twice.
    return Block("line_half", columns,
                 top=["rs", "sp", "st", "out", "vdd"],
                 mid=["vbp", "st", ("in", "out"), "rs", "vbn"],
                 bot=["rs", "sn", "st", "out", "vss"],
                 edges={"in": "L", "out": "R", "vbp": "LR", "vbn": "LR", "vdd": "LR", "vss": "LR"},
                 risers={"st": 5540, "rs": 7050, "out": 8400}, riser_edges={"out": "B"},
                 p_height=8000, n_height=6000, caps=caps, min_width=8900, wells_to_edges=True)


def stage_cell(half):
    cell = layout.create_cell("line_stage")
    place(cell, half, 0, 0)
    place(cell, half, half.width, 0)
    return cell


# replicas beside the first stage, in the stages' rows and orientation
def replica_cell():
    starve_p = lambda: p(8, 0.45, "vbp", "vdd", "vbp")  # noqa: E731
    columns = [(ntap(), ptap())]
    columns += [(starve_p(), n(6, 1, "vbn", "vss", "vbn")) for _ in range(5)]
    columns += [(None, ptap()), (None, n(6, 1, "vbn", "vss", "vbn"))]
    columns += [(None, n(6, 1, "vbx", "vss", "vbp")) for _ in range(5)]
    columns += [(None, ptap())]
    columns += [(None, n(6, 1, "vbx", "vss", "vbx")) for _ in range(2)]
    columns += [(None, ptap())]
    return Block("line_replica", columns,
                 top=[(), (), (), "vbp", "vdd"],
                 mid=["vbp", (), "vbx", (), "vbn"],
                 bot=["vbn", "vbp", "vbx", (), "vss"],
                 edges={"vbp": "LR", "vbn": "LR", "vdd": "LR", "vss": "LR"},
                 risers={"vbn": None, "vbx": None, "vbp": None, "vdd": None, "vss": None},
                 riser_edges={"vbn": "T", "vbx": "T", "vdd": "T", "vss": "T"},
                 p_height=8000, n_height=6000, wells_to_edges=True)


def tapbuf_cell(in_x):
    columns = [
        (ntap(), ptap()),
        (p(3, 0.13, "in", "vdd", "mid"), n(1.5, 0.13, "in", "vss", "mid")),
        (p(12, 0.13, "mid", "vdd", "out"), n(6, 0.13, "mid", "vss", "out")),
    ]
    return Block("line_tapbuf", columns,
                 top=["mid", "out", "vdd"], mid=["in", "mid"], bot=["mid", "out", "vss"],
                 edges={"vdd": "LR", "vss": "LR"},
                 risers={"in": in_x, "mid": None, "out": None}, riser_edges={"in": "T", "out": "B"})


def load_cell(name, wp, cap):
    columns = [(ntap(), ptap()), (p(wp, 0.13, "ph", "vdd", "dl"), n(wp / 2, 0.13, "ph", "vss", "dl"))]
    spot = 3700

    def caps(block):
        if not cap:
            return []
        return [(cap, spot - um(cap) // 2, block.rows[0] + 300, "ph", "mid", spot, "vss", "bot", spot)]

    return Block(name, columns, top=["dl", "vdd"], mid=["ph"], bot=["dl", "vss"],
                 edges={"vdd": "LR", "vss": "LR"}, risers={"ph": spot, "dl": None}, riser_edges={"ph": "T"},
                 p_height=6000, n_height=3000, caps=caps, min_width=5600)


def amp_cell(name, scale, plus, minus, out):
    """line_amp at scale 1 (line_amp_half), 2 (line_amp) or 4 (line_amp_fast)."""
    tail = {1: 2, 2: 4, 4: 8}[scale]
    pair_n = {1: 2, 2: 2, 4: 4}[scale]
    load_p = {1: 4, 2: 8, 4: 16}[scale]
    pair_p = {1: 4, 2: 4, 4: 8}[scale]
    load_n = {1: 2, 2: 4, 4: 8}[scale]
    columns = [
        (ntap(), ptap()),
        (p(load_p, 1, "dn", "vdd", "dn"), None),
        (p(load_p, 1, "dn", "vdd", out), None),
        (p(tail * 2, 1, "pb", "vdd", "tp"), None),
        (ntap("tp"), None),
        (p(pair_p, 0.5, plus, "tp", "dp", well="tp"), None),
        (p(pair_p, 0.5, minus, "tp", "dq", well="tp"), None),
        (None, ptap()),
        (None, n(tail, 1, "nb", "vss", "tn")),
        (None, n(pair_n, 0.5, plus, "tn", "dn")),
        (None, n(pair_n, 0.5, minus, "tn", out)),
        (None, n(load_n, 1, "dp", "vss", "dp")),
        (None, n(load_n, 1, "dp", "vss", out)),
        (None, ptap()),
        (None, n(load_n, 1, "dq", "vss", "dq")),
        (None, n(load_n, 1, "dq", "vss", "dn")),
        (None, ptap()),
    ]
    external = [plus, minus, out, "nb", "pb", "vdd", "vss"]
    return Block(name, columns,
                 top=["dn", out, "dp", "dq", "tp", "vdd"],
                 mid=["dn", "pb", plus, minus, "dp", "dq", "nb"],
                 bot=["tn", "dn", out, "dp", "dq", "vss"],
                 risers=dict.fromkeys(external), riser_edges=dict.fromkeys(external, "B"))


def amp_low_cell():
    columns = [
        (ntap(), ptap()),
        (p(8, 1, "pb", "vdd", "tp"), None),
        (ntap("tp"), None),
        (p(4, 0.5, "vs", "tp", "dp", well="tp"), None),
        (p(4, 0.5, "tb", "tp", "gs", well="tp"), None),
        (None, n(4, 1, "dp", "vss", "dp")),
        (None, n(4, 1, "dp", "vss", "gs")),
        (None, ptap()),
    ]
    external = ["vs", "tb", "gs", "pb", "vdd", "vss"]
    return Block("line_amp_low", columns, top=["gs", "dp", "tp", "vdd"], mid=["pb", "vs", "tb", "dp"],
                 bot=["dp", "gs", "vss"], risers=dict.fromkeys(external), riser_edges=dict.fromkeys(external, "B"))


def misc_cell():
    columns = [
        (ntap(), ptap()),
        (p(4, 1, "pb", "vdd", "pb"), n(2, 1, "nb", "vss", "nb")),
        (None, n(2, 1, "nb", "vss", "pb")),
        (None, n(3.3, 1, "vbn", "vss", "icp")),
        (p(2, 0.13, "band0", "vdd", "nor1"), n(0.5, 0.13, "band0", "vss", "en1b")),
        (p(2, 0.13, "band1", "nor1", "en1b"), n(0.5, 0.13, "band1", "vss", "en1b")),
        (p(1, 0.13, "band0", "vdd", "en3b"), n(1, 0.13, "band0", "and1", "en3b")),
        (p(1, 0.13, "band1", "vdd", "en3b"), n(1, 0.13, "band1", "vss", "and1")),
        (p(1, 0.13, "band1", "vdd", "band1b"), n(0.5, 0.13, "band1", "vss", "band1b")),
    ]
    external = ["nb", "pb", "vbn", "icp", "band0", "band1", "en1b", "en3b", "band1b", "vdd", "vss"]
    return Block("line_bias", columns,
                 top=["nor1", "en1b", "en3b", "band1b", "pb", "vdd"],
                 mid=["pb", "band0", "band1", "nb", "vbn"],
                 bot=["and1", "en1b", "en3b", "band1b", "pb", "nb", "icp", "vss"],
                 risers=dict.fromkeys(external), riser_edges=dict.fromkeys(external, "B"))


def vti_cell():
    columns = [
        (ntap(), None),
        (p(31.5, 0.35, "gv", "vdd", "va", ng=15), None),
        (p(16, 2, "gs", "vdd", "va"), None),
        (ntap(), None),
        (p(16, 2, "gs", "vdd", "vs"), None),
        (p(45, 0.5, "gf", "vdd", "vf", ng=15), None),
        (ntap(), None),
    ]
    external = ["gv", "gs", "gf", "va", "vs", "vf", "vdd"]

    # XCS and XCF over the PMOS row, bottom plates to vdd
    def caps(block):
        p_bottom = block.rows[2]
        return [(10, 1500 + index * 12400, p_bottom + 1500, net, "mid", 6500 + index * 12400, "vdd", "top",
                 4000 + index * 12400) for index, net in enumerate(["gs", "gf"])]

    return Block("line_vti", columns, top=["va", "vs", "vf", "vdd"], mid=["gv", "gs", "gf"],
                 risers=dict.fromkeys(external), riser_edges=dict.fromkeys(external, "B"), caps=caps)


def legs_cell():
    legs = [
        p(37.8, 0.35, "gv", "vdd", "vbn", ng=18), p(48, 0.5, "gf", "vdd", "vbn", ng=16), None,
        p(21, 0.35, "gv", "vdd", "dp1", ng=10), p(24, 0.5, "gf", "vdd", "dp1", ng=8),
        p(12, 0.13, "en1b", "dp1", "vbn"), None,
        p(35.7, 0.35, "gv", "vdd", "dp2", ng=17), p(39, 0.5, "gf", "vdd", "dp2", ng=13),
        p(16, 0.13, "band1b", "dp2", "vbn"), None,
        p(65.1, 0.35, "gv", "vdd", "dp3", ng=31), None, p(75, 0.5, "gf", "vdd", "dp3", ng=25),
        p(24, 0.13, "en3b", "dp3", "vbn"), None,
        p(12.6, 0.35, "gv", "vdd", "vbx", ng=6), p(15, 0.5, "gf", "vdd", "vbx", ng=5),
        p(6.3, 0.35, "gv", "vdd", "dq1", ng=3), p(9, 0.5, "gf", "vdd", "dq1", ng=3),
        p(4, 0.13, "en1b", "dq1", "vbx"), None,
        p(12.6, 0.35, "gv", "vdd", "dq2", ng=6), p(12, 0.5, "gf", "vdd", "dq2", ng=4),
        p(6, 0.13, "band1b", "dq2", "vbx"),
        p(21, 0.35, "gv", "vdd", "dq3", ng=10), p(24, 0.5, "gf", "vdd", "dq3", ng=8),
        p(8, 0.13, "en3b", "dq3", "vbx"),
    ]
    columns = [(ntap(), None)] + [((device or ntap()), None) for device in legs] + [(ntap(), None)]
    external = ["gv", "gf", "en1b", "band1b", "en3b", "vbn", "vbx", "vdd"]
    return Block("line_legs", columns,
                 top=["dp1", "dp2", "dp3", "dq1", "dq2", "dq3", "vbn", "vdd", "vbx"],
                 mid=["gv", (), "gf", (), "en1b", "band1b", "en3b"],
                 risers=dict.fromkeys(external), riser_edges=dict.fromkeys(external, "B"))


def chain(w, l, nets, first_down):
    """Series rppd units through nets, each turned so that shared ends meet in one channel."""
    units = []
    for index in range(len(nets) - 1):
        a, b = nets[index], nets[index + 1]
        down = (index % 2 == 0) == first_down
        units.append(Res(w, l, a, b) if down else Res(w, l, b, a))
    return units


def resistor_cell():
    ladder = ["vdd", "l1", "l2", "l3", "l4", "l5", "tf", "l7", "tb", "l9", "l10", "vss"]
    units = [Res(0.5, 60, "nb", "vdd")]
    units += chain(0.5, 20, ladder, first_down=False)
    for head, prefix, count in (("va", "rv", 5), ("vs", "rs", 5), ("vf", "rf", 10)):
        nets = [head] + [f"{prefix}{index}" for index in range(1, count)] + ["vss"]
        units += chain(2, 6.5, nets, first_down=count % 2 == 0)
    columns = [(None, ptap())] + [(None, unit) for unit in units] + [(None, ptap())]
    top, bot = [], []
    for unit in units:
        for net, rows in ((unit.ends[0], bot), (unit.ends[1], top)):
            if net not in rows:
                rows.append(net)
    if "vss" not in bot:
        bot.append("vss")
    external = ["nb", "vdd", "tb", "tf", "va", "vs", "vf", "vss"]
    return Block("line_res", columns, mid=top, bot=bot,
                 risers=dict.fromkeys(external), riser_edges=dict.fromkeys(external, "B"))


BUS_ORDER = ["vss", "vdd", "vbn", "vbx"]
# Bus tracks run side by side for up to 400 um, so they get twice the channels' pitch.
BUS_PITCH = 1200


def build():
    top = layout.create_cell("line")
    half = half_cell()
    stage = stage_cell(half)
    stage_width = 2 * half.width
    replica = replica_cell()

    # stage row with the replicas, the input stage XS, stages 0 to 24 and the dummy stage 25
    row_a = 0
    place(top, replica, 0, row_a)
    first = replica.width
    stages = [first + index * stage_width for index in range(27)]
    for x in stages:
        place(top, stage, x, row_a)
    right = stages[-1] + stage_width

    # tap buffers under stages 0 to 24, their input riser under the second half's output
    out_x = half.width + half.risers["out"][0]
    tapbuf = tapbuf_cell(2400)
    row_b = row_a - tapbuf.height
    buffers = [x + out_x - 2400 for x in stages[1:26]]
    for x in buffers:
        place(top, tapbuf, x, row_b)

    # tap loads under the buffers' outputs
    variants = {"line_load": (6, 2), "line_load_short": (5, 1.16), "line_load_gate": (1, 0), "line_load_end": (2, 1.64)}
    kinds = {tap: "line_load" for tap in range(1, 25)}
    kinds.update({6: "line_load_short", 12: "line_load_short", 16: "line_load_short", 23: "line_load_short",
                  8: "line_load_gate", 24: "line_load_end"})
    cells = {name: load_cell(name, *size) for name, size in variants.items()}
    height_c = max(cell.height for cell in cells.values())
    row_c = row_b - height_c
    ph_x = tapbuf.risers["out"][0]
    for tap, x in enumerate(buffers):
        if tap in kinds:
            cell = cells[kinds[tap]]
            place(top, cell, x + ph_x - cell.risers["ph"][0], row_c + height_c - cell.height)
        label(top, "m3", f"ph{tap}", x + ph_x, row_b + 300)

    # bias row over the bus, clear of the replicas' risers
    blocks = [resistor_cell(), amp_cell("line_amp_fast", 4, "va", "vctrl", "gv"), amp_low_cell(),
              amp_cell("line_amp_half", 1, "vf", "tf", "gf"), misc_cell(), vti_cell(), legs_cell()]
    nets = {}
    for net, (x, low, high) in replica.risers.items():
        if high == replica.height:
            nets.setdefault(net, []).append((x, row_a + high))
    bus_nets = list(BUS_ORDER)
    for block in blocks:
        for net, (x, low, high) in block.risers.items():
            if low == 0 and net not in bus_nets:
                bus_nets.append(net)
    bus_bottom = row_a + replica.height + 1000
    bus = {net: bus_bottom + index * BUS_PITCH for index, net in enumerate(bus_nets)}
    row_bias = bus_bottom + len(bus_nets) * BUS_PITCH + 1000
    x = first + 2000
    for block in blocks:
        place(top, block, x, row_bias)
        for net, (riser, low, high) in block.risers.items():
            if low == 0:
                nets.setdefault(net, []).append((x + riser, row_bias))
        x += block.width + 4000

    # bus, one M4 track a net
    spine_vdd, spine_vss = -2000, -3000
    for net, ends in nets.items():
        y = bus[net]
        for riser, edge in ends:
            rect(top, "m3", riser - TRACK // 2, edge, riser + TRACK // 2, y)
            via(top, riser, y, "m3", "m4", {"m3": "v", "m4": "h"})
        xs = [riser for riser, _ in ends]
        left = spine_vss if net in ("vdd", "vss") else min(xs) - PAD // 2
        end = max(max(xs) + PAD // 2, left + MIN_TRACK)
        rect(top, "m4", left, y - TRACK // 2, end, y + TRACK // 2)

    # supply spines down the left side to the rails of every row
    rails = [(row_a, replica), (row_b, tapbuf), (row_c + height_c - cells["line_load"].height, cells["line_load"])]
    for net, spine in (("vdd", spine_vdd), ("vss", spine_vss)):
        rect(top, "m3", spine - TRACK // 2, row_c, spine + TRACK // 2, bus[net] + PAD // 2)
        via(top, spine, bus[net], "m3", "m4", {"m3": "v", "m4": "h"})
        for base, block in rails:
            channel = "top" if net == "vdd" else "bot"
            y = base + block.levels[(channel, net)]
            rect(top, "m2", spine - PAD // 2, y - TRACK // 2, right, y + TRACK // 2)
            via(top, spine, y, "m2", "m3", {"m2": "h", "m3": "v"})

    # ports
    for net in ("vdd", "vss", "vctrl", "band0", "band1", "icp"):
        label(top, "m4", net, min(x for x, _ in nets[net]), bus[net])
    label(top, "m2", "in", first + 100, row_a + half.levels[("mid", "in")])
    for net in ("vbn", "vbp", "vbx", "gv", "gf", "gs", "vs", "vf", "va", "nb", "pb", "tb", "tf"):
        if net in bus:
            label(top, "m4", net, min(x for x, _ in nets[net]), bus[net])
    label(top, "m2", "vbp", 100, row_a + replica.levels[("mid", "vbp")])
    return top


def plot(path, cell):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell(cell.name)
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    view.save_image(str(path), 1400, int(1400 * box.height() / box.width()) + 40)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/layout/line.gds"))
    parser.add_argument("--plot", help="also write a PNG of the layout here")
    args = parser.parse_args()
    top = build()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    box = top.dbbox()
    print(f"line: {box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.0f} um2")
    if args.plot:
        plot(args.plot, top)


if __name__ == "__main__":
    main()
