"""Sample bench: COUNT against the ring cycles read from the tap waveform, on the whole circuit.

The element delays are characterised, and the picked configurations checked, on a deck that holds the core
alone with its tap load. The core is the first instance there and in the whole circuit, so the kit draws the
same mismatch for it in both. Only the two final races run on the whole circuit. Every deck of one kind is the
same text but for its stop time and stimulus, and the bench compares the texts to confirm it."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import slots, waveform
from .waveform import RING, MeasureError

CLK_PERIOD = 5e-9
CLK_FIRST_RISE = 2.5e-9
RESET_RELEASE = 1e-9
AIM = 33
FINAL_AIM = 32
RE_AIM = (31, 42)
WINDOW = (30, 100)
CANDIDATES = 20000
SETTLE_PERIOD = 0.4e-9
SETTLE_PRESET = 250
CHARACTERISE_REVOLUTIONS = 3
CHECK_PHASES = 4
CHECK_REVOLUTIONS = CHECK_PHASES + 1
XTRTOL = 7
MAX_STEP = 50e-12
RING_FLOOR = 200e6
PARALLEL_RUNS = 3

# The shrinking phase loses more than Delta a revolution in its last revolutions, so a race ends about where
# the linear prediction puts the phase at 4.2 element delays, not at the two of the collapse gap itself. Eight
# final races of the extracted core at tt and ss_cold (37 to 48 cycles) came out 1.8 cycles shorter to 3.3
# cycles longer than their checks predict with that gap, so a check must land 34 cycles or more.
AIM_GAP_ELEMENTS = 4.2

PICKS_PER_SIGN = 2

# Revolution periods used only to lay out the characterisation races, from the race bench on the folded
# extracted core, nominal devices, with 3% added for mismatch. A race that ends up with too few revolutions
# is run again from the revolution it measured.
REVOLUTION_ESTIMATE = {"tt": 2.03e-9, "ss_cold": 3.44e-9, "ss_hot": 3.30e-9, "ff_cold": 1.30e-9, "ff_hot": 1.40e-9}
REVOLUTION_DEFAULT = 3.5e-9

# core deck timing: START edges, configuration edges, and START held low for a revolution and a half, so
# the ring is static again before the configuration changes
CORE_FIRST_START = 1e-9
START_EDGE = 60e-12
CFG_EDGE = 100e-12
IDLE_REVOLUTIONS = 1.5

STAGES = 16
NANDS = (0, 9)
STAGE_ELEMENTS = [stage if stage <= 8 else stage + 1 for stage in range(1, STAGES + 1)]
STAGE_OF = {element: index for index, element in enumerate(STAGE_ELEMENTS)}
WHOLE, CORE = "whole", "core"
PREFIX = {WHOLE: "xdut.xcore.", CORE: "xcore."}
START_NODE = {WHOLE: "xdut.start", CORE: "start"}
COUNTER_NODES = [f"xdut.q{bit}" for bit in range(9)]
MONITOR_NODES = [f"count{bit}" for bit in range(9)] + ["random_valid", "clk", "xdut.start", "xdut.cnt_rst_n"]
RING_NODES = [f"{PREFIX[WHOLE]}n{element}" for element in range(RING)]
SAVES = RING_NODES + COUNTER_NODES + MONITOR_NODES

ADDRESS_CONTROL, ADDRESS_CFG_IN = 0, 1
ENABLE, MANUAL = 0b01, 0b10

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                    r"no such vector|unable to open|cannot open|could not find", re.I | re.M)


class BenchError(Exception):
    pass


def ring_nodes(kind):
    return [f"{PREFIX[kind]}n{element}" for element in range(RING)]


class Setting:
    """The run that signoff set up. Without core, the bench simulates no core and needs no co-simulation."""

    def __init__(self, core=True):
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
        for path in (self.header, self.netlist, self.kit_cells) + ((self.cosim,) if core else ()):
            if not path.is_file():
                raise BenchError(f"missing file {path}")
        self.revolution_estimate = REVOLUTION_ESTIMATE.get(self.corner, REVOLUTION_DEFAULT)
        self.cpu_seconds = []
        self.reference_decks = {}
        self.draw_devices = end_devices(self.netlist.read_text(), "auroraring_core") if core else []
        self.draws = {}


# mismatch draws

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)


def subcircuits(text):
    """Instance lines of every subcircuit in a netlist, continuation lines joined, by lower-case name."""
    lines = re.sub(r"\n\s*\+", " ", text).splitlines()
    found, body = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            body = found.setdefault(words[1].lower(), [])
        elif keyword.startswith(".ends"):
            body = None
        elif body is not None and keyword.startswith("x"):
            words = re.split(r"\s\$", line)[0].split()
            positional = next((index for index, word in enumerate(words) if "=" in word), len(words))
            body.append(words[:positional])
    return found


def end_devices(text, cell):
    """ngspice names, below the cell's instance, of the first and last MOS device that the cell expands to."""
    cells = subcircuits(text)

    def devices(name, path):
        for words in cells.get(name, []):
            model = words[-1].lower()
            if MOS.match(model):
                yield f"{path}{words[0].lower()}.n{model}"
            elif model in cells:
                yield from devices(model, f"{path}{words[0].lower()}.")

    if cell not in cells:
        raise BenchError(f"the netlist defines no {cell}")
    found = list(devices(cell, ""))
    if not found:
        raise BenchError(f"{cell} holds no MOS device")
    return [found[0], found[-1]]


