import atexit
import math
import os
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
SPACE = {ACTIV: 0.21, POLY: 0.18, CONT: 0.18, METAL[1]: 0.18, METAL[2]: 0.21, METAL[3]: 0.21, METAL[4]: 0.21,
         **{VIA[level]: 0.22 for level in VIA}}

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
EDGE = 1.10         # cell side to the first active island
STRAP = 0.45        # cell side to the centre of a supply strap
M1_AREA = 0.095     # Metal1 area with some margin over M1.d (0.09 um2)
STRAP_CLEAR = 0.37  # strap centre to a gate contact's centre, room for a via's Metal1 beside the strap

# WIDTH (um)
# The read path sits under its column group, four data columns and a replica column of the bit
# cell, and is exactly as wide as the group, ptap ring included.
GROUP = 18.3
RING = 0.36         # ptap ring active width
RING_GAP = 0.64     # cell side to the ring's active
WIDTH = GROUP - 2 * (RING_GAP + RING)
MIDDLE = WIDTH / 2

# Metal4 lines of the read path, one a net, shared by every block so that one straight line
# reaches each block's port. A and B lie mirrored about the middle with sae between them.
COLUMN = {"a": MIDDLE - 0.88, "b": MIDDLE + 0.88, "sae": MIDDLE, "eq": 1.3, "cbl": MIDDLE - 3.08,
          "cblb": MIDDLE + 3.08, "sense": 2.4, "dl": MIDDLE,
          "trim0": 2.9, "trim1": 3.34, "trim2": 13.9, "trim3": 14.5}

# PLACEMENT
# A stack is (finger width, length, strip nets, gate nets[, x]), and a row without any x is
# centred. Tracks list the nets on each Metal2 track, from the row outward in the source and drain
# channels (n, p) and from the upper row down in the gate channel (g).

# CONVEYOR
# P1 and P2 are four one-finger islands in the order A B B A, over N1 and N2 in A B B A and
# B A A B, each of those diffusions closed by an off dummy finger at both ends. A and B leave
# every strip on a Metal1 strap into the gate channel, where one track each carries them with
# eqb's track between the two.
HOLD = " ".join(["eq"] * 6)
CONVEYOR = {
    "ports": "cbl cblb a b sae eq vdd vss",
    "pairs": [
        {"n": [(0.3, 0.13, "vss eqb", "eq", 1.68),
               (2.0, 0.13, "vss a vss a vss a vss", HOLD, 2.79),
               (1.0, 0.13, "vss a", "saeb", 6.45),
               (1.0, 0.13, "a b", "eq", MIDDLE - 0.405),
               (1.0, 0.13, "b vss", "saeb", 9.04),
               (2.0, 0.13, "vss b vss b vss b vss", HOLD, 10.15),
               (0.6, 0.13, "vss saeb", "sae", 13.81)],
         "p": [(0.6, 0.13, "vdd eqb", "eq", 1.68),
               (1.2, 0.13, "vdd saeb", "sae", 13.81)],
         "straps": "a b eqb saeb",
         "through": "eq sae",
         "risers": "eq",
         "mirrored": "eq",
         "tracks": {"n": [], "g": ["eqb sae", "saeb", "eq", "a b"], "p": []}},
        {"n": [(1.0, 0.13, "cbl cblb", "eq", 1.2),
               (0.5, 0.3, "vss a tail b tail a vss", "vss b a a b vss", 2.81),
               (2.0, 0.13, "vss tail vss", "sae sae"),
               (0.5, 0.3, "vss b tail a tail b vss", "vss a b b a vss")],
         "p": [(2.0, 0.13, "cbl cblb", "eqb", 2.21),
               (2.0, 0.13, "a cbl", "b", MIDDLE - 2.07),
               (2.0, 0.13, "b cblb", "a"),
               (2.0, 0.13, "cblb b", "a"),
               (2.0, 0.13, "cbl a", "b")],
         "straps": "a b",
         "tracks": {"n": ["tail", "cbl", "cblb"],
                    "g": ["a", "eqb sae", "b", "eq"],
                    "p": ["cbl", "cblb"]}},
    ],
    "jumpers": {},
}

