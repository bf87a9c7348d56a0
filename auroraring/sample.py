"""Sample bench: COUNT against the ring cycles read from the tap waveform, on the whole circuit.

Every whole-circuit run of a sample uses one deck text and changes only the stop time and the register writes,
so every run sees the same mismatch draws. The bench compares the deck texts to confirm it."""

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
CLK_FIRST_RISE = 2.5e-9
RESET_RELEASE = 1e-9
# aimed a little above 40 cycles, so a checked race whose check errs by a quarter stays above 30
AIM = 44
RE_AIM = (33, 60)
WINDOW = (30, 100)
CANDIDATES = 20000
SETTLE_PERIOD = 0.4e-9
SETTLE_PRESET = 250
CHARACTERISE_REVOLUTIONS = 2
CHECK_PHASES = 4
CHECK_REVOLUTIONS = CHECK_PHASES + 1
XTRTOL = 7
MAX_STEP = 50e-12
RING_FLOOR = 200e6

# The shrinking phase loses more than Delta a revolution in its last revolutions, so a race ends about where
# the linear prediction puts the phase at four and a half element delays, not at the two of the collapse gap
# itself (fitted to the four final races at tt of the power-gated ring, 32 to 70 cycles).
AIM_GAP_ELEMENTS = 4.5

# The characterisation predicts Delta of a configuration to within a factor of about 2 either way, because an
# element's delay also depends on the inverter selected in the next stage. The check measures it, so the
# bench checks two configurations of each sign and re-aims with two more where neither lands well.
PICKS_PER_SIGN = 2

# Revolution periods used only to lay out the register writes of the characterisation and check runs. They
# are the sample bench's periods on the schematic core, scaled by the race bench's ring frequency on the
# schematic and on the extracted core. A run whose races end up with too few revolutions fails.
REVOLUTION_ESTIMATE = {"tt": 2.72e-9, "ss_cold": 4.59e-9, "ss_hot": 4.45e-9, "ff_cold": 1.72e-9, "ff_hot": 1.87e-9}
REVOLUTION_DEFAULT = 4.5e-9

STAGE_ELEMENTS = [stage if stage <= 8 else stage + 1 for stage in range(1, 17)]
RING_NODES = [f"xdut.xcore.n{element}" for element in range(RING)]
COUNTER_NODES = [f"xdut.q{bit}" for bit in range(9)]
MONITOR_NODES = [f"count{bit}" for bit in range(9)] + ["random_valid", "clk", "xdut.start", "xdut.cnt_rst_n"]
SAVES = RING_NODES + COUNTER_NODES + MONITOR_NODES

ADDRESS_CONTROL, ADDRESS_CFG_IN = 0, 1
ENABLE, MANUAL = 0b01, 0b10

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
        self.revolution_estimate = REVOLUTION_ESTIMATE.get(self.corner, REVOLUTION_DEFAULT)
        self.cpu_seconds = []
        self.reference_deck = None


# decks

