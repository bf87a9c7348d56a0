"""Pulse sweep bench: tap pulses of stepped widths through real ring stages, each judged against stage 5.

A kit buffer drives stage 3 through a real source impedance, and stage 4 drives the tap node, which carries
stage 5 and the tap buffer into the counter, as in benches/pulse.sp. A train of single phases of growing
width leaves the tap node at rest between them, so the narrower pulses die inside stages 3 and 4 and reach the
tap as runts of the ring's own shape. A coarse train finds where stage 5 and the counter start to respond, and
a fine train steps through that span on a grid of a hundredth of an element delay, each width twice so that
bit 0 meets it in both states where the first one counts.

Every pulse is an error if stage 5 answers it, it reaches 20% (low phase) or 80% (high phase) of VDD at the
tap node and COUNT misses it; if COUNT counts it and it never crosses VDD/2 at the tap node; or if it moves
COUNT by anything but 0 or 1."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import sample
from .sample import BenchError
from .waveform import RING, MeasureError, crossings

PHASES = ("high", "low")
# source widths of the coarse train, in element delays
COARSE = (1.5, 2.8, 0.1)
FINE_STEP = 0.01
REPEAT = 2
# rest after each pulse, in element delays, so the tap node, stage 5 and the two low bits have settled
REST_ELEMENTS = 8
# after the last pulse, long enough for the ripple to reach bit 8
SETTLE_ELEMENTS = 30
FIRST = 1.5e-9
SOURCE_EDGE = 30e-12
REACH = 0.2
MAX_STEP = 10e-12
NODES = ["n4", "n5", "tap"] + [f"q{bit}" for bit in range(9)]
FIGURES = ("missed", "false_counts", "wrong_steps", "wrong_total")


def element_delay(corner):
    return sample.REVOLUTION_ESTIMATE.get(corner, sample.REVOLUTION_DEFAULT) / RING


@dataclass
class Pulse:
    width: float
    depth: float
    reached: bool
    crossed: bool
    answered: bool
    step: int

    @property
    def missed(self):
        return self.reached and self.answered and self.step == 0

    @property
    def false_count(self):
        return self.step == 1 and not self.crossed

    @property
    def wrong_step(self):
        return self.step not in (0, 1)


def train(widths, phase, vdd, period):
    """PWL points of a train of single phases at the source, and the start time of each."""
    rest, peak = (0.0, vdd) if phase == "high" else (vdd, 0.0)
    points, starts = [(0.0, rest)], []
    for index, width in enumerate(widths):
        start = FIRST + index * period
        starts.append(start)
        points += [(start, rest), (start + SOURCE_EDGE, peak), (start + SOURCE_EDGE + width, peak),
                   (start + 2 * SOURCE_EDGE + width, rest)]
    return points, starts


def deck_text(setting, phase, widths, period, stop):
    points, _ = train(widths, phase, setting.vdd, period)
    pwl = " ".join(f"{time:.6e} {volts:.4g}" for time, volts in points)
    saves = " ".join(f"v({node})" for node in NODES)
    stage, tapbuf = (setting.root / f"cells/auroraring_{name}.spice" for name in ("stage", "tapbuf"))
    loads = "\n".join(f"xload_q{bit} q{bit} vss cparasitic c=3.6f" for bit in range(9))
    return f"""* pulse sweep, {setting.corner}, {phase} phase, {len(widths)} pulses
.include {setting.header}
.include {setting.netlist}
.include {setting.kit_cells}
.include {stage}
.include {tapbuf}

vsupply vdd 0 {{vdd}}
vground vss 0 0

* pulse train through a real driver, stage 3 and stage 4
vtrain train_source 0 pwl({pwl})
xrtrain train_source train vss rppd w=0.5u l=2u
xdrive n2 train vdd vss sg13g2_buf_1
xwire_train train vss cparasitic c=0.5f
xwire_n2 n2 vss cparasitic c=3.2f

* stages 3 to 6 around the tap node, with the wiring of the drawn core's ring nodes
xrcfg cfg_low vss vss rppd w=0.5u l=2u
xwire_cfg cfg_low vss cparasitic c=0.5f
xstage3 n2 n3 cfg_low cfg_low vdd vss auroraring_stage
xstage4 n3 n4 cfg_low cfg_low vdd vss auroraring_stage
xstage5 n4 n5 cfg_low cfg_low vdd vss auroraring_stage
xstage6 n5 n6 cfg_low cfg_low vdd vss auroraring_stage
xwire_n3 n3 vss cparasitic c=3.2f
xwire_n4 n4 vss cparasitic c=4.9f
xwire_n5 n5 vss cparasitic c=3.2f
xwire_n6 n6 vss cparasitic c=3.2f
xnext_n6 n6 vss cparasitic c=15f  $ stands for the input of stage 7

