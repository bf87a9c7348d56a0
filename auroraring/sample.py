"""Sample bench: COUNT against the ring cycles read from the tap waveform, on the whole circuit.

Every whole-circuit run uses one netlist and changes only the configuration in the register stimulus and the
stop time, so each run sees the same mismatch draws (design review R6)."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import waveform
from .waveform import RING, MeasureError

CLK_PERIOD = 5e-9
RESET_RELEASE = 1e-9
TARGETS = (35, 60)
WINDOW = (30, 100)
CANDIDATES = 20000
DELAY_TOLERANCE = 0.5e-12
SETTLE_PERIOD = 0.4e-9
FIRST_CHARACTERISE_STOP = 36e-9

STAGE_ELEMENTS = [stage if stage <= 8 else stage + 1 for stage in range(1, 17)]
RING_NODES = [f"xdut.xcore.n{element}" for element in range(RING)]
COUNTER_NODES = [f"xdut.q{bit}" for bit in range(9)]
MONITOR_NODES = [f"count{bit}" for bit in range(9)] + ["random_valid", "clk", "xdut.start", "xdut.cnt_rst_n"]

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                    r"no such vector|unable to open|cannot open|could not find", re.I | re.M)


class BenchError(Exception):
    pass


class Setting:
    def __init__(self):
        try:
            self.root = Path.cwd()
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        except (KeyError, ValueError) as error:
            raise BenchError(f"the bench runs under signoff, which sets SIGNOFF_DIR and the rest: {error}") from None
        self.kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        self.cosim = self.root / "build/rtl/auroraring_cosim.vvp"
        for path in (self.header, self.netlist, self.kit_cells, self.cosim):
            if not path.is_file():
                raise BenchError(f"missing file {path}")
        self.cpu_seconds = []


# decks

def flattened(path, setting):
    """A project SPICE file with its own .include lines read in, and the co-simulation pointed at a local link."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not match[1].startswith("/"):
            lines += flattened(path.parent / match[1], setting).splitlines()
        else:
            lines.append(line)
    text = "\n".join(lines)
    return re.sub(r'sim_args\s*=\s*\[\s*"[^"]*"', 'sim_args=["./cosim.vvp"', text)


def register_stimulus(config):
    """d_source lines: write CFG_IN, then ENABLE and MANUAL, on the first two CLK edges after reset."""
    def state(we, address, data):
        bits = [we, address & 1, address >> 1 & 1] + [data >> bit & 1 for bit in range(32)]
        return " ".join(f"{bit}s" for bit in bits)

    rows = [(0, state(0, 0, 0)),
            (0.3 * CLK_PERIOD, state(1, 1, config)),
            (1.1 * CLK_PERIOD, state(1, 0, 0b11)),
            (2.1 * CLK_PERIOD, state(0, 0, 0))]
    return "\n".join(f"{time:.4e} {value}" for time, value in rows) + "\n"


def whole_deck(setting, name, stop, saves, until_restart=False):
    register_nodes = " ".join(["reg_we", "reg_addr0", "reg_addr1"] + [f"reg_wdata{bit}" for bit in range(32)])
    ports = " ".join(["clk", "rst_n", register_nodes] + [f"count{bit}" for bit in range(9)] + ["random_valid", "alert", "vdd", "0"])
    return f"""* sample {name} at {setting.corner}
.include {setting.header}
.include {setting.netlist}
.include {setting.kit_cells}
.include top.spice

* supplies and drivers
vdd vdd 0 {{vdd}}
vdrive drive 0 {{vdd}}
vclk clk_source 0 pulse(0 {{vdd}} {CLK_PERIOD / 2:.4e} 50p 50p {CLK_PERIOD / 2 - 50e-12:.4e} {CLK_PERIOD:.4e})
xclk clk clk_source drive 0 sg13g2_buf_4
vreset reset_source 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {{vdd}})
xreset rst_n reset_source drive 0 sg13g2_buf_1

* register writes
aregisters [{register_nodes}] registers
.model registers d_source(input_file="{name}.registers")

xdut {ports} auroraring
{RESTART_FLAG if until_restart else ""}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(f"v({node})" for node in saves + (["published"] if until_restart else []))}
{f"stop when v(published) > 0.5 when v(xdut.start) > {0.9 * setting.vdd:.3f}" if until_restart else ""}
tran 10p {stop:.4e} 0 50p
wrdata {name}.txt {" ".join(f"v({node})" for node in saves)}
.endc
.end
"""


# the race is the costly part of a run, so a final run ends as START rises again after the first RANDOM_VALID
RESTART_FLAG = """
* set by the first RANDOM_VALID pulse
bpublished 0 published i=1m*u(v(random_valid)-{vdd}/2)
cpublished published 0 1p
rpublished published 0 1g
"""


