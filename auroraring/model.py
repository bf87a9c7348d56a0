"""Model dies: the parameters of model/auroraring_model.sv, the same collapse equations in Python, and the
controller RTL around the model in Verilator."""

import re
import shutil
import struct
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ELEMENTS = 18
NANDS = (0, 9)
MAX_COUNT = 511
ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/auroraring_health.sv", "rtl/auroraring_tuner.sv", "rtl/auroraring_sampler.sv",
           "rtl/auroraring_controller.sv", "model/auroraring_model.sv"]


class ModelError(Exception):
    pass


@dataclass
class Die:
    """Element delays as d_i(a) + p_i(c) for fall and rise (own inverter a, previous stage's c), and the
    collapse, noise and counter figures. Times in seconds."""
    own_fall: np.ndarray
    own_rise: np.ndarray
    previous_fall: np.ndarray
    previous_rise: np.ndarray
    launch: float
    collapse_gap: float
    compression: float
    compression_length: float
    sigma_rev: float
    settle: float
    seed: int = 1
    name: str = field(default="die")

    def __post_init__(self):
        for name in ("own_fall", "own_rise", "previous_fall", "previous_rise"):
            table = np.asarray(getattr(self, name), float)
            if table.shape != (ELEMENTS, 4) or not np.all(np.isfinite(table)):
                raise ModelError(f"{name} must be {ELEMENTS} by 4 finite delays")
            setattr(self, name, table)
        if not (self.collapse_gap > 0 and self.compression >= 0 and self.compression_length > 0
                and self.sigma_rev >= 0 and self.settle > 0 and self.launch >= 0):
            raise ModelError("collapse gap, compression length and settling must be positive, the rest not negative")


def choice_of(config, element):
    if element in NANDS:
        return 0
    stage = element if element <= 8 else element - 1
    return (config >> (2 * (stage - 1))) & 3


def element_delays(die, config):
    """Fall and rise of each element for one configuration."""
    fall, rise = np.zeros(ELEMENTS), np.zeros(ELEMENTS)
    for element in range(ELEMENTS):
        own, before = choice_of(config, element), choice_of(config, (element - 1) % ELEMENTS)
        fall[element] = die.own_fall[element, own] + die.previous_fall[element, before]
        rise[element] = die.own_rise[element, own] + die.previous_rise[element, before]
    return fall, rise


def ring(die, config):
    """Delta, the revolution of edge B and the shrinking tap phase at the first revolution."""
    fall, rise = element_delays(die, config)
    even = np.arange(ELEMENTS) % 2 == 0
    path_a = np.where(even, fall, rise)
    path_b = np.where(even, rise, fall)
    delta = float(path_a.sum() - path_b.sum())
    tap_a = path_a[:5].sum()
    tap_b = path_b[9:].sum() + path_b[:5].sum()
    low = tap_b - tap_a
    high = path_a.sum() - low
    return delta, float(path_b.sum()), float(low if delta > 0 else high)


def frequency(die, config):
    return 1.0 / ring(die, config)[1]


def race(die, config, generator=None):
    """Ring cycles carried before collapse, revolution by revolution; noiseless without a generator."""
    delta, _, shrinking = ring(die, config)
    carried = 0
    while shrinking > die.collapse_gap and carried <= MAX_COUNT:
        carried += 1
        noise = die.sigma_rev * generator.standard_normal() if generator is not None else 0.0
        shrinking -= abs(delta) + die.compression * np.exp(-(shrinking - die.collapse_gap) / die.compression_length) + noise
    return min(carried, MAX_COUNT)


# die files

def words(die):
    values = [*die.own_fall.ravel(), *die.own_rise.ravel(), *die.previous_fall.ravel(), *die.previous_rise.ravel()]
    values = [value * 1e12 for value in values]
    values += [die.launch * 1e12, die.collapse_gap * 1e12, die.compression * 1e12, die.compression_length * 1e12,
               die.sigma_rev * 1e12, die.settle * 1e12, float(die.seed)]
    return [struct.pack(">d", value).hex() for value in values]


