import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
ACTIV, POLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
VIA = {1: (19, 0), 2: (29, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25)}
SPACE = {POLY: 0.18, METAL[1]: 0.18, METAL[2]: 0.21, METAL[3]: 0.21}

# GRID (um)
# The cell is point-symmetric about its centre: the table below draws the left inverter, its
# access device and word line contact, and the 180 degree turn draws the right ones. Cells
# are mirrored about every side, so the contacts on the top and bottom edges and the straps
# on the left and right edges are shared with the neighbours.
HEIGHT = 1.41
WIDTH = 4.13
VIA_SIDE = 0.19
N_LEFT, N_RIGHT = 0.42, 0.72        # pull-down and access column
P_LEFT, P_RIGHT = 1.34, 1.94        # pull-up column
LINE = 0.20                         # Metal2 and Metal3 lines
BITLINE_X = 0.52
WORD_X = 0.99                       # word line jumper, Metal2
SUPPLY_X = 1.42                     # vdd strap, Metal2
TIE_HALF = 0.205                    # half length of a tie, for the active area (Act.d)
TIE_Y = 0.585                       # substrate tie

# Nets of the left half and what the turn makes of them
TURN = {"q": "qb", "qb": "q", "bl": "blb", "blb": "bl"}

# LEFT HALF
# Each entry is (layer, net, x1, y1, x2, y2), or (layer, net, x, y) for a via. The checks
# follow only the shapes that name a net.
HALF = [
    # access and pull-down: bitline contact on the bottom edge, vss contact on the top edge
    (ACTIV, None, N_LEFT, -0.15, N_RIGHT, 0.15),
    (ACTIV, None, N_RIGHT - 0.15, 0.15, N_RIGHT, 0.53),
    (ACTIV, None, N_LEFT, 0.53, N_RIGHT, HEIGHT + 0.15),
    # pull-up: q contact at the bottom, vdd contact on the top edge
    (ACTIV, None, P_LEFT, 0.53, P_RIGHT, HEIGHT + 0.15),
    # well tie under the pull-up, shared with the cell below
    (ACTIV, None, 1.27, -TIE_HALF, 1.57, TIE_HALF),
    # Substrate tie on the left edge, shared with the left neighbour. It is node 0 of the
    # schematic and stays apart from vss, which the footer raises in sleep. Its pSD needs
    # 0.25 um2 (pSD.k) and fits between the gates only at this height (pSD.j).
    (ACTIV, None, -0.15, TIE_Y - TIE_HALF, 0.15, TIE_Y + TIE_HALF),
    (PSD, None, -0.24, 0.31, 0.24, 0.84),

    # word line: the access gate and its contact pad beside the column
    (POLY, "wl", N_RIGHT - 0.33, 0.22, 0.79, 0.35),
    (POLY, "wl", 0.79, 0.09, 1.09, 0.39),
    # gate of the left inverter (qb): 0.13 um over the pull-down, 0.35 um over the pull-up,
    # then a pad above the right pull-up
    (POLY, "qb", N_LEFT - 0.18, HEIGHT - 0.32, P_LEFT - 0.18, HEIGHT - 0.19),
    (POLY, "qb", P_LEFT - 0.18, HEIGHT - 0.54, P_RIGHT + 0.18, HEIGHT - 0.19),
    (POLY, "qb", P_RIGHT + 0.18, HEIGHT - 0.39, WIDTH - P_RIGHT + 0.30, HEIGHT - 0.19),
    (POLY, "qb", WIDTH - P_RIGHT, HEIGHT - 0.39, WIDTH - P_RIGHT + 0.30, HEIGHT - 0.09),

    # contacts
    (CONT, None, 0.49, -0.08, 0.65, 0.08),            # bl
    (CONT, None, 0.49, 0.60, 0.65, 0.76),             # q, pull-down
    (CONT, None, 0.49, HEIGHT - 0.08, 0.65, HEIGHT + 0.08),   # vss
    (CONT, None, 1.71, 0.60, 1.87, 0.76),             # q, pull-up
    (CONT, None, 1.41, HEIGHT - 0.08, 1.57, HEIGHT + 0.08),   # vdd
    (CONT, None, 1.71, 0.16, 1.87, 0.32),             # q, gate pad of the right inverter
    (CONT, None, 0.86, 0.16, 1.02, 0.32),             # wl
    (CONT, None, 1.34, -0.08, 1.50, 0.08),            # well tie
    (CONT, None, -0.08, TIE_Y - 0.08, 0.08, TIE_Y + 0.08),  # substrate tie

    # Metal1
    (METAL[1], "bl", 0.415, -0.195, 0.65, 0.195),
    (METAL[1], "wl", 0.85, 0.09, 1.13, 0.415),
    (METAL[1], "q", 0.44, 0.60, 1.92, 0.76),
    (METAL[1], "q", 1.71, 0.11, 1.87, 0.76),
    (METAL[1], "vdd", 1.315, -0.22, 1.525, 0.22),
    (METAL[1], "vdd", 1.315, HEIGHT - 0.20, 1.57, HEIGHT + 0.20),
    (METAL[1], "vss", -0.15, HEIGHT - 0.13, 0.65, HEIGHT + 0.13),
    (METAL[1], "sub", -0.15, TIE_Y - 0.16, 0.15, TIE_Y + 0.16),

    # Metal2: bitline, word line jumper, vdd strap, vss strap on the left edge
    (METAL[2], "bl", BITLINE_X - LINE / 2, -0.15, BITLINE_X + LINE / 2, HEIGHT + 0.15),
    (METAL[2], "wl", WORD_X - LINE / 2, 0.105, WORD_X + LINE / 2, HEIGHT / 2 + 0.145),
    (METAL[2], "vdd", SUPPLY_X - LINE / 2, -0.15, SUPPLY_X + LINE / 2, HEIGHT + 0.15),
    (METAL[2], "vss", -LINE / 2, -0.15, LINE / 2, HEIGHT + 0.15),

    # Via1
    (VIA[1], None, BITLINE_X, 0.0),
    (VIA[1], None, WORD_X, 0.25),
    (VIA[1], None, SUPPLY_X, 0.0),
    (VIA[1], None, SUPPLY_X, HEIGHT),
    (VIA[1], None, 0.0, HEIGHT),
    # Via2 of the word line
    (VIA[2], None, WORD_X, HEIGHT / 2),
]

