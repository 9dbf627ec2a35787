import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
METAL1, METAL2, METAL3, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)


def write(path, shapes):
    """shapes: (layer, x1, y1, x2, y2) in um, drawn into one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, x, y, x + 0.36, y + 0.36), (PSD, x - 0.03, y - 0.03, x + 0.39, y + 0.39),
            (CONT, x + 0.1, y + 0.1, x + 0.26, y + 0.26)]


def lines(layer, wide, narrow, space, run, wide_first=True):
    """A wide and a narrow line side by side over a parallel run."""
    if wide_first:
        return [(layer, 0, 0, wide, run), (layer, wide + space, 0, wide + space + narrow, run)]
    return [(layer, 0, 0, narrow, run), (layer, narrow + space, 0, narrow + space + wide, run)]


def found(path):
    return rules.check(path)[0]


# LU.B
@pytest.mark.parametrize("gap, fails", [(19.9, False), (20.1, True)])
def test_tie_reach_at_the_limit(tmp_path, gap, fails):
    # The far edge of the N+ strip lies gap from the tie, level with it.
    case = write(tmp_path / "lu.gds", [(ACTIV, 0, 0.3, 0.2, 0.66)] + tie(gap, 0.3))
    assert bool(found(case)) == fails


def test_every_part_of_a_long_active_counts(tmp_path):
    case = write(tmp_path / "long.gds", [(ACTIV, 0, 0, 30, 1)] + tie(-1, 0.3))
    violations = found(case)
    assert len(violations) == 1
    assert "LU.b" in violations[0] and "(19." in violations[0]


def test_active_in_nwell_and_uncontacted_tie(tmp_path):
    in_well = write(tmp_path / "well.gds", [(ACTIV, 0, 0, 1, 1), (NWELL, -1, -1, 2, 2)])
    assert found(in_well) == []
    bare = write(tmp_path / "bare.gds", [(ACTIV, 0, 0, 1, 1), (ACTIV, 5, 0, 5.36, 0.36), (PSD, 4.9, -0.1, 5.5, 0.5)])
    assert found(bare)


# WIDE-METAL SPACING
@pytest.mark.parametrize("layer, wide, space, run, fails", [
    (METAL1, 0.31, 0.21, 1.5, True),
    (METAL1, 0.31, 0.23, 1.5, False),
    (METAL1, 0.31, 0.21, 0.9, False),
    (METAL1, 0.30, 0.19, 1.5, False),
    (METAL2, 0.40, 0.23, 2.0, True),
    (METAL2, 0.40, 0.25, 2.0, False),
    (METAL5, 0.40, 0.23, 2.0, True),
    (METAL3, 0.39, 0.22, 2.0, False),
    (METAL3, 10.5, 0.55, 11.0, True),
    (METAL3, 10.5, 0.65, 11.0, False),
    (METAL3, 10.5, 0.55, 9.0, False),
    (METAL1, 10.5, 0.55, 11.0, True),
    (TOPMETAL2, 5.5, 4.9, 55.0, True),
    (TOPMETAL2, 5.5, 5.1, 55.0, False),
    (TOPMETAL2, 5.5, 4.9, 45.0, False),
])
def test_wide_spacing_limits(tmp_path, layer, wide, space, run, fails):
    narrow = 0.2 if layer != TOPMETAL2 else 2.0
    for wide_first in (True, False):
        case = write(tmp_path / "metal.gds", lines(layer, wide, narrow, space, run, wide_first))
        assert bool(found(case)) == fails, (layer, wide, space, run, wide_first)


def test_reported_space(tmp_path):
    case = write(tmp_path / "space.gds", lines(METAL2, 0.5, 0.2, 0.214, 3.0))
    violations = found(case)
    assert len(violations) == 1
    assert "0.214 um" in violations[0] and "0.24 um needed" in violations[0]


def test_two_spaces_both_reported(tmp_path):
    shapes = [(METAL2, 0, 0, 0.5, 3), (METAL2, 0.72, 0, 0.92, 3), (METAL2, -0.43, 0, -0.23, 3)]
    violations = found(write(tmp_path / "two.gds", shapes))
    assert sorted(text.split(" um")[0].split(": ")[1] for text in violations) == ["0.220", "0.230"]


# FILES
def run(*paths):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, paths)],
                          capture_output=True, text=True)


def test_exit_codes(tmp_path):
    clean = write(tmp_path / "clean.gds", lines(METAL2, 0.4, 0.2, 0.3, 2.0))
    dirty = write(tmp_path / "dirty.gds", lines(METAL2, 0.4, 0.2, 0.22, 2.0))
    assert run(clean).returncode == 0
    assert run(dirty).returncode == 1
    assert run(clean, dirty).returncode == 1


def test_unreadable_files_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert run(tmp_path / "missing.gds").returncode == 2
    assert run(garbled).returncode == 2
    assert run().returncode == 2
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    assert run(empty).returncode == 2
