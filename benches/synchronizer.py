"""Synchronizer benches, run outside CI: the counter's ripple delays into the first rank, and the metastability
time constant of sg13g2_dfrbp_1 with the failure rate that it gives.

    python3 benches/synchronizer.py ripple tt ss_cold
    python3 benches/synchronizer.py timing ss_cold ss_hot
    python3 benches/synchronizer.py metastability ss_cold
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from auroraring.sample import BenchError, read_table  # noqa: E402
from auroraring.waveform import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OPTIONS = "method=gear reltol=1e-4 klu"

# process, vdd, temperature, res and cap, expected revolution period of the ring
CORNERS = {
    "tt": ("tt", 1.20, 27, "typ", 2.08e-9),
    "ss_cold": ("ss", 1.08, -40, "wcs", 3.50e-9),
    "ss_hot": ("ss", 1.08, 120, "wcs", 3.50e-9),
    "ff_cold": ("ff", 1.32, -40, "bcs", 1.45e-9),
    "ff_hot": ("ff", 1.32, 120, "bcs", 1.45e-9),
}

CLK_PERIOD = 5e-9
RIPPLE_COUNTS = 256
# Tighter than the sign-off runs, so the balance point is found to a few femtoseconds. reltol 1e-7 with a
# 1 ps step stopped with 'timestep too small'.
CAPTURE_OPTIONS = "method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9"
CAPTURE_STEP = "2p"

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                    r"no such vector|unable to open|cannot open|could not find", re.I | re.M)


def header(corner):
    process, vdd, temperature, rc, _ = CORNERS[corner]
    return f""".lib cornerMOSlv.lib mos_{process}
.lib cornerCAP.lib cap_{rc}
.lib cornerRES.lib res_{rc}
.include sg13g2_stdcell.spice
.temp {temperature}
.param vdd={vdd}
"""


def simulate(folder, name, deck):
    """Runs one deck in its folder and returns its log and the CPU seconds it took."""
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text((KIT / "libs.tech/ngspice/.spiceinit").read_text())
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT, env={**os.environ, "PDK": "ihp-sg13g2"})
        _, status, usage = os.wait4(process.pid, 0)
    log = (folder / f"{name}.log").read_text(errors="replace")
    found = ERRORS.search(log)
    if os.waitstatus_to_exitcode(status) != 0 or found:
        raise BenchError(f"ngspice run {name} failed ({found[0].strip() if found else 'exit code'}); see {folder / name}.log")
    return log, usage.ru_utime + usage.ru_stime


# ripple delays

def ripple_deck(corner, period):
    bits = " ".join(f"q{bit}" for bit in range(9))
    first_rank = "\n".join(f"xfirst{bit} meta{bit} meta{bit}_n clk_sync q{bit} rst_n vdd 0 sg13g2_dfrbp_1" for bit in range(9))
    loads = "\n".join(f"xwire_q{bit} q{bit} 0 cparasitic c=2f\nxwire_meta{bit} meta{bit} 0 cparasitic c=0.5f"
                      for bit in range(9))
    stop = 5e-9 + RIPPLE_COUNTS * period + 6e-9
    return f"""* counter ripple into the synchronizer's first rank at {corner}
{header(corner)}.include {ROOT}/cells/auroraring_tapbuf.spice
.include {ROOT}/cells/auroraring_counter.spice
.option {OPTIONS}

vdd vdd 0 {{vdd}}
vdrive drive 0 {{vdd}}

* ring-like tap node: an inverter into the load of a ring node
vring ring_source 0 pulse({{vdd}} 0 5n 60p 60p {period / 2 - 60e-12:.4e} {period:.4e} {RIPPLE_COUNTS})
xring ring_node ring_source drive 0 sg13g2_inv_1
xwire_ring ring_node 0 cparasitic c=15f
xtap ring_node tap vdd 0 auroraring_tapbuf
xwire_tap tap 0 cparasitic c=2f

vreset reset_source 0 pwl(0 0 2n 0 2.05n {{vdd}})
xreset rst_n reset_source drive 0 sg13g2_buf_1
xwire_reset rst_n 0 cparasitic c=5f
xcounter tap rst_n {bits} vdd 0 auroraring_counter