# WELLS AND IMPLANT
# pSD reaches 0.30 um past each pull-up gate (pSD.i) and keeps 0.03 um off the well ties.
WHOLE = [
    (NWELL, None, P_LEFT - 0.31, -0.46, WIDTH - P_LEFT + 0.31, HEIGHT + 0.46),
    (PSD, None, P_LEFT - 0.30, 0.35, P_RIGHT + 0.30, HEIGHT + 0.33),
    (PSD, None, WIDTH - P_RIGHT - 0.30, -0.33, WIDTH - P_LEFT + 0.30, HEIGHT - 0.35),

    # Metal3: vdd on the bottom edge, the word line across the middle, vss on the top edge
    (METAL[3], "vdd", -0.15, -LINE / 2, WIDTH + 0.15, LINE / 2),
    (METAL[3], "wl", -0.15, HEIGHT / 2 - LINE / 2, WIDTH + 0.15, HEIGHT / 2 + LINE / 2),
    (METAL[3], "vss", -0.15, HEIGHT - LINE / 2, WIDTH + 0.15, HEIGHT + LINE / 2),
    (VIA[2], None, SUPPLY_X, 0.0),
    (VIA[2], None, WIDTH - SUPPLY_X, 0.0),
    (VIA[2], None, 0.0, HEIGHT),
    (VIA[2], None, WIDTH, HEIGHT),
]

# PORTS (layer, net, x, y)
LABELS = [
    (2, "bl", BITLINE_X, HEIGHT / 2),
    (2, "blb", WIDTH - BITLINE_X, HEIGHT / 2),
    (3, "wl", WIDTH / 2, HEIGHT / 2),
    (2, "vdd", SUPPLY_X, HEIGHT / 2),
    (3, "vss", WIDTH / 2, HEIGHT),
]


def nm(value):
    return int(round(value * 1000))


def turned(entry):
    """The same shape after the half turn about the cell's centre."""
    layer, net, *points = entry
    net = TURN.get(net, net)
    if len(points) == 2:
        return (layer, net, WIDTH - points[0], HEIGHT - points[1])
    x1, y1, x2, y2 = points
    return (layer, net, WIDTH - x2, HEIGHT - y2, WIDTH - x1, HEIGHT - y1)


def shapes():
    return HALF + [turned(entry) for entry in HALF] + WHOLE


def box(entry):
    layer, net, *points = entry
    if len(points) == 2:
        x, y = points
        half = VIA_SIDE / 2
        points = (x - half, y - half, x + half, y + half)
    x1, y1, x2, y2 = map(nm, points)
    return db.Box(x1, y1, x2, y2)