def settle_deck(setting):
    """The counter alone, stepped to 256 by a tap-like clock, to time the 255-to-256 ripple."""
    bits = " ".join(f"q{bit}" for bit in range(9))
    # D input of the first synchronizer flop, 1.55 fF in the kit's typical Liberty, as a capacitor to halve the run
    loads = "\n".join(f"xload{bit} q{bit} 0 cparasitic c=1.6f" for bit in range(9))
    return f"""* counter settling at {setting.corner}
.include {setting.header}
.include {setting.netlist}
.include {setting.kit_cells}

vdd vdd 0 {{vdd}}
vdrive drive 0 {{vdd}}
vreset reset_source 0 pwl(0 0 2n 0 2.05n {{vdd}})
xreset rst_n reset_source drive 0 sg13g2_buf_1
vring ring_source 0 pulse({{vdd}} 0 5n 60p 60p {SETTLE_PERIOD / 2 - 60e-12:.4e} {SETTLE_PERIOD:.4e} 256)
xring ring_node ring_source drive 0 sg13g2_inv_1
xtap ring_node tap vdd 0 auroraring_tapbuf
xcounter tap rst_n {bits} vdd 0 auroraring_counter
{loads}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tap) {" ".join(f"v(q{bit})" for bit in range(9))}
tran 10p {5e-9 + 256 * SETTLE_PERIOD + 8e-9:.4e} 0 25p
wrdata settle.txt v(tap) {" ".join(f"v(q{bit})" for bit in range(9))}
.endc
.end
"""


def simulate(setting, name, deck, files=None):
    folder = setting.folder
    (folder / f"{name}.sp").write_text(deck)
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    with open(folder / f"{name}.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    setting.cpu_seconds.append((name, usage.ru_utime + usage.ru_stime))
    log = (folder / f"{name}.log").read_text(errors="replace")
    if process.returncode != 0 or ERRORS.search(log):
        found = ERRORS.search(log)
        raise BenchError(f"ngspice run {name} failed ({found[0].strip() if found else f'exit code {process.returncode}'}); see {folder / name}.log")
    return read_table(folder / f"{name}.txt")


def in_parallel(*calls):
    """Runs each (function, arguments) in its own thread; every ngspice run stays single-threaded."""
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in calls]
        return [future.result() for future in futures]


def read_table(path):
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds no waveform")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise BenchError(f"{path.name} has {data.shape[1]} columns for {len(names)} names")
    table = {name.lower(): data[:, column] for column, name in enumerate(names)}
    table["time"] = data[:, 0]
    return table


def column(table, node):
    key = f"v({node})".lower()
    if key not in table:
        raise BenchError(f"no waveform of {node}")
    return table[key]


# measurements

def start_edges(table, vdd):
    time, start = table["time"], column(table, "xdut.start")
    rises = waveform.crossings(time, start, vdd / 2, +1)
    falls = waveform.crossings(time, start, vdd / 2, -1)
    if not len(rises):
        raise BenchError("START never rose")
    return rises, falls


def published_count(table, vdd, after):
    """COUNT at the first RANDOM_VALID pulse after a time, read in the middle of the pulse."""
    time = table["time"]
    valid = column(table, "random_valid")
    rises = waveform.crossings(time, valid, vdd / 2, +1)
    falls = waveform.crossings(time, valid, vdd / 2, -1)
    rises = rises[rises > after]
    if not len(rises):
        return None
    end = falls[falls > rises[0]]
    middle = (rises[0] + end[0]) / 2 if len(end) else rises[0] + CLK_PERIOD / 2
    bits = [np.interp(middle, time, column(table, f"count{bit}")) > vdd / 2 for bit in range(9)]
    return sum(int(bit) << position for position, bit in enumerate(bits)), rises[0]


def settle_time(setting):
    table = simulate(setting, "settle", settle_deck(setting))
    time, vdd = table["time"], setting.vdd
    rises = waveform.crossings(time, column(table, "tap"), vdd / 2, +1)
    if len(rises) != 256:
        raise BenchError(f"the settling run gave {len(rises)} tap edges, not 256")
    last_edge = rises[-1]
    final = [np.interp(time[-1], time, column(table, f"q{bit}")) > vdd / 2 for bit in range(9)]
    if final != [False] * 8 + [True]:
        raise BenchError(f"the counter holds {sum(int(b) << i for i, b in enumerate(final))} after 256 edges, not 256")
    settled = waveform.crossings(time, column(table, "q8"), vdd / 2, +1)
    settled = settled[settled > last_edge]
    if not len(settled):
        raise BenchError("bit 8 did not rise after the 256th edge")
    return settled[0] - last_edge