def flattened(path):
    """A project SPICE file with its own .include lines read in, and the co-simulation pointed at a local link."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not match[1].startswith("/"):
            lines += flattened(path.parent / match[1]).splitlines()
        else:
            lines.append(line)
    text = "\n".join(lines)
    return re.sub(r'sim_args\s*=\s*\[\s*"[^"]*"', 'sim_args=["./cosim.vvp"', text)


def clock_edge(index):
    return CLK_FIRST_RISE + index * CLK_PERIOD


def register_stimulus(writes):
    """d_source rows for register writes, each (CLK edge index, address, data), one write an edge.

    Each write is set up 1 ns before its edge and released 1.5 ns after it."""
    def state(we, address, data):
        bits = [we, address & 1, address >> 1 & 1] + [data >> bit & 1 for bit in range(32)]
        return " ".join(f"{bit}s" for bit in bits)

    rows = [(0.0, state(0, 0, 0))]
    edges = [edge for edge, _, _ in writes]
    if edges != sorted(set(edges)) or (edges and edges[0] < 0):
        raise BenchError(f"register writes need rising, distinct CLK edges, not {edges}")
    for position, (edge, address, data) in enumerate(writes):
        rows.append((clock_edge(edge) - 1e-9, state(1, address, data)))
        if position + 1 == len(writes) or writes[position + 1][0] != edge + 1:
            rows.append((clock_edge(edge) + 1.5e-9, state(0, 0, 0)))
    return "\n".join(f"{time:.4e} {value}" for time, value in rows) + "\n"


def race_writes(configs, race_edges):
    """Register writes for races one after another: CFG_IN, then ENABLE, then ENABLE low after race_edges.

    START rises two edges after ENABLE is written, and CFG_IN is written while ENABLE is low, so the
    controller loads each configuration while START is low. Returns the writes and the edge on which START
    falls after the last race."""
    writes, edge = [], 0
    for config in configs:
        writes.append((edge, ADDRESS_CFG_IN, config))
        writes.append((edge + 1, ADDRESS_CONTROL, ENABLE | MANUAL))
        edge += 2 + race_edges
        writes.append((edge, ADDRESS_CONTROL, MANUAL))
        edge += 1
    return writes, edge


def single_race_writes(config):
    return [(0, ADDRESS_CFG_IN, config), (1, ADDRESS_CONTROL, ENABLE | MANUAL)]


# set by the first RANDOM_VALID pulse, so a final run ends as START rises again after its sample
RESTART_FLAG = """
bpublished 0 published i=1m*u(v(random_valid)-{vdd}/2)
cpublished published 0 1p
rpublished published 0 1g
"""


def whole_deck(setting, stop):
    """The one deck text of every whole-circuit run of a sample. Only the stop time differs between runs."""
    register_nodes = " ".join(["reg_we", "reg_addr0", "reg_addr1"] + [f"reg_wdata{bit}" for bit in range(32)])
    ports = " ".join(["clk", "rst_n", register_nodes] + [f"count{bit}" for bit in range(9)] + ["random_valid", "alert", "vdd", "0"])
    half = CLK_PERIOD / 2
    return f"""* sample bench, whole circuit, {setting.corner}
.include {setting.header}
.include {setting.netlist}
.include {setting.kit_cells}
.include {setting.folder / "top.spice"}

* supplies and drivers
vdd vdd 0 {{vdd}}
vdrive drive 0 {{vdd}}
vclk clk_source 0 pulse(0 {{vdd}} {CLK_FIRST_RISE - 25e-12:.4e} 50p 50p {half - 50e-12:.4e} {CLK_PERIOD:.4e})
xclk clk clk_source drive 0 sg13g2_buf_4
vreset reset_source 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {{vdd}})
xreset rst_n reset_source drive 0 sg13g2_buf_1

* register writes
aregisters [{register_nodes}] registers
.model registers d_source(input_file="race.registers")

xdut {ports} auroraring
{RESTART_FLAG}
.control
set num_threads=1
set xtrtol={XTRTOL}
set wr_singlescale
set wr_vecnames
save {" ".join(f"v({node})" for node in SAVES + ["published"])}
stop when v(published) > 0.5 when v(xdut.start) > {0.9 * setting.vdd:.3f}
tran 10p {stop:.4e} 0 {MAX_STEP * 1e12:.0f}p
wrdata race.txt {" ".join(f"v({node})" for node in SAVES)}
.endc
.end
"""


def masked(deck):
    """A deck's text with its stop time masked, which must be the same for every run of a sample."""
    text, found = re.subn(r"(?m)^tran 10p \S+ ", "tran 10p STOP ", deck)
    if found != 1:
        raise BenchError(f"a deck holds {found} transient lines, not one")
    return text


def same_draws(reference, deck, name):
    """Fails unless a run's deck is the sample's reference deck but for the stop time."""
    if masked(deck) != masked(reference):
        raise BenchError(f"the deck of run {name} differs from the sample's first deck beyond the stop time, "
                         f"so its mismatch draws may differ")


def simulate(setting, name, stop, writes):
    """One whole-circuit run in its own folder, with the sample's one deck text."""
    folder = setting.folder / name
    folder.mkdir(exist_ok=True)
    deck = whole_deck(setting, stop)
    if setting.reference_deck is None:
        setting.reference_deck = deck
    same_draws(setting.reference_deck, deck, name)
    (folder / "race.sp").write_text(deck)
    (folder / "race.registers").write_text(register_stimulus(writes))
    link = folder / "cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(setting.cosim)
    return run_ngspice(setting, name, folder, "race")