def show_lines(setting, kind):
    shows = "".join(f"show n.{PREFIX[kind]}{device} : delvto factuo w l\n" for device in setting.draw_devices)
    return f"echo draws begin\n{shows}echo draws end"


def draws(log):
    """The mismatch parameters that a run's log shows for the core's first and last device."""
    match = re.search(r"^draws begin$(.*?)^draws end$", log, re.M | re.S)
    values = re.findall(r"^\s*(delvto|factuo|w|l)\s+(\S+)\s*$", match[1], re.M) if match else []
    if len(values) != 8:
        raise BenchError(f"a run's log shows {len(values)} mismatch parameters of the core's end devices, not 8")
    return tuple(values)


def draw_values(drawn):
    """The eight values of draws(), without their names, as the race bench's picks keep them."""
    return tuple(value for _, value in drawn)


# element delays

def stage_choices(config):
    return [(config >> (2 * (stage - 1))) & 3 for stage in range(1, STAGES + 1)]


def choices_of(configs):
    """Stage choices of many configurations at once, one row each."""
    configs = np.asarray(configs, dtype=np.uint64).reshape(-1, 1)
    return ((configs >> (2 * np.arange(STAGES, dtype=np.uint64))) & np.uint64(3)).astype(int)


def config_of(choices):
    if len(choices) != STAGES or any(choice not in range(4) for choice in choices):
        raise BenchError(f"a configuration takes 16 stage choices of 0 to 3, not {list(choices)}")
    return sum(int(choice) << (2 * index) for index, choice in enumerate(choices))


def element_inverters(choices):
    """The own stage's and the previous stage's inverter of every element, for rows of 16 stage choices.

    A NAND has no inverter of its own, and the element after a NAND has no previous stage. Both take
    index 0 there."""
    choices = np.asarray(choices, dtype=int)
    if choices.shape[-1:] != (STAGES,):
        raise BenchError(f"stage choices come in rows of {STAGES}, not {choices.shape}")
    own = np.zeros(choices.shape[:-1] + (RING,), dtype=int)
    previous = np.zeros_like(own)
    for element in range(RING):
        before = (element - 1) % RING
        if element in STAGE_OF:
            own[..., element] = choices[..., STAGE_OF[element]]
        if before in STAGE_OF:
            previous[..., element] = choices[..., STAGE_OF[before]]
    return own, previous


def characterisation_configs():
    """Every stage on inverter j, then stage k on inverter (j + k) mod 4, for j = 0 to 3.

    Over the eight races each element with a stage of its own and a stage before it sees the pairs
    (j, j) and (j + 1, j) of own and previous inverter, which join all of d and p in one cycle."""
    uniform = [config_of([choice] * STAGES) for choice in range(4)]
    rotated = [config_of([(choice + stage) % 4 for stage in range(1, STAGES + 1)]) for choice in range(4)]
    return uniform + rotated


class ElementDelays:
    """Fall and rise delay of every element as d[i, a] + p[i, c], with a the inverter of the element's own
    stage and c that of the stage before it.

    Only the sums are measured, so p of every element is set to average zero over c. A NAND's d is the
    same for every a, and the p of the element after a NAND is zero."""

    def __init__(self, d_fall, p_fall, d_rise, p_rise, residual=0.0):
        self.d_fall, self.p_fall = np.asarray(d_fall, float), np.asarray(p_fall, float)
        self.d_rise, self.p_rise = np.asarray(d_rise, float), np.asarray(p_rise, float)
        for table in (self.d_fall, self.p_fall, self.d_rise, self.p_rise):
            if table.shape != (RING, 4):
                raise BenchError(f"element delays are tables of {RING} by 4, not {table.shape}")
        self.residual = residual

    def delays(self, choices):
        """Fall and rise of every element, for one row of stage choices or many."""
        own, previous = element_inverters(choices)
        element = np.arange(RING)
        fall = self.d_fall[element, own] + self.p_fall[element, previous]
        rise = self.d_rise[element, own] + self.p_rise[element, previous]
        return fall, rise


