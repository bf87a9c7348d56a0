"""Race bench: the ring frequency with two edges racing, in the all-zero configuration and in the configuration
that the RTL tuner picked for this mismatch sample's die at ss_cold, on the deck benches/race.sp.

The picks are committed in tests/cases/race_tuned.txt by `make tuned`, beside the mismatch draws of the
core's end devices in the model bench run that made each. The deck places the core first, as the model
bench's decks do, so a sample draws the same core here; the bench fails unless the draws agree. On nominal
devices the four inverters of a stage agree and the tuner finds no window, so the tuned race there runs the
pick of sample 1, and says so."""

import re
import sys
from pathlib import Path

from . import picks, sample
from .sample import BenchError

DECK = Path("benches/race.sp")
MARKER = "* the mismatch draws of the core's end devices\n"
FIGURES = ("f_zero_mhz", "nand_rise_ps", "nand_fall_ps", "f_tuned_mhz", "f_zero_capscaled_mhz")
FIGURE = re.compile(r"^([a-z_]+) = (\S+)\s*$", re.M)
FAILED = re.compile(r"^race \w+: measure failed$", re.M)


def setting_text(setting, pick):
    bits = "\n".join(f".param cfg_tuned{bit}={pick.config >> bit & 1}" for bit in range(32))
    return (f"* race bench, {setting.corner}: models, netlist and kit cells, then the pick 0x{pick.config:08x} of "
            f"sample {pick.sample} at ss_cold (cfg0 is bit 0)\n"
            f".include {setting.header}\n.include {setting.netlist}\n.include {setting.kit_cells}\n{bits}\n")


def deck_text(setting):
    deck = (setting.root / DECK).read_text()
    if deck.count(MARKER) != 1:
        raise BenchError(f"{DECK} holds {deck.count(MARKER)} lines {MARKER.strip()!r}, not one")
    return deck.replace(MARKER, MARKER + sample.show_lines(setting, sample.CORE) + "\n")


def figures_of(log):
    """The figures that the deck echoes, each once; a failed measure or a missing figure fails."""
    failed = FAILED.findall(log)
    if failed:
        raise BenchError(f"the race deck printed: {'; '.join(failed)}")
    found = {}
    for name, value in FIGURE.findall(log):
        if name not in FIGURES:
            continue
        if name in found:
            raise BenchError(f"the race deck printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"the race deck printed {name} = {value!r}, not a number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the race deck printed no {', '.join(missing)}")
    return found


def main():
    setting = sample.Setting()
    chosen = picks.read(setting.root / picks.FILE)
    number = setting.seed if setting.seed > 0 else 1
    if number not in chosen:
        raise BenchError(f"{picks.FILE} holds no pick for sample {number}; `make tuned` makes them")
    pick = chosen[number]
    (setting.folder / "race_setting.spice").write_text(setting_text(setting, pick))
    (setting.folder / "race.sp").write_text(deck_text(setting))
    log, _ = sample.ngspice("race", setting.folder, "race")
    if setting.seed > 0:
        drawn = sample.draw_values(sample.draws(log))
        if drawn != pick.draws:
            raise BenchError(f"the core's end devices drew {' '.join(drawn)} here and {' '.join(pick.draws)} in the model "
                             f"bench run that picked 0x{pick.config:08x}, so the pick is not this die's")
        print(f"# tuned race: 0x{pick.config:08x}, the tuner's pick after {pick.trials} trials for this sample's die at "
              f"ss_cold; the core drew as in that model bench run")
    else:
        print(f"# tuned race: nominal devices tune to no window, so this race runs the pick of sample 1, 0x{pick.config:08x}")
    for name, value in figures_of(log).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"race bench failed: {error}", file=sys.stderr)
        sys.exit(1)
