import atexit
import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

# The PDK's PCell library writes and then deletes fixed file names in the temp folder, so two
# runs at once (signoff builds its faults in parallel) remove each other's files. Each run
# takes a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="readpath-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

sys.modules.setdefault("pya", db)
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}
SPACE = {POLY: 0.18, METAL[1]: 0.18, METAL[2]: 0.21, METAL[3]: 0.21, METAL[4]: 0.21}

# GRID (um)
GAP = 0.30          # between active islands of a row
PITCH = 0.44        # Metal2 tracks, Metal3 and Metal4 lines
WIRE = 0.20         # Metal2 to Metal4 line width
STUB = 0.16         # Metal1 stubs
CUT = 0.19          # via side
HEAD = 0.31         # active edge to gate contact centre
HEAD_TRACK = 0.35   # gate contact centre to the nearest gate track
ROW_TRACK = 0.35    # active edge to the nearest source and drain track
RAIL_TRACK = 0.40   # rail edge to the nearest track
VSS_HALF = 0.25     # half height of the vss rail (ptap underneath)
VDD_HALF = 0.42     # half height of the vdd rail (ntap underneath, 1 um for NBL.a)
EDGE = 1.20         # cell side to the first active island
STRAP = 0.45        # cell side to the centre of a supply strap
M1_AREA = 0.095     # Metal1 area with some margin over M1.d (0.09 um2)

# Metal4 columns of the read path nets, shared by every block so that one
# straight line reaches each block's port
COLUMN = {"a": 4.71, "b": 6.51, "cbl": 8.85, "cblb": 9.36, "eq": 11.0, "sae": 12.0, "dl": 5.0, "sense": 8.1,
          "trim0": 12.95, "trim1": 13.45, "trim2": 13.95, "trim3": 14.95}

# OUTBUF
# Stacks are (finger width, length, source and drain nets, gate nets[, x]),
# placed left to right. Tracks list the nets on each Metal2 track, from the row
# outward in the source and drain channels and from the P row down in the gate
# channel.
OUTBUF = {
    "ports": "a b dl vdd vss",
    "pairs": [
        {"n": [(1.0, 0.13, "q xq vss xr qb", "an qb q bn", 2.26),
               (1.5, 0.13, "an vss bn", "a b"),
               (0.5, 0.13, "d1 vss dq", "q qb"),
               (2.0, 0.13, "vss d2", "d1", 8.14),
               (2.25, 0.13, "vss d3 vss d3 vss", "d2 d2 d2 d2", 9.76)],
         "p": [(1.0, 0.13, "vdd q vdd qb vdd", "an qb q bn", 2.26),
               (0.6, 0.13, "an vdd bn", "a b"),
               (1.0, 0.13, "d1 vdd dq", "q qb"),
               (2.0, 0.13, "d2 vdd d2", "d1 d1", 8.14),
               (2.25, 0.13, "vdd d3 vdd d3 vdd d3 vdd d3 vdd", "d2 d2 d2 d2 d2 d2 d2 d2", 9.76)],
         "tracks": {"n": ["an d1 d3", "q bn dq d2", "qb"],
                    "g": ["a b", "an qb d1", "q d2", "bn"],
                    "p": ["an d1 d3", "q bn dq d2", "qb"]}},
        {"n": [(2.5, 0.13, " ".join(["vss dl"] * 8 + ["vss"]), " ".join(["d3"] * 16))],
         "p": [(2.5, 0.13, " ".join(["vdd dl"] * 16 + ["vdd"]), " ".join(["d3"] * 32))],
         "tracks": {"n": ["dl"], "g": ["d3"], "p": ["dl"]}},
    ],
    "jumpers": {"an": [2.665], "qb": [3.175], "q": [3.685], "bn": [4.195], "d1": [8.545], "dq": [7.69],
                "d2": [9.31], "d3": [11.0], "dl": [5.0, 9.0, 13.0]},
}

