import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
TOPMETAL2 = (134, 0)
METAL = {f"Metal{number}": rules.METALS[f"Metal{number}"] for number in range(1, 6)}


def write_gds(path, shapes, top="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (layer, datatype), (left, bottom, right, top_edge) in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def measure(tmp_path, shapes, capsys):
    gds = write_gds(tmp_path / "case.gds", shapes)
    code = rules.main([str(gds), "core"])
    lines = capsys.readouterr().out.splitlines()
    return code, lines


def line_for(lines, rule, layer=""):
    found = [line for line in lines if line.split()[0] == rule and layer in line]
    assert len(found) == 1, lines
    return found[0]


# substrate tie at the origin, 1 um square

TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]


def test_tie_reach_passes_at_twenty(tmp_path, capsys):
    code, lines = measure(tmp_path, TIE + [(ACTIV, (3, 0, 21, 1))], capsys)
    assert code == 0
    assert "0 violations" in line_for(lines, "LU.b")


def test_tie_reach_fails_for_the_far_end_of_a_strip(tmp_path, capsys):
    # the strip starts near the tie, only its far end lies 20.1 um away
    code, lines = measure(tmp_path, TIE + [(ACTIV, (3, 0, 21.1, 1))], capsys)
    assert code == 1
    assert "1 violation, worst 20.10 um" in line_for(lines, "LU.b")


def test_tie_reach_is_euclidean(tmp_path, capsys):
    # the far corner lies 15 um off the tie in x and in y, so 21.21 um away
    code, lines = measure(tmp_path, TIE + [(ACTIV, (15.5, 15.5, 16, 16))], capsys)
    assert code == 1
    assert "worst 21.21 um" in line_for(lines, "LU.b")

    code, lines = measure(tmp_path, TIE + [(ACTIV, (14.5, 14.5, 15, 15))], capsys)
    assert code == 0
    assert "0 violations" in line_for(lines, "LU.b")


def test_tie_reach_ignores_nwell_taps(tmp_path, capsys):
    shapes = TIE + [(ACTIV, (3, 0, 4, 1)), (ACTIV, (50, 0, 51, 1)), (NWELL, (49, -1, 52, 2))]
    code, lines = measure(tmp_path, shapes, capsys)
    assert code == 0
    assert "0 violations" in line_for(lines, "LU.b")


def test_p_plus_inside_nwell_is_no_tie(tmp_path, capsys):
    shapes = [
        (ACTIV, (0, 0, 1, 1)),
        (PSD, (-0.2, -0.2, 1.2, 1.2)),
        (NWELL, (-1, -1, 2, 2)),
        (ACTIV, (4, 0, 5, 1)),
    ]
    code, lines = measure(tmp_path, shapes, capsys)
    assert code == 1
    assert "no substrate tie at all" in line_for(lines, "LU.b")