# CHAIN
CHAIN = {
    "ports": "sense sae eq vdd vss",
    "pairs": [
        {"n": [(0.15, 0.18, "vss h1", "sense", 1.1),
               (0.15, 0.18, "vss d1", "h1"),
               (1.0, 0.13, "vss xe eq", "d1 sense"),
               (0.15, 0.22, "vss u1", "d1"),
               (0.15, 0.22, "vss d2", "u1"),
               (0.6, 0.13, "vss xa sn", "d2 sense"),
               (1.5, 0.13, "vss sae", "sn")],
         "p": [(0.3, 0.18, "vdd h1", "sense"),
               (0.3, 0.18, "vdd d1", "h1"),
               (1.0, 0.13, "eq vdd eq", "d1 sense"),
               (0.3, 0.22, "vdd u1", "d1"),
               (0.3, 0.22, "vdd d2", "u1"),
               (0.6, 0.13, "sn vdd sn", "d2 sense"),
               (1.5, 0.13, "vdd sae vdd", "sn sn")],
         "columns": True,
         "straps": "h1 d1 u1 d2 eq sn sae",
         "through": "sense h1 d1 u1 d2 sn",
         "direct": "h1 u1",
         "tracks": {"n": [], "g": ["eq u1 sn", "sense", "h1 sae", "d1 d2"], "p": []}},
    ],
    "jumpers": {},
}

# OUTBUF
# The input inverters sit in the middle under A and B, the latch and the first stages beside them.
# The third stage sits beside the data line driver, which keeps the upper pair low and the input
# inverters' channel near the conveyor.
OUTBUF = {
    "ports": "a b dl vdd vss",
    "pairs": [
        {"n": [(2.0, 0.13, "d2 vss", "d1", 2.84),
               (0.5, 0.13, "d1 vss", "q", 4.46),
               (1.5, 0.13, "vss an", "a", 5.57),
               (1.0, 0.13, "q xq vss", "an qb", 6.68),
               (1.0, 0.13, "vss xr qb", "q bn", 8.3),
               (1.5, 0.13, "bn vss", "b", 9.92),
               (0.5, 0.13, "vss dq", "qb", 11.03)],
         "p": [(2.0, 0.13, "d2 vdd d2", "d1 d1", 2.84),
               (1.0, 0.13, "d1 vdd", "q", 4.46),
               (0.6, 0.13, "vdd an", "a", 5.57),
               (1.0, 0.13, "q vdd q", "an qb", 6.68),
               (1.0, 0.13, "qb vdd qb", "q bn", 8.3),
               (0.6, 0.13, "bn vdd", "b", 9.92),
               (1.0, 0.13, "vdd dq", "qb", 11.03)],
         "straps": "d2 d1 an q qb bn dq",
         "through": "d1 q a an qb b bn",
         "tracks": {"n": [], "g": ["q", "a b d1", "qb", "d2", "an bn"], "p": []}},
        {"n": [(5.0, 0.13, " ".join(["vss dl"] * 4 + ["vss"]), " ".join(["d3"] * 8), MIDDLE - 2.19),
               (4.5, 0.13, "vss d3 vss", "d2 d2", 12.68)],
         "p": [(5.0, 0.13, " ".join(["vdd dl"] * 8 + ["vdd"]), " ".join(["d3"] * 16), MIDDLE - 4.23),
               (4.5, 0.13, "vdd d3 vdd d3 vdd", "d2 d2 d2 d2", 12.68)],
         "straps": "d3",
         "through": "d2",
         "tracks": {"n": ["dl"], "g": ["d3", "d2"], "p": ["dl"]}},
    ],
    "jumpers": {"dl": [MIDDLE - 2.0, MIDDLE, MIDDLE + 2.0]},
}

# TRIM
# Units 4 to 7 in the lower row and 1 to 3 in the upper, each row one diffusion with A's units left
# of the middle and B's mirrored right of it. A unit is a switch and a reset finger around its own
# inner strip, and neighbouring switches share their A or B strip. The enable slices sit above,
# bit 0 nearest the middle, and the code bit inverters above them.
UNIT = 0.42