def write_die(die, path):
    Path(path).write_text("\n".join(words(die)) + "\n")


# the controller RTL around the model in Verilator

def build(folder, top="auroraring_die", extra=("model/auroraring_die.sv",)):
    """Verilates the controller and the model with a top of model/ or tests/rtl/, once per folder."""
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "obj_dir" / top
    sources = [str(ROOT / name) for name in SOURCES + list(extra)]
    command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", top, "-o", top, "--Mdir", str(folder / "obj_dir"), *sources]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"verilator failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return binary


FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.M)


def run_die(binary, die, folder, after=256, before=256):
    """One die through the search; returns the printed figures and the samples kept after READY."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{die.name}.hex"
    samples = folder / f"{die.name}.samples"
    untuned = folder / f"{die.name}.untuned"
    write_die(die, path)
    result = subprocess.run([str(binary), f"+die={path}", f"+before={before}", f"+after={after}", f"+samples={samples}",
                             f"+untuned={untuned}"],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model run of {die.name} failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    figures = dict(FIGURE.findall(result.stdout))
    for name in ("mean_count_before", "sample_ns_before", "trials", "accepted", "cfg"):
        if name not in figures:
            raise ModelError(f"model run of {die.name} printed no {name}")
    accepted = figures["accepted"] == "1"
    kept = np.loadtxt(samples, dtype=int, ndmin=1) if accepted and samples.is_file() else np.array([], int)
    if accepted and len(kept) != after:
        raise ModelError(f"model run of {die.name} kept {len(kept)} samples, not {after}")
    return {"name": die.name, "accepted": accepted, "trials": int(figures["trials"]),
            "config": int(figures["cfg"], 16), "mean_before": float(figures["mean_count_before"]),
            "sample_ns_before": float(figures["sample_ns_before"]),
            "mean_after": float(figures.get("mean_count_after", "nan")),
            "sample_ns": float(figures.get("sample_ns", "nan")), "samples": kept,
            "blocks_passed": int(figures.get("blocks_passed", "0"))}


def spread(die):
    """The stage inverters' scatter about their stage mean: a nominal die whose stages hold their mean over the
    four inverters, and the 2 by 2 covariances of the (fall, rise) deviations of the own and previous terms."""
    nominal = replace(die)
    covariances = []
    stages = [element for element in range(ELEMENTS) if element not in NANDS]
    for fall_name, rise_name in (("own_fall", "own_rise"), ("previous_fall", "previous_rise")):
        fall, rise = getattr(die, fall_name).copy(), getattr(die, rise_name).copy()
        deviations = []
        for table in (fall, rise):
            mean = table[stages].mean(axis=1, keepdims=True)
            deviations.append((table[stages] - mean).ravel())
            table[stages] = mean
        setattr(nominal, fall_name, fall)
        setattr(nominal, rise_name, rise)
        # four inverters a stage leave three degrees of freedom
        covariances.append(np.cov(np.vstack(deviations)) * 4 / 3)
    return nominal, covariances[0], covariances[1]


def draw_dies(nominal, own_covariance, previous_covariance, count, seed):
    """Dies around a nominal die, each stage inverter's own and previous (fall, rise) terms drawn with the
    measured covariances. The NANDs keep the nominal die's delays."""
    generator = np.random.default_rng(seed)
    stages = [element for element in range(ELEMENTS) if element not in NANDS]
    dies = []
    for index in range(count):
        tables = {}
        for (fall_name, rise_name), covariance in ((("own_fall", "own_rise"), own_covariance),
                                                   (("previous_fall", "previous_rise"), previous_covariance)):
            draws = generator.multivariate_normal([0, 0], covariance, size=(len(stages), 4))
            fall, rise = getattr(nominal, fall_name).copy(), getattr(nominal, rise_name).copy()
            fall[stages] += draws[..., 0]
            rise[stages] += draws[..., 1]
            tables[fall_name], tables[rise_name] = fall, rise
        dies.append(replace(nominal, **tables, seed=int(generator.integers(1, 2**53)), name=f"die{index:03d}"))
    return dies
