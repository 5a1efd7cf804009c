import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)
UNRELATED = (63, 0)

FIGURE = re.compile(r"^(\w+) (=|>) ([\d.]+) \(limit ([\d.]+)\)")


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
        return self

    def tie(self, left, bottom):
        self.box(ACTIV, left, bottom, left + 1, bottom + 1)
        self.box(PSD, left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)
        return self.box(CONT, left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)

    def write(self, path):
        self.layout.write(str(path))
        return path


def run(path, *options):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=120)
    lines = done.stdout.strip().splitlines()
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = (match.group(2), float(match.group(3)))
    return done, lines, figures


def line_of(lines, name):
    return next(line for line in lines if line.startswith(name + " "))


# latch-up tie distance

def lu_layout(distance):
    # N+ strip from 1 um beside the tie out to the given distance
    return Drawing().tie(0, 0).box(ACTIV, 2, 0, 1 + distance, 1)


@pytest.mark.parametrize("distance, code", [(19.9, 0), (20.1, 1)])
def test_lu_b_at_the_limit(tmp_path, distance, code):
    done, lines, figures = run(lu_layout(distance).write(tmp_path / "lu.gds"))
    assert done.returncode == code, done.stdout + done.stderr
    assert figures["lu_b_um"] == ("=", pytest.approx(distance, abs=0.002))
    assert lines[-1].split(":")[0] == ("pass" if code == 0 else "fail")


def test_lu_b_every_part_of_a_long_strip(tmp_path):
    # the strip touches the tie's halo at one end and runs 30 um away
    path = Drawing().tie(0, 0).box(ACTIV, 1.5, 0, 31, 1).write(tmp_path / "strip.gds")
    done, lines, figures = run(path)
    assert done.returncode == 1
    assert figures["lu_b_um"][1] == pytest.approx(30.0, abs=0.002)


def test_lu_b_is_euclidean(tmp_path):
    # far corner of the N+ lies 9 um right of and 12 um above the tie's corner
    path = Drawing().tie(0, 0).box(ACTIV, 5, 5, 10, 13).write(tmp_path / "diagonal.gds")
    done, lines, figures = run(path)
    assert done.returncode == 0
    assert figures["lu_b_um"][1] == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(12, 25), (25, 12)])
def test_lu_b_takes_the_farthest(tmp_path, first, second):
    drawing = Drawing().tie(0, 0)
    drawing.box(ACTIV, 2, 0, 1 + first, 1)
    drawing.box(ACTIV, -second, 0, -1, 1)
    done, lines, figures = run(drawing.write(tmp_path / "two.gds"))
    assert done.returncode == 1
    assert figures["lu_b_um"][1] == pytest.approx(25.0, abs=0.002)


def test_lu_b_ignores_n_plus_in_nwell(tmp_path):
    drawing = lu_layout(10).box(ACTIV, 60, 0, 70, 1).box(NWELL, 59, -1, 71, 2)
    done, lines, figures = run(drawing.write(tmp_path / "well.gds"))
    assert done.returncode == 0
    assert figures["lu_b_um"][1] == pytest.approx(10.0, abs=0.002)


def test_lu_b_needs_a_contact_on_the_tie(tmp_path):
    drawing = Drawing()
    drawing.box(ACTIV, 0, 0, 1, 1).box(PSD, -0.2, -0.2, 1.2, 1.2).box(ACTIV, 2, 0, 6, 1)
    done, lines, figures = run(drawing.write(tmp_path / "bare.gds"))
    assert done.returncode == 1
    assert "no contacted substrate tie" in line_of(lines, "lu_b_um")


def test_lu_b_not_applicable_without_n_plus(tmp_path):
    path = Drawing().tie(0, 0).write(tmp_path / "tie.gds")
    done, lines, figures = run(path)
    assert done.returncode == 0
    assert "not applicable" in line_of(lines, "lu_b_um")
    assert "lu_b_um" not in figures


# wide-line spacing

def pair_layout(layer, width, length, space, run, neighbour_width=0.2):
    # a line of the given width and a narrow neighbour above it
    drawing = Drawing().box(layer, 0, 0, length, width)
    return drawing.box(layer, 0, width + space, run, width + space + neighbour_width)