def run_ngspice(setting, name, folder, stem):
    with open(folder / f"{stem}.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", f"{stem}.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    setting.cpu_seconds.append((name, cpu))
    print(f"# cpu {name} {cpu:.1f} s", flush=True)
    log = (folder / f"{stem}.log").read_text(errors="replace")
    found = ERRORS.search(log)
    if process.returncode != 0 or found:
        raise BenchError(f"ngspice run {name} failed ({found[0].strip() if found else f'exit code {process.returncode}'}); "
                         f"see {folder / stem}.log")
    return read_table(folder / f"{stem}.txt")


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
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} is garbled: {error}") from None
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


def preset_lines(count):
    """.ic lines that start the counter at count: bit 0 on the TSPC state node, each ripple bit on both nodes of
    the kit flop's slave latch. They name the flop's internal nets, so they hold for the schematic only."""
    lines = [f".ic v(xcounter.xbit0.z)={{vdd*{1 - (count & 1)}}}"]
    for bit in range(1, 9):
        value = count >> bit & 1
        lines.append(f".ic v(xcounter.xbit{bit}.net5)={{vdd*{value}}} v(xcounter.xbit{bit}.net2)={{vdd*{1 - value}}}")
    return "\n".join(lines)


def settle_deck(setting):
    """The counter alone, preset near 255 and stepped to 256 by a tap-like clock, to time the 255-to-256 ripple.

    The tap buffer comes from its own file, because the extracted core is flat and defines none."""
    bits = " ".join(f"q{bit}" for bit in range(9))
    edges = 256 - SETTLE_PRESET
    # D input of the first synchronizer flop, 1.55 fF in the kit's typical Liberty
    loads = "\n".join(f"xload{bit} q{bit} 0 cparasitic c=1.6f" for bit in range(9))
    return f"""* counter settling at {setting.corner}
.include {setting.header}
.include {setting.netlist}
.include {setting.kit_cells}
.include {setting.root / "cells/auroraring_tapbuf.spice"}

vdd vdd 0 {{vdd}}
vdrive drive 0 {{vdd}}
vreset reset_source 0 {{vdd}}
xreset rst_n reset_source drive 0 sg13g2_buf_1
vring ring_source 0 pulse({{vdd}} 0 2n 60p 60p {SETTLE_PERIOD / 2 - 60e-12:.4e} {SETTLE_PERIOD:.4e} {edges})
xring ring_node ring_source drive 0 sg13g2_inv_1
xtap ring_node tap vdd 0 auroraring_tapbuf
xcounter tap rst_n {bits} vdd 0 auroraring_counter
{loads}

* counter preset, so that the run holds a few edges and not 256
{preset_lines(SETTLE_PRESET)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tap) {" ".join(f"v(q{bit})" for bit in range(9))}
tran 10p {2e-9 + edges * SETTLE_PERIOD + 8e-9:.4e} 0 25p
wrdata settle.txt v(tap) {" ".join(f"v(q{bit})" for bit in range(9))}
.endc
.end
"""


def counter_value(time, table, at, vdd):
    return sum(int(np.interp(at, time, column(table, f"q{bit}")) > vdd / 2) << bit for bit in range(9))


def settle_time(setting):
    folder = setting.folder / "settle"
    folder.mkdir(exist_ok=True)
    (folder / "settle.sp").write_text(settle_deck(setting))
    table = run_ngspice(setting, "settle", folder, "settle")
    time, vdd = table["time"], setting.vdd
    edges = 256 - SETTLE_PRESET
    rises = waveform.crossings(time, column(table, "tap"), vdd / 2, +1)
    if len(rises) != edges:
        raise BenchError(f"the settling run gave {len(rises)} tap edges, not {edges}")
    last_edge = rises[-1]
    for at, expected in ((1.5e-9, SETTLE_PRESET), (last_edge - 0.05e-9, 255), (time[-1], 256)):
        found = counter_value(time, table, at, vdd)
        if found != expected:
            raise BenchError(f"the settling run's counter holds {found} at {at * 1e9:.2f} ns, not {expected}")
    settled = waveform.crossings(time, column(table, "q8"), vdd / 2, +1)
    settled = settled[settled > last_edge]
    if not len(settled):
        raise BenchError("bit 8 did not rise after the last edge")
    return settled[0] - last_edge


# measurements