* first rank on a running CLK
vclock clock_source 0 pulse(0 {{vdd}} 2.5n 50p 50p {CLK_PERIOD / 2 - 50e-12:.4e} {CLK_PERIOD:.4e})
xclock clk_sync clock_source drive 0 sg13g2_buf_4
xwire_clock clk_sync 0 cparasitic c=35f
{first_rank}
{loads}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ring_node) {" ".join(f"v(q{bit})" for bit in range(9))}
tran 10p {stop:.4e} 0 40p
wrdata ripple.txt v(ring_node) {" ".join(f"v(q{bit})" for bit in range(9))}
.endc
.end
"""


def ripple_delays(table, vdd):
    """Delay of each bit's rise and fall after the edge that toggles it: the rising tap edge for bit 0, the
    fall of the bit below for the others. Returns {(bit, 'rise' or 'fall'): array of delays}."""
    time = table["time"]
    triggers = [crossings(time, table["v(ring_node)"], vdd / 2, +1)]
    triggers += [crossings(time, table[f"v(q{bit})"], vdd / 2, -1) for bit in range(8)]
    delays = {}
    for bit in range(9):
        for label, direction in (("rise", +1), ("fall", -1)):
            toggles = crossings(time, table[f"v(q{bit})"], vdd / 2, direction)
            found = []
            for toggle in toggles:
                earlier = triggers[bit][triggers[bit] < toggle]
                if not len(earlier):
                    raise BenchError(f"bit {bit} toggled at {toggle * 1e9:.3f} ns before any edge that clocks it")
                found.append(toggle - earlier[-1])
            delays[bit, label] = np.array(found)
    return delays


def check_count(table, vdd, counts):
    """The counter must stand at the number of tap edges at the end of the run."""
    final = sum(int(table[f"v(q{bit})"][-1] > vdd / 2) << bit for bit in range(9))
    if final != min(counts, 511):
        raise BenchError(f"the counter ends at {final} after {counts} tap edges")


def ripple(corner, folder):
    _, vdd, _, _, period = CORNERS[corner]
    log, cpu = simulate(folder, "ripple", ripple_deck(corner, period))
    table = read_table(folder / "ripple.txt")
    check_count(table, vdd, RIPPLE_COUNTS)
    delays = ripple_delays(table, vdd)
    print(f"# ripple at {corner}: tap period {period * 1e9:.2f} ns, {RIPPLE_COUNTS} tap edges, cpu {cpu:.1f} s")
    print("# bit  rise min/mean/max ps   fall min/mean/max ps   (bit 0 after the tap edge, others after the bit below falls)")
    for bit in range(9):
        parts = []
        for label in ("rise", "fall"):
            values = delays[bit, label] * 1e12
            parts.append(f"{values.min():6.1f} {values.mean():6.1f} {values.max():6.1f}" if len(values) else "     none     ")
        print(f"  {bit}    {parts[0]}      {parts[1]}")
    return delays


# synchronizer timing

TIMING_EDGES = 6


def timing_deck(corner):
    bits = " ".join(f"d{bit}" for bit in range(9))
    outputs = " ".join(f"q{bit}" for bit in range(9))
    # every bit rises a quarter period before a rising CLK edge, one to six edges after reset
    sources = []
    for bit in range(9):
        edge = 2.5e-9 + CLK_PERIOD * (1 + bit % TIMING_EDGES) - CLK_PERIOD / 4
        sources.append(f"vd{bit} d_source{bit} 0 pwl(0 0 {edge:.4e} 0 {edge + 60e-12:.4e} {{vdd}})\n"
                       f"xd{bit} d{bit} d_source{bit} drive 0 sg13g2_buf_1\n"
                       f"xwire_d{bit} d{bit} 0 cparasitic c=2f\n"
                       f"xwire_q{bit} q{bit} 0 cparasitic c=3f")
    stop = 2.5e-9 + CLK_PERIOD * (TIMING_EDGES + 1)
    return f"""* synchronizer capture and falling-edge transfer at {corner}
{header(corner)}.include {ROOT}/cells/auroraring_sync.spice
.option {OPTIONS}

vdd vdd 0 {{vdd}}
vdrive drive 0 {{vdd}}

