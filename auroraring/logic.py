"""Logic bench: the controller's reset test in Icarus.

unknown_outputs counts the output bits found X or Z during or after a reset. reset_errors counts the times that
START or CNT_RST_N was not low during reset or a register was off its reset value. It has no row of its own, so
the bench exits non-zero when it is not 0, which fails the reset row."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

RTL = ["rtl/auroraring_health.sv", "rtl/auroraring_tuner.sv", "rtl/auroraring_sampler.sv", "rtl/auroraring_controller.sv"]
TEST = "tests/rtl/reset_test.sv"
FIGURES = ("unknown_outputs", "reset_errors")


class BenchError(Exception):
    pass


def parse(text):
    """Each figure of the reset test's output, which must appear exactly once as a whole number."""
    found = {}
    for name in FIGURES:
        lines = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(lines) != 1:
            raise BenchError(f"the reset test printed {name} {len(lines)} times, not once")
        if not re.fullmatch(r"\d+", lines[0].strip()):
            raise BenchError(f"the reset test printed {name} = {lines[0].strip()!r}, not a count")
        found[name] = int(lines[0])
    return found


def run(root, folder):
    binary = folder / "reset_test.vvp"
    command = ["iverilog", "-g2012", "-s", "reset_test", "-o", str(binary), *(str(root / name) for name in RTL + [TEST])]
    steps = [command, ["vvp", "-n", str(binary)]]
    for step in steps:
        try:
            done = subprocess.run(step, cwd=folder, capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{step[0]} did not run: {error}") from None
        (folder / f"{Path(step[0]).name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"{step[0]} exited with {done.returncode}: {(done.stderr or done.stdout).strip()[-400:]}")
    return parse(done.stdout)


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
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    if figures["reset_errors"]:
        print(f"logic bench failed: {figures['reset_errors']} reset errors", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