def start_edges(table, vdd):
    time, start = table["time"], column(table, "xdut.start")
    rises = waveform.crossings(time, start, vdd / 2, +1)
    falls = waveform.crossings(time, start, vdd / 2, -1)
    if not len(rises):
        raise BenchError("START never rose")
    return rises, falls


def race_spans(table, vdd, races):
    """(START rise, START fall) of each race of a run, in order."""
    rises, falls = start_edges(table, vdd)
    spans = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            spans.append((rise, later[0]))
    if len(spans) < races:
        raise BenchError(f"{len(spans)} complete races in a run that writes {races}")
    return spans[:races]


def published_count(time, bits, valid, vdd, after):
    """COUNT at the first RANDOM_VALID pulse after a time, read in the middle of the pulse.

    bits holds the waveforms of COUNT[0] to COUNT[8], least significant first. Returns (count, time of the
    pulse), or None when no pulse follows."""
    if len(bits) != 9:
        raise MeasureError(f"COUNT has 9 bits, {len(bits)} were given")
    rises = waveform.crossings(time, valid, vdd / 2, +1)
    falls = waveform.crossings(time, valid, vdd / 2, -1)
    rises = rises[rises > after]
    if not len(rises):
        return None
    end = falls[falls > rises[0]]
    middle = (rises[0] + end[0]) / 2 if len(end) else rises[0] + CLK_PERIOD / 2
    levels = [np.interp(middle, time, bit) > vdd / 2 for bit in bits]
    return sum(int(level) << position for position, level in enumerate(levels)), rises[0]


def count_error(races):
    """The worst |COUNT - ring cycles| over the races, each a dict with count and cycles."""
    if not races:
        raise MeasureError("no race to judge")
    for race in races:
        if race.get("count") is None:
            raise MeasureError(f"race {race.get('name', '?')} published no COUNT")
    return max(abs(race["count"] - race["cycles"]) for race in races)


def element_sigma(fall, rise):
    """sigma(t_f - t_r) of the stage inverters, pooled within each stage over its four inverters.

    Pooling within a stage leaves out what the stage's place in the ring adds to every inverter alike
    (the tap, the dummy and the NAND loads)."""
    difference = (fall - rise)[:, STAGE_ELEMENTS]
    return float(np.sqrt(np.mean(np.var(difference, axis=0, ddof=1))))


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


def candidates(setting, fall, rise, collapse_gap):
    """Random configurations with their predicted Delta and cycles, a fixed draw for each mismatch sample."""
    generator = np.random.default_rng(1000 + setting.seed)
    configs = generator.integers(0, 2**32, CANDIDATES, dtype=np.uint64)
    found = []
    for config in map(int, configs):
        delta, cycles = predict(fall, rise, stage_choices(config), collapse_gap)
        if np.isfinite(cycles):
            found.append((cycles, config, delta))
    return found


def aim(found, sign, target, exclude=()):
    """The configuration of one sign of Delta whose predicted cycles lie nearest the target."""
    pool = [item for item in found if np.sign(item[2]) == sign and item[1] not in exclude]
    if not pool:
        raise BenchError(f"no configuration with Delta of sign {sign:+d} among the candidates")
    return min(pool, key=lambda item: abs(item[0] - target))


def measure_check(time, tap, vdd, start, stop, collapse_gap):
    """Delta and predicted cycles of a race from its first revolutions at the tap.

    The high and low phases change by +Delta and -Delta a revolution. The first phase of each kind carries the
    launch and is left out. The phase that shrinks reaches the gap after (phase - gap) / |Delta| more cycles."""
    high, low = waveform.tap_phases(time, tap, vdd, start, stop)
    count = min(len(high), len(low))
    if count < CHECK_PHASES + 1:
        raise MeasureError(f"{count} whole tap periods in a check race, {CHECK_PHASES + 1} needed")
    index = np.arange(1, CHECK_PHASES + 1)
    slope_high = np.polyfit(index, high[index], 1)[0]
    slope_low = np.polyfit(index, low[index], 1)[0]
    delta = (slope_high - slope_low) / 2
    if delta == 0:
        return delta, np.inf
    # phase k of either kind belongs to the (k+1)th rise, counted while the phase outlasts the gap
    shrinking = (low if delta > 0 else high)[:CHECK_PHASES + 1]
    return delta, len(shrinking) + max(shrinking[-1] - collapse_gap, 0) / abs(delta)


