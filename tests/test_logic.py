import pytest

from auroraring import logic

GOOD = """unknown_outputs = 0
reset_errors = 0
tests/rtl/reset_test.sv:160: $finish called at 342600 (1ps)
"""


def test_known_good_output():
    assert logic.parse(GOOD) == {"unknown_outputs": 0, "reset_errors": 0}


def test_counts_are_read_as_printed():
    text = "unknown at 101 ps (power-up reset asserted): 0011\nunknown_outputs = 9\nreset_errors = 4\n"
    assert logic.parse(text) == {"unknown_outputs": 9, "reset_errors": 4}


@pytest.mark.parametrize("text", [
    "",
    "reset_errors = 0\n",
    "unknown_outputs = 0\n",
    "unknown_outputs = x\nreset_errors = 0\n",
    "unknown_outputs = -1\nreset_errors = 0\n",
    "unknown_outputs = 0.5\nreset_errors = 0\n",
    "unknown_outputs =\nreset_errors = 0\n",
    "unknown_outputs = 0\nunknown_outputs = 3\nreset_errors = 0\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text)


def test_failed_compile_fails(tmp_path, monkeypatch):
    (tmp_path / "tests/rtl").mkdir(parents=True)
    (tmp_path / "rtl").mkdir()
    for name in logic.RTL + [logic.RESET_TEST]:
        (tmp_path / name).write_text("module broken(\n")
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.run(tmp_path, folder)


def test_reset_errors_fail_the_bench(monkeypatch, capsys):
    monkeypatch.setattr(logic, "run", lambda root, folder: {"unknown_outputs": 0, "reset_errors": 2,
                                                             "cases": 6, "failures": 0})
    assert logic.main() == 1
    assert "unknown_outputs = 0" in capsys.readouterr().out


def test_bench_figures_read_as_printed():
    assert logic.parse("cases = 6\nfailures = 2\n", logic.BENCH_FIGURES) == {"cases": 6, "failures": 2}
    with pytest.raises(logic.BenchError):
        logic.parse("cases = 6\n", logic.BENCH_FIGURES)


def test_bench_die_and_its_configurations():
    die = logic.bench_die(logic.Path(__file__).resolve().parent.parent / logic.DIE)
    slow, fast, long = logic.bench_configurations(die)
    assert logic.model.race(die, slow) == logic.model.MAX_COUNT
    assert 36 <= logic.model.race(die, fast) <= 44
    assert 205 <= logic.model.race(die, long) <= 225


@pytest.mark.parametrize("text", ["", "{", '{"stage_ps": 210}', '{"stage_ps": "x", "nand_ps": 1, "sigma_ps": 1}'])
def test_garbled_bench_die_fails(tmp_path, text):
    path = tmp_path / "die.json"
    path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.bench_die(path)


def test_missing_bench_die_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.bench_die(tmp_path / "none.json")
