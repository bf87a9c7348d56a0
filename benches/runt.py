"""Runt bench, run outside CI: the shallowest runt at the ring tap node that the tap buffer and counter count.

The tap node waveform of a finished race, from its last full pulses to the collapse, drives the tap buffer
and counter through an ideal source. The depth of the last pulse is scaled, with the same timing, and
bisected for the point where the count changes, for a narrowing low phase and, from the inverted waveform,
a narrowing high phase. Time scales with the corner's revolution period.

    python3 benches/runt.py RACE_TABLE ff_cold tt ss_cold [--sizes 0.5/0.7,0.8/1.1,1.3/1.8,2.0/2.8]
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from synchronizer import CORNERS, OPTIONS, ROOT, header, simulate  # noqa: E402
from auroraring.sample import column, read_table  # noqa: E402

TAP = "xdut.xcore.n4"
# the race whose last low phase at the tap was a runt: ff_cold, mismatch sample 1, configuration 0xcf827c66
SOURCE_VDD = 1.32
SOURCE_REVOLUTION = 1.37e-9
WINDOW = (69.9e-9, 74.0e-9)
LAST_PULSE = 72.7e-9
STEPS = 5
DEPTHS = (0.7, 1.8)


def tap_buffer(sizes):
    """The project's tap buffer, or the same four inverters with other widths (n/p in um)."""
    text = (ROOT / "cells/auroraring_tapbuf.spice").read_text()
    if not sizes:
        return text
    nodes = ["in", "s1", "s2", "s3", "out"]
    lines = [".subckt auroraring_tapbuf in out vdd vss"]
    for stage, size in enumerate(sizes.split(",")):
        for kind, width, rail in zip("np", map(float, size.split("/")), ("vss", "vdd")):
            area, perimeter = 0.34 * width, 2 * width + 0.68
            lines.append(f"x{kind}{stage + 1} {nodes[stage + 1]} {nodes[stage]} {rail} {rail} sg13_lv_{kind}mos "
                         f"w={width}u l=0.13u ad={area:.3f}p as={area:.3f}p pd={perimeter:.2f}u ps={perimeter:.2f}u")
    lines += [f"xwire_s{stage} s{stage} vss cparasitic c=0.2f" for stage in (1, 2, 3)]
    return "\n".join(lines + [".ends", ""])


def deck(corner, shape, sizes):
    vdd, revolution = CORNERS[corner][1], CORNERS[corner][4]
    scale = revolution / SOURCE_REVOLUTION
    time, level = shape
    points = " ".join(f"{1e-9 + moment * scale:.5e} {value * vdd:.5f}" for moment, value in zip(time, level))
    counter = (ROOT / "cells/auroraring_counter.spice").read_text().replace(".include auroraring_tspc.spice", "")
    return f"""runt at the tap, {corner}
{header(corner)}.option {OPTIONS}
{(ROOT / 'cells/auroraring_tspc.spice').read_text()}
{counter}
{tap_buffer(sizes)}
vsupply vdd 0 {vdd}
vtap ring_node 0 pwl(0 {level[0] * vdd:.5f} {points})
vreset rst_n 0 pwl(0 0 0.5n 0 0.55n {vdd})
xtap ring_node tap vdd 0 auroraring_tapbuf
xcounter tap rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd 0 auroraring_counter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {2e-12 * scale:.3e} {1e-9 + (time[-1] + 2e-9) * scale:.4e}
wrdata runt.txt v(ring_node) v(q0) v(q1) v(q2) v(q3)
.endc
.end
"""


def judge(folder, corner, shape, sizes, polarity):
    """Ring cycles at vdd/2, the count, and the runt's extreme."""
    simulate(folder, "runt", deck(corner, shape, sizes))
    table = read_table(folder / "runt.txt")
    vdd = CORNERS[corner][1]
    node = column(table, "ring_node")
    cycles = int(np.sum((node[:-1] < vdd / 2) & (node[1:] >= vdd / 2)))
    count = sum(int(column(table, f"q{bit}")[-1] > vdd / 2) << bit for bit in range(4))
    scale = CORNERS[corner][4] / SOURCE_REVOLUTION
    late = node[table["time"] > 1e-9 + (LAST_PULSE - WINDOW[0]) * scale]
    extreme = late.min() if polarity == "low" else late.max()
    return cycles, count, extreme


def search(base, corner, polarity, sizes, source):
    """Bisects the depth factor of the last pulse between a runt that is not counted and one that is."""
    time, level = source
    if polarity == "high":
        level = 1 - level
    last = time > LAST_PULSE - WINDOW[0]
    shallow, deep = DEPTHS
    results = {}
    for step in range(STEPS + 2):
        depth = shallow if step == 0 else deep if step == 1 else (shallow + deep) / 2
        scaled = level.copy()
        scaled[last] = 1 - depth * (1 - level[last]) if polarity == "low" else depth * level[last]
        results[depth] = judge(base / f"{corner}_{polarity}_{step}", corner, (time, scaled), sizes, polarity)
        if step >= 2:
            cycles, count, _ = results[depth]
            if cycles == count and count == results[deep][1]:
                deep = depth
            else:
                shallow = depth
    return corner, polarity, results[shallow], results[deep]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--sizes", default="")
    parser.add_argument("--out", default="build/runt")
    arguments = parser.parse_args()

    table = read_table(Path(arguments.table))
    keep = (table["time"] > WINDOW[0]) & (table["time"] < WINDOW[1])
    source = (table["time"][keep] - WINDOW[0], column(table, TAP)[keep] / SOURCE_VDD)
    base = Path(arguments.out) / (re.sub(r"[^0-9a-z]+", "_", arguments.sizes) or "cells")
    jobs = [(corner, polarity) for corner in arguments.corners for polarity in ("low", "high")]
    with ThreadPoolExecutor(2) as pool:
        found = pool.map(lambda job: search(base, *job, arguments.sizes, source), jobs)
        for corner, polarity, missed, counted in found:
            half = CORNERS[corner][1] / 2
            print(f"{corner} {polarity} phase: a runt to {missed[2]:.3f} V gives {missed[0]} cycles and COUNT {missed[1]}, "
                  f"one to {counted[2]:.3f} V gives {counted[0]} and {counted[1]}; vdd/2 {half:.3f} V, "
                  f"detection {abs(counted[2] - half) * 1e3:.0f} mV past it", flush=True)


if __name__ == "__main__":
    main()
