"""Model bench: the model's parameters measured on the transistors at the bench's corner and mismatch sample,
then the controller RTL around the model for the tuning, throughput, entropy and NIST figures.

The element delays, the collapse and the racing current come from races of the core (the extracted core when
the layout key is set) with the counter on its tap, characterised as the sample bench does. The jitter is an
estimate from .noise on one stage of the schematic with the extracted ring node wiring. On nominal devices the
ring hardly collapses, so only the frequency agreement and the energy are taken there."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import entropy, model, nist, noise, picks, sample, waveform, wiring
from .sample import BenchError, MeasureError

DIES = 100
TRIALS = 500
COLLAPSE_AIM = 30
CHECK_REVOLUTIONS = 4
NIST_BITS = 1_000_000
WINDOW_CENTRE = 77.5
TAP, NEXT = 4, 5


def core_and_counter_deck(setting, stimulus, stop):
    """The core first, as in the whole circuit, then the counter on its tap, cleared while START is low."""
    cfg = " ".join(f"cfg{bit}" for bit in range(32))
    bits = " ".join(f"q{bit}" for bit in range(9))
    saves = " ".join(f"v({node})" for node in sample.ring_nodes(sample.CORE) + ["start"]) + " i(vdd)"
    return f"""* model bench, core and counter, {setting.corner}
.include {setting.header}
.include {setting.netlist}

xcore start {cfg} tap vdd 0 auroraring_core
xcounter tap start {bits} vdd 0 auroraring_counter
xwire_tap tap 0 cparasitic c=2f

vdd vdd 0 {{vdd}}

* stimulus
{stimulus}