# CONVEYOR
# P1 and P2 (and N1 and N2) are common-centroid in the order A B B A, with a
# dummy at each end whose every terminal is on the rail. The hold devices of A
# and B have one finger each in the middle and five more at the end of the row.
CONVEYOR = {
    "ports": "cbl cblb a b sae eq vdd vss",
    "pairs": [
        {"n": [(2.0, 0.13, "vss tail vss", "sae sae"),
               (1.0, 0.3, "vss vss", "vss"),
               (1.0, 0.3, "a tail b tail a", "b a a b"),
               (1.0, 0.3, "vss vss", "vss"),
               (1.0, 0.13, "cbl cblb", "eq"),
               (0.8, 0.13, "a vss b", "saeb saeb"),
               (2.0, 0.13, "a vss b", "eq eq"),
               (1.0, 0.13, "a b", "eq"),
               (0.6, 0.13, "vss saeb", "sae"),
               (0.3, 0.13, "eqb vss", "eq"),
               (2.0, 0.13, "a vss a vss a vss b vss b vss b", " ".join(["eq"] * 10))],
         "p": [(2.0, 0.13, "vdd vdd", "vdd", 2.73),
               (2.0, 0.13, "cbl a", "b"),
               (2.0, 0.13, "b cblb b", "a a"),
               (2.0, 0.13, "a cbl", "b"),
               (2.0, 0.13, "vdd vdd", "vdd"),
               (2.0, 0.13, "cbl cblb", "eqb", 8.70),
               (0.6, 0.13, "eqb vdd", "eq", 13.05),
               (1.2, 0.13, "vdd saeb", "sae", 14.16)],
         "tracks": {"n": ["a", "cbl eqb", "tail", "cblb saeb", "b"],
                    "g": ["a eqb", "eq", "sae", "saeb", "b"],
                    "p": ["b saeb", "cblb", "cbl", "a eqb"]}},
    ],
    "jumpers": {"saeb": [14.82], "eqb": [15.42]},
}

# CHAIN
CHAIN = {
    "ports": "sense sae eq vdd vss",
    "pairs": [
        {"n": [(0.15, 0.18, "h1 vss d1", "sense h1", 4.34),
               (0.15, 0.22, "u1 vss d2", "d1 u1", 6.18),
               (1.0, 0.13, "eq xe vss", "sense d1", 8.1),
               (0.6, 0.13, "sn xa vss", "sense d2", 9.72),
               (1.5, 0.13, "vss sae", "sn", 11.34)],
         "p": [(0.3, 0.18, "h1 vdd d1", "sense h1", 4.34),
               (0.3, 0.22, "u1 vdd d2", "d1 u1", 6.18),
               (1.0, 0.13, "vdd eq vdd", "sense d1", 8.1),
               (0.6, 0.13, "vdd sn vdd", "sense d2", 9.72),
               (1.5, 0.13, "vdd sae vdd", "sn sn", 11.34)],
         "tracks": {"n": ["h1 u1 eq", "d1 d2 sn sae"],
                    "g": ["sense", "h1 u1 sn", "d1", "d2"],
                    "p": ["h1 u1 eq", "d1 d2 sn sae"]}},
    ],
    "jumpers": {"h1": [4.49], "d1": [5.73], "u1": [6.33], "d2": [7.65], "sn": [10.38]},
}