@pytest.mark.parametrize("space, code", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_spacing(tmp_path, space, code):
    done, lines, figures = run(pair_layout(METALS[1], 1, 5, space, 5).write(tmp_path / "m1.gds"))
    assert done.returncode == code
    assert figures["space_metal1_wide_um"] == ("=", pytest.approx(space, abs=1e-6))
    assert "space_metal1_wide10_um not applicable" in line_of(lines, "space_metal1_wide10_um")


@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("space, code", [(0.23, 1), (0.25, 0)])
def test_upper_metal_wide_spacing(tmp_path, number, space, code):
    path = pair_layout(METALS[number], 1, 5, space, 5).write(tmp_path / f"m{number}.gds")
    done, lines, figures = run(path)
    assert done.returncode == code
    assert figures[f"space_metal{number}_wide_um"] == ("=", pytest.approx(space, abs=1e-6))


@pytest.mark.parametrize("number", [1, 3])
@pytest.mark.parametrize("space, code", [(0.59, 1), (0.61, 0)])
def test_ten_micron_spacing(tmp_path, number, space, code):
    path = pair_layout(METALS[number], 12, 20, space, 15).write(tmp_path / "wide10.gds")
    done, lines, figures = run(path)
    assert done.returncode == code
    assert figures[f"space_metal{number}_wide10_um"] == ("=", pytest.approx(space, abs=1e-6))
    assert figures[f"space_metal{number}_wide_um"][0] == ">"


@pytest.mark.parametrize("space, code", [(4.9, 1), (5.1, 0)])
def test_topmetal2_spacing(tmp_path, space, code):
    path = pair_layout(TOPMETAL2, 6, 60, space, 60, neighbour_width=2).write(tmp_path / "tm2.gds")
    done, lines, figures = run(path)
    assert done.returncode == code
    assert figures["space_topmetal2_wide_um"] == ("=", pytest.approx(space, abs=1e-6))


@pytest.mark.parametrize("layer, width, length, space, run_threshold, name", [
    (METALS[1], 1, 5, 0.21, 1, "space_metal1_wide_um"),
    (METALS[2], 1, 5, 0.23, 1, "space_metal2_wide_um"),
    (METALS[1], 12, 20, 0.5, 10, "space_metal1_wide10_um"),
    (TOPMETAL2, 6, 60, 4, 50, "space_topmetal2_wide_um"),
])
@pytest.mark.parametrize("margin, code", [(-0.01, 0), (0.01, 1)])
def test_parallel_run_threshold(tmp_path, layer, width, length, space, run_threshold, name, margin,
                                code):
    run_um = run_threshold * (1 + margin)
    path = pair_layout(layer, width, length, space, run_um, neighbour_width=2).write(tmp_path / "run.gds")
    done, lines, figures = run(path)
    assert done.returncode == code, done.stdout
    if code:
        assert figures[name] == ("=", pytest.approx(space, abs=1e-6))
    else:
        assert figures[name][0] == ">"


@pytest.mark.parametrize("layer, threshold, space, name", [
    (METALS[1], 0.3, 0.21, "space_metal1_wide_um"),
    (METALS[4], 0.39, 0.23, "space_metal4_wide_um"),
    (METALS[2], 10, 0.5, "space_metal2_wide10_um"),
    (TOPMETAL2, 5, 4, "space_topmetal2_wide_um"),
])
@pytest.mark.parametrize("margin, code", [(-0.01, 0), (0.01, 1)])
def test_width_threshold(tmp_path, layer, threshold, space, name, margin, code):
    width = round(threshold + margin, 3)
    path = pair_layout(layer, width, 60, space, 60).write(tmp_path / "width.gds")
    done, lines, figures = run(path)
    assert done.returncode == code, done.stdout
    if code:
        assert figures[name] == ("=", pytest.approx(space, abs=1e-6))
    else:
        assert "not applicable" in line_of(lines, name)


def test_exact_thresholds_pass(tmp_path):
    # a line of exactly 0.3 um is not wide, a run of exactly 1 um is not counted,
    # and a space or a distance equal to its limit meets it
    layer = METALS[1]
    drawing = Drawing().box(layer, 0, 0, 5, 0.3).box(layer, 0, 0.51, 5, 0.71)
    done, lines, figures = run(drawing.write(tmp_path / "width.gds"))
    assert "not applicable" in line_of(lines, "space_metal1_wide_um")

    done, lines, figures = run(pair_layout(layer, 1, 5, 0.21, 1).write(tmp_path / "run.gds"))
    assert done.returncode == 0
    assert figures["space_metal1_wide_um"][0] == ">"

    done, lines, figures = run(pair_layout(layer, 1, 5, 0.22, 5).write(tmp_path / "space.gds"))
    assert done.returncode == 0
    assert figures["space_metal1_wide_um"] == ("=", pytest.approx(0.22, abs=1e-6))

    done, lines, figures = run(lu_layout(20).write(tmp_path / "lu.gds"))
    assert done.returncode == 0
    assert figures["lu_b_um"] == ("=", pytest.approx(20.0, abs=1e-6))


@pytest.mark.parametrize("below, above", [(0.21, 0.23), (0.23, 0.21)])
def test_spacing_takes_the_closest(tmp_path, below, above):
    layer = METALS[1]
    drawing = Drawing().box(layer, 0, 0, 5, 1)
    drawing.box(layer, 0, 1 + above, 5, 1.2 + above)
    drawing.box(layer, 0, -below - 0.2, 5, -below)
    done, lines, figures = run(drawing.write(tmp_path / "both.gds"))
    assert done.returncode == 1
    assert figures["space_metal1_wide_um"][1] == pytest.approx(0.21, abs=1e-6)


def test_notch_inside_one_polygon(tmp_path):
    # a narrow arm folds back along its own wide line
    layer = METALS[1]
    drawing = Drawing().box(layer, 0, 0, 5, 1)
    drawing.box(layer, 5, 0, 5.2, 1.41).box(layer, 0, 1.21, 5.2, 1.41)
    done, lines, figures = run(drawing.write(tmp_path / "notch.gds"))
    assert done.returncode == 1
    assert figures["space_metal1_wide_um"][1] == pytest.approx(0.21, abs=1e-6)


def test_taper_and_stub_are_not_spaces(tmp_path):
    layer = METALS[1]
    drawing = Drawing().box(layer, 0, 0, 5, 1)
    drawing.box(layer, 5, 0.4, 10, 0.6).box(layer, 2, 1, 2.2, 4)
    done, lines, figures = run(drawing.write(tmp_path / "taper.gds"))
    assert done.returncode == 0
    assert figures["space_metal1_wide_um"][0] == ">"


def test_topmetal2_under_inductor_marker(tmp_path):
    drawing = pair_layout(TOPMETAL2, 6, 60, 4.9, 60, neighbour_width=2).box(IND, -1, -1, 61, 15)
    done, lines, figures = run(drawing.write(tmp_path / "ind.gds"))
    assert done.returncode == 0
    assert "not applicable" in line_of(lines, "space_topmetal2_wide_um")


# a whole clean layout and what it prints

def clean_layout():
    drawing = lu_layout(15)
    drawing.box(ACTIV, 40, 0, 50, 1).box(NWELL, 39, -1, 51, 2)
    for number, layer in METALS.items():
        bottom = 5 * number
        drawing.box(layer, 0, bottom, 30, bottom + 12)
        drawing.box(layer, 0, bottom + 12.7, 30, bottom + 12.9)
    drawing.box(TOPMETAL2, 0, 60, 60, 66).box(TOPMETAL2, 0, 71.5, 60, 73.5)
    return drawing


def test_clean_layout_passes(tmp_path):
    done, lines, figures = run(clean_layout().write(tmp_path / "clean.gds"))
    assert done.returncode == 0, done.stdout + done.stderr
    assert lines[-1] == "pass"
    assert len(lines) == 13
    assert figures["lu_b_um"][1] == pytest.approx(15.0, abs=0.002)
    assert figures["space_topmetal2_wide_um"] == ("=", pytest.approx(5.5, abs=1e-6))
    for number in METALS:
        assert figures[f"space_metal{number}_wide_um"] == (">", pytest.approx(0.44 if number == 1 else 0.48))
        assert figures[f"space_metal{number}_wide10_um"] == ("=", pytest.approx(0.7, abs=1e-6))


def test_line_format(tmp_path):
    path = pair_layout(METALS[2], 1, 5, 0.31, 5).write(tmp_path / "format.gds")
    done, lines, figures = run(path)
    assert line_of(lines, "space_metal2_wide_um").startswith("space_metal2_wide_um = 0.310 (limit 0.24)")
    assert line_of(lines, "space_topmetal2_wide_um") == (
        "space_topmetal2_wide_um not applicable: no TopMetal2 shapes (limit 5)")


def test_violation_in_a_subcell_is_found(tmp_path):
    drawing = pair_layout(METALS[1], 1, 5, 0.3, 5)
    child = drawing.layout.create_cell("leaf")
    child.shapes(drawing.layout.layer(*METALS[1])).insert(db.DBox(0, 0, 5, 0.2))
    drawing.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, -0.41)))
    done, lines, figures = run(drawing.write(tmp_path / "hierarchy.gds"))
    assert done.returncode == 1
    assert figures["space_metal1_wide_um"][1] == pytest.approx(0.21, abs=1e-6)