def test_tie_reach_reads_placed_cells(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    tile = layout.create_cell("tile")
    tile.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    for layer, box in TIE:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    rotated = db.DTrans(db.DTrans.R90, db.DVector(1, 0))
    top.insert(db.DCellInstArray(tile.cell_index(), rotated, db.DVector(0, 5.05), db.DVector(1, 0), 5, 1))
    layout.write(str(tmp_path / "case.gds"))

    # the fifth tile spans y = 20.2 to 21.2 above the tie
    assert rules.main([str(tmp_path / "case.gds"), "core"]) == 1
    assert "1 violation, worst 20.20 um" in line_for(capsys.readouterr().out.splitlines(), "LU.b")


def test_no_n_plus_is_nothing_to_judge(tmp_path, capsys):
    code, lines = measure(tmp_path, [(METAL1, (0, 0, 1, 1))], capsys)
    assert code == 0
    assert "nothing to judge" in line_for(lines, "LU.b")
    assert "Metal2 is empty" in line_for(lines, "Mn.e", "Metal2")


# wide line beside a narrow one, both 5 um long unless said

def beside(layer, width, space, narrow=0.2, run=5.0, wide_run=None):
    wide_run = wide_run or run
    return [
        (layer, (0, 0, width, wide_run)),
        (layer, (width + space, 0, width + space + narrow, run)),
    ]


def test_metal1_wide_space_fails_below(tmp_path, capsys):
    code, lines = measure(tmp_path, beside(METAL1, 0.5, 0.21), capsys)
    assert code == 1
    assert "1 violation, worst 0.210 um" in line_for(lines, "M1.e")


@pytest.mark.parametrize(
    "width, space, run",
    [(0.5, 0.22, 5.0), (0.3, 0.20, 5.0), (0.5, 0.20, 1.0)],
    ids=["at the space", "line not wider", "run not longer"],
)
def test_metal1_wide_space_passes(tmp_path, capsys, width, space, run):
    code, lines = measure(tmp_path, beside(METAL1, width, space, run=run), capsys)
    assert code == 0
    assert "0 violations" in line_for(lines, "M1.e")


@pytest.mark.parametrize("name", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_upper_metal_wide_space(tmp_path, capsys, name):
    code, lines = measure(tmp_path, beside(METAL[name], 0.4, 0.23), capsys)
    assert code == 1
    assert "1 violation, worst 0.230 um" in line_for(lines, "Mn.e", name)

    for width, space in [(0.4, 0.24), (0.39, 0.23)]:
        code, lines = measure(tmp_path, beside(METAL[name], width, space), capsys)
        assert code == 0
        assert "0 violations" in line_for(lines, "Mn.e", name)


def test_two_wide_lines_count_once(tmp_path, capsys):
    code, lines = measure(tmp_path, beside(METAL["Metal3"], 1.0, 0.22, narrow=1.0), capsys)
    assert code == 1
    assert "1 violation, worst 0.220 um" in line_for(lines, "Mn.e", "Metal3")


@pytest.mark.parametrize("name", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
def test_very_wide_space(tmp_path, capsys, name):
    rule = "M1.f" if name == "Metal1" else "Mn.f"
    code, lines = measure(tmp_path, beside(METAL[name], 10.5, 0.55, narrow=0.5, run=12), capsys)
    assert code == 1
    assert "1 violation, worst 0.550 um" in line_for(lines, rule, name)

    for width, space, run in [(10.5, 0.6, 12), (10.0, 0.55, 12), (10.5, 0.55, 10)]:
        code, lines = measure(tmp_path, beside(METAL[name], width, space, narrow=0.5, run=run, wide_run=12), capsys)
        assert code == 0, (width, space, run)
        assert "0 violations" in line_for(lines, rule, name)


def test_topmetal2_wide_space(tmp_path, capsys):
    code, lines = measure(tmp_path, beside(TOPMETAL2, 5.5, 4.9, narrow=2, run=60), capsys)
    assert code == 1
    assert "1 violation, worst 4.900 um" in line_for(lines, "TM2.bR")

    for width, space, run in [(5.5, 5.0, 60), (5.0, 4.9, 60), (5.5, 4.9, 50)]:
        code, lines = measure(tmp_path, beside(TOPMETAL2, width, space, narrow=2, run=run, wide_run=60), capsys)
        assert code == 0, (width, space, run)
        assert "0 violations" in line_for(lines, "TM2.bR")


# inputs that keep the script from running

def run_script(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=60
    )


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds", "core")
    assert result.returncode == 2
    assert "cannot read" in result.stdout


def test_unreadable_file_fails(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_text("not a layout\n")
    assert run_script(garbage, "core").returncode == 2

    whole = write_gds(tmp_path / "whole.gds", TIE).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    assert run_script(cut, "core").returncode == 2


def test_missing_top_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", TIE)
    result = run_script(gds, "auroraring_core")
    assert result.returncode == 2
    assert "no cell auroraring_core" in result.stdout


def test_no_kit_layer_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", [((63, 0), (0, 0, 1, 1))])
    result = run_script(gds, "core")
    assert result.returncode == 2
    assert "no shape on any kit layer" in result.stdout