def race_length(needed):
    """CLK periods of START high for a race that must run for a time, with 0.6 ns for the launch and bridges."""
    return int(np.ceil((needed + 0.6e-9) / CLK_PERIOD))


def characterise(setting):
    """Fall and rise delays of every element with every stage on inverter k, k = 0 to 3, in one run."""
    race_edges = race_length(CHARACTERISE_REVOLUTIONS * setting.revolution_estimate)
    configs = [int(f"{choice:02b}" * 16, 2) for choice in range(4)]
    writes, last = race_writes(configs, race_edges)
    table = simulate(setting, "characterise", clock_edge(last) + 1e-9, writes)
    spans = race_spans(table, setting.vdd, 4)
    nodes = [column(table, node) for node in RING_NODES]
    fall, rise = np.zeros((4, RING)), np.zeros((4, RING))
    for choice, (start, stop) in enumerate(spans):
        window = table["time"] <= stop
        try:
            fall[choice], rise[choice] = waveform.element_delays(table["time"][window], [node[window] for node in nodes],
                                                                 setting.vdd, start, revolutions=CHARACTERISE_REVOLUTIONS)
        except MeasureError as error:
            raise BenchError(f"element delays on inverter {choice}: {error}") from None
    return fall, rise


def check(setting, name, picks, collapse_gap):
    """Each picked configuration raced for a few revolutions in one run, giving its measured Delta and cycles."""
    # the last high phase used ends about 0.3 of a revolution after the last whole revolution
    race_edges = race_length((CHECK_REVOLUTIONS + 0.3) * setting.revolution_estimate)
    writes, last = race_writes([config for _, config, _ in picks], race_edges)
    table = simulate(setting, name, clock_edge(last) + 1e-9, writes)
    spans = race_spans(table, setting.vdd, len(picks))
    tap = column(table, RING_NODES[4])
    measured = []
    for (start, stop), (predicted, config, delta) in zip(spans, picks):
        try:
            measured.append(measure_check(table["time"], tap, setting.vdd, start, stop, collapse_gap))
        except MeasureError as error:
            raise BenchError(f"{name} of 0x{config:08x}: {error}") from None
    return measured


def final_run(setting, name, config, revolution):
    """One race to its published sample. The run ends as START rises again, and the stop time is a fallback
    a few revolutions past the longest race the rows allow."""
    stop = clock_edge(4) + (WINDOW[1] + 5) * revolution + 8 * CLK_PERIOD
    table = simulate(setting, name, stop, single_race_writes(config))
    return measure_final(setting, name, table, config)


def measure_final(setting, name, table, config):
    time, vdd = table["time"], setting.vdd
    starts, stops = start_edges(table, vdd)
    bits = [column(table, f"count{bit}") for bit in range(9)]
    valid = column(table, "random_valid")
    if not (len(stops) and len(starts) > 1):
        raise BenchError(f"{name}: the race did not end and restart within {WINDOW[1] + 5} revolutions")
    start, stop = starts[0], stops[0]
    # RANDOM_VALID rises on the CLK edge that lowers START
    published = published_count(time, bits, valid, vdd, start)
    if published is None:
        raise BenchError(f"{name}: no RANDOM_VALID after START rose")
    count, valid_time = published
    tap = column(table, RING_NODES[4])
    cycles = waveform.cycles(time, tap, column(table, RING_NODES[5]), vdd, start, stop)
    narrowing = waveform.narrowing_phase(time, tap, vdd, start, stop)
    frequency = waveform.node_frequency(time, tap, vdd, start, skip=1, count=2)

    # overhead
    rises = waveform.crossings(time, tap, vdd / 2, +1)
    last_edge = rises[(rises > start) & (rises < stop)][-1]
    restart = starts[starts > stop][0]
    clock_rises = waveform.crossings(time, column(table, "clk"), vdd / 2, +1)
    counter_edges = np.concatenate([waveform.crossings(time, column(table, node), vdd / 2, direction)
                                    for node in COUNTER_NODES for direction in (+1, -1)])
    counter_edges = counter_edges[(counter_edges > start) & (counter_edges < stop)]
    capture = clock_rises[clock_rises > counter_edges.max()][0]
    ripple_captures = captures_in_ripples(rises[(rises > start) & (rises < stop)], counter_edges, clock_rises)
    return {"name": name, "config": config, "count": count, "cycles": cycles, "narrowing": narrowing,
            "frequency": frequency, "last_edge": last_edge, "restart": restart,
            "phase": clock_rises[clock_rises > last_edge][0] - last_edge, "capture_to_start": restart - capture,
            "direct": restart - last_edge, "published": valid_time, "ripple_captures": ripple_captures}