def characterise_one(setting, choice, stop):
    config = int(f"{choice:02b}" * 16, 2)
    table = run_race(setting, f"inverter{choice}", config, stop, RING_NODES + ["xdut.start"])
    start = start_edges(table, setting.vdd)[0][0]
    nodes = [column(table, node) for node in RING_NODES]
    try:
        fall, rise = waveform.element_delays(table["time"], nodes, setting.vdd, start, revolutions=3)
    except MeasureError as error:
        raise BenchError(f"element delays on inverter {choice}: {error}") from None
    return start, fall, rise


def characterise(setting, first):
    """Fall and rise delays of every element with every stage on inverter k, k = 0 to 3.

    The run on inverter 0 sets the stop time of the other three, which then run side by side."""
    start, fall0, rise0 = first
    revolution = np.sum(fall0 + rise0) / 2
    stop = start + 5 * revolution
    others = in_parallel(*[(characterise_one, (setting, choice, stop)) for choice in (1, 2, 3)])
    fall = np.array([fall0] + [item[1] for item in others])
    rise = np.array([rise0] + [item[2] for item in others])
    return fall, rise, float(np.mean(np.sum(fall + rise, axis=1) / 2))


def run_race(setting, name, config, stop, saves, until_restart=False):
    deck = whole_deck(setting, name, stop, saves, until_restart)
    return simulate(setting, name, deck, {f"{name}.registers": register_stimulus(config)})


def stage_choices(config):
    return [(config >> (2 * (stage - 1))) & 3 for stage in range(1, 17)]


def config_delays(fall, rise, choices):
    """Fall and rise of each element for one configuration. The NANDs take their mean over the four runs."""
    element_fall, element_rise = fall.mean(axis=0), rise.mean(axis=0)
    for element, choice in zip(STAGE_ELEMENTS, choices):
        element_fall[element], element_rise[element] = fall[choice, element], rise[choice, element]
    return element_fall, element_rise


def predict(fall, rise, choices, collapse_gap):
    """Delta and the predicted ring cycles to collapse, counted at the tap after element 4."""
    element_fall, element_rise = config_delays(fall, rise, choices)
    even = np.arange(RING) % 2 == 0
    delay_a = np.where(even, element_fall, element_rise)
    delay_b = np.where(even, element_rise, element_fall)
    delta = float(np.sum(delay_a) - np.sum(delay_b))
    tap_a = np.sum(delay_a[:5])
    tap_b = np.sum(delay_b[9:]) + np.sum(delay_b[:5])
    low = tap_b - tap_a
    high = np.sum(delay_a) - low
    shrinking = low if delta > 0 else high
    cycles = (shrinking - collapse_gap) / abs(delta) if delta else np.inf
    return delta, cycles


def choose(setting, fall, rise):
    """Two configurations aimed near 35 and 60 cycles, with opposite signs of Delta."""
    generator = np.random.default_rng(1000 + setting.seed)
    collapse_gap = 2 * float(np.mean((fall + rise) / 2))
    configs = generator.integers(0, 2**32, CANDIDATES, dtype=np.uint64)
    found = {+1: [], -1: []}
    for config in map(int, configs):
        delta, cycles = predict(fall, rise, stage_choices(config), collapse_gap)
        if WINDOW[0] + 3 <= cycles <= WINDOW[1] - 10:
            found[1 if delta > 0 else -1].append((cycles, config, delta))
    best = None
    for short_sign in (+1, -1):
        if not found[short_sign] or not found[-short_sign]:
            continue
        short = min(found[short_sign], key=lambda item: abs(item[0] - TARGETS[0]))
        long = min(found[-short_sign], key=lambda item: abs(item[0] - TARGETS[1]))
        error = abs(short[0] - TARGETS[0]) + abs(long[0] - TARGETS[1])
        if best is None or error < best[0]:
            best = (error, short, long)
    if best is None:
        raise BenchError(f"no pair of configurations of opposite Delta sign lands in {WINDOW[0]} to {WINDOW[1]} cycles")
    return best[1], best[2], collapse_gap


def final_run(setting, name, config, predicted_cycles, revolution, fall, rise):
    saves = RING_NODES + COUNTER_NODES + MONITOR_NODES
    stop = 4 * CLK_PERIOD + (3 * predicted_cycles + 8) * revolution + 16 * CLK_PERIOD
    table = run_race(setting, name, config, stop, saves, until_restart=True)
    return measure_final(setting, name, table, config, predicted_cycles, fall, rise)


