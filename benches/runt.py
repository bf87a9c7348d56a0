"""Runt bench, run outside CI: the depth of a runt at the ring tap node that stage 5 answers, against the depth
that the tap buffer and counter count.

    python3 benches/runt.py tt ss_cold ss_hot ff_cold ff_hot [--wire 3.2e-15] [--tap-wire 4.85e-15] [--tapbuf FILE] [-j 2]
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from synchronizer import CORNERS, ROOT, header, simulate  # noqa: E402
from auroraring import waveform  # noqa: E402
from auroraring.sample import BenchError, column, read_table  # noqa: E402

OPTIONS = "method=trap reltol=1e-4 klu"
BUDGET = 0.040
PHASES = ("high", "low")
FIRST = 1.2e-9
# long enough for stage 5 and bit 0 to settle after the pulse, in element delays
SETTLE = 10
# the depth of a runt is bracketed to this before its threshold is taken as the middle of the bracket
RESOLUTION = 0.002
BISECTIONS = 30
NODES = ["n2", "n3", "n4", "n5", "n6", "tap"] + [f"q{bit}" for bit in range(9)]


def deck(corner, phase, width, wire, tapbuf, tap_wire=None):
    vdd = CORNERS[corner][1]
    rest, peak = (0, vdd) if phase == "high" else (vdd, 0)
    tap_wire = wire if tap_wire is None else tap_wire
    loads = "\n".join(f"xwire_{node} {node} vss cparasitic c={tap_wire if node == 'n4' else wire:.4e}"
                      for node in ("n2", "n3", "n4", "n5", "n6"))
    synchronizer = "\n".join(f"xload_q{bit} q{bit} vss cparasitic c=3.6f" for bit in range(9))
    stop = FIRST + width + SETTLE * CORNERS[corner][4] / 18
    return f"""runt at the tap node, {corner}, {phase} phase, source pulse {width * 1e12:.4f} ps
{header(corner)}.option {OPTIONS}
.include {ROOT}/cells/auroraring_stage.spice
.include {tapbuf}
.include {ROOT}/cells/auroraring_counter.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* one pulse through a real driver, stage 3 and stage 4
* A narrower pulse dies further along, so the tap node sees a shallower runt of the ring's own shape.
vtrain train_source 0 pulse({rest} {peak} {FIRST:.4e} 30p 30p {width:.6e} 1 1)
xrtrain train_source train vss rppd w=0.5u l=2u
xwire_train train vss cparasitic c=0.5f
xdrive n2 train vdd vss sg13g2_buf_1

* stages 3 to 6 on inverter 0, each ring node with its wiring
xrcfg cfg_low vss vss rppd w=0.5u l=2u
xwire_cfg cfg_low vss cparasitic c=0.5f
xstage3 n2 n3 cfg_low cfg_low vdd vss auroraring_stage
xstage4 n3 n4 cfg_low cfg_low vdd vss auroraring_stage
xstage5 n4 n5 cfg_low cfg_low vdd vss auroraring_stage
xstage6 n5 n6 cfg_low cfg_low vdd vss auroraring_stage
{loads}
xnext_n6 n6 vss cparasitic c=15f  $ stands for the input of stage 7

* tap buffer and counter
* Each count bit carries the D input of its synchronizer flop (1.55 fF in the kit's typical Liberty) and 2 fF
* of wire.
xtap n4 tap vdd vss auroraring_tapbuf
xwire_tap tap vss cparasitic c=2f
xcounter tap cnt_rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vss auroraring_counter
{synchronizer}

* counter clear, released with the tap at rest
vclear clear_source 0 pulse(0 {vdd} 0.5n 100p 100p 1u 2u)
xrclear clear_source clear vss rppd w=0.5u l=2u
xclear cnt_rst_n clear vdd vss sg13g2_buf_1
xwire_clear clear vss cparasitic c=0.5f
xwire_reset cnt_rst_n vss cparasitic c=5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(f"v({node})" for node in NODES)}
tran 1p {stop:.4e} 0 5p
wrdata runt.txt {" ".join(f"v({node})" for node in NODES)}
.endc
.end
"""


def judge(table, corner, phase):
    """The runt's depth past vdd/2 at the tap, whether stage 5 answered it, and whether the counter counted it."""
    time, vdd = table["time"], CORNERS[corner][1]
    half = vdd / 2
    tap, following = column(table, "n4"), column(table, "n5")
    before, last = time < FIRST, -1
    if not before.any() or time[last] < FIRST + 0.5e-9:
        raise BenchError(f"{corner}: the waveform does not cover the rest and the pulse")
    if phase == "high" and not (tap[before].max() < 0.1 * vdd and following[before].min() > 0.9 * vdd):
        raise BenchError(f"{corner}: the tap node is not low at rest")
    if phase == "low" and not (tap[before].min() > 0.9 * vdd and following[before].max() < 0.1 * vdd):
        raise BenchError(f"{corner}: the tap node is not high at rest")
    if abs(tap[last] - tap[0]) > 0.1 * vdd or abs(following[last] - following[0]) > 0.1 * vdd:
        raise BenchError(f"{corner}: the ring nodes had not come back to rest when the run ended")
    after = ~before
    depth = tap[after].max() - half if phase == "high" else half - tap[after].min()

    # the high runt is a cycle of its own rise and the low runt of its return rise
    answered = waveform.cycles(time, tap, following, vdd, FIRST)
    count = sum(int(column(table, f"q{bit}")[-1] > half) << bit for bit in range(9))
    if answered not in (0, 1) or count not in (0, 1):
        raise BenchError(f"{corner}: one pulse gave {answered} ring cycles and COUNT {count}")
    return depth, bool(answered), bool(count)