def captures_in_ripples(tap_rises, counter_edges, clock_rises):
    """CLK rises that fall between the first and last counter edge of a ripple through two bits or more.

    Such a capture reads the count while it settles, which the stop rule must not take for a stopped
    counter."""
    inside = 0
    bounds = np.append(tap_rises, np.inf)
    for begin, end in zip(bounds[:-1], bounds[1:]):
        edges = counter_edges[(counter_edges > begin) & (counter_edges < end)]
        if len(edges) >= 2:
            inside += int(np.sum((clock_rises > edges.min()) & (clock_rises < edges.max())))
    return inside


def prepare(setting):
    """The top level with the controller read in, shared by every whole-circuit run of the sample."""
    (setting.folder / "top.spice").write_text(flattened(setting.root / "cells/auroraring.spice") + "\n")


def first_picks(setting, fall, rise, collapse_gap):
    """PICKS_PER_SIGN configurations of each sign of Delta predicted nearest AIM cycles."""
    found = candidates(setting, fall, rise, collapse_gap)
    picks = []
    for sign in (+1, -1):
        for _ in range(PICKS_PER_SIGN):
            picks.append(aim(found, sign, AIM, exclude={config for _, config, _ in picks}))
    return picks


def distance(cycles):
    """How far a checked race lands from the aim, on a scale where half and twice the aim are alike."""
    return abs(np.log(max(cycles, 1e-3) / AIM))


def best_checked(checked, sign):
    """The checked configuration of one measured sign of Delta to race.

    One whose check lands within the re-aim window, nearest the aim; else the shortest above the window's
    low end, because the rows allow more room above than below; else the longest."""
    pool = [item for item in checked if np.sign(item["delta"]) == sign and np.isfinite(item["cycles"])]
    if not pool:
        raise BenchError(f"no checked configuration has a measured Delta of sign {sign:+d}")
    inside = [item for item in pool if RE_AIM[0] <= item["cycles"] <= RE_AIM[1]]
    if inside:
        return min(inside, key=lambda item: distance(item["cycles"]))
    above = [item for item in pool if item["cycles"] >= RE_AIM[0]]
    if above:
        return min(above, key=lambda item: item["cycles"])
    return max(pool, key=lambda item: item["cycles"])


def neighbours(config):
    """Configurations that differ from config in one or two stages."""
    for first in range(16):
        for first_choice in range(4):
            if first_choice == (config >> 2 * first) & 3:
                continue
            changed = config & ~(3 << 2 * first) | first_choice << 2 * first
            yield changed
            for second in range(first + 1, 16):
                for second_choice in range(4):
                    if second_choice != (config >> 2 * second) & 3:
                        yield changed & ~(3 << 2 * second) | second_choice << 2 * second


def re_aim(fall, rise, config, measured_delta, measured_cycles, collapse_gap, count=PICKS_PER_SIGN):
    """Configurations near a checked one, aimed at AIM cycles from the checked race's own Delta.

    The change of Delta from one or two changed stages is predicted from the characterisation, and added to
    the checked race's Delta. The cycles scale as 1/|Delta| from the check, and the sign of Delta stays.
    Returns the count best, nearest the aim first and fewer changed stages before more."""
    base, _ = predict(fall, rise, stage_choices(config), collapse_gap)
    ranked = []
    for candidate in neighbours(config):
        delta, _ = predict(fall, rise, stage_choices(candidate), collapse_gap)
        expected = measured_delta + delta - base
        if np.sign(expected) != np.sign(measured_delta):
            continue
        cycles = measured_cycles * abs(measured_delta) / abs(expected)
        ranked.append(((abs(cycles - AIM), bin(config ^ candidate).count("1")), (cycles, candidate, expected)))
    if not ranked:
        raise BenchError(f"no configuration near 0x{config:08x} keeps the sign of its Delta")
    ranked.sort(key=lambda item: item[0])
    return [item[1] for item in ranked[:count]]