def fit_edge(own, previous, measured):
    """d and p of one edge kind from measured delays, one row a race, and the rms residual of the fit."""
    races = len(measured)
    d, p, residuals = np.zeros((RING, 4)), np.zeros((RING, 4)), []
    for element in range(RING):
        own_count = 4 if element in STAGE_OF else 1
        previous_count = 4 if (element - 1) % RING in STAGE_OF else 1
        matrix = np.zeros((races, own_count + previous_count))
        for race in range(races):
            matrix[race, own[race, element] if own_count > 1 else 0] = 1
            matrix[race, own_count + (previous[race, element] if previous_count > 1 else 0)] = 1
        if np.linalg.matrix_rank(matrix) != own_count + previous_count - 1:
            raise MeasureError(f"the races leave sums of element {element} undetermined")
        gauge = np.zeros(own_count + previous_count)
        gauge[own_count:] = 1
        solution = np.linalg.lstsq(np.vstack([matrix, gauge]), np.append(measured[:, element], 0), rcond=None)[0]
        d[element] = solution[:own_count]
        p[element] = solution[own_count:]
        residuals.append(measured[:, element] - matrix @ solution)
    return d, p, np.concatenate(residuals)


def fit_element_delays(configs, fall, rise):
    """The d_i(a) + p_i(c) form of every element's fall and rise from races of the given configurations.

    fall and rise hold one row of measured element delays a race. Fails unless the races determine every
    sum d_i(a) + p_i(c)."""
    fall, rise = np.asarray(fall, float), np.asarray(rise, float)
    if fall.shape != (len(configs), RING) or rise.shape != fall.shape:
        raise MeasureError(f"{len(configs)} races need {len(configs)} rows of {RING} fall and rise delays, "
                           f"not {fall.shape} and {rise.shape}")
    if not (np.all(np.isfinite(fall)) and np.all(np.isfinite(rise))) or np.any(fall <= 0) or np.any(rise <= 0):
        raise MeasureError("an element delay is not a positive number")
    own, previous = element_inverters(choices_of(configs))
    d_fall, p_fall, fall_residual = fit_edge(own, previous, fall)
    d_rise, p_rise, rise_residual = fit_edge(own, previous, rise)
    residual = float(np.sqrt(np.mean(np.concatenate([fall_residual, rise_residual]) ** 2)))
    return ElementDelays(d_fall, p_fall, d_rise, p_rise, residual)


def element_sigma(fall, rise):
    """sigma(t_f - t_r) of the stage inverters, pooled within each stage over its four inverters.

    fall and rise hold the races with every stage on inverter 0 to 3. Pooling within a stage leaves out
    what the stage's place in the ring adds to every inverter alike (the tap, the dummy and the NAND
    loads)."""
    difference = (np.asarray(fall) - np.asarray(rise))[:, STAGE_ELEMENTS]
    return float(np.sqrt(np.mean(np.var(difference, axis=0, ddof=1))))


def predict_delays(fall, rise, collapse_gap):
    """Delta and the predicted ring cycles to collapse, counted at the tap after element 4, for element
    delays in the last axis."""
    even = np.arange(RING) % 2 == 0
    delay_a = np.where(even, fall, rise)
    delay_b = np.where(even, rise, fall)
    delta = np.sum(delay_a, axis=-1) - np.sum(delay_b, axis=-1)
    tap_a = np.sum(delay_a[..., :5], axis=-1)
    tap_b = np.sum(delay_b[..., 9:], axis=-1) + np.sum(delay_b[..., :5], axis=-1)
    low = tap_b - tap_a
    high = np.sum(delay_a, axis=-1) - low
    shrinking = np.where(delta > 0, low, high)
    with np.errstate(divide="ignore"):
        cycles = np.where(delta != 0, (shrinking - collapse_gap) / np.abs(delta), np.inf)
    return delta, cycles


def predict(model, choices, collapse_gap):
    delta, cycles = predict_delays(*model.delays(choices), collapse_gap)
    return float(delta), float(cycles)


def candidates(setting, model, collapse_gap):
    """Random configurations with their predicted Delta and cycles, a fixed draw for each mismatch sample."""
    generator = np.random.default_rng(1000 + setting.seed)
    configs = generator.integers(0, 2**32, CANDIDATES, dtype=np.uint64)
    delta, cycles = predict_delays(*model.delays(choices_of(configs)), collapse_gap)
    return [(float(n), int(config), float(d)) for n, config, d in zip(cycles, configs, delta) if np.isfinite(n)]


def aim(found, sign, target, exclude=()):
    """The configuration of one sign of Delta whose predicted cycles lie nearest the target."""
    pool = [item for item in found if np.sign(item[2]) == sign and item[1] not in exclude]
    if not pool:
        raise BenchError(f"no configuration with Delta of sign {sign:+d} among the candidates")
    return min(pool, key=lambda item: abs(item[0] - target))


def first_picks(setting, model, collapse_gap):
    """PICKS_PER_SIGN configurations of each sign of Delta predicted nearest AIM cycles."""
    found = candidates(setting, model, collapse_gap)
    picks = []
    for sign in (+1, -1):
        for _ in range(PICKS_PER_SIGN):
            picks.append(aim(found, sign, AIM, exclude={config for _, config, _ in picks}))
    return picks


