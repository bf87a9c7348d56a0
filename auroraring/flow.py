"""Flow bench: the controller through the kit's stock OpenROAD flow, then its worst setup and hold slack at the
slow and fast Liberty corners with a 5% derate, and the violations left after routing."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "auroraring_controller"
PLATFORM = "ihp-sg13g2"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
DERATE = 0.05

STA = """read_db {odb}
define_corners {corners}
{libraries}
read_sdc {sdc}
{parasitics}
set_timing_derate -early {early}
set_timing_derate -late {late}
foreach corner {{{corners}}} {{
  puts "setup $corner [expr {{[sta::worst_slack_scene [sta::find_scene $corner] max] * 1e9}}]"
  puts "hold $corner [expr {{[sta::worst_slack_scene [sta::find_scene $corner] min] * 1e9}}]"
}}
puts "slew_violations [sta::max_slew_violation_count]"
puts "capacitance_violations [sta::max_capacitance_violation_count]"
check_antennas
puts "antenna_violations [ant::antenna_violation_count]"
"""


class FlowError(Exception):
    pass


def run(command, folder, log, timeout):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"{command[0]} did not run: {error}") from None
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {folder / log}")
    return done.stdout


def final_metrics(folder):
    """The detailed router's violations on its last iteration, from the flow's own metrics."""
    path = folder / f"logs/{PLATFORM}/{DESIGN}/base/5_2_route.json"
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path.name}")
    try:
        metrics = json.loads(path.read_text())
    except ValueError as error:
        raise FlowError(f"{path.name} is garbled: {error}") from None
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError(f"{path.name} holds no count of routing violations")
    return int(metrics["detailedroute__route__drc_errors"])


def parse_sta(text):
    """Worst setup and hold slack over the corners (ns) and the slew, capacitance and antenna violations."""
    slack = {}
    for kind in ("setup", "hold"):
        values = [float(value) for value in re.findall(rf"(?m)^{kind} (?:{'|'.join(CORNERS)}) (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$", text)]
        if len(values) != len(CORNERS):
            raise FlowError(f"the timing run printed {len(values)} {kind} slacks, not {len(CORNERS)}")
        slack[kind] = min(values)
    counts = {}
    for name in ("slew_violations", "capacitance_violations", "antenna_violations"):
        found = re.findall(rf"(?m)^{name} (\d+)$", text)
        if len(found) != 1:
            raise FlowError(f"the timing run printed {name} {len(found)} times, not once")
        counts[name] = int(found[0])
    return slack, counts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow")
    folder.mkdir(parents=True, exist_ok=True)
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    try:
        for tool in ("openroad", "yosys", "make"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not installed")
        if not (flow / "Makefile").is_file():
            raise FlowError(f"no OpenROAD flow at {flow}")
        # two threads, because CI runs the flow beside the sample runs and more threads only spin
        cores = os.environ.get("NUM_CORES") or str(min(2, os.cpu_count() or 1))
        run(["make", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"AURORARING_ROOT={ROOT}",
             f"NUM_CORES={cores}"], folder, "flow.log", 3600)
        results = folder / f"results/{PLATFORM}/{DESIGN}/base"
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")
        route_violations = final_metrics(folder)
        libraries = "\n".join(f"read_liberty -corner {corner} {flow / 'platforms' / PLATFORM / 'lib' / name}"
                              for corner, name in CORNERS.items())
        parasitics = "\n".join(f"read_spef -corner {corner} {results / '6_final.spef'}" for corner in CORNERS)
        (folder / "sta.tcl").write_text(STA.format(odb=results / "6_final.odb", corners=" ".join(CORNERS),
                                                   libraries=libraries, sdc=results / "6_final.sdc",
                                                   parasitics=parasitics, early=1 - DERATE, late=1 + DERATE))
        slack, counts = parse_sta(run(["openroad", "-exit", "-no_init", "sta.tcl"], folder, "sta.log", 600))
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    print(f"# routing violations {route_violations}, slew {counts['slew_violations']}, "
          f"capacitance {counts['capacitance_violations']}, antenna {counts['antenna_violations']}; "
          f"corners {' and '.join(CORNERS)} with a {DERATE:.0%} derate")
    print(f"violations = {route_violations + sum(counts.values())}")
    print(f"setup_slack_ns = {slack['setup']:.4f}")
    print(f"hold_slack_ns = {slack['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