# inputs that must never pass

def test_missing_file_fails(tmp_path):
    done, lines, figures = run(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "no such file" in done.stderr
    assert "pass" not in lines


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 40)
    done, lines, figures = run(path)
    assert done.returncode == 2
    assert "cannot read" in done.stderr


def test_truncated_file_fails(tmp_path):
    whole = clean_layout().write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    done, lines, figures = run(path)
    assert done.returncode == 2
    assert "pass" not in lines


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    done, lines, figures = run(path)
    assert done.returncode == 2
    assert "no top cell" in done.stderr


def test_layout_without_needed_layers_fails(tmp_path):
    path = Drawing().box(UNRELATED, 0, 0, 5, 5).box(CONT, 0, 0, 1, 1).write(tmp_path / "other.gds")
    done, lines, figures = run(path)
    assert done.returncode == 2
    assert "no shapes on any of" in done.stderr


def test_several_top_cells_need_a_name(tmp_path):
    drawing = pair_layout(METALS[1], 1, 5, 0.21, 5)
    other = drawing.layout.create_cell("spare")
    other.shapes(drawing.layout.layer(*METALS[1])).insert(db.DBox(0, 0, 1, 1))
    path = drawing.write(tmp_path / "two_tops.gds")
    done, lines, figures = run(path)
    assert done.returncode == 2
    assert "several top cells" in done.stderr
    done, lines, figures = run(path, "--cell", "core")
    assert done.returncode == 1
    assert figures["space_metal1_wide_um"][1] == pytest.approx(0.21, abs=1e-6)