def neighbours(config):
    """Configurations that differ from config in one or two stages."""
    for first in range(STAGES):
        for first_choice in range(4):
            if first_choice == (config >> 2 * first) & 3:
                continue
            changed = config & ~(3 << 2 * first) | first_choice << 2 * first
            yield changed
            for second in range(first + 1, STAGES):
                for second_choice in range(4):
                    if second_choice != (config >> 2 * second) & 3:
                        yield changed & ~(3 << 2 * second) | second_choice << 2 * second


def re_aim(model, config, measured_delta, measured_cycles, collapse_gap, count=PICKS_PER_SIGN):
    """Configurations near a checked one, aimed at FINAL_AIM cycles from the checked race's own Delta.

    The change of Delta from one or two changed stages is predicted from the element delays, and added to
    the checked race's Delta. The cycles scale as 1/|Delta| from the check, and the sign of Delta stays.
    Returns the count best, nearest the aim first and fewer changed stages before more."""
    base, _ = predict(model, stage_choices(config), collapse_gap)
    others = list(neighbours(config))
    deltas, _ = predict_delays(*model.delays(choices_of(others)), collapse_gap)
    ranked = []
    for candidate, delta in zip(others, deltas):
        expected = measured_delta + float(delta) - base
        if np.sign(expected) != np.sign(measured_delta):
            continue
        cycles = measured_cycles * abs(measured_delta) / abs(expected)
        ranked.append(((abs(cycles - FINAL_AIM), bin(config ^ candidate).count("1")), (cycles, candidate, expected)))
    if not ranked:
        raise BenchError(f"no configuration near 0x{config:08x} keeps the sign of its Delta")
    ranked.sort(key=lambda item: item[0])
    return [item[1] for item in ranked[:count]]


def distance(cycles):
    """How far a checked race lands from the final aim, on a scale where half and twice the aim are alike."""
    return abs(np.log(max(cycles, 1e-3) / FINAL_AIM))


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


def replacement(checked, raced, result, model, collapse_gap):
    """The configuration to race in place of a final race that landed outside the rows' window, with its
    expected cycles.

    A checked configuration of the same sign not yet raced is taken when its check, scaled as the final race
    came out against its own check, lands within the re-aim window. Otherwise a neighbour of the raced
    configuration is aimed from the final race's own Delta and cycles."""
    sign = np.sign(raced["delta"])
    scale = result["cycles"] / raced["cycles"]
    pool = [item for item in checked if np.sign(item["delta"]) == sign and item["config"] != raced["config"]
            and np.isfinite(item["cycles"]) and RE_AIM[0] <= item["cycles"] * scale <= RE_AIM[1]]
    if pool:
        best = min(pool, key=lambda item: distance(item["cycles"] * scale))
        return best["config"], best["cycles"] * scale
    cycles, config, _ = re_aim(model, raced["config"], result["delta"], result["cycles"], collapse_gap, count=1)[0]
    return config, cycles


def prediction_rms(checked):
    """rms of predicted minus measured Delta over the checked races."""
    if not checked:
        raise MeasureError("no checked race to compare the prediction with")
    errors = np.array([item["predicted"] - item["delta"] for item in checked])
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a checked race has no finite Delta")
    return float(np.sqrt(np.mean(errors ** 2)))


def die_difference(first, second):
    """Largest difference between two sets of (fall, rise) element delays."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.shape != (2, RING) or second.shape != first.shape:
        raise MeasureError(f"element delays come as fall and rise of {RING} elements, not {first.shape} and {second.shape}")
    return float(np.max(np.abs(first - second)))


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


def single_race_writes(config):
    return [(0, ADDRESS_CFG_IN, config), (1, ADDRESS_CONTROL, ENABLE | MANUAL)]


def core_stimulus(configs, race_time, idle_time):
    """PWL sources of START and CFG for races one after another on the core deck, and the stop time.

    START rises CORE_FIRST_START after the operating point, and between races it stays low for idle_time.
    Each configuration after the first is set halfway through the idle time."""
    if not configs or race_time <= 0 or idle_time <= 2 * CFG_EDGE:
        raise BenchError("core races need a configuration, a race time and an idle time")
    start_points = [(0.0, "0")]
    changes = []
    now = CORE_FIRST_START
    for index, config in enumerate(configs):
        if index:
            changes.append((now - idle_time / 2, config))
        start_points += [(now, "0"), (now + START_EDGE, "{vdd}"), (now + race_time, "{vdd}"),
                         (now + race_time + START_EDGE, "0")]
        now += race_time + idle_time
    stop = now - idle_time + START_EDGE + 0.2e-9

    def pwl(points):
        return "pwl(" + " ".join(f"{time:.5e} {value}" for time, value in points) + ")"

    lines = [f"vstart start 0 {pwl(start_points)}"]
    for bit in range(32):
        level = configs[0] >> bit & 1
        points = [(0.0, "{vdd}" if level else "0")]
        for time, config in changes:
            new = config >> bit & 1
            if new != level:
                points += [(time, "{vdd}" if level else "0"), (time + CFG_EDGE, "{vdd}" if new else "0")]
                level = new
        points.append((stop, "{vdd}" if level else "0"))
        lines.append(f"vcfg{bit} cfg{bit} 0 {pwl(points)}")
    return "\n".join(lines), stop


def core_deck(setting, stimulus, stop):
    """The deck of every core run of a sample: the core first, then its tap load, then the stimulus.

    The tap load is the counter's clock input as the dummy in the core sees it, and the tap wire."""
    cfg = " ".join(f"cfg{bit}" for bit in range(32))
    saves = " ".join(f"v({node})" for node in ring_nodes(CORE) + ["start"])
    return f"""* sample bench, core, {setting.corner}
.include {setting.header}
.include {setting.netlist}

xcore start {cfg} tap vdd 0 auroraring_core

* tap load
xload_p1 load1 tap vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_n1 load1 tap 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_p2 load2 tap vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xload_n2 load2 tap 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xwire_tap tap 0 cparasitic c=2f

vdd vdd 0 {{vdd}}

* stimulus
{stimulus}

.control
set num_threads=1
set xtrtol={XTRTOL}
set wr_singlescale
set wr_vecnames
{show_lines(setting, CORE)}
save {saves}
tran 10p {stop:.4e} 0 {MAX_STEP * 1e12:.0f}p
wrdata race.txt {saves}
.endc
.end
"""


