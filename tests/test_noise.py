import numpy as np
import pytest

from auroraring import noise


def write(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")


def spectra(tmp_path, white=1e-23, corner=2e7, resistance=2e4, pole=7e7):
    frequency = np.logspace(3, 11, 161)
    current = white * (1 + corner / frequency)
    impedance = resistance / (1 + 1j * frequency / pole)
    write(tmp_path / "noise.txt", " frequency onoise_spectrum",
          np.column_stack([frequency, np.sqrt(current) * np.abs(impedance)]))
    write(tmp_path / "impedance.txt", " frequency v(out) v(out)",
          np.column_stack([frequency, impedance.real, impedance.imag]))
    return tmp_path / "noise.txt", tmp_path / "impedance.txt"


def test_white_level_and_corner_recovered(tmp_path):
    frequency, density = noise.noise_current(*spectra(tmp_path))
    white, corner = noise.white_and_corner(frequency, density)
    assert white == pytest.approx(1e-23, rel=0.02)
    assert corner == pytest.approx(2e7, rel=0.15)


def test_impedance_divides_out(tmp_path):
    first = noise.noise_current(*spectra(tmp_path, resistance=2e4))[1]
    second = noise.noise_current(*spectra(tmp_path, resistance=8e4, pole=2e7))[1]
    assert np.allclose(first, second, rtol=1e-6)


def test_jitter_known_answer():
    # sqrt(1e-23 A^2/Hz * 150 ps / 2) / 150 uA = 182.6 fs
    assert noise.jitter(1e-23, 150e-12, 150e-6) == pytest.approx(182.57e-15, rel=1e-3)
    assert noise.jitter(4e-23, 150e-12, 150e-6) == pytest.approx(2 * 182.57e-15, rel=1e-3)
    assert noise.jitter(1e-23, 150e-12, 300e-6) == pytest.approx(182.57e-15 / 2, rel=1e-3)


def test_edge_delay_and_current(tmp_path):
    time = np.linspace(0, 2e-9, 2001)
    node_in = np.clip(1.2 - (time - 0.5e-9) / 100e-12 * 1.2, 0, 1.2)
    node_out = np.clip((time - 0.7e-9) / 100e-12 * 1.2, 0, 1.2)
    current = np.where((time > 0.7e-9) & (time < 0.8e-9), -2e-4, 0.0)
    write(tmp_path / "edge.txt", " time v(edge_in) v(edge_out) i(vsense)",
          np.column_stack([time, node_in, node_out, current]))
    delay, drive = noise.edge(tmp_path / "edge.txt", 1.2)
    assert delay == pytest.approx(200e-12, rel=1e-3)
    assert drive == pytest.approx(2e-4)


def test_edge_without_crossing_fails(tmp_path):
    time = np.linspace(0, 2e-9, 201)
    flat = np.zeros_like(time)
    write(tmp_path / "edge.txt", " time v(edge_in) v(edge_out) i(vsense)", np.column_stack([time, flat, flat, flat]))
    with pytest.raises(noise.NoiseError):
        noise.edge(tmp_path / "edge.txt", 1.2)


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.noise_current(tmp_path / "none.txt", tmp_path / "none.txt")
    bad = tmp_path / "noise.txt"
    bad.write_text(" frequency onoise_spectrum\n" + "1e3 x\n" * 12)
    with pytest.raises(noise.NoiseError):
        noise.read_table(bad, 2)
    noise_path, impedance_path = spectra(tmp_path)
    impedance_path.write_text("\n".join(impedance_path.read_text().splitlines()[:-5]) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.noise_current(noise_path, impedance_path)


def test_band_outside_the_spectrum_fails():
    frequency = np.logspace(3, 8, 50)
    with pytest.raises(noise.NoiseError):
        noise.white_and_corner(frequency, np.ones_like(frequency))