* tap buffer and counter
* Each count bit carries the D input of its synchronizer flop (1.55 fF in the kit's typical Liberty) and 2 fF
* of wire.
xtap n4 tap vdd vss auroraring_tapbuf
xwire_tap tap vss cparasitic c=2f
xcounter tap cnt_rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vss auroraring_counter
{loads}

* counter clear, released before the train
vclear clear_source 0 pulse(0 {{vdd}} 0.5n 100p 100p 1 2)
xrclear clear_source clear vss rppd w=0.5u l=2u
xclear cnt_rst_n clear vdd vss sg13g2_buf_1
xwire_clear clear vss cparasitic c=0.5f
xwire_reset cnt_rst_n vss cparasitic c=5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
tran 5p {stop:.4e} 0 {MAX_STEP * 1e12:.0f}p
wrdata train.txt {saves}
.endc
.end
"""


def judge(table, phase, vdd, widths, starts):
    """One Pulse for each pulse of the train.

    A pulse arrives when the tap node first leaves its rest by a tenth of VDD after the pulse leaves the
    source; a pulse that dies before the tap never arrives. Each crossing of VDD/2 by bit 0 belongs to the
    last pulse that arrived before it, so a toggle that resolves late still counts for its own pulse."""
    if phase not in PHASES:
        raise MeasureError(f"the phase is high or low, not {phase!r}")
    if len(widths) != len(starts) or not starts:
        raise MeasureError("every pulse of the train needs a width and a start")
    time = table["time"]
    tap, following, bit0 = (sample.column(table, node) for node in ("n4", "n5", "q0"))
    half = vdd / 2
    rest = 0.0 if phase == "high" else vdd
    if time[0] > starts[0] or time[-1] < starts[-1]:
        raise MeasureError("the waveform does not cover the train")

    bounds = list(starts[1:]) + [time[-1] + 1]
    pulses, arrivals = [], []
    for width, start, bound in zip(widths, starts, bounds):
        inside = (time >= start) & (time < bound)
        index = int(np.argmax(time >= start))
        if abs(tap[index] - rest) > 0.1 * vdd or abs(following[index] - (vdd - rest)) > 0.1 * vdd:
            raise MeasureError(f"the tap node or the next ring node is not at rest for the {phase} phase when the "
                               f"pulse at {start * 1e9:.3f} ns leaves the source")
        away = np.abs(tap[inside] - rest) > 0.1 * vdd
        arrivals.append(time[inside][np.argmax(away)] if away.any() else None)
        if phase == "high":
            depth = tap[inside].max() - half
            answered = len(crossings(time[inside], following[inside], half, -1)) > 0
        else:
            depth = half - tap[inside].min()
            answered = len(crossings(time[inside], following[inside], half, +1)) > 0
        reached = depth >= (0.5 - REACH) * vdd
        pulses.append(Pulse(width, depth, bool(reached), bool(depth > 0), bool(answered), 0))

    toggles = np.sort(np.concatenate([crossings(time, bit0, half, +1), crossings(time, bit0, half, -1)]))
    arrived = [(at, index) for index, at in enumerate(arrivals) if at is not None]
    for toggle in toggles:
        owners = [index for at, index in arrived if at <= toggle]
        if not owners:
            raise MeasureError(f"bit 0 toggled at {toggle * 1e9:.3f} ns, before any pulse reached the tap node")
        pulses[owners[-1]].step += 1
    return pulses


def final_count(table, vdd):
    """COUNT at the end of the run, every bit within a tenth of VDD of a rail."""
    value = 0
    for bit in range(9):
        volts = sample.column(table, f"q{bit}")[-1]
        if 0.1 * vdd < volts < 0.9 * vdd:
            raise MeasureError(f"bit {bit} sits at {volts:.3f} V when the run ends, so the counter had not settled")
        value |= int(volts > vdd / 2) << bit
    return value


def fine_span(pulses):
    """Source widths between which the response changes: from the widest pulse below which no pulse was
    answered or counted, to the narrowest above which every pulse was answered and counted once."""
    ordered = sorted(pulses, key=lambda pulse: pulse.width)
    quiet = lambda pulse: not pulse.answered and pulse.step == 0
    settled = lambda pulse: pulse.answered and pulse.step == 1
    low = 0
    while low + 1 < len(ordered) and quiet(ordered[low + 1]) and all(quiet(pulse) for pulse in ordered[:low + 1]):
        low += 1
    if not quiet(ordered[0]):
        raise MeasureError(f"the narrowest pulse ({ordered[0].width * 1e12:.1f} ps) was already answered or counted")
    high = len(ordered) - 1
    while high - 1 > low and settled(ordered[high - 1]) and all(settled(pulse) for pulse in ordered[high:]):
        high -= 1
    if not settled(ordered[-1]):
        raise MeasureError(f"the widest pulse ({ordered[-1].width * 1e12:.1f} ps) was not answered and counted")
    return ordered[low].width, ordered[high].width


def grid(low, high, step):
    """Widths strictly between low and high on a grid of step, each REPEAT times."""
    count = max(int(np.floor((high - low) / step - 1e-9)), 0)
    widths = [low + (index + 1) * step for index in range(count)]
    return [width for width in widths for _ in range(REPEAT)]


def errors(pulses, total, counted):
    """The bench's figures from the pulses of both trains of one phase, with the COUNT each run ended on and the
    count that its pulses add up to."""
    return {"missed": sum(pulse.missed for pulse in pulses),
            "false_counts": sum(pulse.false_count for pulse in pulses),
            "wrong_steps": sum(pulse.wrong_step for pulse in pulses),
            "wrong_total": sum(int(got != want) for got, want in zip(total, counted))}


def threshold(pulses, flag):
    """The tap depth midway between the deepest pulse without flag and the shallowest deeper one with it."""
    without = [pulse.depth for pulse in pulses if not flag(pulse)]
    deepest = max(without, default=None)
    deeper = [pulse.depth for pulse in pulses if flag(pulse) and (deepest is None or pulse.depth > deepest)]
    if deepest is None or not deeper:
        return float("nan")
    return (deepest + min(deeper)) / 2


def run_train(setting, phase, widths, name):
    element = element_delay(setting.corner)
    period = max(widths) + REST_ELEMENTS * element
    _, starts = train(widths, phase, setting.vdd, period)
    stop = starts[-1] + period + SETTLE_ELEMENTS * element
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "train.sp").write_text(deck_text(setting, phase, widths, period, stop))
    table = sample.run_ngspice(setting, name, folder, "train")
    pulses = judge(table, phase, setting.vdd, widths, starts)
    return pulses, final_count(table, setting.vdd), sum(pulse.step for pulse in pulses) % 512


def sweep_phase(setting, phase):
    element = element_delay(setting.corner)
    start, stop, step = COARSE
    coarse = [element * (start + index * step) for index in range(int(round((stop - start) / step)) + 1)]
    pulses, total, counted = run_train(setting, phase, coarse, f"{phase}_coarse")
    low, high = fine_span(pulses)
    fine = grid(low, high, FINE_STEP * element)
    print(f"# {phase} phase: coarse train {coarse[0] * 1e12:.1f} ps to {coarse[-1] * 1e12:.1f} ps, fine train "
          f"{len(fine)} pulses from {low * 1e12:.1f} ps to {high * 1e12:.1f} ps at the source", flush=True)
    totals, counts = [total], [counted]
    if fine:
        more, total, counted = run_train(setting, phase, fine, f"{phase}_fine")
        pulses += more
        totals.append(total)
        counts.append(counted)
    for pulse in sorted(pulses, key=lambda pulse: pulse.width):
        flags = [name for name in ("missed", "false_count", "wrong_step") if getattr(pulse, name)]
        print(f"# {phase} {pulse.width * 1e12:8.2f} ps  depth {pulse.depth * 1e3:7.1f} mV  reached {int(pulse.reached)}"
              f"  answered {int(pulse.answered)}  step {pulse.step}  {' '.join(flags)}")
    return pulses, totals, counts


def main():
    setting = sample.Setting(core=False)
    found = {name: 0 for name in FIGURES}
    thresholds = {}
    swept = sample.in_parallel(*((sweep_phase, (setting, phase)) for phase in PHASES))
    for phase, (pulses, totals, counts) in zip(PHASES, swept):
        for name, value in errors(pulses, totals, counts).items():
            found[name] += value
        thresholds[f"stage5_{phase}_mv"] = threshold(pulses, lambda pulse: pulse.answered) * 1e3
        thresholds[f"counter_{phase}_mv"] = threshold(pulses, lambda pulse: pulse.step >= 1) * 1e3
    print(f"# cpu {sum(cpu for _, cpu in setting.cpu_seconds):.1f} s in {len(setting.cpu_seconds)} runs")
    for name, value in thresholds.items():
        print(f"{name} = {value:.1f}" if np.isfinite(value) else f"# {name}: no pulse on each side of the threshold")
    for name, value in found.items():
        print(f"{name} = {value}")
    print(f"pulse_errors = {sum(found.values())}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"pulse sweep bench failed: {error}", file=sys.stderr)
        sys.exit(1)
