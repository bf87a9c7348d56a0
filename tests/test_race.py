from pathlib import Path

import pytest

from auroraring import picks, race
from auroraring.sample import BenchError

ROOT = Path(__file__).resolve().parent.parent

DRAWS = """draws begin
     device n.xcore.x0.nsg13_lv_n
     delvto            0.00555497
     factuo              0.994199
          w           2.40283e-06
          l             1.305e-07
     device n.xcore.x951.nsg13_lv
     delvto            0.00208684
     factuo               1.00357
          w           5.99735e-06
          l           1.28578e-07
draws end
"""
VALUES = ("0.00555497", "0.994199", "2.40283e-06", "1.305e-07", "0.00208684", "1.00357", "5.99735e-06", "1.28578e-07")


def model_run(folder, accepted="accepted 0x088d8afb after 23 trials"):
    (folder / "characterise1").mkdir(parents=True)
    (folder / "characterise1" / "race.log").write_text(DRAWS)
    (folder / "command.log").write_text(f"# own die: 87.2 cycles in the all-zero configuration, {accepted}, overhead 22.8 ns\n")


def test_picks_written_from_the_model_runs_read_back(tmp_path):
    model_run(tmp_path / "ss_cold_sample_1")
    model_run(tmp_path / "ss_cold_sample_2", "accepted 0x6487fb38 after 29 trials")
    model_run(tmp_path / "ss_cold")
    written = picks.write(tmp_path, tmp_path / "picks.txt")
    assert [pick.sample for pick in written] == [1, 2]
    found = picks.read(tmp_path / "picks.txt")
    assert found[1].config == 0x088d8afb and found[1].trials == 23 and found[1].draws == VALUES
    assert found[2].config == 0x6487fb38
    assert (tmp_path / "picks.txt").read_text().startswith("# ")


def test_a_model_run_without_an_accepted_configuration_fails(tmp_path):
    model_run(tmp_path / "ss_cold_sample_1", "no configuration accepted")
    with pytest.raises(BenchError):
        picks.write(tmp_path, tmp_path / "picks.txt")


def test_a_model_run_without_its_draws_fails(tmp_path):
    model_run(tmp_path / "ss_cold_sample_1")
    (tmp_path / "ss_cold_sample_1" / "characterise1" / "race.log").write_text("draws begin\ndraws end\n")
    with pytest.raises(BenchError):
        picks.write(tmp_path, tmp_path / "picks.txt")


def test_no_model_run_fails(tmp_path):
    with pytest.raises(BenchError):
        picks.write(tmp_path, tmp_path / "picks.txt")


@pytest.mark.parametrize("text", [
    "sample 1 config 0x088d8afb trials 23 draws 1 2 3 4 5 6 7\n",
    "sample 1 config 88d8afb trials 23 draws 1 2 3 4 5 6 7 8\n",
    "sample 1 config 0x088d8afb trials 23 draws 1 2 3 4 5 6 7 8\nsample 1 config 0x088d8afb trials 23 draws 1 2 3 4 5 6 7 8\n",
    "# comments alone\n",
])
def test_a_garbled_picks_file_fails(tmp_path, text):
    (tmp_path / "picks.txt").write_text(text)
    with pytest.raises(BenchError):
        picks.read(tmp_path / "picks.txt")


def test_a_missing_picks_file_fails(tmp_path):
    with pytest.raises(BenchError):
        picks.read(tmp_path / "picks.txt")


def test_the_committed_picks_read():
    found = picks.read(ROOT / picks.FILE)
    assert {1, 2} <= set(found)


LOG = """f_zero_mhz = 508.98
zero_first          =  2.198200e-09
nand_rise_ps = 70.623
nand_fall_ps = 45.699
f_tuned_mhz = 510.88
f_zero_capscaled_mhz = 508.98
"""


def test_figures_of_the_race_log():
    found = race.figures_of(LOG)
    assert found == {"f_zero_mhz": 508.98, "nand_rise_ps": 70.623, "nand_fall_ps": 45.699, "f_tuned_mhz": 510.88,
                     "f_zero_capscaled_mhz": 508.98}


@pytest.mark.parametrize("log", [
    LOG.replace("f_tuned_mhz = 510.88\n", ""),
    LOG + "race tuned: measure failed\n",
    LOG.replace("510.88", "nan?"),
    LOG + "f_zero_mhz = 508.98\n",
])
def test_a_race_log_with_a_figure_missing_failed_or_garbled_fails(log):
    with pytest.raises(BenchError):
        race.figures_of(log)


class Setting:
    root = ROOT
    draw_devices = ["x0.nsg13_lv_nmos", "x951.nsg13_lv_pmos"]


def test_the_deck_shows_the_draws_once_inside_its_control():
    deck = race.deck_text(Setting())
    control = deck[deck.index(".control"):deck.index(".endc")]
    assert control.count("show n.xcore.x0.nsg13_lv_nmos") == 1
    assert deck.count("echo draws begin") == 1
    # the core is the deck's first instance, so it draws first
    instances = [line.split()[0] for line in deck.splitlines() if line[:1].lower() == "x"]
    assert instances[0] == "xcore"


def test_a_deck_without_its_draws_line_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / race.DECK).write_text((ROOT / race.DECK).read_text().replace(race.MARKER, ""))

    class Other(Setting):
        root = tmp_path
    with pytest.raises(BenchError):
        race.deck_text(Other())