def checked_races(setting, name, picks, collapse_gap):
    measured = check(setting, name, picks, collapse_gap)
    checked = []
    for (predicted, config, delta), (measured_delta, cycles) in zip(picks, measured):
        print(f"# {name} 0x{config:08x}: Delta {delta * 1e12:+.2f} ps expected, {measured_delta * 1e12:+.2f} ps measured, "
              f"{predicted:.1f} cycles expected, {cycles:.1f} from the check", flush=True)
        checked.append({"config": config, "delta": measured_delta, "cycles": cycles})
    return checked


def main():
    setting = Setting()
    prepare(setting)
    options = re.findall(r"(?im)^\.options?\s+(.*)$", setting.header.read_text())
    print(f"# {setting.corner} sample {setting.seed}: every whole-circuit run with set xtrtol={XTRTOL}, "
          f"maximum step {MAX_STEP * 1e12:.0f} ps, options {' '.join(options) or 'none'}", flush=True)
    settle, (fall, rise) = in_parallel((settle_time, (setting,)), (characterise, (setting,)))
    revolution = float(np.mean(np.sum(fall + rise, axis=1) / 2))
    collapse_gap = AIM_GAP_ELEMENTS * float(np.mean((fall + rise) / 2))
    sigma = element_sigma(fall, rise)
    print(f"# revolution {revolution * 1e9:.3f} ns ({1e-6 / revolution:.1f} MHz) on inverters 0 to 3 alike, "
          f"aiming gap {collapse_gap * 1e12:.0f} ps, settling 255 to 256 {settle * 1e9:.3f} ns, "
          f"element sigma(t_f - t_r) {sigma * 1e12:.2f} ps", flush=True)

    checked = checked_races(setting, "check", first_picks(setting, fall, rise, collapse_gap), collapse_gap)
    chosen = [best_checked(checked, sign) for sign in (+1, -1)]

    # one re-aim where the best check of a sign lands outside the re-aim window; the final race is what
    # the rows judge
    again = []
    for item in chosen:
        if not RE_AIM[0] <= item["cycles"] <= RE_AIM[1]:
            tried = {entry["config"] for entry in checked}
            again += [pick for pick in re_aim(fall, rise, item["config"], item["delta"], item["cycles"], collapse_gap)
                      if pick[1] not in tried]
    if again:
        checked += checked_races(setting, "recheck", again, collapse_gap)
        chosen = [best_checked(checked, sign) for sign in (+1, -1)]
    for item in chosen:
        print(f"# chosen 0x{item['config']:08x}: {item['cycles']:.1f} cycles from the check", flush=True)

    results = in_parallel(*[(final_run, (setting, label, item["config"], revolution))
                            for label, item in zip(("first", "second"), chosen)])
    for result in results:
        print(f"# {result['name']}: configuration 0x{result['config']:08x}, COUNT {result['count']}, "
              f"cycles {result['cycles']}, narrowing {result['narrowing']} phase, ring {result['frequency'] * 1e-6:.1f} MHz, "
              f"overhead {result['direct'] * 1e9:.2f} ns with the CLK edge {result['phase'] * 1e9:.2f} ns after the last edge, "
              f"{result['ripple_captures']} captures inside a ripple")
    if {result["narrowing"] for result in results} != {"high", "low"}:
        raise BenchError("the two races do not narrow opposite tap phases")
    slowest = min(result["frequency"] for result in results)
    if slowest < RING_FLOOR:
        raise BenchError(f"the ring ran at {slowest * 1e-6:.1f} MHz, below the {RING_FLOOR * 1e-6:.0f} MHz the stop rule needs")
    worst_overhead = max(max(result["direct"], settle + CLK_PERIOD + result["capture_to_start"]) for result in results)
    print(f"# cpu total {sum(seconds for _, seconds in setting.cpu_seconds):.1f} s")
    print(f"count_error = {count_error(results)}")
    print(f"cycles_min = {min(result['cycles'] for result in results)}")
    print(f"cycles_max = {max(result['cycles'] for result in results)}")
    print(f"overhead_ns = {worst_overhead * 1e9:.3f}")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"ring_min_mhz = {slowest * 1e-6:.1f}")
    print(f"element_sigma_ps = {sigma * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"sample bench failed: {error}", file=sys.stderr)
        sys.exit(1)