.control
set num_threads=1
set xtrtol={sample.XTRTOL}
set wr_singlescale
set wr_vecnames
save {saves}
tran 10p {stop:.4e} 0 {sample.MAX_STEP * 1e12:.0f}p
wrdata race.txt {saves}
.endc
.end
"""


def race(setting, name, config, revolutions, revolution):
    stimulus, stop = sample.core_stimulus([config], revolutions * revolution, sample.IDLE_REVOLUTIONS * revolution)
    folder = setting.folder / name
    folder.mkdir(exist_ok=True)
    (folder / "race.sp").write_text(core_and_counter_deck(setting, stimulus, stop))
    table = sample.run_ngspice(setting, name, folder, "race")
    start, stop = sample.race_spans(table, setting.vdd, 1, sample.START_NODE[sample.CORE])[0]
    return table, start, stop


def racing_current(table, start, stop, revolution):
    """Mean supply current from one revolution after START to its fall."""
    window = (table["time"] > start + revolution) & (table["time"] < stop)
    if window.sum() < 10:
        raise BenchError("too few points to take the racing current")
    if "i(vdd)" not in table:
        raise BenchError("no supply current in the race")
    current = -np.trapezoid(table["i(vdd)"][window], table["time"][window])
    return current / (table["time"][window][-1] - table["time"][window][0])


def shrinking_phases(table, start, stop, vdd, delta):
    """The tap phase that shrinks, revolution by revolution, with the launch's first phase left out. A last
    phase that the next ring node does not carry is a runt of the tap alone, and it is dropped."""
    nodes = sample.ring_nodes(sample.CORE)
    tap_high, tap_low = waveform.tap_phases(table["time"], sample.column(table, nodes[TAP]), vdd, start, stop)
    next_high, next_low = waveform.tap_phases(table["time"], sample.column(table, nodes[NEXT]), vdd, start, stop)
    tap, carried = (tap_low, next_high) if delta > 0 else (tap_high, next_low)
    return tap[1:min(len(tap), len(carried))]


def fit_collapse(phases):
    """Collapse gap, and the extra loss a exp(-(s - g_c) / lambda) of the last revolutions.

    The gap lies half the last loss below the last phase that the ring carried. The loss a revolution early
    in the race, where the phases are wide, is |delta|; the extra loss is the rest, fitted where it stands
    clear of the scatter of the early losses."""
    phases = np.asarray(phases, float)
    if len(phases) < 8:
        raise MeasureError(f"a collapse fit needs eight shrinking phases, not {len(phases)}")
    losses = phases[:-1] - phases[1:]
    if np.any(losses <= 0):
        raise MeasureError("the shrinking phase grew in a revolution")
    early = losses[:len(losses) // 2]
    delta = float(np.median(early))
    gap = float(phases[-1] - losses[-1] / 2)
    if gap <= 0:
        raise MeasureError(f"the last carried phase of {phases[-1] * 1e12:.0f} ps leaves no collapse gap")
    extra = losses - delta
    usable = extra > max(1e-12, 3 * float(np.std(early)))
    if usable.sum() >= 3:
        slope, intercept = np.polyfit(phases[:-1][usable] - gap, np.log(extra[usable]), 1)
        if slope < 0:
            return gap, float(np.exp(intercept)), float(-1 / slope)
    return gap, 0.0, 1e-10


def launch_time(table, start, vdd):
    node = sample.column(table, sample.ring_nodes(sample.CORE)[0])
    return waveform.first_after(waveform.crossings(table["time"], node, vdd / 2, -1), start) - start


def die_of(delays, **collapse):
    return model.Die(delays.d_fall, delays.d_rise, delays.p_fall, delays.p_rise, **collapse)


def element_jitter(setting):
    """Jitter per element crossing (white, flicker corner) from .noise at the extracted stage-to-stage wiring."""
    with open(setting.netlist) as netlist:
        loads = wiring.node_wiring(wiring.capacitors(netlist), wiring.RING_NODES)
    stage_nodes = [f"n{element}" for element in range(1, 18) if element not in (4, 8, 9, 13, 17)]
    load = float(np.mean([loads[node] for node in stage_nodes]))
    folder = setting.folder / "noise"
    folder.mkdir(exist_ok=True)
    (folder / "noise.sp").write_text(noise.deck(setting.header, setting.root / "cells/auroraring_stage.spice",
                                                setting.kit_cells, load, setting.vdd))
    sample.run_ngspice(setting, "noise", folder, "noise")
    frequency, density = noise.noise_current(folder / "noise.txt", folder / "impedance.txt")
    white, corner = noise.white_and_corner(frequency, density)
    delay, drive = noise.edge(folder / "edge.txt", setting.vdd)
    return noise.jitter(white, delay, drive), corner, load


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def nist_bits(samples):
    """The three least significant bits of each sample, most significant first, cut to NIST_BITS."""
    samples = np.asarray(samples, int)
    bits = ((samples[:, None] >> np.array([2, 1, 0])) & 1).ravel()
    if len(bits) < NIST_BITS:
        raise BenchError(f"{len(bits)} bits kept, {NIST_BITS} needed")
    return bits[:NIST_BITS]


def main():
    setting = sample.Setting()
    dies = int(os.environ.get("DIES") or DIES)
    seeded = setting.seed > 0
    print(f"# {setting.corner} sample {setting.seed}: every core run with set xtrtol={sample.XTRTOL}, "
          f"maximum step {sample.MAX_STEP * 1e12:.0f} ps", flush=True)

    # element delays, own and previous stage's inverter
    configs, fall, rise, settle = sample.characterise(setting, (sample.settle_time, (setting,)))
    delays = sample.fit_element_delays(configs, fall, rise)
    revolution = float(np.mean(np.sum(fall[:4] + rise[:4], axis=1) / 2))
    jitter, corner, load = element_jitter(setting)
    sigma_rev = float(np.sqrt(2 * model.ELEMENTS) * jitter)
    print(f"# fit residual {delays.residual * 1e12:.2f} ps rms, settling {settle * 1e9:.3f} ns, ring node wiring "
          f"{load * 1e15:.2f} fF, element jitter {jitter * 1e15:.1f} fs (estimate from .noise, white part, flicker "
          f"corner {corner * 1e-6:.1f} MHz), gap jitter {sigma_rev * 1e12:.3f} ps a revolution", flush=True)

    # a race of its own: to collapse on a mismatch sample, a few revolutions on nominal devices
    nominal_gap = 2 * revolution / model.ELEMENTS
    if seeded:
        found = sample.candidates(setting, delays, sample.AIM_GAP_ELEMENTS * revolution / model.ELEMENTS)
        predicted, config, delta = min(found, key=lambda item: abs(item[0] - COLLAPSE_AIM))
        revolutions = predicted * 1.4 + 4
    else:
        config = int(np.random.default_rng(7).integers(0, 2**32, dtype=np.uint64))
        revolutions = CHECK_REVOLUTIONS + 0.5
    table, start, stop = race(setting, "race", config, revolutions, revolution)
    tap = sample.column(table, sample.ring_nodes(sample.CORE)[TAP])
    measured = waveform.node_frequency(table["time"], tap, setting.vdd, start, skip=1, count=2)
    current = racing_current(table, start, stop, revolution)
    launch = launch_time(table, start, setting.vdd)
    collapse = dict(collapse_gap=nominal_gap, compression=0.0, compression_length=1e-10)
    if seeded:
        predicted_delta = model.ring(die_of(delays, launch=launch, sigma_rev=sigma_rev, settle=settle, **collapse),
                                     config)[0]
        gap, compression, length = fit_collapse(shrinking_phases(table, start, stop, setting.vdd, predicted_delta))
        collapse = dict(collapse_gap=gap, compression=compression, compression_length=length)
    own = die_of(delays, launch=launch, sigma_rev=sigma_rev, settle=settle, seed=1 + setting.seed, name="own", **collapse)
    modelled = model.frequency(own, config)
    error = abs(modelled - measured) / measured * 100
    print(f"# race 0x{config:08x}: ring {measured * 1e-6:.1f} MHz on transistors, {modelled * 1e-6:.1f} MHz in the "
          f"model; racing current {current * 1e6:.1f} uA (core and counter); launch {launch * 1e12:.0f} ps", flush=True)
    if seeded:
        print(f"# collapse gap {collapse['collapse_gap'] * 1e12:.0f} ps, extra loss {collapse['compression'] * 1e12:.1f} ps "
              f"over {collapse['compression_length'] * 1e12:.0f} ps", flush=True)
    else:
        print("# nominal devices: no collapse fitted, the die's gap is two element delays and only the frequency and "
              "the energy are taken", flush=True)
    if seeded:
        following = sample.column(table, sample.ring_nodes(sample.CORE)[NEXT])
        carried = waveform.cycles(table["time"], tap, following, setting.vdd, start, stop)
        print(f"# race to collapse: {carried} tap rises on transistors, {model.race(own, config)} in the noiseless model",
              flush=True)

    # the controller RTL around the model
    started = children_cpu()
    binary = model.build(setting.folder / "verilated")
    own_run = model.run_die(binary, own, setting.folder / "dies", after=(NIST_BITS + 2) // 3 + 1 if seeded else 256)
    overhead = own_run["sample_ns_before"] * 1e-9 - own_run["mean_before"] * model.ring(own, 0)[1]
    power = current * setting.vdd
    print(f"# own die: {own_run['mean_before']:.1f} cycles in the all-zero configuration, "
          f"{'accepted 0x%08x after %d trials' % (own_run['config'], own_run['trials']) if own_run['accepted'] else 'no configuration accepted'}"
          f", overhead {overhead * 1e9:.1f} ns", flush=True)
    print(f"f_error_pct = {error:.3f}")
    print(f"mean_count_before = {own_run['mean_before']:.2f}")

    if not seeded:
        sample_time = WINDOW_CENTRE * revolution + overhead
        print(f"# energy at a mean of {WINDOW_CENTRE} cycles, {sample_time * 1e9:.1f} ns a sample")
        print(f"energy_pj_per_bit = {power * sample_time / 3 * 1e12:.3f}")
        print(f"# cpu of Verilator and the model runs {children_cpu() - started:.1f} s; "
              f"ngspice {sum(seconds for _, seconds in setting.cpu_seconds):.1f} s")
        return
    if not own_run["accepted"]:
        raise BenchError("the tuner found no configuration for the bench's own die")
    path = setting.root / picks.FILE
    committed = picks.read(path).get(setting.seed) if path.is_file() else None
    if committed is None:
        print(f"# race bench: no pick for sample {setting.seed} is committed in {picks.FILE}")
    else:
        drawn = sample.draw_values(setting.draws[sample.CORE])
        differs = committed.config != own_run["config"] or committed.draws != drawn
        print(f"# race bench: committed pick 0x{committed.config:08x}, this run's 0x{own_run['config']:08x}, core draws "
              f"{'equal' if committed.draws == drawn else 'different'}")
        print(f"race_pick_differs = {int(differs)}")

    # dies drawn from this sample's own scatter
    nominal, own_covariance, previous_covariance = model.spread(own)
    print(f"# scatter of the stage inverters: own fall {np.sqrt(own_covariance[0, 0]) * 1e12:.2f} ps, rise "
          f"{np.sqrt(own_covariance[1, 1]) * 1e12:.2f} ps, previous fall {np.sqrt(previous_covariance[0, 0]) * 1e12:.2f} ps, "
          f"rise {np.sqrt(previous_covariance[1, 1]) * 1e12:.2f} ps", flush=True)
    drawn = model.draw_dies(nominal, own_covariance, previous_covariance, dies, seed=4000 + setting.seed)
    runs = [model.run_die(binary, die, setting.folder / "dies", after=256) for die in drawn]
    passed = [run for run in runs if run["accepted"] and run["trials"] <= TRIALS]
    misses = [run["name"] for run in runs if run not in passed]
    trials = sorted(run["trials"] for run in passed)
    print(f"# tuning: {len(passed)} of {dies} dies within {TRIALS} trials, trials median "
          f"{np.median(trials) if trials else float('nan'):.0f}, 95th percentile "
          f"{np.percentile(trials, 95) if trials else float('nan'):.0f}; misses: {', '.join(misses) or 'none'}")
    for run in runs:
        print(f"# die {run['name']}: trials {run['trials']}, accepted {int(run['accepted'])}, mean before "
              f"{run['mean_before']:.1f}, after {run['mean_after']:.1f}")

    kept = own_run["samples"]
    values = nist.smallest_p(nist_bits(kept))
    throughput = 3 / (own_run["sample_ns"] * 1e-9)
    print(f"# own die held on 0x{own_run['config']:08x}: {own_run['blocks_passed']} of {len(kept) // 256} blocks passed")
    print(f"# NIST on {NIST_BITS} bits of the own die: frequency {values['frequency']:.4f}, runs {values['runs']:.4f}, "
          f"approximate entropy {values['approximate_entropy']:.4f}")
    print(f"# cpu of Verilator and the model runs {children_cpu() - started:.1f} s; "
          f"ngspice {sum(seconds for _, seconds in setting.cpu_seconds):.1f} s")
    print(f"throughput_mbps = {throughput * 1e-6:.3f}")
    print(f"tune_yield_pct = {100 * len(passed) / dies:.1f}")
    print(f"nist_min_p = {values['least']:.6f}")
    print(f"energy_pj_per_bit = {power * own_run['sample_ns'] * 1e-9 / 3 * 1e12:.3f}")
    print(f"min_entropy_bits = {entropy.most_common_value(kept % 8):.3f}")
    print(f"mean_count_after = {own_run['mean_after']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, model.ModelError, noise.NoiseError, wiring.WiringError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
