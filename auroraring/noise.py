"""Jitter of a ring element, an estimate from .noise: ngspice's devices are silent in transient.

One stage is biased at its switching point (output at VDD/2) with the next stage and the node's wiring as its
load. .noise gives the spectrum of its output voltage and an AC run its output impedance, so their ratio is the
noise current that the stage puts into its output node. Above the flicker corner that current is white, and a
switching edge integrates it over the element delay: sigma_t = sqrt(S_i t_d / 2) / I, with I the current into
the node as it crosses VDD/2, from a transient of the same chain. Noise below the flicker corner moves slowly
against a race and is reported beside it, not counted."""

from pathlib import Path

import numpy as np

# above the flicker corner and below the node's own parasitic poles
WHITE_BAND = (1e9, 1e10)


class NoiseError(Exception):
    pass


def deck(header, stage_file, cells_file, wiring, vdd):
    """Two copies of a chain of stages on inverter 0: one biased at the switching point for .noise and the
    output impedance, one switched by a real edge for the delay and the current into the node. The default
    sparse solver stands in for KLU, which gives wrong .noise results."""
    wire = f"{wiring * 1e15:.3f}f"
    return f"""* element noise at the switching point
.include {header}
.include {cells_file}
.include {stage_file}
.option sparse

vdd vdd 0 {vdd}
vss vss 0 0
xrlow sel_low vss vss rppd w=0.5u l=2u

* biased copy
vbias in 0 dc {vdd / 2:.4f} ac 0
iprobe 0 out dc 0 ac 1
xstage in out sel_low sel_low vdd vss auroraring_stage
xnext out next sel_low sel_low vdd vss auroraring_stage
xwire out vss cparasitic c={wire}
xwire_next next vss cparasitic c={wire}

* switched copy, driven through a stage, its current sensed at the node
vstep step 0 pulse(0 {vdd} 0.3n 50p 50p 2n 4n)
xdrive driven step vdd vss sg13g2_buf_1
xfirst driven edge_in sel_low sel_low vdd vss auroraring_stage
xunder edge_in edge_stage sel_low sel_low vdd vss auroraring_stage
vsense edge_stage edge_out 0
xload edge_out edge_next sel_low sel_low vdd vss auroraring_stage
xwire_in edge_in vss cparasitic c={wire}
xwire_out edge_out vss cparasitic c={wire}
xwire_load edge_next vss cparasitic c={wire}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vbias 0 {vdd:.4f} 0.2m
meas dc trip when v(out)={vdd / 2:.5f}
echo "trip_v = $&trip"
alter vbias dc=$&trip
noise v(out) vbias dec 20 1e3 1e11
setplot noise1
wrdata noise.txt onoise_spectrum
ac dec 20 1e3 1e11
wrdata impedance.txt v(out)
tran 1p 4n
wrdata edge.txt v(edge_in) v(edge_out) i(vsense)
.endc
.end
"""


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 10:
        raise NoiseError(f"{path.name} holds no data")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path.name} is garbled: {error}") from None
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path.name} has {data.shape[1]} columns, not {columns}, or a value that is not a number")
    return data


def noise_current(noise_path, impedance_path):
    """Frequency and the output noise current density (A^2/Hz): |v_n|^2 / |Z_out|^2."""
    noise = read_table(noise_path, 2)
    impedance = read_table(impedance_path, 3)
    if noise.shape[0] != impedance.shape[0] or not np.allclose(noise[:, 0], impedance[:, 0]):
        raise NoiseError("the noise and impedance runs do not share their frequencies")
    frequency = noise[:, 0]
    if not np.all(np.diff(frequency) > 0):
        raise NoiseError("frequencies out of order")
    magnitude = impedance[:, 1] ** 2 + impedance[:, 2] ** 2
    if np.any(magnitude <= 0):
        raise NoiseError("an output impedance of zero")
    return frequency, noise[:, 1] ** 2 / magnitude


def white_and_corner(frequency, density):
    """The white level of a current noise density (its median over WHITE_BAND) and the flicker corner, the
    highest frequency below the band where the density is still twice that level."""
    band = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    if band.sum() < 2:
        raise NoiseError("the spectrum does not cover the white band")
    white = float(np.median(density[band]))
    above = np.nonzero((density >= 2 * white) & (frequency < WHITE_BAND[0]))[0]
    corner = float(frequency[above[-1]]) if len(above) else float(frequency[0])
    return white, corner


def crossing(time, volts, level, direction):
    above = volts >= level
    index = np.nonzero((~above[:-1] & above[1:]) if direction > 0 else (above[:-1] & ~above[1:]))[0]
    if not len(index):
        raise NoiseError("the switched copy never crossed VDD/2")
    i = index[0]
    return time[i] + (level - volts[i]) * (time[i + 1] - time[i]) / (volts[i + 1] - volts[i]), i


def edge(path, vdd):
    """Delay of the stage under test and the current into its node as the node rises through VDD/2."""
    data = read_table(path, 4)
    time, node_in, node_out, current = data.T
    start, _ = crossing(time, node_in, vdd / 2, -1)
    later = time > start
    finish, index = crossing(time[later], node_out[later], vdd / 2, +1)
    delay = finish - start
    drive = abs(float(current[later][index]))
    if not (delay > 0 and drive > 0):
        raise NoiseError("the switched copy gave no delay or no current")
    return delay, drive


def jitter(white, delay, drive):
    """Timing jitter of one element crossing, sqrt(S_i t_d / 2) / I."""
    if not (white > 0 and delay > 0 and drive > 0):
        raise NoiseError("a jitter needs a positive noise level, delay and current")
    return float(np.sqrt(white * delay / 2) / drive)