# set by the first RANDOM_VALID pulse, so a final run ends as START rises again after its sample
RESTART_FLAG = """
bpublished 0 published i=1m*u(v(random_valid)-{vdd}/2)
cpublished published 0 1p
rpublished published 0 1g
"""


def whole_deck(setting, stop):
    """The deck of every whole-circuit run of a sample. Only the stop time differs between runs."""
    register_nodes = " ".join(["reg_we", "reg_addr0", "reg_addr1"] + [f"reg_wdata{bit}" for bit in range(32)])
    ports = " ".join(["clk", "rst_n", register_nodes] + [f"count{bit}" for bit in range(9)] + ["random_valid", "alert", "vdd", "0"])
    half = CLK_PERIOD / 2
    return f"""* sample bench, whole circuit, {setting.corner}
.include {setting.header}
.include {setting.netlist}
.include {setting.kit_cells}
.include {setting.folder / "top.spice"}

* The circuit is the first instance and its top level places the core first, so the kit draws the
* core's mismatch as in the core deck.
xdut {ports} auroraring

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
{RESTART_FLAG}
.control
set num_threads=1
set xtrtol={XTRTOL}
set wr_singlescale
set wr_vecnames
{show_lines(setting, WHOLE)}
save {" ".join(f"v({node})" for node in SAVES + ["published"])}
stop when v(published) > 0.5 when v(xdut.start) > {0.9 * setting.vdd:.3f}
tran 10p {stop:.4e} 0 {MAX_STEP * 1e12:.0f}p
wrdata race.txt {" ".join(f"v({node})" for node in SAVES)}
.endc
.end
"""


STIMULUS_LINE = re.compile(r"(?m)^(vstart start|vcfg\d+ cfg\d+) 0 pwl\([^()\n]*\)$")


def masked(deck, kind):
    """A deck's text with its stop time masked, and on the core deck its stimulus, which must be the same
    for every run of that kind in a sample."""
    text, found = re.subn(r"(?m)^tran 10p \S+ ", "tran 10p STOP ", deck)
    if found != 1:
        raise BenchError(f"a deck holds {found} transient lines, not one")
    if kind == CORE:
        text, found = STIMULUS_LINE.subn(r"\1 0 STIMULUS", text)
        if found != 33:
            raise BenchError(f"a core deck holds {found} stimulus sources, not 33")
    return text


def same_draws(reference, deck, name, kind):
    """Fails unless a run's deck is the sample's first deck of its kind but for stop time and stimulus."""
    if masked(deck, kind) != masked(reference, kind):
        raise BenchError(f"the deck of run {name} differs from the sample's first {kind} deck beyond the stop time "
                         f"and stimulus, so its mismatch draws may differ")


def write_run(setting, name, kind, deck):
    folder = setting.folder / name
    folder.mkdir(exist_ok=True)
    setting.reference_decks.setdefault(kind, deck)
    same_draws(setting.reference_decks[kind], deck, name, kind)
    (folder / "race.sp").write_text(deck)
    return folder


def simulate_whole(setting, name, stop, writes):
    """One whole-circuit run in its own folder, with the sample's one deck text."""
    folder = write_run(setting, name, WHOLE, whole_deck(setting, stop))
    (folder / "race.registers").write_text(register_stimulus(writes))
    link = folder / "cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(setting.cosim)
    table = run_ngspice(setting, name, folder, "race")
    record_draws(setting, name, WHOLE, folder / "race.log")
    return table


def simulate_core(setting, name, configs, race_time, idle_time):
    stimulus, stop = core_stimulus(configs, race_time, idle_time)
    folder = write_run(setting, name, CORE, core_deck(setting, stimulus, stop))
    table = run_ngspice(setting, name, folder, "race")
    record_draws(setting, name, CORE, folder / "race.log")
    return table