# TRIM
# The units sit in two NMOS rows, each switch beside its reset device on one
# diffusion. Units 1 to 3 of A lie under those of B, and units 4 to 7 of B
# under those of A, so A and B each have units and tracks in both rows. Gate
# tracks of the upper row's units lie nearer that row.
UNIT = 0.42         # unit switch and reset width
TRIM = {
    "ports": "a b trim0 trim1 trim2 trim3 sae vdd vss",
    "idle": ["sae"],
    "pairs": [
        {"top": "nmos",
         "n": [(UNIT, 0.13, "vss a1 a a2 vss", "offa0 ena0 ena1 offa1"),
               (UNIT, 0.13, "vss a3 a", "offa1 ena1"),
               (UNIT, 0.13, "vss b4 b b5 vss", "offb2 enb2 enb2 offb2"),
               (UNIT, 0.13, "vss b6 b b7 vss", "offb2 enb2 enb2 offb2")],
         "p": [(UNIT, 0.13, "vss b1 b b2 vss", "offb0 enb0 enb1 offb1"),
               (UNIT, 0.13, "vss b3 b", "offb1 enb1"),
               (UNIT, 0.13, "vss a4 a a5 vss", "offa2 ena2 ena2 offa2"),
               (UNIT, 0.13, "vss a6 a a7 vss", "offa2 ena2 ena2 offa2")],
         "tracks": {"n": ["a b"],
                    "g": ["enb0 ena2", "offb0 offa2", "enb1", "offb1", "ena0 enb2", "offa0 offb2", "ena1", "offa1"],
                    "p": ["a", "", "b"]}},
        {"n": [
               (0.3, 0.13, "vss ena0 vss offa0", "trim0b trim3 ena0"),
               (0.3, 0.13, "vss enb0 vss offb0", "trim0b trim3b enb0"),
               (0.3, 0.13, "vss ena1 vss offa1", "trim1b trim3 ena1"),
               (0.3, 0.13, "vss enb1 vss offb1", "trim1b trim3b enb1"),
               (0.3, 0.13, "vss ena2 vss offa2", "trim2b trim3 ena2"),
               (0.3, 0.13, "vss enb2 vss offb2", "trim2b trim3b enb2"),
               (0.15, 0.13, "trim0b vss trim1b", "trim0 trim1"),
               (0.15, 0.13, "trim2b vss trim3b", "trim2 trim3")],
         "p": [
               (0.3, 0.13, "ena0 ena0m vdd offa0", "trim0b trim3 ena0"),
               (0.3, 0.13, "enb0 enb0m vdd offb0", "trim0b trim3b enb0"),
               (0.3, 0.13, "ena1 ena1m vdd offa1", "trim1b trim3 ena1"),
               (0.3, 0.13, "enb1 enb1m vdd offb1", "trim1b trim3b enb1"),
               (0.3, 0.13, "ena2 ena2m vdd offa2", "trim2b trim3 ena2"),
               (0.3, 0.13, "enb2 enb2m vdd offb2", "trim2b trim3b enb2"),
               (0.3, 0.13, "trim0b vdd trim1b", "trim0 trim1"),
               (0.3, 0.13, "trim2b vdd trim3b", "trim2 trim3")],
         "tracks": {"n": ["trim0b trim2b trim3b", "ena0 enb0 offb0 offa1 enb1 offb1 ena2 offa2 offb2", "offa0 ena1 trim1b", "enb2"],
                    "g": ["trim0b ena1 enb1 trim2b", "trim3", "ena0 enb0 trim1b ena2 enb2 trim2", "trim3b", "trim0", "trim1"],
                    "p": ["ena0 enb0 offb0 offa1 offb1 offa2 offb2 trim2b trim3b", "trim0b", "offa0 ena1 enb1 ena2 enb2", "trim1b"]}},
    ],
    "jumpers": {"a": [COLUMN["a"], 1.2, 3.45], "offa0": [2.88], "ena0": [2.205], "ena1": [5.75], "offa1": [7.14], "ena2": [10.38], "offa2": [11.4],
                "offb0": [5.25], "enb0": [3.99], "enb1": [8.25], "offb1": [9.27], "enb2": [12.0], "offb2": [12.48],
                "trim0b": [1.605], "trim1b": [7.78], "trim2b": [15.75], "trim3b": [16.77]},
}

def nm(value):
    return int(round(value * 1000))


# DEVICES
class Stack:
    """One PCell of the kit and the nets on its strips and fingers."""

    cache = {}

    def __init__(self, layout, kind, width, length, strips, gates, x=None):
        self.kind, self.width, self.length, self.x = kind, width, length, x
        self.strips, self.gates = strips.split(), gates.split()
        if len(self.strips) != len(self.gates) + 1:
            raise ValueError(f"{kind} stack {strips!r} / {gates!r}: one strip more than fingers is needed")
        key = (id(layout), kind, width, length, len(self.gates))
        if key not in Stack.cache:
            Stack.cache[key] = self.variant(layout)
        self.cell, self.active, self.fingers, self.metal = Stack.cache[key]

    def variant(self, layout):
        fingers = len(self.gates)
        params = {"w": f"{round(self.width * fingers, 4)}u", "l": f"{self.length}u", "ng": str(fingers)}
        cell = layout.create_cell(self.kind, "SG13_dev", params)

        def boxes(layer):
            found = {tuple(map(int, str(s.box).strip("()").replace(";", ",").split(",")))
                     for s in cell.each_shape(layout.layer(*layer)) if s.is_box()}
            return sorted(db.Box(*corners) for corners in found)

        active = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
        fingers_found = boxes(POLY)
        strips = [box for box in boxes(METAL[1]) if box.height() > 0]
        if len(fingers_found) != fingers or len(strips) != fingers + 1:
            raise RuntimeError(f"{self.kind} {params}: the PCell drew {len(fingers_found)} fingers and {len(strips)} strips")
        return cell, active, fingers_found, strips

    @property
    def span(self):
        return self.active.width() / 1000

    @property
    def height(self):
        return self.active.height() / 1000


