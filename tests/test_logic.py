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
    for name in logic.RTL + [logic.TEST]:
        (tmp_path / name).write_text("module broken(\n")
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.run(tmp_path, folder)


def test_reset_errors_fail_the_bench(monkeypatch, capsys):
    monkeypatch.setattr(logic, "run", lambda root, folder: {"unknown_outputs": 0, "reset_errors": 2})
    assert logic.main() == 1
    assert "unknown_outputs = 0" in capsys.readouterr().out