def record_draws(setting, name, kind, log):
    """Fails unless the core's end devices drew alike in this run and in every earlier run of either kind."""
    found = draws(log.read_text(errors="replace"))
    for other, seen in setting.draws.items():
        if seen != found:
            raise BenchError(f"the core's end devices drew {found} in run {name} and {seen} in the {other} runs, "
                             f"so the core deck and the whole circuit do not share their mismatch")
    setting.draws.setdefault(kind, found)


def ngspice(name, folder, stem):
    """Runs ngspice on folder/stem.sp in a slot of the machine-wide count, writes folder/stem.log, prints the
    run's CPU time and fails on an error. Returns the log's text and the CPU time."""
    with slots.slot(), open(folder / f"{stem}.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", f"{stem}.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"# cpu {name} {cpu:.1f} s", flush=True)
    log = (folder / f"{stem}.log").read_text(errors="replace")
    found = ERRORS.search(log)
    if code != 0 or found:
        raise BenchError(f"ngspice run {name} failed ({found[0].strip() if found else f'exit code {code}'}); "
                         f"see {folder / stem}.log")
    return log, cpu


def run_ngspice(setting, name, folder, stem):
    _, cpu = ngspice(name, folder, stem)
    setting.cpu_seconds.append((name, cpu))
    return read_table(folder / f"{stem}.txt")


def in_parallel(*calls):
    """Runs each (function, arguments) in its own thread, at most PARALLEL_RUNS at once; every ngspice run
    stays single-threaded."""
    with ThreadPoolExecutor(max_workers=min(len(calls), PARALLEL_RUNS)) as pool:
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

def start_edges(table, vdd, node=START_NODE[WHOLE]):
    time, start = table["time"], column(table, node)
    rises = waveform.crossings(time, start, vdd / 2, +1)
    falls = waveform.crossings(time, start, vdd / 2, -1)
    if not len(rises):
        raise BenchError("START never rose")
    return rises, falls


def race_spans(table, vdd, races, node=START_NODE[WHOLE]):
    """(START rise, START fall) of each race of a run, in order."""
    rises, falls = start_edges(table, vdd, node)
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


def revolution_delays(time, nodes, vdd, start, revolutions):
    """Fall and rise of every element, averaged over revolutions 2 to revolutions of both edges.

    The first revolution of each edge starts at a NAND driven by START, so its own element's delay there is
    the launch and not a ring delay. One revolution's delays scatter by about a picosecond with the time
    points of the run, so more than one is averaged."""
    if revolutions < 2:
        raise MeasureError("element delays need two revolutions")
    a, b = waveform.edge_times(time, nodes, vdd, start, revolutions)
    fall, rise = np.zeros(RING), np.zeros(RING)
    for times, first in ((a, 0), (b, 9)):
        order = [(first + step) % RING for step in range(RING)]
        for position, element in enumerate(order):
            before = order[position - 1]
            shift = 0 if position > 0 else 1
            delay = np.mean(times[1:, element] - times[1 - shift:revolutions - shift, before])
            falls_here = (element % 2 == 0) == (first == 0)
            (fall if falls_here else rise)[element] = delay
    if np.any(fall <= 0) or np.any(rise <= 0):
        raise MeasureError("an element delay came out zero or negative, so the edges were not followed")
    return fall, rise


def race_delays(table, kind, vdd, start, stop, name):
    """Fall and rise of every element in a race, from its revolutions 2 to CHARACTERISE_REVOLUTIONS."""
    window = table["time"] <= stop
    nodes = [column(table, node)[window] for node in ring_nodes(kind)]
    try:
        return revolution_delays(table["time"][window], nodes, vdd, start, CHARACTERISE_REVOLUTIONS)
    except MeasureError as error:
        raise BenchError(f"element delays of {name}: {error}") from None


def core_race(setting, name, config, revolutions, revolution):
    """One race on the core deck, the first after the operating point as in a final run. Returns the waveforms
    and the race's START rise and fall."""
    table = simulate_core(setting, name, [config], revolutions * revolution, IDLE_REVOLUTIONS * revolution)
    return table, race_spans(table, setting.vdd, 1, START_NODE[CORE])[0]


def measured_revolution(table, vdd, start, stop):
    """Median spacing of the tap node's rises in a race: edge B rises there once a revolution."""
    tap = column(table, ring_nodes(CORE)[4])
    rises = waveform.crossings(table["time"], tap, vdd / 2, +1)
    rises = rises[(rises > start) & (rises < stop)]
    if len(rises) < 2:
        raise BenchError("a characterisation race holds fewer than two tap rises, so its revolution is unknown")
    return float(np.median(np.diff(rises)))


def characterise_race(setting, name, config):
    """One characterisation race laid out from the corner's revolution estimate. A ring slower than the estimate
    leaves too few revolutions in the race, and the race is run once more, laid out from the revolution that it
    measured with 5% added, which also lays out the races that start after it; any other failure fails the
    bench."""
    revolution = setting.revolution_estimate
    for attempt in (1, 2):
        run = name if attempt == 1 else f"{name}_longer"
        # both edges end their last revolution about the launch delay after it
        table, (start, stop) = core_race(setting, run, config, CHARACTERISE_REVOLUTIONS + 0.4, revolution)
        try:
            return race_delays(table, CORE, setting.vdd, start, stop, run)
        except BenchError:
            measured = measured_revolution(table, setting.vdd, start, stop)
            if attempt == 2 or measured <= revolution:
                raise
            print(f"# {name}: a revolution of {measured * 1e9:.3f} ns against the estimate of {revolution * 1e9:.3f} ns, "
                  f"run again", flush=True)
            revolution = measured * 1.05
            setting.revolution_estimate = max(setting.revolution_estimate, revolution)


def characterise(setting, settle_call=None):
    """Fall and rise delays of every element in the eight characterisation races, one run each on the core
    deck, beside the settling run. Returns the delays, one row a race, and the settling time."""
    configs = characterisation_configs()
    calls = [(characterise_race, (setting, f"characterise{index + 1}", config)) for index, config in enumerate(configs)]
    results = in_parallel(*([settle_call] if settle_call else []), *calls)
    settle = results.pop(0) if settle_call else None
    fall = np.array([race[0] for race in results])
    rise = np.array([race[1] for race in results])
    return configs, fall, rise, settle


def check_race(setting, name, config, revolution, collapse_gap):
    # the last high phase used ends about 0.3 of a revolution and the launch after the last whole revolution
    table, (start, stop) = core_race(setting, name, config, CHECK_REVOLUTIONS + 0.5, revolution)
    tap = column(table, ring_nodes(CORE)[4])
    try:
        delta, cycles = measure_check(table["time"], tap, setting.vdd, start, stop, collapse_gap)
    except MeasureError as error:
        raise BenchError(f"{name} of 0x{config:08x}: {error}") from None
    return delta, cycles, race_delays(table, CORE, setting.vdd, start, stop, name)


def checked_races(setting, name, picks, model, revolution, collapse_gap):
    """Each picked configuration raced for a few revolutions on the core deck, with its measured Delta and
    cycles and the Delta that the element delays predict."""
    runs = in_parallel(*[(check_race, (setting, f"{name}{index + 1}", config, revolution, collapse_gap))
                         for index, (_, config, _) in enumerate(picks)])
    checked = []
    for (expected, config, _), (delta, cycles, delays) in zip(picks, runs):
        predicted, _ = predict(model, stage_choices(config), collapse_gap)
        print(f"# {name} 0x{config:08x}: Delta {predicted * 1e12:+.2f} ps predicted, {delta * 1e12:+.2f} ps measured, "
              f"{expected:.1f} cycles predicted, {cycles:.1f} from the check", flush=True)
        checked.append({"config": config, "delta": delta, "cycles": cycles, "predicted": predicted, "delays": delays})
    return checked


def final_run(setting, name, config, revolution):
    """One race to its published sample on the whole circuit, with its Delta and element delays beside the
    rows' figures. The run ends as START rises again, and the stop time is a fallback a few revolutions past
    the longest race the rows allow."""
    stop = clock_edge(4) + (WINDOW[1] + 5) * revolution + 8 * CLK_PERIOD
    table = simulate_whole(setting, name, stop, single_race_writes(config))
    result = measure_final(setting, name, table, config)
    start, stop = race_spans(table, setting.vdd, 1)[0]
    result["delta"], _ = measure_check(table["time"], column(table, RING_NODES[4]), setting.vdd, start, stop, 0.0)
    result["delays"] = race_delays(table, WHOLE, setting.vdd, start, stop, name)
    return result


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


def cpu_by_part(cpu_seconds):
    """CPU seconds of the runs summed by part of the bench, in the order the parts first ran."""
    parts = {}
    for name, seconds in cpu_seconds:
        part = re.sub(r"\d+$", "", name)
        part = "final" if part.startswith(("first", "second")) else part
        parts[part] = parts.get(part, 0.0) + seconds
    return parts


def report_final(result, checked):
    print(f"# {result['name']}: configuration 0x{result['config']:08x}, COUNT {result['count']}, "
          f"cycles {result['cycles']}, narrowing {result['narrowing']} phase, ring {result['frequency'] * 1e-6:.1f} MHz, "
          f"overhead {result['direct'] * 1e9:.2f} ns with the CLK edge {result['phase'] * 1e9:.2f} ns after the last edge, "
          f"{result['ripple_captures']} captures inside a ripple", flush=True)
    for item in checked:
        if item["config"] == result["config"]:
            difference = die_difference(item["delays"], result["delays"])
            print(f"# {result['name']}: Delta {item['predicted'] * 1e12:+.2f} ps predicted, {item['delta'] * 1e12:+.2f} ps "
                  f"on the core deck, {result['delta'] * 1e12:+.2f} ps on the whole circuit; element delays of the two "
                  f"decks {difference * 1e12:.2f} ps apart at most; {item['cycles']:.1f} cycles from the check, "
                  f"{result['cycles']} raced", flush=True)
            return


def main():
    setting = Setting()
    prepare(setting)
    options = re.findall(r"(?im)^\.options?\s+(.*)$", setting.header.read_text())
    print(f"# {setting.corner} sample {setting.seed}: every run with set xtrtol={XTRTOL}, "
          f"maximum step {MAX_STEP * 1e12:.0f} ps, options {' '.join(options) or 'none'}", flush=True)
    configs, fall, rise, settle = characterise(setting, (settle_time, (setting,)))
    model = fit_element_delays(configs, fall, rise)
    revolution = float(np.mean(np.sum(fall[:4] + rise[:4], axis=1) / 2))
    collapse_gap = AIM_GAP_ELEMENTS * float(np.mean((fall[:4] + rise[:4]) / 2))
    sigma = element_sigma(fall[:4], rise[:4])
    print(f"# revolution {revolution * 1e9:.3f} ns ({1e-6 / revolution:.1f} MHz) with every stage on one inverter, "
          f"aiming gap {collapse_gap * 1e12:.0f} ps, settling 255 to 256 {settle * 1e9:.3f} ns, "
          f"element sigma(t_f - t_r) {sigma * 1e12:.2f} ps, residual of the own and previous inverter fit "
          f"{model.residual * 1e12:.2f} ps rms", flush=True)

    checked = checked_races(setting, "check", first_picks(setting, model, collapse_gap), model, revolution, collapse_gap)
    chosen = [best_checked(checked, sign) for sign in (+1, -1)]

    # one re-aim where the best check of a sign lands outside the re-aim window; the final race is what
    # the rows judge
    again = []
    for item in chosen:
        if not RE_AIM[0] <= item["cycles"] <= RE_AIM[1]:
            tried = {entry["config"] for entry in checked}
            again += [pick for pick in re_aim(model, item["config"], item["delta"], item["cycles"], collapse_gap)
                      if pick[1] not in tried]
    if again:
        checked += checked_races(setting, "recheck", again, model, revolution, collapse_gap)
        chosen = [best_checked(checked, sign) for sign in (+1, -1)]
    for item in chosen:
        print(f"# chosen 0x{item['config']:08x}: {item['cycles']:.1f} cycles from the check", flush=True)

    labels = ("first", "second")
    results = in_parallel(*[(final_run, (setting, label, item["config"], revolution)) for label, item in zip(labels, chosen)])
    for result in results:
        report_final(result, checked)

    # a final race outside the rows' window is raced once more with another configuration of its sign;
    # its COUNT still counts
    outside = [index for index, result in enumerate(results) if not WINDOW[0] <= result["cycles"] <= WINDOW[1]]
    discarded = [results[index] for index in outside]
    if outside:
        picks = [replacement(checked, chosen[index], results[index], model, collapse_gap) for index in outside]
        for index, (config, cycles) in zip(outside, picks):
            print(f"# {labels[index]} ran {results[index]['cycles']} cycles, outside {WINDOW[0]} to {WINDOW[1]}; "
                  f"0x{config:08x} is raced again, {cycles:.1f} cycles expected", flush=True)
        again = in_parallel(*[(final_run, (setting, f"{labels[index]}_again", config, revolution))
                              for index, (config, _) in zip(outside, picks)])
        for index, result in zip(outside, again):
            report_final(result, checked)
            results[index] = result
    print(f"# same draws: the core's devices {' and '.join(setting.draw_devices)} show "
          f"{' '.join(f'{name} {value}' for name, value in setting.draws[CORE])} on both decks", flush=True)
    if {result["narrowing"] for result in results} != {"high", "low"}:
        raise BenchError("the two races do not narrow opposite tap phases")
    raced = results + discarded
    slowest = min(result["frequency"] for result in raced)
    if slowest < RING_FLOOR:
        raise BenchError(f"the ring ran at {slowest * 1e-6:.1f} MHz, below the {RING_FLOOR * 1e-6:.0f} MHz the stop rule needs")
    worst_overhead = max(max(result["direct"], settle + CLK_PERIOD + result["capture_to_start"]) for result in raced)
    parts = cpu_by_part(setting.cpu_seconds)
    print("# cpu by part " + ", ".join(f"{part} {seconds:.1f} s" for part, seconds in parts.items()))
    print(f"# cpu total {sum(seconds for _, seconds in setting.cpu_seconds):.1f} s")
    print(f"count_error = {count_error(raced)}")
    print(f"cycles_min = {min(result['cycles'] for result in results)}")
    print(f"cycles_max = {max(result['cycles'] for result in results)}")
    print(f"overhead_ns = {worst_overhead * 1e9:.3f}")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"ring_min_mhz = {slowest * 1e-6:.1f}")
    print(f"element_sigma_ps = {sigma * 1e12:.3f}")
    print(f"prediction_rms_ps = {prediction_rms(checked) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"sample bench failed: {error}", file=sys.stderr)
        sys.exit(1)