# DRAWING
class Sheet:
    """A cell being drawn, with every wire's net kept for the spacing check."""

    def __init__(self, layout, name):
        self.layout, self.cell, self.name = layout, layout.create_cell(name), name
        self.nets = {}
        self.trans = db.Trans()

    def frame(self, base, height, flip):
        self.trans = db.Trans(db.Trans.M0, 0, nm(base + height)) if flip else db.Trans(0, nm(base))

    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = self.trans * db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)
        if net:
            self.nets.setdefault(layer, {}).setdefault(net, db.Region()).insert(shape)
        return shape

    def square(self, layer, x, y, side, net=None, tall=None):
        half, rise = side / 2, (tall or side) / 2
        return self.box(layer, x - half, y - rise, x + half, y + rise, net)

    def via(self, level, x, y, net, lower="v", upper="v"):
        """A cut from Metal level to level + 1; each metal has its line-end enclosure along its own way."""
        self.square(VIA[level], x, y, CUT)
        for metal, way in ((level, lower), (level + 1, upper)):
            across, along = CUT + (0.02 if metal == 1 else 0.01), CUT + 0.10
            width, height = (across, along) if way == "v" else (along, across)
            self.box(METAL[metal], x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)

    def label(self, level, x, y, text):
        point = self.trans * db.Point(nm(x), nm(y))
        self.cell.shapes(self.layout.layer(*TEXT[level])).insert(db.Text(text, db.Trans(point)))

    def place(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), self.trans * db.Trans(nm(x), nm(y))))

    def tie_up(self, pcell, length, thick, x, y):
        """A ptap1 or ntap1 laid along y from (x, y)."""
        cell = self.layout.create_cell(pcell, "SG13_dev", {"w": f"{thick}u", "l": f"{round(length, 3)}u"})
        active = db.Region(cell.begin_shapes_rec(self.layout.layer(*ACTIV))).bbox()
        self.cell.insert(db.CellInstArray(cell.cell_index(), self.trans * db.Trans(nm(x) - active.left, nm(y) - active.bottom)))

    def tie(self, pcell, length, thick, x, y):
        """A ptap1 or ntap1 laid along x, its active centred on y."""
        cell = self.layout.create_cell(pcell, "SG13_dev", {"w": f"{thick}u", "l": f"{round(length, 3)}u"})
        turn = db.Trans(db.Trans.R90, 0, 0)
        active = (turn * db.Region(cell.begin_shapes_rec(self.layout.layer(*ACTIV))).bbox())
        move = db.Trans(nm(x) - active.left, nm(y) - active.center().y)
        self.cell.insert(db.CellInstArray(cell.cell_index(), self.trans * move * turn))


class Pair:
    """A row with its gates up and a row with its gates down, drawn from the vss rail (y = 0) up.

    The upper row is PMOS under a vdd rail, or with "top": "nmos" another NMOS row under a vss rail.
    """

    def __init__(self, layout, table):
        self.table = table
        self.upper = table.get("top", "pmos")
        self.top_rail = "vdd" if self.upper == "pmos" else "vss"
        self.rows = {"n": self.row(layout, "nmos", table["n"]), "p": self.row(layout, self.upper, table["p"])}
        self.tracks = {channel: {net: index for index, line in enumerate(lines) for net in line.split()}
                       for channel, lines in table["tracks"].items()}
        count = {channel: len(table["tracks"].get(channel, [])) for channel in "ngp"}
        high = {kind: max(stack.height for stack in self.rows[kind]) for kind in "np"}
        self.n_bottom = VSS_HALF + max(ROW_TRACK + RAIL_TRACK + (count["n"] - 1) * PITCH, 0.35)
        self.n_top = self.n_bottom + high["n"]
        self.p_bottom = self.n_top + 2 * (HEAD + HEAD_TRACK) + max(count["g"] - 1, 0) * PITCH
        self.p_top = self.p_bottom + high["p"]
        top_half = VDD_HALF if self.top_rail == "vdd" else VSS_HALF
        self.height = self.p_top + max(ROW_TRACK + RAIL_TRACK + (count["p"] - 1) * PITCH, 0.35) + top_half
        self.right = max(stack.x + stack.span for row in self.rows.values() for stack in row)

    @staticmethod
    def row(layout, kind, stacks):
        placed, x = [], EDGE
        for entry in stacks:
            stack = Stack(layout, kind, *entry)
            stack.x = x if stack.x is None else stack.x
            x = stack.x + stack.span + GAP
            placed.append(stack)
        return placed

    def track_y(self, channel, net):
        index = self.tracks.get(channel, {}).get(net)
        if index is None:
            return None
        if channel == "n":
            return self.n_bottom - ROW_TRACK - index * PITCH
        if channel == "p":
            return self.p_top + ROW_TRACK + index * PITCH
        return self.p_bottom - HEAD - HEAD_TRACK - index * PITCH


