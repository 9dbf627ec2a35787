import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS (GDS number, datatype) of the SG13G2 layer table
ACTIV, PSD, NSD_BLOCK, NWELL, CONT = (1, 0), (14, 0), (7, 21), (31, 0), (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# RULES (um)
TIE_REACH = 20.0
# (layers, wider than, parallel run above, least space)
WIDE_SPACING = [
    (["Metal1"], 0.30, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]
CIRCLE_SIDES = 64   # inscribed polygon for the tie reach, so it errs short of 20 um, never past it


class LayoutError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not readable as a layout ({str(error).splitlines()[0]})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, one is needed")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(value, layout):
    return int(round(value / layout.dbu))


def tie_reach(layout, cell, counts):
    """N+ active outside NWell that lies more than 20 um from every contacted p+ active outside NWell."""
    active, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    n_plus = active - psd - region(layout, cell, NSD_BLOCK) - nwell
    ties = (active & psd - nwell).interacting(region(layout, cell, CONT))
    counts["N+ areas"], counts["ties"] = n_plus.count(), ties.count()
    if n_plus.is_empty():
        return []
    radius = um(TIE_REACH, layout)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(db.Region(tie).minkowski_sum(circle))
    far = n_plus - reach.merged()
    return [f"LU.b: N+ at {box_text(part.bbox(), layout)} lies more than {TIE_REACH:g} um from a substrate tie"
            for part in far.each()]


def wide_spacing(layout, cell, counts):
    """Spaces beside wide lines that are below the rule over a long enough parallel run."""
    found = []
    counts["wide lines"] = 0
    for names, width, run, space in WIDE_SPACING:
        for name in names:
            metal = region(layout, cell, METALS[name])
            if metal.is_empty():
                continue
            half = um(width, layout) // 2
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            counts["wide lines"] += wide.count()
            pairs = metal.separation_check(wide, um(space, layout), False, db.Metrics.Euclidian, None,
                                           um(run, layout) + 1, None)
            for pair in pairs.each():
                distance = pair.distance() * layout.dbu
                if distance > 0:
                    found.append(f"{name}: {distance:.3f} um beside a line wider than {width:g} um "
                                 f"at {box_text(pair.bbox(), layout)}, at least {space:g} um needed")
    return found


def box_text(box, layout):
    return f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}; {box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f})"


def check(path):
    """The violations in one layout, and how many shapes each rule looked at."""
    layout, cell = load(path)
    counts = {}
    return tie_reach(layout, cell, counts) + wide_spacing(layout, cell, counts), counts


def main(paths):
    if not paths:
        print("usage: rules.py LAYOUT.gds ...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            found, counts = check(path)
        except LayoutError as error:
            print(f"ERROR {error}")
            status = 2
            continue
        for line in found:
            print(f"{path}: {line}")
        seen = ", ".join(f"{number} {what}" for what, number in counts.items())
        print(f"{'FAIL' if found else 'PASS'} {path}: {len(found)} violations of LU.b and the wide-metal spacing ({seen})")
        status = max(status, 1 if found else 0)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
