import pathlib
import subprocess
import sys

import gdstk
import pytest

import rules

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "rules.py"

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def box(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def tie(x0, y0):
    """A 2 um square substrate tie with one contact."""
    return [box(ACTIV, x0, y0, x0 + 2, y0 + 2), box(PSD, x0 - 0.2, y0 - 0.2, x0 + 2.2, y0 + 2.2),
            box(CONT, x0 + 0.92, y0 + 0.92, x0 + 1.08, y0 + 1.08)]


def write(tmp_path, shapes, name="top", sub=None):
    """A GDS whose top cell holds shapes; sub=(shapes, origin) puts more in a placed subcell."""
    library = gdstk.Library()
    cell = library.new_cell(name)
    cell.add(*shapes)
    if sub:
        inner = library.new_cell("inner")
        inner.add(*sub[0])
        cell.add(gdstk.Reference(inner, sub[1]))
    path = tmp_path / "layout.gds"
    library.write_gds(path)
    return path


def run(path, capsys, *extra):
    code = rules.main([str(path), *extra])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, out


def lines(layer, width, space, run_length, other=None):
    """A wide line and a neighbour of width other (default: the same) beside it."""
    other = width if other is None else other
    return [box(layer, 0, 0, width, run_length),
            box(layer, width + space, 0, width + space + other, run_length)]


# LU.b

def test_nplus_30_um_from_tie_is_a_violation(tmp_path, capsys):
    # N+ square from 32 to 33 um; the tie ends at 2 um: its far side is 31 um away
    path = write(tmp_path, tie(0, 0) + [box(ACTIV, 32, 0.5, 33, 1.5)])
    code, figures, out = run(path, capsys)
    assert code == 0
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_max_distance_um"] == pytest.approx(31.0, abs=0.005)
    assert "LU.b violation: N+ at (33.000," in out


def test_nplus_within_20_um_passes(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + [box(ACTIV, 17, 0.5, 18, 1.5)])
    code, figures, _ = run(path, capsys)
    assert code == 0
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_substrate_ties"] == 1
    assert figures["lu_b_max_distance_um"] == pytest.approx(16.0, abs=0.005)


def test_far_end_of_long_nplus_is_a_violation(tmp_path, capsys):
    # one N+ strip from 5 to 40 um: its part beyond 22 um is out of reach
    path = write(tmp_path, tie(0, 0) + [box(ACTIV, 5, 0.5, 40, 1.5)])
    _, figures, _ = run(path, capsys)
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_max_distance_um"] == pytest.approx(38.0, abs=0.005)


def test_nplus_in_nwell_is_not_checked(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + [box(ACTIV, 40, 0, 41, 1), box(NWELL, 38, -2, 43, 3)])
    _, figures, _ = run(path, capsys)
    assert figures["lu_b_nplus_areas"] == 0
    assert figures["lu_b_violations"] == 0


def test_psd_activ_without_contact_or_in_nwell_is_no_tie(tmp_path, capsys):
    uncontacted = tie(0, 0)[:2]
    in_nwell = tie(20, 0) + [box(NWELL, 19, -1, 23, 3)]
    path = write(tmp_path, uncontacted + in_nwell + [box(ACTIV, 10, 0.5, 11, 1.5)])
    _, figures, _ = run(path, capsys)
    assert figures["lu_b_substrate_ties"] == 0
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_max_distance_um"] == float("inf")


def test_violation_in_a_placed_subcell_is_found(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0), sub=([box(ACTIV, 0, 0, 1, 1)], (32, 0.5)))
    code, figures, out = run(path, capsys, "--top", "top")
    assert code == 0
    assert figures["lu_b_violations"] == 1
    assert "(33.000," in out


# Wide-metal spacing

@pytest.mark.parametrize("layer, width, space, rule", [
    (METAL1, 1.0, 0.2, "M1.e"),       # wider than 0.3 um, 0.22 um needed
    (METAL3, 0.5, 0.22, "M3.e"),      # wider than 0.39 um, 0.24 um needed
    (METAL2, 12.0, 0.4, "M2.f"),      # wider than 10 um over 15 um, 0.6 um needed
    (TOPMETAL2, 6.0, 4.0, "TM2.bR"),  # wider than 5 um over 60 um, 5 um needed
])
def test_wide_line_too_close_is_a_violation(tmp_path, capsys, layer, width, space, rule):
    run_length = 60.0 if layer == TOPMETAL2 else 15.0
    path = write(tmp_path, lines(layer, width, space, run_length))
    code, figures, out = run(path, capsys)
    assert code == 0
    assert figures["wide_space_violations"] == 1
    assert f"{rule} violation:" in out
    assert f"space {space:.3f} um, width {width:.3f} um, run {run_length:.3f} um" in out


@pytest.mark.parametrize("layer, width, space", [
    (METAL1, 1.0, 0.22),
    (METAL3, 0.5, 0.24),
    (METAL2, 12.0, 0.6),
    (TOPMETAL2, 6.0, 5.0),
])
def test_wide_line_at_legal_space_passes(tmp_path, capsys, layer, width, space):
    run_length = 60.0 if layer == TOPMETAL2 else 15.0
    path = write(tmp_path, lines(layer, width, space, run_length))
    code, figures, _ = run(path, capsys)
    assert code == 0
    assert figures["wide_space_wide_parts"] >= 2
    assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("layer, width, space, run_length", [
    (METAL1, 1.0, 0.2, 0.9),          # run not above 1 um
    (METAL2, 12.0, 0.4, 8.0),         # run not above 10 um, and 0.4 um meets 0.24 um
    (TOPMETAL2, 6.0, 4.0, 40.0),      # run not above 50 um
])
def test_short_run_is_not_covered(tmp_path, capsys, layer, width, space, run_length):
    path = write(tmp_path, lines(layer, width, space, run_length))
    _, figures, _ = run(path, capsys)
    assert figures["wide_space_violations"] == 0