class Block:
    """One cell of pairs stacked with shared rails; the first pair has vss at the bottom."""

    def __init__(self, layout, name, table, width=None):
        self.name, self.table = name, table
        self.pairs = [Pair(layout, pair) for pair in table["pairs"]]
        self.flips, rail = [], "vss"
        for pair in self.pairs:
            # A pair is turned over when the rail below it is vdd.
            if rail == "vdd" and pair.top_rail != "vdd":
                raise ValueError(f"{name}: an NMOS-only pair cannot sit on a vdd rail")
            self.flips.append(rail == "vdd")
            rail = "vss" if rail == "vdd" else pair.top_rail
        self.top_rail = rail
        self.natural = max(pair.right for pair in self.pairs) + EDGE
        self.width = width or self.natural
        self.height = sum(pair.height for pair in self.pairs)
        self.layout = layout
        self.ports = {}

    def draw(self):
        self.count = {}
        for pair in self.pairs:
            for stack in pair.rows["n"] + pair.rows["p"]:
                for net in stack.strips + stack.gates:
                    self.count[net] = self.count.get(net, 0) + 1
        sheet = self.sheet = Sheet(self.layout, self.name)
        tracks = {}  # (pair, channel, net) -> [y, xs]
        base, rails = 0.0, {"vss": [], "vdd": []}
        for index, pair in enumerate(self.pairs):
            flip = self.flips[index]
            sheet.frame(base, pair.height, flip)
            self.draw_pair(sheet, index, pair, tracks)
            for net, y in (("vss", 0.0), (pair.top_rail, pair.height)):
                global_y = base + (pair.height - y if flip else y)
                if global_y not in rails[net]:
                    rails[net].append(global_y)
            base += pair.height
        sheet.trans = db.Trans()
        self.draw_rails(sheet, rails)
        self.draw_jumpers(sheet, tracks)
        return sheet

    def draw_pair(self, sheet, index, pair, tracks):
        width = self.width

        # WELL AND TIES
        # The well runs over the rail to the ntap's own well edge, so the buried layer that the
        # DRC deck derives from it stays a plain rectangle (NBL.b).
        sheet.tie("ptap1", width - 0.6, 0.36, 0.3, 0.0)
        sheet.box(METAL[1], 0, -VSS_HALF, width, VSS_HALF, "vss")
        if pair.top_rail == "vdd":
            sheet.box(NWELL, 0, pair.p_bottom - 0.31, width, pair.height + 0.74)
            p_row = pair.rows["p"]
            sheet.box((14, 0), min(stack.x for stack in p_row) - 0.18, pair.p_bottom - 0.30,
                      max(stack.x + stack.span for stack in p_row) + 0.18, pair.p_top + 0.30)
            sheet.tie("ntap1", width - 0.6, 1.0, 0.3, pair.height)
            sheet.box(METAL[1], 0, pair.height - VDD_HALF, width, pair.height + VDD_HALF, "vdd")
        else:
            sheet.tie("ptap1", width - 0.6, 0.36, 0.3, pair.height)
            sheet.box(METAL[1], 0, pair.height - VSS_HALF, width, pair.height + VSS_HALF, "vss")

        def drop(channel, net, x, y):
            y_track = pair.track_y(channel, net)
            if y_track is None:
                raise ValueError(f"{self.name} pair {index}: {net} has no track in channel {channel}")
            sheet.box(METAL[1], x - STUB / 2, y, x + STUB / 2, y_track, net)
            key = (index, channel, net)
            xs = tracks.setdefault(key, [self.global_y(index, y_track), []])[1]
            near = [other for other in xs if abs(other - x) < CUT + 0.22]
            if near:
                # A P and an N finger of one net land side by side: share the cut.
                sheet.box(METAL[1], min(x, near[0]) - STUB / 2, y_track - 0.105, max(x, near[0]) + STUB / 2, y_track + 0.105, net)
                return
            sheet.via(1, x, y_track, net, "h", "h")
            xs.append(x)

        for kind, rail in (("n", "vss"), ("p", pair.top_rail)):
            for stack in pair.rows[kind]:
                up = kind == "n"
                y0 = pair.n_top - stack.height if up else pair.p_bottom
                x0 = stack.x - stack.active.left / 1000
                y_shift = y0 - stack.active.bottom / 1000
                sheet.place(stack.cell, x0, y_shift)
                edge_gate = y0 + stack.height if up else y0

                # SOURCES AND DRAINS
                for net, strip in zip(stack.strips, stack.metal):
                    x = x0 + strip.center().x / 1000
                    y_end = y_shift + (strip.bottom if up else strip.top) / 1000
                    sheet.box(METAL[1], x - STUB / 2, y_shift + strip.bottom / 1000, x + STUB / 2, y_shift + strip.top / 1000, net)
                    if net == rail:
                        sheet.box(METAL[1], x - STUB / 2, y_end, x + STUB / 2, 0.0 if up else pair.height, net)
                    elif self.count[net] > 1 or net in self.table["ports"].split():
                        drop("n" if up else "p", net, x, y_end)
                    elif strip.height() / 1000 * STUB < M1_AREA:
                        # A node inside a series stack has only its strip, so the strip widens to the
                        # Metal1 area (M1.d).
                        half = math.ceil(M1_AREA / (strip.height() / 1000) / 2 / 0.005) * 0.005
                        sheet.box(METAL[1], x - half, y_shift + strip.bottom / 1000, x + half, y_shift + strip.top / 1000, net)

                # GATES
                sign = 1 if up else -1
                y_head = edge_gate + sign * HEAD
                for finger_index, (net, finger) in enumerate(zip(stack.gates, stack.fingers)):
                    x = x0 + finger.center().x / 1000
                    end = y_shift + (finger.top if up else finger.bottom) / 1000
                    half = max(finger.width() / 1000, 0.30) / 2
                    sheet.box(POLY, x - finger.width() / 2000, end, x + finger.width() / 2000, y_head, net)
                    sheet.box(POLY, x - half, y_head - 0.15, x + half, y_head + 0.15, net)
                    sheet.square(CONT, x, y_head, 0.16)
                    sheet.box(METAL[1], x - STUB / 2, y_head - 0.13, x + STUB / 2, y_head + 0.13, net)
                    if net == rail:
                        # Dummy: the gate goes to the strip on its left, which is on the rail too.
                        strip = stack.metal[finger_index]
                        x_strip = x0 + strip.center().x / 1000
                        sheet.box(METAL[1], x_strip - STUB / 2, edge_gate - sign * 0.1, x_strip + STUB / 2, y_head + sign * 0.08, net)
                        sheet.box(METAL[1], x_strip, y_head - sign * 0.13, x, y_head + sign * 0.08, net)
                    else:
                        drop("g", net, x, y_head)

    def global_y(self, index, y):
        base = sum(pair.height for pair in self.pairs[:index])
        height = self.pairs[index].height
        return base + (height - y if self.flips[index] else y)

    def draw_rails(self, sheet, rails):
        top = self.height
        for net, x in (("vss", STRAP), ("vdd", self.width - STRAP)):
            sheet.box(METAL[3], x - 0.18, -0.25, x + 0.18, top + 0.25, net)
            for y in rails[net]:
                sheet.square(VIA[1], x, y, CUT)
                sheet.square(METAL[2], x, y, 0.40, net)
                sheet.square(VIA[2], x, y, CUT)
            sheet.label(3, x, top / 2, net)
            self.ports[net] = (x, 0, top)

    def draw_jumpers(self, sheet, tracks):
        ports = self.table["ports"].split()
        by_net = {}
        for (index, channel, net), (y, xs) in tracks.items():
            by_net.setdefault(net, []).append((index, channel, y, xs))
        supplies = {"vss": STRAP, "vdd": self.width - STRAP}
        for net, found in by_net.items():
            columns = self.table["jumpers"].get(net) or ([COLUMN[net]] if net in COLUMN else [])
            if net in supplies:
                # A gate tied to a supply reaches that supply's strap.
                columns = [supplies[net]]
            elif not columns and (len(found) > 1 or net in ports):
                columns = [min(found[0][3])]
            for x in columns:
                ys = [y for _, _, y, _ in found]
                low, high = min(ys), max(ys)
                if high - low < 0.8:
                    middle = (high + low) / 2
                    low, high = middle - 0.4, middle + 0.4
                sheet.box(METAL[3], x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15, net)
                for _, _, y, xs in found:
                    sheet.via(2, x, y, net, "h", "v")
                    xs.append(x)
                if net in ports and net not in supplies and abs(x - COLUMN.get(net, x)) < 0.001:
                    sheet.label(3, x, (low + high) / 2, net)
                    self.ports[net] = (x, low - 0.15, high + 0.15)
        spans = {(net, y): [min(xs) - 0.15, max(xs) + 0.15] for net, found in by_net.items() for _, _, y, xs in found}
        for (net, y), (low, high) in spans.items():
            if high - low < 0.75:
                # Metal2 needs 0.144 um2, so a short track grows to whichever side is free.
                others = [span for (other, y_other), span in spans.items() if other != net and abs(y_other - y) < 0.01]
                for start in (high - 0.75, low, (low + high) / 2 - 0.375):
                    if all(start + 0.96 <= o_low + 1e-6 or start + 1e-6 >= o_high + 0.21 for o_low, o_high in others):
                        low, high = start, start + 0.75
                        break
                else:
                    raise ValueError(f"{self.name}: no room to lengthen the track of {net} at y = {y:.3f}")
                spans[(net, y)] = [low, high]
            sheet.box(METAL[2], low, y - WIRE / 2, high, y + WIRE / 2, net)
        for net in self.table.get("idle", []):
            # A port that no device of the block uses still gets a labelled stub on its column.
            x = COLUMN[net]
            sheet.box(METAL[3], x - WIRE / 2, 0.3, x + WIRE / 2, 1.1, net)
            sheet.label(3, x, 0.7, net)
            self.ports[net] = (x, 0.3, 1.1)
        missing = [net for net in ports if net not in self.ports]
        if missing:
            raise ValueError(f"{self.name}: no jumper carries the ports {missing}")