vclock clock_source 0 pulse(0 {{vdd}} 2.5n 50p 50p {CLK_PERIOD / 2 - 50e-12:.4e} {CLK_PERIOD:.4e})
xclock clk_sync clock_source drive 0 sg13g2_buf_4
xwire_clock clk_sync 0 cparasitic c=10f
vreset reset_source 0 pwl(0 0 1n 0 1.05n {{vdd}})
xreset rst_n reset_source drive 0 sg13g2_buf_1
{chr(10).join(sources)}
xsync clk_sync rst_n {bits} {outputs} vdd 0 auroraring_sync

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_sync) v(xsync.clk_n) {" ".join(f"v(d{bit}) v(q{bit})" for bit in range(9))}
tran 10p {stop:.4e} 0 20p
wrdata timing.txt v(clk_sync) v(xsync.clk_n) {" ".join(f"v(d{bit}) v(q{bit})" for bit in range(9))}
.endc
.end
"""


def transfer_delays(table, vdd):
    """Every output change must follow the first falling CLK edge after the rising edge that captured it, and
    the input must have changed before that rising edge. Returns the CLK-to-inverted-clock delay and the
    delays from the rising capture edge and from the falling edge to each output change."""
    time = table["time"]
    clock_rises = crossings(time, table["v(clk_sync)"], vdd / 2, +1)
    clock_falls = crossings(time, table["v(clk_sync)"], vdd / 2, -1)
    inverted_rises = crossings(time, table["v(xsync.clk_n)"], vdd / 2, +1)
    inverter = [inverted_rises[inverted_rises > fall][0] - fall for fall in clock_falls if np.any(inverted_rises > fall)]
    from_capture, from_fall = [], []
    for bit in range(9):
        data = np.sort(np.concatenate([crossings(time, table[f"v(d{bit})"], vdd / 2, sign) for sign in (+1, -1)]))
        output = np.sort(np.concatenate([crossings(time, table[f"v(q{bit})"], vdd / 2, sign) for sign in (+1, -1)]))
        if len(data) != 1 or len(output) != 1:
            raise BenchError(f"bit {bit}: {len(data)} input and {len(output)} output changes, one each expected")
        capture = clock_rises[clock_rises > data[0]][0]
        fall = clock_falls[clock_falls > capture][0]
        if not fall < output[0] < fall + CLK_PERIOD / 2:
            raise BenchError(f"bit {bit}: output changes at {output[0] * 1e9:.3f} ns, not after the falling edge "
                             f"at {fall * 1e9:.3f} ns that follows its capture")
        from_capture.append(output[0] - capture)
        from_fall.append(output[0] - fall)
    return np.array(inverter), np.array(from_capture), np.array(from_fall)


def timing(corner, folder):
    _, vdd, _, _, _ = CORNERS[corner]
    log, cpu = simulate(folder, "timing", timing_deck(corner))
    inverter, from_capture, from_fall = transfer_delays(read_table(folder / "timing.txt"), vdd)
    print(f"# synchronizer at {corner}: cpu {cpu:.1f} s")
    print(f"inverter_ps = {inverter.max() * 1e12:.1f}")
    print(f"fall_to_q_ps = {from_fall.max() * 1e12:.1f}")
    print(f"capture_to_q_ns = {from_capture.max() * 1e9:.3f}")


# metastability

def metastability_deck(corner, data_delay, stop, falling=False):
    half = CORNERS[corner][1] / 2
    if falling:
        # a first edge at 1.5 ns loads a one, so the edge at 3 ns captures a falling input
        clock = "pwl(0 0 1.5n 0 1.55n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd})"
        data = f"pwl(0 {{vdd}} {data_delay:.18e} {{vdd}} {data_delay + 60e-12:.18e} 0)"
        measures = f"""meas tran clock_edge when v(clk)={half} rise=2
meas tran data_edge when v(d)={half} fall=1
meas tran extreme min v(meta) from=3n
if extreme < {half}
  meas tran output_edge when v(meta)={half} fall=1
end"""
    else:
        clock = "pwl(0 0 3n 0 3.05n {vdd})"
        data = f"pwl(0 0 {data_delay:.18e} 0 {data_delay + 60e-12:.18e} {{vdd}})"
        measures = f"""meas tran clock_edge when v(clk)={half} rise=1
meas tran data_edge when v(d)={half} rise=1
meas tran extreme max v(meta)
if extreme > {half}
  meas tran output_edge when v(meta)={half} rise=1
end"""
    return f"""* sg13g2_dfrbp_1 capture near its window at {corner}
{header(corner)}.option {CAPTURE_OPTIONS}

vdd vdd 0 {{vdd}}
vdrive drive 0 {{vdd}}