def test_lines_of_exactly_the_width_are_not_wide(tmp_path, capsys):
    path = write(tmp_path, lines(METAL1, 0.3, 0.2, 15.0))
    _, figures, _ = run(path, capsys)
    assert figures["wide_space_wide_parts"] == 0
    assert figures["wide_space_violations"] == 0


def test_narrow_neighbour_of_a_wide_line_is_a_violation(tmp_path, capsys):
    path = write(tmp_path, lines(METAL1, 1.0, 0.2, 5.0, other=0.16))
    _, figures, out = run(path, capsys)
    assert figures["wide_space_violations"] == 1
    assert "width 1.000 um" in out


def test_metal_in_the_gap_shortens_the_run(tmp_path, capsys):
    # a crossing bar at the middle of a 10 um run leaves two open stretches of 4.9 um
    shapes = lines(METAL2, 12.0, 0.4, 10.0) + [box(METAL2, 0, 4.9, 24.4, 5.1)]
    _, figures, _ = run(write(tmp_path, shapes), capsys)
    assert figures["wide_space_violations"] == 0


def test_notch_of_one_polygon_is_measured(tmp_path, capsys):
    # a U of Metal1 whose 1 um arms are 0.2 um apart over 5 um
    shapes = [box(METAL1, 0, 0, 2.2, 1), box(METAL1, 0, 1, 1, 6), box(METAL1, 1.2, 1, 2.2, 6)]
    _, figures, out = run(write(tmp_path, shapes), capsys)
    assert figures["wide_space_violations"] == 1
    assert "space 0.200 um" in out and "run 5.000 um" in out


def test_gap_inside_a_hole_is_measured(tmp_path, capsys):
    # a 0.3 um slot 15 um long in a Metal2 plate with arms of 15 um: M2.f wants 0.6 um
    plate = gdstk.boolean(box(METAL2, 10, 0, 40, 30), box(METAL2, 25, 5, 25.3, 20), "not",
                          layer=METAL2[0], datatype=METAL2[1])
    _, figures, out = run(write(tmp_path, plate), capsys)
    assert figures["wide_space_violations"] == 1
    assert "M2.f violation" in out and "space 0.300 um" in out and "run 15.000 um" in out


def test_parallel_45_degree_lines_are_measured(tmp_path, capsys):
    # two 1 um Metal3 paths at 45 degrees, 0.13 um apart across their length
    paths = [gdstk.FlexPath([(40, 0), (50, 10)], 1.0, layer=METAL3[0], datatype=METAL3[1]),
             gdstk.FlexPath([(40.8, -0.8), (50.8, 9.2)], 1.0, layer=METAL3[0], datatype=METAL3[1])]
    _, figures, out = run(write(tmp_path, paths), capsys)
    assert figures["wide_space_skew_edges"] == 8     # all four sides of each path
    assert figures["wide_space_violations"] == 1
    assert "M3.e violation" in out and "space 0.130 um" in out


def test_topmetal2_under_ind_is_not_wide(tmp_path, capsys):
    shapes = lines(TOPMETAL2, 6.0, 4.0, 60.0) + [box((27, 0), -1, -1, 17, 61)]
    _, figures, _ = run(write(tmp_path, shapes), capsys)
    assert figures["wide_space_wide_parts"] == 0
    assert figures["wide_space_violations"] == 0


# Failures to measure

def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "nothing.gds")]) == 2


def test_unreadable_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n")
    assert rules.main([str(path)]) == 2


def test_unknown_top_cell_fails(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0))
    assert rules.main([str(path), "--top", "nothing"]) == 2


def test_library_without_cells_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(path)
    assert rules.main([str(path)]) == 2


def test_two_top_cells_without_top_fails(tmp_path, capsys):
    library = gdstk.Library()
    library.new_cell("one").add(*tie(0, 0))
    library.new_cell("two").add(*tie(0, 0))
    library.write_gds(tmp_path / "two.gds")
    assert rules.main([str(tmp_path / "two.gds")]) == 2
    assert rules.main([str(tmp_path / "two.gds"), "--top", "two"]) == 0


def test_command_exit_codes(tmp_path):
    layout = write(tmp_path, tie(0, 0) + [box(ACTIV, 32, 0.5, 33, 1.5)])
    ran = subprocess.run([sys.executable, str(SCRIPT), str(layout)], capture_output=True, text=True)
    assert ran.returncode == 0
    assert "lu_b_violations = 1" in ran.stdout
    ran = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "nothing.gds")],
                         capture_output=True, text=True)
    assert ran.returncode == 2
    assert "no such file" in ran.stderr


# the gate of make rules

def test_gate_fails_on_a_violation(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + [box(ACTIV, 32, 0.5, 33, 1.5)])
    code, figures, _ = run(path, capsys, "--gate")
    assert code == 1
    assert figures["lu_b_violations"] == 1


def test_gate_passes_a_clean_layout(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + [box(ACTIV, 10, 0.5, 11, 1.5)])
    code, figures, _ = run(path, capsys, "--gate")
    assert code == 0
    assert figures["lu_b_violations"] == 0