def plan(block):
    """Print where each strip and finger of a block lands, to choose tracks and jumpers."""
    for index, pair in enumerate(block.pairs):
        for kind in "np":
            for stack in pair.rows[kind]:
                x0 = stack.x - stack.active.left / 1000
                strips = " ".join(f"{net}@{x0 + box.center().x / 1000:.3f}" for net, box in zip(stack.strips, stack.metal))
                gates = " ".join(f"{net}@{x0 + box.center().x / 1000:.3f}" for net, box in zip(stack.gates, stack.fingers))
                print(f"pair {index} {kind} x {stack.x:.3f}-{stack.x + stack.span:.3f}  strips {strips}  gates {gates}")


# CHECKS
def spacing_errors(sheet):
    """Wires of different nets on one layer that touch or come closer than the layer's space."""
    errors = []
    for layer, nets in sheet.nets.items():
        names = sorted(nets)
        merged = {net: nets[net].merged() for net in names}
        for i, first in enumerate(names):
            grown = merged[first].sized(nm(SPACE.get(layer, 0.18)) - 1)
            for second in names[i + 1:]:
                clash = grown & merged[second]
                if not clash.is_empty():
                    box = clash.bbox()
                    errors.append(f"{sheet.name}: {first} and {second} on {layer} near "
                                  f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f})")
    return errors