def draw(layout):
    cell = layout.create_cell("bitcell")
    for entry in shapes():
        cell.shapes(layout.layer(*entry[0])).insert(box(entry))
    for level, net, x, y in LABELS:
        cell.shapes(layout.layer(*TEXT[level])).insert(db.Text(net, db.Trans(nm(x), nm(y))))
    return cell


def placement(column, row):
    """Column and row of an array, each odd one mirrored."""
    turn = {(0, 0): db.Trans.R0, (1, 0): db.Trans.M90, (0, 1): db.Trans.M0, (1, 1): db.Trans.R180}[column % 2, row % 2]
    return db.Trans(turn, nm(WIDTH) * (column + column % 2), nm(HEIGHT) * (row + row % 2))


def draw_tile(layout, cell, size=3):
    """A block of size x size mirrored cells with its own port labels, so DRC and LVS see every abutment."""
    tile = layout.create_cell("bitcell_tile")
    for column in range(size):
        for row in range(size):
            tile.insert(db.CellInstArray(cell.cell_index(), placement(column, row)))
    metal2, metal3 = layout.layer(*TEXT[2]), layout.layer(*TEXT[3])
    for column in range(size):
        for net, x in (("bl", BITLINE_X), ("blb", WIDTH - BITLINE_X)):
            point = placement(column, 0) * db.Point(nm(x), nm(HEIGHT / 2))
            tile.shapes(metal2).insert(db.Text(f"{net}{column}", db.Trans(point)))
    for row in range(size):
        tile.shapes(metal3).insert(db.Text(f"wl{row}", db.Trans(nm(WIDTH / 2), nm(HEIGHT * (row + 0.5)))))
    tile.shapes(metal2).insert(db.Text("vdd", db.Trans(nm(SUPPLY_X), nm(HEIGHT / 2))))
    tile.shapes(metal3).insert(db.Text("vss", db.Trans(nm(WIDTH / 2), nm(HEIGHT))))
    return tile


# CHECKS
def tile_errors():
    """Wires of different nets that touch or come closer than the layer's space in a 2 x 2 block of mirrored cells."""
    nets = {}
    for column in range(2):
        for row in range(2):
            mirror_x, mirror_y = column == 1, row == 1
            for entry in shapes():
                layer, net = entry[:2]
                if net is None or layer not in SPACE:
                    continue
                name = {"bl": f"bl{column}", "blb": f"blb{column}", "wl": f"wl{row}",
                        "q": f"q{column}{row}", "qb": f"qb{column}{row}"}.get(net, net)
                shape = box(entry)
                if mirror_x:
                    shape = db.Trans(db.Trans.M90, 2 * nm(WIDTH), 0) * shape
                if mirror_y:
                    shape = db.Trans(db.Trans.M0, 0, 2 * nm(HEIGHT)) * shape
                nets.setdefault(layer, {}).setdefault(name, db.Region()).insert(shape)
    errors = []
    for layer, found in nets.items():
        names = sorted(found)
        for i, first in enumerate(names):
            grown = found[first].merged().sized(nm(SPACE[layer]) - 1)
            for second in names[i + 1:]:
                clash = grown & found[second].merged()
                if not clash.is_empty():
                    centre = clash.bbox().center()
                    errors.append(f"{first} and {second} on {layer[0]}/{layer[1]} near ({centre.x / 1000:.3f}, {centre.y / 1000:.3f})")
    return errors


def render(gds, png, width=800, height=400):
    import os
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    tile = draw_tile(layout, cell)
    folder = ROOT / "build" / "gds"
    errors = tile_errors()
    if errors:
        # A GDS of an earlier run must not pass for this one.
        for top in (cell, tile):
            (folder / f"{top.name}.gds").unlink(missing_ok=True)
        sys.exit("bitcell: " + "\n".join(errors))
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "bitcell.gds"
    with tempfile.TemporaryDirectory(prefix="bitcell-") as scratch:
        for top in (cell, tile):
            options = db.SaveLayoutOptions()
            options.select_cell(top.cell_index())
            layout.write(str(Path(scratch) / f"{top.name}.gds"), options)
        for top in (cell, tile):
            shutil.move(str(Path(scratch) / f"{top.name}.gds"), folder / f"{top.name}.gds")
    print(f"bitcell: {WIDTH:.2f} x {HEIGHT:.2f} um (column pitch {WIDTH:.2f} um, row pitch {HEIGHT:.2f} um), {WIDTH * HEIGHT:.2f} um2")
    if argv[1:2] == ["--png"]:
        render(target, argv[2])


if __name__ == "__main__":
    main(sys.argv)