def slices(side):
    """Per bit a NOR2 of the bit and the side select with its inverter, one NMOS over one PMOS stack."""
    select = "trim3" if side == "a" else "trim3b"
    order = (2, 1, 0) if side == "a" else (0, 1, 2)
    turn = (lambda text: text) if side == "a" else (lambda text: " ".join(reversed(text.split())))
    n, p = [], []
    for bit in order:
        enable, gates = f"en{side}{bit}", turn(f"en{side}{bit} {select} trim{bit}b")
        n.append((0.3, 0.13, turn(f"off{side}{bit} vss {enable} vss"), gates))
        p.append((0.3, 0.13, turn(f"off{side}{bit} vdd {enable}m {enable}"), gates))
    return n, p


ENABLES = " ".join(f"{kind}{side}{bit}" for kind in ("en", "off") for side in "ab" for bit in range(3))
TRIM = {
    "ports": "a b trim0 trim1 trim2 trim3 sae vdd vss",
    "pairs": [
        {"top": "nmos",
         "n": [(UNIT, 0.13, "vss a4 a a5 vss a6 a a7 vss b7 b b6 vss b5 b b4 vss",
                "offa2 ena2 ena2 offa2 offa2 ena2 ena2 offa2 offb2 enb2 enb2 offb2 offb2 enb2 enb2 offb2")],
         "p": [(UNIT, 0.13, "a a1 vss a2 a a3 vss b3 b b2 vss b1 b",
                "ena0 offa0 offa1 ena1 ena1 offa1 offb1 enb1 enb1 offb1 offb0 enb0")],
         "tracks": {"n": ["a b"], "g": ["offa0 offb0", "ena0 enb0", "offa1 offb1", "ena1 enb1", "ena2 enb2", "offa2 offb2"], "p": ["a b"]}},
        {"n": slices("a")[0] + slices("b")[0],
         "p": slices("a")[1] + slices("b")[1],
         "columns": True,
         "straps": ENABLES,
         "through": "trim3 trim3b trim0b trim1b trim2b " + ENABLES,
         "tracks": {"n": [], "g": ["trim3", "trim3b", " ".join(f"off{side}{bit}" for side in "ab" for bit in range(3)),
                                   "trim0b", "trim1b", "trim2b", "", " ".join(f"en{side}{bit}" for side in "ab" for bit in range(3))], "p": []}},
        {"n": [(0.15, 0.13, "trim0b vss trim1b", "trim0 trim1", 1.5),
               (0.15, 0.13, "trim2b vss trim3b", "trim2 trim3", 13.4)],
         "p": [(0.3, 0.13, "trim0b vdd trim1b", "trim0 trim1", 1.5),
               (0.3, 0.13, "trim2b vdd trim3b", "trim2 trim3", 13.4)],
         "tracks": {"n": ["trim0b trim2b", "trim1b trim3b"], "g": ["trim0 trim2", "trim1 trim3"],
                    "p": ["trim0b trim2b", "trim1b trim3b"]}},
    ],
    "jumpers": {"trim0b": [1.05], "trim1b": [1.5], "trim2b": [13.35], "trim3b": [14.95],
                "offa2": [2.06], "ena2": [3.08], "offa1": [4.19], "ena1": [5.21], "offa0": [6.32], "ena0": [7.85],
                "enb0": [8.45], "offb0": [9.98], "enb1": [11.09], "offb1": [12.11], "enb2": [13.22], "offb2": [14.24]},
    "stubs": {"sae": 0.5},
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
            found = {(s.box.left, s.box.bottom, s.box.right, s.box.top) for s in cell.each_shape(layout.layer(*layer)) if s.is_box()}
            return [db.Box(*corners) for corners in sorted(found)]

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

    def square(self, layer, x, y, side, net=None):
        return self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2, net)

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

    def tie(self, pcell, length, thick, x, y, upright=False):
        """A ptap1 or ntap1 laid along x with its active centred on y, or upright along y from (x, y)."""
        cell = self.layout.create_cell(pcell, "SG13_dev", {"w": f"{thick}u", "l": f"{round(length, 3)}u"})
        turn = db.Trans() if upright else db.Trans(db.Trans.R90, 0, 0)
        active = turn * db.Region(cell.begin_shapes_rec(self.layout.layer(*ACTIV))).bbox()
        move = db.Trans(nm(x) - active.left, nm(y) - (active.bottom if upright else active.center().y))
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
        if table.get("columns"):
            # Each upper stack stands over the lower stack of the same place in its row.
            for lower, upper in zip(self.rows["n"], self.rows["p"]):
                upper.x = lower.x
        self.tracks = {channel: {net: index for index, line in enumerate(lines) for net in line.split()}
                       for channel, lines in table["tracks"].items()}
        self.straps = set(table.get("straps", "").split())
        self.straps_gates = set(table.get("through", "").split())
        self.direct = set(table.get("direct", "").split())
        self.risers = set(table.get("risers", "").split())
        count = {channel: len(table["tracks"].get(channel, [])) for channel in "ngp"}
        high = {kind: max(stack.height for stack in self.rows[kind]) for kind in "np"}
        self.n_bottom = VSS_HALF + max(ROW_TRACK + RAIL_TRACK + (count["n"] - 1) * PITCH, 0.35)
        self.n_top = self.n_bottom + high["n"]
        self.p_bottom = self.n_top + 2 * (HEAD + HEAD_TRACK) + max(count["g"] - 1, 0) * PITCH
        self.p_top = self.p_bottom + high["p"]
        top_half = VDD_HALF if self.top_rail == "vdd" else VSS_HALF
        self.height = self.p_top + max(ROW_TRACK + RAIL_TRACK + (count["p"] - 1) * PITCH, 0.55) + top_half
        self.right = max(stack.x + stack.span for row in self.rows.values() for stack in row)

    @staticmethod
    def row(layout, kind, stacks):
        placed = [Stack(layout, kind, *entry) for entry in stacks]
        if all(stack.x is None for stack in placed):
            length = sum(stack.span for stack in placed) + GAP * (len(placed) - 1)
            placed[0].x = round((WIDTH - length) / 2 / 0.005) * 0.005
        x = EDGE
        for stack in placed:
            stack.x = x if stack.x is None else stack.x
            x = stack.x + stack.span + GAP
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

    def __init__(self, layout, name, table):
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
        self.width = WIDTH
        for pair in self.pairs:
            left = min(stack.x for row in pair.rows.values() for stack in row)
            if left < EDGE - 1e-6 or pair.right > WIDTH - EDGE + 1e-6:
                raise ValueError(f"{name}: a row runs from {left:.2f} to {pair.right:.2f} um, past {EDGE} um from the sides")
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

        def contact(x, x_poly, y, net):
            """A gate contact at (x, y) on a poly bar that reaches back to x_poly."""
            sheet.box(POLY, min(x, x_poly) - 0.15, y - 0.15, max(x, x_poly) + 0.15, y + 0.15, net)
            sheet.square(CONT, x, y, 0.16)

        def drop(channel, net, x, y):
            y_track = pair.track_y(channel, net)
            if y_track is None:
                raise ValueError(f"{self.name} pair {index}: {net} has no track in channel {channel}")
            sheet.box(METAL[1], x - STUB / 2, y, x + STUB / 2, y_track, net)
            cut(channel, net, x, y_track, CUT + 0.22, "v" if any(abs(strap - x) < 0.5 for strap, _, _ in straps) else "h")

        def cut(channel, net, x, y_track, reach, way="v"):
            """A via onto the net's track, or Metal1 over to a cut of the same net within reach."""
            xs = tracks.setdefault((index, channel, net), [self.global_y(index, y_track), []])[1]
            near = [other for other in xs if abs(other - x) < reach]
            if near:
                sheet.box(METAL[1], min(x, near[0]) - STUB / 2, y_track - 0.105, max(x, near[0]) + STUB / 2, y_track + 0.105, net)
            else:
                sheet.via(1, x, y_track, net, way, "h")
                xs.append(x)

        # STRAPS
        # A strap net leaves its strips straight into the gate channel: an NMOS and a PMOS strip
        # that line up meet there, and a strap with a gate track takes a cut onto it. Gate contacts
        # move sideways clear of every strap.
        ends = {}
        for kind in "np":
            for stack in pair.rows[kind]:
                x0 = stack.x - stack.active.left / 1000
                y_shift = (pair.n_top - stack.height if kind == "n" else pair.p_bottom) - stack.active.bottom / 1000
                for net, strip in zip(stack.strips, stack.metal):
                    if net in pair.straps:
                        edge = y_shift + (strip.top if kind == "n" else strip.bottom) / 1000
                        ends.setdefault(net, []).append((kind, x0 + strip.center().x / 1000, edge))
        middle = (pair.n_top + pair.p_bottom) / 2
        straps = []
        for net, found in ends.items():
            y_track = pair.track_y("g", net)
            for kind, x, edge in found:
                partner = [x_other for kind_other, x_other, _ in found if kind_other != kind and abs(x_other - x) < 0.15]
                reach = [y for y in (middle if partner else None, y_track) if y is not None]
                if not reach:
                    raise ValueError(f"{self.name} pair {index}: strap {net} reaches neither a partner nor a track")
                far = max(reach) if kind == "n" else min(reach)
                sheet.box(METAL[1], x - STUB / 2, min(edge, far), x + STUB / 2, max(edge, far), net)
                straps.append((x, min(edge, far), max(edge, far)))
                if partner and kind == "n":
                    sheet.box(METAL[1], min(x, partner[0]) - STUB / 2, middle - STUB / 2, max(x, partner[0]) + STUB / 2, middle + STUB / 2, net)
                if y_track is not None and net not in pair.direct and (not partner or (kind == "n") == (y_track < middle)):
                    cut("g", net, x, y_track, 0.5)

        def clear(x, low, high):
            """The nearest x to a gate contact's own with no strap beside its stub, which runs from low to high."""
            blocking = [strap for strap, bottom, top in straps if bottom < high + 0.45 and top > low - 0.45]
            candidates = sorted([x] + [strap + side * STRAP_CLEAR for strap in blocking for side in (-1, 1)],
                                key=lambda candidate: abs(candidate - x))
            for candidate in candidates:
                if abs(candidate - x) <= 1.0 and all(abs(strap - candidate) >= STRAP_CLEAR - 1e-6 for strap in blocking):
                    return round(candidate, 3)
            raise ValueError(f"{self.name} pair {index}: no room for a gate contact near x = {x:.3f}")

        # THROUGH GATES
        # An NMOS and a PMOS finger of one gate net that line up share one poly line across the
        # channel and one contact, at the net's gate track.
        fingers = {kind: [(net, stack.x - stack.active.left / 1000 + finger.center().x / 1000, finger.width() / 1000)
                          for stack in pair.rows[kind] for net, finger in zip(stack.gates, stack.fingers)]
                   for kind in "np"} if pair.upper == "pmos" else {"n": [], "p": []}
        through = {}
        for net, x_n, length in fingers["n"]:
            match = [x_p for net_p, x_p, _ in fingers["p"] if net_p == net and abs(x_p - x_n) < 0.1]
            if match and pair.track_y("g", net) is not None and net in pair.straps_gates:
                through[("n", round(x_n, 3))] = through[("p", round(match[0], 3))] = True
                y_track = pair.track_y("g", net)
                x_line = x_n if y_track < middle else match[0]
                sheet.box(POLY, x_n - length / 2, pair.n_top, x_n + length / 2, middle + length / 2, net)
                sheet.box(POLY, match[0] - length / 2, middle - length / 2, match[0] + length / 2, pair.p_bottom, net)
                sheet.box(POLY, min(x_n, match[0]) - length / 2, middle - length / 2, max(x_n, match[0]) + length / 2, middle + length / 2, net)
                x = clear(x_line, y_track - 0.15, y_track + 0.15)
                contact(x, x_line, y_track, net)
                if net in pair.direct:
                    # The net's own strap crosses the track, so Metal1 reaches it there in place of a track.
                    x_strap = min((x_other for _, x_other, _ in ends[net]), key=lambda x_other: abs(x_other - x))
                    sheet.box(METAL[1], min(x, x_strap) - 0.105, y_track - 0.145, max(x, x_strap) + 0.105, y_track + 0.145, net)
                    continue
                # Metal1 area (M1.d): the pad grows along the track, away from the nearest strap.
                beside = [strap for strap in straps if strap[1] < y_track + 0.3 and strap[2] > y_track - 0.3]
                nearest = min(beside, key=lambda strap: abs(strap[0] - x), default=(x - 1, 0, 0))[0]
                grow = 0.11 if x >= nearest else -0.11
                sheet.box(METAL[1], min(x - 0.105, x - 0.105 + grow), y_track - 0.145, max(x + 0.105, x + 0.105 + grow), y_track + 0.145, net)
                cut("g", net, x, y_track, 0.01)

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
                    elif net in pair.straps:
                        pass
                    elif self.count[net] > 1 or net in self.table["ports"].split():
                        drop("n" if up else "p", net, x, y_end)
                    elif strip.height() / 1000 * STUB < M1_AREA:
                        # A node inside a series stack has only its strip, so the strip widens to the
                        # Metal1 area (M1.d).
                        half = math.ceil(M1_AREA / (strip.height() / 1000) / 2 / 0.005) * 0.005
                        sheet.box(METAL[1], x - half, y_shift + strip.bottom / 1000, x + half, y_shift + strip.top / 1000, net)

                # GATES
                # Neighbouring fingers of one net share a poly bar, with contacts only where no
                # strap runs beside them.
                sign = 1 if up else -1
                y_head = edge_gate + sign * HEAD
                runs = []
                for finger_index, (net, finger) in enumerate(zip(stack.gates, stack.fingers)):
                    x_finger = x0 + finger.center().x / 1000
                    if (kind, round(x_finger, 3)) in through:
                        continue
                    end = y_shift + (finger.top if up else finger.bottom) / 1000
                    sheet.box(POLY, x_finger - finger.width() / 2000, end, x_finger + finger.width() / 2000, y_head, net)
                    if runs and runs[-1][-1][1] == net and runs[-1][-1][0] == finger_index - 1 and net != rail:
                        runs[-1].append((finger_index, net, x_finger))
                    else:
                        runs.append([(finger_index, net, x_finger)])
                half = max(stack.length, 0.30) / 2
                for run in runs:
                    net, xs = run[0][1], [x for _, _, x in run]
                    sheet.box(POLY, xs[0] - half, y_head - 0.15, xs[-1] + half, y_head + 0.15, net)
                    if net == rail:
                        # Dummy: the gate goes to a neighbouring strip on the rail.
                        finger_index = run[0][0]
                        side = finger_index if stack.strips[finger_index] == rail else finger_index + 1
                        x_strip = x0 + stack.metal[side].center().x / 1000
                        contact(x_strip, xs[0], y_head, net)
                        sheet.box(METAL[1], x_strip - STUB / 2, edge_gate - sign * 0.1, x_strip + STUB / 2, y_head + sign * 0.13, net)
                        continue
                    y_gate = pair.track_y("g", net)
                    span = sorted((y_head, y_head if y_gate is None else y_gate))
                    if net in pair.risers:
                        # The poly rises to the track, so no Metal1 stub runs beside the straps or
                        # under the A and B track on its way.
                        span = [y_gate - 0.15, y_gate + 0.15]
                    candidates = [(first + second) / 2 for first, second in zip(xs, xs[1:])] + xs
                    if len(xs) > 2:
                        # Past the end of the stack, where no strip of the device runs.
                        ends = [xs[0] - 0.5] * (run[0][0] == 0) + [xs[-1] + 0.5] * (run[-1][0] == len(stack.gates) - 1)
                        candidates = ends + candidates
                    chosen = []
                    for x in candidates:
                        if len(chosen) < max(1, len(xs) // 4) and abs(clear(x, *span) - x) < 0.001 and all(abs(x - other) > 0.6 for other in chosen):
                            chosen.append(x)
                    if not chosen:
                        chosen = [clear(xs[0], *span)]
                    for x in chosen:
                        if net in pair.risers:
                            sheet.box(POLY, min(x, xs[0]) - 0.075, y_head - 0.075, max(x, xs[0]) + 0.075, y_head + 0.075, net)
                            sheet.box(POLY, x - 0.075, y_head, x + 0.075, y_gate, net)
                            contact(x, x, y_gate, net)
                            sheet.box(METAL[1], x - 0.105, y_gate - 0.145, x + 0.105, y_gate + 0.29, net)
                            cut("g", net, x, y_gate, 0.01)
                            continue
                        contact(x, xs[0], y_head, net)
                        sheet.box(METAL[1], x - STUB / 2, y_head - 0.13, x + STUB / 2, y_head + 0.13, net)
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
        mirrored = {(net, round(self.global_y(index, pair.track_y("g", net)), 3))
                    for index, pair in enumerate(self.pairs) for net in pair.table.get("mirrored", "").split()}
        for (net, y), span in spans.items():
            if net in supplies or (net, round(y, 3)) in mirrored:
                # The track reaches as far to the left of the middle as to the right, so that A
                # and B see the same neighbours.
                span[:] = [min(span[0], self.width - span[1]), max(span[1], self.width - span[0])]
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
        for net, y in self.table.get("stubs", {}).items():
            # A port that no device of the block uses still needs a drawn shape for its label.
            x = COLUMN[net]
            sheet.box(METAL[3], x - WIRE / 2, y, x + WIRE / 2, y + 1.0, net)
            sheet.label(3, x, y + 0.5, net)
            self.ports[net] = (x, y, y + 1.0)
        missing = [net for net in ports if net not in self.ports]
        if missing:
            raise ValueError(f"{self.name}: no jumper carries the ports {missing}")


# CHECKS
def spacing_errors(sheet):
    """Wires of different nets on one layer that touch or come closer than the layer's space."""
    errors = []
    for layer, nets in sheet.nets.items():
        names = sorted(nets)
        merged = {net: nets[net].merged() for net in names}
        space = nm(SPACE.get(layer, 0.18))
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                clash = (merged[first] & merged[second]).bbox()
                near = merged[first].separation_check(merged[second], space)
                if not near.is_empty():
                    clash = near.bbox()
                if not clash.empty():
                    errors.append(f"{sheet.name}: {first} and {second} on {layer} near "
                                  f"({clash.center().x / 1000:.3f}, {clash.center().y / 1000:.3f})")
    return errors


def layer_errors(sheet):
    """Shapes of one layer closer than its space anywhere in the cell, instances included."""
    errors = []
    layout = sheet.layout
    for layer, space in SPACE.items():
        region = db.Region(sheet.cell.begin_shapes_rec(layout.layer(*layer))).merged()
        for pair in region.space_check(nm(space)).each():
            box = pair.bbox()
            errors.append(f"{sheet.name}: {layer} closer than {space} um near "
                          f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f})")
    return errors