* clock edge at 3 ns, the data edge swept against it
vclock clock_source 0 {clock}
xclock clk clock_source drive 0 sg13g2_buf_4
xwire_clock clk 0 cparasitic c=30f  $ the other eight first-rank clock pins and the wire
vdata data_source 0 {data}
xdata d data_source drive 0 sg13g2_buf_1
xwire_d d 0 cparasitic c=2f
vreset reset_source 0 pwl(0 0 1n 0 1.05n {{vdd}})
xreset rst_n reset_source drive 0 sg13g2_buf_1

xfirst meta meta_n clk d rst_n vdd 0 sg13g2_dfrbp_1
xsecond q q_n vss meta rst_n vdd 0 sg13g2_dfrbp_1
vground vss 0 0
xwire_meta meta 0 cparasitic c=0.5f

.control
set num_threads=1
tran 1p {stop:.4e} 0 {CAPTURE_STEP}
let clock_edge = -1
let data_edge = -1
let output_edge = -1
let extreme = 0
{measures}
echo "clock_edge = $&clock_edge"
echo "data_edge = $&data_edge"
echo "output_edge = $&output_edge"
.endc
.end
"""


def read_edges(log):
    values = {}
    for name in ("clock_edge", "data_edge", "output_edge"):
        found = re.findall(rf"(?m)^{name} = (\S+)$", log)
        if len(found) != 1:
            raise BenchError(f"the metastability run printed {name} {len(found)} times")
        values[name] = float(found[0])
    if values["clock_edge"] <= 0 or values["data_edge"] <= 0:
        raise BenchError("the clock or data edge was not found")
    return values


def fit_tau(offsets, clock_to_q):
    """Least-squares fit of clock_to_q = a - tau ln(offset + floor), returning tau, a and floor. The floor stands
    for the error of the balance point found by bisection, which flattens the curve at the smallest offsets; it
    is searched on a grid from 1e-20 s to 1e-12 s, with tau and a fitted for each value. Needs four points or
    more, positive offsets, and a clock-to-Q that grows as the offset shrinks."""
    offsets, clock_to_q = np.asarray(offsets, float), np.asarray(clock_to_q, float)
    if offsets.ndim != 1 or offsets.shape != clock_to_q.shape or len(offsets) < 4:
        raise BenchError("the fit needs four points or more, with one clock-to-Q for each offset")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(clock_to_q)) and np.all(offsets > 0)):
        raise BenchError("an offset or clock-to-Q is not a positive number")
    best = None
    for floor in np.concatenate([[0.0], np.logspace(-20, -12, 801)]):
        columns = np.vstack([np.ones_like(offsets), -np.log(offsets + floor)]).T
        (intercept, tau), *_ = np.linalg.lstsq(columns, clock_to_q, rcond=None)
        error = np.sum((columns @ [intercept, tau] - clock_to_q) ** 2)
        if best is None or error < best[0]:
            best = (error, tau, intercept, floor)
    _, tau, intercept, floor = best
    if tau <= 0:
        raise BenchError("clock-to-Q does not grow as the offset shrinks")
    return tau, intercept, floor


def failure_rate(tau, intercept, clock_to_q, resolve_time, clock_hz, data_hz):
    """Failures per second, f_clk f_data T_w exp(-t_r / tau), and the aperture T_w. A data edge within
    T_w exp(-t_r / tau) / 2 of the balance point, on either side, leaves the first flop unresolved t_r after its
    nominal clock-to-Q; T_w follows from the fit clock_to_q = a - tau ln(offset)."""
    aperture = 2 * math.exp((intercept - clock_to_q) / tau)
    return clock_hz * data_hz * aperture * math.exp(-resolve_time / tau), aperture


def metastability(corner, folder):
    _, vdd, _, _, period = CORNERS[corner]
    # the run outlasts the half period that the second flop leaves, so the curve is not cut at the limit
    stop = 3e-9 + CLK_PERIOD
    total_cpu = 0.0
    runs = 0

    def run(data_delay):
        nonlocal total_cpu, runs
        log, cpu = simulate(folder, "capture", metastability_deck(corner, data_delay, stop))
        total_cpu += cpu
        runs += 1
        return read_edges(log)

    # captures when early, misses when late
    early, late = 2.5e-9, 3.3e-9
    if run(early)["output_edge"] <= 0 or run(late)["output_edge"] > 0:
        raise BenchError("the flop does not capture an early data edge and miss a late one")
    nominal = run(early)
    nominal_clock_to_q = nominal["output_edge"] - nominal["clock_edge"]

    # balance point by bisection
    while late - early > 1e-19:
        middle = 0.5 * (early + late)
        if run(middle)["output_edge"] > 0:
            early = middle
        else:
            late = middle
    balance = run(early)
    setup = balance["clock_edge"] - balance["data_edge"]

    # clock-to-Q against the offset before the balance point
    offsets, clock_to_q = [], []
    for exponent in np.arange(-11.0, -18.5, -0.5):
        edges = run(early - 10 ** exponent)
        if edges["output_edge"] <= 0:
            print(f"# offset {10 ** exponent:.1e} s  not resolved within the run")
            break
        offsets.append(10 ** exponent)
        clock_to_q.append(edges["output_edge"] - edges["clock_edge"])
    offsets, clock_to_q = np.array(offsets), np.array(clock_to_q)
    for offset, delay in zip(offsets, clock_to_q):
        print(f"# offset {offset:.1e} s  clock-to-Q {delay * 1e12:8.1f} ps")

    # fit where the delay is at least twice its nominal value, past the edge of the normal capture
    linear = clock_to_q >= 2 * nominal_clock_to_q
    tau, intercept, floor = fit_tau(offsets[linear], clock_to_q[linear])
    residual = clock_to_q[linear] - (intercept - tau * np.log(offsets[linear] + floor))

    # balance point for a falling input, which the ripple gives as often as a rising one
    def run_falling(data_delay):
        nonlocal total_cpu, runs
        log, cpu = simulate(folder, "capture_falling", metastability_deck(corner, data_delay, 3e-9 + CLK_PERIOD / 2, True))
        total_cpu += cpu
        runs += 1
        return read_edges(log)

    early, late = 2.5e-9, 3.3e-9
    if run_falling(early)["output_edge"] <= 0 or run_falling(late)["output_edge"] > 0:
        raise BenchError("the flop does not capture an early falling input and miss a late one")
    while late - early > 1e-15:
        middle = 0.5 * (early + late)
        if run_falling(middle)["output_edge"] > 0:
            early = middle
        else:
            late = middle
    balance_falling = run_falling(early)
    setup_falling = balance_falling["clock_edge"] - balance_falling["data_edge"]

    # failure rate with the half period that the falling-edge second flop leaves
    resolve_time = CLK_PERIOD / 2 - nominal_clock_to_q - setup
    rate, aperture = failure_rate(tau, intercept, nominal_clock_to_q, resolve_time, 1 / CLK_PERIOD, 1 / period)
    print(f"# metastability at {corner}: {runs} runs, cpu {total_cpu:.1f} s, {int(linear.sum())} points in the fit, "
          f"largest residual {np.max(np.abs(residual)) * 1e12:.2f} ps, balance point resolved to {floor:.1e} s")
    print(f"tau_ps = {tau * 1e12:.1f}")
    print(f"aperture_ps = {aperture * 1e12:.2f}")
    print(f"clock_to_q_ps = {nominal_clock_to_q * 1e12:.1f}")
    print(f"setup_ps = {setup * 1e12:.1f}")
    print(f"setup_falling_ps = {setup_falling * 1e12:.1f}")
    print(f"resolve_time_ns = {resolve_time * 1e9:.3f}")
    print(f"resolve_time_constants = {resolve_time / tau:.2f}")
    print(f"data_rate_mhz = {1e-6 / period:.1f}")
    print(f"mtbf_s = {1 / rate:.3e}")

    # two ranks: a failure needs the second flop unresolved too when the controller captures on the next
    # rising edge, which leaves it the same half period against a flop of the same kind
    chain_rate, _ = failure_rate(tau, intercept, nominal_clock_to_q, 2 * resolve_time, 1 / CLK_PERIOD, 1 / period)
    print(f"chain_resolve_time_constants = {2 * resolve_time / tau:.2f}")
    print(f"mtbf_chain_s = {1 / chain_rate:.3e}")


def main(arguments):
    benches = {"ripple": ripple, "timing": timing, "metastability": metastability}
    if len(arguments) < 2 or arguments[0] not in benches or any(c not in CORNERS for c in arguments[1:]):
        print("usage:\n" + "\n".join(__doc__.strip().splitlines()[-3:]), file=sys.stderr)
        return 2
    try:
        for corner in arguments[1:]:
            folder = ROOT / "build/synchronizer" / f"{arguments[0]}_{corner}"
            benches[arguments[0]](corner, folder)
    except BenchError as error:
        print(f"synchronizer bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
