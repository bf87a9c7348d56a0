"""Logic bench: the controller's reset test in Icarus, and its self-checking bench around the model in Verilator.

unknown_outputs counts the output bits found X or Z during or after a reset. reset_errors counts the times that
START or CNT_RST_N was not low during reset or a register was off its reset value; it has no row of its own, so
the bench exits non-zero when it is not 0. failures counts the misses of the bench around the model, over the
search, an attack on part of a block, a timeout, a configuration change in mid-block, a refused window and the
500-trial FAIL."""

import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import model

RTL = ["rtl/auroraring_health.sv", "rtl/auroraring_tuner.sv", "rtl/auroraring_sampler.sv", "rtl/auroraring_controller.sv"]
RESET_TEST = "tests/rtl/reset_test.sv"
BENCH = "tests/rtl/logic_bench.sv"
DIE = "tests/cases/logic_die.json"
RESET_FIGURES = ("unknown_outputs", "reset_errors")
BENCH_FIGURES = ("cases", "failures")
CASES = 6


class BenchError(Exception):
    pass


def parse(text, names=RESET_FIGURES):
    """Each figure of a test's output, which must appear exactly once as a whole number."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(lines) != 1:
            raise BenchError(f"the test printed {name} {len(lines)} times, not once")
        if not re.fullmatch(r"\d+", lines[0].strip()):
            raise BenchError(f"the test printed {name} = {lines[0].strip()!r}, not a count")
        found[name] = int(lines[0])
    return found


def execute(steps, folder):
    for step in steps:
        try:
            done = subprocess.run(step, cwd=folder, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{step[0]} did not run: {error}") from None
        (folder / f"{Path(step[0]).name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"{step[0]} exited with {done.returncode}: {(done.stderr or done.stdout).strip()[-400:]}")
    return done.stdout


def reset_test(root, folder):
    binary = folder / "reset_test.vvp"
    command = ["iverilog", "-g2012", "-s", "reset_test", "-o", str(binary), *(str(root / name) for name in RTL + [RESET_TEST])]
    return parse(execute([command, ["vvp", "-n", str(binary)]], folder))


def bench_die(path):
    """The logic bench's model die, from its typed-in description: every stage inverter's own delay drawn
    about half the stage delay, the previous stage's share the other half."""
    try:
        description = json.loads(Path(path).read_text())
        stage, nand, sigma = (description[key] * 1e-12 for key in ("stage_ps", "nand_ps", "sigma_ps"))
        generator = np.random.default_rng(int(description["seed"]))
        own_fall = stage / 2 + sigma * generator.standard_normal((model.ELEMENTS, 4))
        own_rise = stage / 2 + sigma * generator.standard_normal((model.ELEMENTS, 4))
        previous = np.full((model.ELEMENTS, 4), stage / 2)
        for table in (own_fall, own_rise, previous):
            table[list(model.NANDS)] = nand / 2
        return model.Die(own_fall, own_rise, previous.copy(), previous.copy(),
                         launch=description["launch_ps"] * 1e-12, collapse_gap=description["collapse_gap_ps"] * 1e-12,
                         compression=description["compression_ps"] * 1e-12,
                         compression_length=description["compression_length_ps"] * 1e-12,
                         sigma_rev=description["sigma_rev_ps"] * 1e-12, settle=description["settle_ps"] * 1e-12,
                         seed=int(description["seed"]), name="logic_die")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"the logic bench die {path} is missing or garbled: {error}") from None


def bench_configurations(die):
    """From the noiseless model, in a fixed draw: a configuration that times out, one near 40 cycles and one
    near 215, so that 200 samples of the second and 56 of the third would average 78."""
    generator = np.random.default_rng(17)
    configs = [int(config) for config in generator.integers(0, 2**32, 20000, dtype=np.uint64)]
    cycles = {config: model.race(die, config) for config in configs}
    slow = min(configs, key=lambda config: abs(model.ring(die, config)[0]))
    fast = min(configs, key=lambda config: abs(cycles[config] - 40))
    long = min(configs, key=lambda config: abs(cycles[config] - 215))
    if cycles[slow] < model.MAX_COUNT or abs(cycles[fast] - 40) > 4 or abs(cycles[long] - 215) > 10:
        raise BenchError("the logic bench die lacks a configuration that times out, one near 40 cycles or one near 215")
    return slow, fast, long


def logic_bench(root, folder):
    die = bench_die(root / DIE)
    slow, fast, long = bench_configurations(die)
    model.write_die(die, folder / "logic_die.hex")
    try:
        binary = model.build(folder / "verilated", top="logic_bench", extra=(BENCH,))
    except model.ModelError as error:
        raise BenchError(str(error)) from None
    figures = parse(execute([[str(binary), "+die=logic_die.hex", f"+slow={slow:08x}", f"+fast={fast:08x}", f"+long={long:08x}"]], folder),
                    BENCH_FIGURES)
    if figures["cases"] != CASES:
        raise BenchError(f"the logic bench ran {figures['cases']} of its {CASES} cases")
    return figures


def run(root, folder):
    return {**reset_test(root, folder), **logic_bench(root, folder)}


def main():
    root = Path.cwd()
    try:
        if os.environ.get("SIGNOFF_DIR"):
            figures = run(root, Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as folder:
                figures = run(root, Path(folder))
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name in RESET_FIGURES + BENCH_FIGURES:
        print(f"{name} = {figures[name]}")
    if figures["reset_errors"]:
        print(f"logic bench failed: {figures['reset_errors']} reset errors", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