BLOCKS = {"outbuf": OUTBUF, "chain": CHAIN, "conveyor": CONVEYOR, "trim": TRIM}

# READ PATH
# Blocks from the bottom up, each sharing its lower rail with the block below; "turn" puts a
# block upside down.
STACK = [("outbuf", True), ("conveyor", False), ("trim", False), ("chain", False)]
READPATH_PORTS = {"cbl": "top", "cblb": "top", "sense": "top", "trim0": "top", "trim1": "top",
                  "trim2": "top", "trim3": "top", "dl": "bottom"}


def draw_readpath(layout, blocks):
    sheet = Sheet(layout, "readpath")
    width = blocks["outbuf"].width
    y, rail, joints, rails = 0.0, "vss", {}, [(0.0, "vss")]
    for name, turn in STACK:
        block = blocks[name]
        bottom, top = (block.top_rail, "vss") if turn else ("vss", block.top_rail)
        if bottom != rail:
            raise ValueError(f"readpath: {name} cannot sit on the {rail} rail")
        place = db.Trans(db.Trans.M0, 0, nm(y + block.height)) if turn else db.Trans(0, nm(y))
        sheet.cell.insert(db.CellInstArray(block.sheet.cell.cell_index(), place))
        for net, (x, low, high) in block.ports.items():
            ends = sorted((place * db.Point(nm(x), nm(end))).y / 1000 for end in (low, high))
            joints.setdefault(net, []).append((x, *ends))
        y, rail = y + block.height, top
        rails.append((y, rail))
    height = y

    # PTAP RING
    left, right, low, high = -RING_GAP - RING, width + RING_GAP, -RING_GAP - RING, height + 1.1
    for x in (left, right):
        sheet.tie("ptap1", high + RING - low, RING, x, low, upright=True)
    for y_ring in (low, high):
        sheet.tie("ptap1", right - left - RING - 0.5, RING, left + RING + 0.25, y_ring + RING / 2)
    for x1, y1, x2, y2 in ((left, low, left + RING, high + RING), (right, low, right + RING, high + RING),
                           (left, low, right + RING, low + RING), (left, high, right + RING, high + RING)):
        sheet.box(METAL[1], x1, y1, x2, y2, "vss")
        sheet.box((14, 0), x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    for y_rail, net in rails:
        if net == "vss":
            sheet.box(METAL[1], left, y_rail - VSS_HALF, 0, y_rail + VSS_HALF, "vss")
            sheet.box(METAL[1], width, y_rail - VSS_HALF, right + RING, y_rail + VSS_HALF, "vss")

    # SUPPLY LABELS
    for net, x in (("vss", STRAP), ("vdd", width - STRAP)):
        sheet.label(3, x, height / 2, net)

    # SIGNAL LINES
    # Metal4 bridges the gaps between the blocks' Metal3 lines of a net, and runs on to the edge
    # for a port of the read path.
    for net, places in joints.items():
        if net in ("vdd", "vss"):
            continue
        x = COLUMN[net]
        if any(abs(x_joint - x) > 0.001 for x_joint, _, _ in places):
            raise ValueError(f"readpath: a block carries {net} off its column {x}")
        spans = sorted((bottom + 0.15, top - 0.15) for _, bottom, top in places)
        side = READPATH_PORTS.get(net)
        if side == "top":
            spans.append((high + RING, high + RING))
        if side == "bottom":
            spans.insert(0, (low, low))
        for (first, upper), (lower, last) in zip(spans, spans[1:]):
            start, end = sorted((upper, lower))
            sheet.box(METAL[4], x - WIRE / 2, start - 0.15, x + WIRE / 2, end + 0.15, net)
            for y, inner in ((upper, first < upper), (lower, lower < last)):
                if inner:
                    sheet.via(3, x, y, net)
        if side:
            sheet.label(4, x, high + RING - 0.1 if side == "top" else low + 0.1, net)
    return sheet, (right + RING - left) * (high + RING - low)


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
    folder = ROOT / "build" / "gds"
    try:
        blocks = {name: Block(layout, name, table) for name, table in BLOCKS.items()}
        sheets = [block.draw() for block in blocks.values()]
        top, area = draw_readpath(layout, blocks)
        sheets.append(top)
        errors = [error for sheet in sheets for error in spacing_errors(sheet) + layer_errors(sheet)]
        if errors:
            raise ValueError("\n".join(errors))
    except ValueError as error:
        # Nothing stale may stay behind for the checks that follow.
        for name in [*BLOCKS, "readpath"]:
            (folder / f"{name}.gds").unlink(missing_ok=True)
        sys.exit(str(error))

    # WRITE
    # Every cell goes to a scratch folder first and moves in only once all are written.
    folder.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix="gds-", dir=folder.parent))
    try:
        for sheet in sheets:
            options = db.SaveLayoutOptions()
            options.select_cell(sheet.cell.cell_index())
            layout.write(str(scratch / f"{sheet.name}.gds"), options)
        for sheet in sheets:
            os.replace(scratch / f"{sheet.name}.gds", folder / f"{sheet.name}.gds")
    finally:
        shutil.rmtree(scratch, True)
    for block in blocks.values():
        print(f"{block.name}: {block.width:.2f} x {block.height:.2f} um")
    print(f"readpath: {GROUP:.2f} x {area / GROUP:.2f} um, {area:.1f} um2")
    if sys.argv[1:2] == ["--png"]:
        render(folder / "readpath.gds", sys.argv[2])


if __name__ == "__main__":
    main()