BLOCKS = {"outbuf": OUTBUF, "chain": CHAIN, "conveyor": CONVEYOR, "trim": TRIM}

# READ PATH
# Blocks from the bottom up. Each shares its lower rail with the block below, and
# is turned over where that rail asks for it or where "turn" says so.
STACK = [("outbuf", True), ("trim", False), ("conveyor", None), ("chain", None)]
READPATH_PORTS = {"cbl": "top", "cblb": "top", "sense": "top", "trim0": "top", "trim1": "top",
                  "trim2": "top", "trim3": "top", "dl": "bottom"}
RING = 0.36         # ptap ring active width
RING_GAP = 0.64     # cell side to the ring's active


def draw_readpath(layout, blocks):
    sheet = Sheet(layout, "readpath")
    width = blocks["outbuf"].width
    y, rail, joints = 0.0, "vss", {}
    for name, turn in STACK:
        block = blocks[name]
        bottom, top = ("vss", block.top_rail)
        if turn is None:
            turn = bottom != rail
        if turn:
            bottom, top = top, bottom
        if bottom != rail:
            raise ValueError(f"readpath: {name} cannot sit on the {rail} rail")
        place = db.Trans(db.Trans.M0, 0, nm(y + block.height)) if turn else db.Trans(0, nm(y))
        sheet.cell.insert(db.CellInstArray(block.sheet.cell.cell_index(), place))
        for net, (x, low, high) in block.ports.items():
            ends = sorted((place * db.Point(nm(x), nm(low))).y / 1000 for low in (low, high))
            joints.setdefault(net, []).append((x, (ends[0] + ends[1]) / 2))
        y, rail = y + block.height, top
    height = y

    # PTAP RING
    left, right, low, high = -RING_GAP - RING, width + RING_GAP, -RING_GAP - RING, height + 1.1
    for x in (left, right):
        sheet.tie_up("ptap1", high + RING - low, RING, x, low)
    for y_ring in (low, high):
        sheet.tie("ptap1", right - left - RING - 0.5, RING, left + RING + 0.25, y_ring + RING / 2)
    for x1, y1, x2, y2 in ((left, low, left + RING, high + RING), (right, low, right + RING, high + RING),
                           (left, low, right + RING, low + RING), (left, high, right + RING, high + RING)):
        sheet.box(METAL[1], x1, y1, x2, y2, "vss")
        sheet.box((14, 0), x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    rails = [0.0]
    for name, turn in STACK:
        rails.append(rails[-1] + blocks[name].height)
    for y_rail, net in zip(rails, rail_nets(blocks)):
        if net == "vss":
            sheet.box(METAL[1], left, y_rail - VSS_HALF, 0, y_rail + VSS_HALF, "vss")
            sheet.box(METAL[1], width, y_rail - VSS_HALF, right + RING, y_rail + VSS_HALF, "vss")

    # SUPPLY LABELS
    for net, x in (("vss", STRAP), ("vdd", width - STRAP)):
        sheet.label(3, x, height / 2, net)

    # SIGNAL LINES
    for net, places in joints.items():
        if net in ("vdd", "vss"):
            continue
        x = COLUMN[net]
        if any(abs(x_joint - x) > 0.001 for x_joint, _ in places):
            raise ValueError(f"readpath: a block carries {net} off its column {x}")
        ys = [y_joint for _, y_joint in places]
        side = READPATH_PORTS.get(net)
        top_end = high + RING if side == "top" else max(ys) + 0.15
        bottom_end = low if side == "bottom" else min(ys) - 0.15
        sheet.box(METAL[4], x - WIRE / 2, bottom_end, x + WIRE / 2, top_end, net)
        for y_joint in ys:
            sheet.via(3, x, y_joint, net)
        if side:
            sheet.label(4, x, top_end - 0.1 if side == "top" else bottom_end + 0.1, net)
    return sheet, (right + RING - left) * (high + RING - low)


def rail_nets(blocks):
    """The rail net at each block joint, from the bottom of the stack up."""
    nets, rail = ["vss"], "vss"
    for name, turn in STACK:
        block = blocks[name]
        rail = block.top_rail if rail == "vss" else "vss"
        nets.append(rail)
    return nets


def render(gds, png, width=480, height=1280):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    if sys.argv[1:2] == ["plan"]:
        for name in sys.argv[2:]:
            plan(Block(layout, name, BLOCKS[name]))
        return
    blocks = {name: Block(layout, name, table) for name, table in BLOCKS.items()}
    width = max(block.natural for block in blocks.values())
    folder = ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    errors = []
    sheets = []
    for block in blocks.values():
        block.width = width
        sheets.append(block.draw())
        print(f"{block.name}: {block.width:.2f} x {block.height:.2f} um")
    top, area = draw_readpath(layout, blocks)
    sheets.append(top)
    print(f"readpath: {area:.1f} um2")
    for sheet in sheets:
        errors += spacing_errors(sheet)
        options = db.SaveLayoutOptions()
        options.select_cell(sheet.cell.cell_index())
        layout.write(str(folder / f"{sheet.name}.gds"), options)
    if errors:
        sys.exit("\n".join(errors))
    if sys.argv[1:2] == ["--png"]:
        render(folder / "readpath.gds", sys.argv[2])

if __name__ == "__main__":
    main()
