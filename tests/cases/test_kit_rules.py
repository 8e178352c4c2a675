# ----------------------------------------------------------------------------
# test_kit_rules.py    known-count layouts for the kit-rule script
# ----------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "layout" / "kit_rules.py"
spec = importlib.util.spec_from_file_location("kit_rules", SCRIPT)
kit_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_rules)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, TOPMETAL2 = (8, 0), (134, 0)


def write(folder, shapes, name="block.gds"):
    """shapes: (layer, x1, y1, x2, y2) in um, written in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    for layer, *corners in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    path = folder / name
    layout.write(str(path))
    return path


def counts(path):
    layout, cell = kit_rules.read(path)
    return kit_rules.lu_b(layout, cell), kit_rules.wide_space(layout, cell)


def mirrored(shapes, side):
    """The shapes as given (side 1) or mirrored about x = 0 and in reverse order."""
    if side == 1:
        return shapes
    return [(layer, -x2, y1, -x1, y2) for layer, x1, y1, x2, y2 in reversed(shapes)]


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def tie_and_n_plus(far, length=1.0):
    """A 1 um tie, then an N+ area whose far edge lies far um from the tie."""
    return [(ACTIV, 0, 0, 1, 1), (PSD, -0.03, -0.03, 1.03, 1.03), (ACTIV, 1 + far - length, 0, 1 + far, 1)]


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("far, expected", [(19.9, 0), (20.1, 1)])
def test_lu_b_at_the_reach(tmp_path, side, far, expected):
    assert counts(write(tmp_path, mirrored(tie_and_n_plus(far), side)))[0] == expected


@pytest.mark.parametrize("side", [1, -1])
def test_lu_b_counts_the_far_part_of_a_long_area(tmp_path, side):
    assert counts(write(tmp_path, mirrored(tie_and_n_plus(30.0, length=25.0), side)))[0] == 1


def test_lu_b_reach_is_round(tmp_path):
    corner = 20.0 / 2 ** 0.5
    near = [(ACTIV, 0, 0, 1, 1), (PSD, -0.03, -0.03, 1.03, 1.03), (ACTIV, 1, 1, 1 + corner - 0.1, 1 + corner - 0.1)]
    far = near[:2] + [(ACTIV, 1, 1, 1 + corner + 0.1, 1 + corner + 0.1)]
    assert (counts(write(tmp_path, near, "near.gds"))[0], counts(write(tmp_path, far, "far.gds"))[0]) == (0, 1)


def test_lu_b_ignores_n_plus_in_an_nwell(tmp_path):
    shapes = tie_and_n_plus(31.0) + [(NWELL, 29, -1, 33, 2)]
    assert counts(write(tmp_path, shapes))[0] == 0


def test_lu_b_tie_in_an_nwell_is_no_tie(tmp_path):
    shapes = tie_and_n_plus(5.0) + [(NWELL, -1, -1, 2, 2)]
    assert counts(write(tmp_path, shapes))[0] == 1


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def wide_and_narrow(layer, width, gap, length, neighbour=0.2, run=None):
    return [(layer, 0, 0, width, length), (layer, width + gap, 0, width + gap + neighbour, run or length)]


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("layer, width, gap, length, expected", [
    (METAL1,    0.50, 0.21,  5.0, 1),
    (METAL1,    0.50, 0.23,  5.0, 0),
    (METAL1,   11.00, 0.59, 12.0, 1),
    (METAL1,   11.00, 0.61, 12.0, 0),
    ((10, 0),   0.50, 0.23,  5.0, 1),
    ((30, 0),   0.50, 0.25,  5.0, 0),
    ((50, 0),  11.00, 0.59, 12.0, 1),
    ((67, 0),   0.50, 0.23,  5.0, 1),
    ((67, 0),   0.50, 0.25,  5.0, 0),
    (TOPMETAL2, 6.00, 4.90, 60.0, 1),
    (TOPMETAL2, 6.00, 5.10, 60.0, 0),
])
def test_wide_space_at_the_limit(tmp_path, side, layer, width, gap, length, expected):
    shapes = wide_and_narrow(layer, width, gap, length, neighbour=2.0 if layer == TOPMETAL2 else 0.2)
    assert counts(write(tmp_path, mirrored(shapes, side)))[1] == expected


@pytest.mark.parametrize("width, run, expected", [(0.30, 5.0, 0), (0.32, 5.0, 1), (0.50, 0.9, 0), (0.50, 1.1, 1)])
def test_wide_space_needs_width_and_run(tmp_path, width, run, expected):
    shapes = wide_and_narrow(METAL1, width, 0.20, 5.0, run=run)
    assert counts(write(tmp_path, shapes))[1] == expected


def test_wide_space_counts_two_wide_lines_once(tmp_path):
    shapes = [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.7, 0, 1.2, 5)]
    assert counts(write(tmp_path, shapes))[1] == 1


def test_wide_space_ignores_the_line_itself(tmp_path):
    assert counts(write(tmp_path, [(METAL1, 0, 0, 12, 12), (TOPMETAL2, 0, 0, 60, 60)]))[1] == 0


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def test_command_prints_a_pair_per_block(tmp_path):
    clean = write(tmp_path, tie_and_n_plus(19.9), "osc_core.gds")
    faulty = write(tmp_path, tie_and_n_plus(20.1) + wide_and_narrow(METAL1, 0.5, 0.21, 5.0), "osc_cap_bank.gds")
    result = run(clean, faulty)
    assert result.returncode == 0
    assert result.stdout.split("\n") == ["lu_b_core = 0", "wide_space_core = 0", "lu_b_cap_bank = 1", "wide_space_cap_bank = 1", ""]


def test_command_fails_on_a_missing_layout(tmp_path):
    result = run(write(tmp_path, tie_and_n_plus(1.0)), tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "absent.gds: no such layout" in result.stderr


def test_command_fails_on_a_garbled_layout(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    result = run(garbled)
    assert result.returncode != 0
    assert "garbled.gds: unreadable layout" in result.stderr
    assert " = " not in result.stdout


def test_command_fails_on_an_empty_layout(tmp_path):
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    result = run(empty)
    assert result.returncode != 0
    assert "0 top cells" in result.stderr