def search(corner, phase, wire, tapbuf, folder, tap_wire=None):
    """Both thresholds of one corner and phase, with the runs and their CPU."""
    runs, cpu = {}, [0.0]

    def run(width):
        name = f"w{len(runs):02d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "runt.txt").unlink(missing_ok=True)
        _, seconds = simulate(folder, name, deck(corner, phase, width, wire, tapbuf, tap_wire))
        cpu[0] += seconds
        (folder / "runt.txt").rename(folder / f"{name}.txt")
        runs[width] = judge(read_table(folder / f"{name}.txt"), corner, phase)
        return runs[width]

    brackets = thresholds(run, CORNERS[corner][4] / 18, f"{corner} {phase}")
    return brackets, len(runs), cpu[0]


def thresholds(run, element, label):
    """Bisects the source pulse width for the shallowest runt that stage 5 answers and the shallowest one that
    the counter counts. run(width) gives (depth, answered, counted). Returns the two brackets of depth."""
    results = {}

    def result(width):
        if width not in results:
            results[width] = run(width)
        return results[width]

    # a pulse that dies before the tap and one that every stage passes
    narrow, wide = 0.5 * element, 2 * element
    for _ in range(6):
        if not any(result(narrow)[1:]):
            break
        narrow /= 2
    else:
        raise BenchError(f"{label}: even a {narrow * 1e12:.1f} ps pulse reached the counter or stage 5")
    for _ in range(6):
        if all(result(wide)[1:]):
            break
        wide *= 2
    else:
        raise BenchError(f"{label}: a {wide * 1e12:.1f} ps pulse still did not reach the counter and stage 5")

    brackets = []
    for which in (1, 2):
        high = min(width for width, found in results.items() if found[which])
        low = max(width for width, found in results.items() if not found[which])
        if low > high:
            raise BenchError(f"{label}: a {low * 1e12:.2f} ps pulse was missed and a {high * 1e12:.2f} ps one "
                             "passed, so the response is not monotonic in the width")
        for _ in range(BISECTIONS):
            if result(high)[0] - result(low)[0] <= RESOLUTION:
                break
            middle = (low + high) / 2
            if result(middle)[which]:
                high = middle
            else:
                low = middle
        else:
            raise BenchError(f"{label}: the depth did not settle within {RESOLUTION * 1e3:.0f} mV "
                             f"({result(low)[0] * 1e3:.1f} mV to {result(high)[0] * 1e3:.1f} mV)")
        brackets.append((result(low)[0], result(high)[0]))
    return brackets


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+", choices=sorted(CORNERS))
    parser.add_argument("--wire", type=float, default=3.2e-15, help="wiring of a ring node, in F, as extracted")
    parser.add_argument("--tap-wire", type=float, default=4.85e-15, help="wiring of the tap node, in F, as extracted")
    parser.add_argument("--tapbuf", default=str(ROOT / "cells/auroraring_tapbuf.spice"))
    parser.add_argument("--out", default="build/runt")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()
    tapbuf = Path(arguments.tapbuf).resolve()
    if not tapbuf.is_file():
        raise BenchError(f"missing file {tapbuf}")

    jobs = [(corner, phase) for corner in arguments.corners for phase in PHASES]
    folders = {job: Path(arguments.out) / f"{job[0]}_{job[1]}" for job in jobs}
    print(f"# ring node wiring {arguments.wire * 1e15:.2f} fF, tap node {arguments.tap_wire * 1e15:.2f} fF, tap buffer {tapbuf}, method trap, reltol 1e-4, 5 ps maximum step")
    print(f"{'corner':8} {'phase':5} {'stage 5 (mV)':>14} {'counter (mV)':>14} {'gap (mV)':>9} {'runs':>5} {'cpu (s)':>8}")
    worst = 0.0
    with ThreadPoolExecutor(arguments.jobs) as pool:
        found = pool.map(lambda job: search(*job, arguments.wire, tapbuf, folders[job], arguments.tap_wire), jobs)
        for (corner, phase), (brackets, runs, cpu) in zip(jobs, found):
            stage5, counter = (np.mean(bracket) for bracket in brackets)
            gap = counter - stage5
            worst = max(worst, abs(gap))
            print(f"{corner:8} {phase:5} {stage5 * 1e3:14.1f} {counter * 1e3:14.1f} {gap * 1e3:+9.1f} {runs:5d} {cpu:8.1f}",
                  flush=True)
    verdict = "within" if worst <= BUDGET else "over"
    print(f"worst gap {worst * 1e3:.1f} mV, {verdict} the {BUDGET * 1e3:.0f} mV budget")
    return 0 if worst <= BUDGET else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"runt bench failed: {error}", file=sys.stderr)
        sys.exit(1)