def measure_final(setting, name, table, config, predicted_cycles, fall, rise):
    choices = stage_choices(config)
    starts, stops = start_edges(table, setting.vdd)
    if not (len(stops) and len(starts) > 1 and published_count(table, setting.vdd, stops[0])):
        raise BenchError(f"{name}: no published sample and restart within three times the {predicted_cycles:.0f} predicted cycles")
    time, vdd = table["time"], setting.vdd
    start, stop = starts[0], stops[0]
    nodes = [column(table, node) for node in RING_NODES]
    tap = nodes[4]

    # same draws as predicted from
    measured_fall, measured_rise = waveform.element_delays(time, nodes, vdd, start, revolutions=3)
    expected_fall, expected_rise = config_delays(fall, rise, choices)
    deviation = max(np.max(np.abs(measured_fall - expected_fall)), np.max(np.abs(measured_rise - expected_rise)))
    if deviation > DELAY_TOLERANCE:
        raise BenchError(f"{name}: element delays differ from the prediction by {deviation * 1e12:.2f} ps")

    count, valid = published_count(table, vdd, stop)
    cycles = waveform.cycles(time, tap, vdd, start, stop)
    narrowing = waveform.narrowing_phase(time, tap, vdd, start, stop)

    # overhead
    rises = waveform.crossings(time, tap, vdd / 2, +1)
    last_edge = rises[(rises > start) & (rises < stop)][-1]
    restart = starts[starts > stop][0]
    clock = column(table, "clk")
    clock_rises = waveform.crossings(time, clock, vdd / 2, +1)
    counter_edges = np.concatenate([waveform.crossings(time, column(table, node), vdd / 2, direction)
                                    for node in COUNTER_NODES for direction in (+1, -1)])
    counter_edges = counter_edges[(counter_edges > start) & (counter_edges < stop)]
    settled = counter_edges.max()
    capture = clock_rises[clock_rises > settled][0]
    return {"name": name, "config": config, "count": count, "cycles": cycles, "predicted": predicted_cycles,
            "narrowing": narrowing, "deviation": deviation, "last_edge": last_edge, "restart": restart,
            "phase": clock_rises[clock_rises > last_edge][0] - last_edge, "capture_to_start": restart - capture,
            "direct": restart - last_edge, "published": valid}


def prepare(setting):
    """The top level with the controller read in, and the co-simulation linked into the run folder."""
    (setting.folder / "top.spice").write_text(flattened(setting.root / "cells/auroraring.spice", setting) + "\n")
    link = setting.folder / "cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(setting.cosim)


def main():
    setting = Setting()
    corners = os.environ.get("AURORARING_SAMPLE_CORNERS")
    if corners and setting.corner not in corners.split(","):
        raise BenchError(f"not run at {setting.corner}: AURORARING_SAMPLE_CORNERS={corners} limits this bench to those corners, "
                         f"because one whole-circuit sample takes over an hour of CPU")
    prepare(setting)
    settle, first = in_parallel((settle_time, (setting,)), (characterise_one, (setting, 0, FIRST_CHARACTERISE_STOP)))
    fall, rise, revolution = characterise(setting, first)
    short, long, collapse_gap = choose(setting, fall, rise)
    print(f"# {setting.corner} sample {setting.seed}: revolution {revolution * 1e9:.3f} ns, collapse gap {collapse_gap * 1e12:.0f} ps, "
          f"settling 255 to 256 {settle * 1e9:.3f} ns")
    for label, (cycles, config, delta) in (("short", short), ("long", long)):
        print(f"# {label}: configuration 0x{config:08x}, Delta {delta * 1e12:+.3f} ps, predicted {cycles:.1f} cycles")
    results = in_parallel(*[(final_run, (setting, label, config, cycles, revolution, fall, rise))
                            for label, (cycles, config, delta) in (("short", short), ("long", long))])
    for result in results:
        print(f"# {result['name']}: COUNT {result['count']}, cycles {result['cycles']}, narrowing {result['narrowing']} phase, "
              f"delays within {result['deviation'] * 1e12:.2f} ps of the prediction, "
              f"overhead {result['direct'] * 1e9:.2f} ns with the CLK edge {result['phase'] * 1e9:.2f} ns after the last edge")
    if {result["narrowing"] for result in results} != {"high", "low"}:
        raise BenchError("the two races do not narrow opposite tap phases")
    worst_overhead = max(max(result["direct"], settle + CLK_PERIOD + result["capture_to_start"]) for result in results)
    for name, seconds in setting.cpu_seconds:
        print(f"# cpu {name} {seconds:.1f} s")
    print(f"count_error = {max(abs(result['count'] - result['cycles']) for result in results)}")
    print(f"cycles_min = {min(result['cycles'] for result in results)}")
    print(f"cycles_max = {max(result['cycles'] for result in results)}")
    print(f"overhead_ns = {worst_overhead * 1e9:.3f}")
    print(f"settle_ns = {settle * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"sample bench failed: {error}", file=sys.stderr)
        sys.exit(1)
