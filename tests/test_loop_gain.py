"""Loop gain, phase margin and crossover"""
import math

import numpy as np
import pytest

from coquel import loop_gain as L
from coquel.measure import MeasureError

FREQUENCY = np.logspace(1, 10, 181)


def two_pole(frequency, gain=1000.0, first=1e3, second=10e6):
    s = 2j * np.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_answer(gain=1000.0, first=1e3, second=10e6):
    # solve (1 + x/p1^2)(1 + x/p2^2) = gain^2 for x = f^2
    a = 1 / (first ** 2 * second ** 2)
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return margin, crossover


def write_runs(tmp_path, frequency, forward_voltage, return_voltage, forward_current, return_current):
    voltage = tmp_path / "voltage.txt"
    current = tmp_path / "current.txt"
    for path, forward, ret in ((voltage, forward_voltage, return_voltage), (current, forward_current, return_current)):
        rows = ["frequency forward_real forward_imag return_real return_imag"]
        rows += [f"{f:.12e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e}"
                 for f, a, b in zip(frequency, forward, ret)]
        path.write_text("\n".join(rows) + "\n")
    return str(voltage), str(current)


def loaded_loop(frequency, source_resistance=5e3, load_resistance=2e3, load_capacitance=1e-12):
    """A loop whose return side drives the forward side's load through a source
    resistance: the four injection quantities and the loop gain with that loading."""
    s = 2j * np.pi * np.asarray(frequency)
    forward_gain = two_pole(frequency, gain=400.0)
    load = load_resistance / (1 + s * load_resistance * load_capacitance)
    source = source_resistance + 0 * s

    # voltage injection of 1 V in series: forward = return + 1
    forward_voltage = 1 / (1 + forward_gain + source / load)
    return_voltage = forward_voltage - 1

    # current injection of 1 A at the forward node, the series source at 0 V
    node = 1 / (1 / load + (1 + forward_gain) / source)
    forward_current = node / load
    return_current = node * (1 + forward_gain) / source
    return (forward_voltage, return_voltage, forward_current, return_current), forward_gain * load / (source + load)


def test_two_pole_known_margin_and_crossover():
    margin, crossover = L.phase_margin(FREQUENCY, two_pole(FREQUENCY))
    expected_margin, expected_crossover = two_pole_answer()
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)

    # a factor of 2 in frequency moves the crossover far past that tolerance
    _, doubled_crossover = L.phase_margin(FREQUENCY, two_pole(FREQUENCY / 2))
    assert doubled_crossover == pytest.approx(2 * expected_crossover, rel=0.01)


def test_known_case_near_the_limit():
    margin, crossover = L.phase_margin(FREQUENCY, two_pole(FREQUENCY, gain=3e4, first=100.0, second=2e6))
    expected_margin, expected_crossover = two_pole_answer(gain=3e4, first=100.0, second=2e6)
    assert 40 < expected_margin < 45
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_sign_flip_fails():
    with pytest.raises(MeasureError, match="positive feedback"):
        L.phase_margin(FREQUENCY, -two_pole(FREQUENCY))


@pytest.mark.parametrize("scale", [1e-4, 1e12])
def test_no_crossover_fails(scale):
    # always below unity, or still above it at the sweep's end
    with pytest.raises(MeasureError):
        L.phase_margin(FREQUENCY, scale * two_pole(FREQUENCY, gain=1.0))


def test_flat_gain_has_no_crossover():
    with pytest.raises(MeasureError):
        L.phase_margin(FREQUENCY, np.full(FREQUENCY.size, 0.5 + 0j))


def test_bad_sweeps_fail():
    gain = two_pole(FREQUENCY)
    with pytest.raises(MeasureError):
        L.phase_margin(FREQUENCY[::-1], gain)
    with pytest.raises(MeasureError):
        L.phase_margin(FREQUENCY[:-1], gain)
    broken = gain.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        L.phase_margin(FREQUENCY, broken)


def test_worst_crossover_in_both_orders():
    # |T| falls through 1, rises above it and falls again; each fall with its own phase
    level = np.interp(np.log10(FREQUENCY), [1, 4, 5, 6, 7, 10], [40, -10, -10, 10, -10, -60])
    for first, second in ((-150.0, -100.0), (-100.0, -150.0)):
        phase = np.interp(np.log10(FREQUENCY), [1, 3, 4.5, 6.5, 7, 10], [0, first, first, second, second, second])
        gain = 10 ** (level / 20) * np.exp(1j * np.radians(phase))
        found = L.crossovers(FREQUENCY, gain)
        assert len(found) == 2
        margin, crossover = L.phase_margin(FREQUENCY, gain)
        assert margin == pytest.approx(30, abs=0.5)
        assert crossover == pytest.approx(found[0][0] if first < second else found[1][0])


def test_double_injection_keeps_the_loading():
    quantities, expected = loaded_loop(FREQUENCY)
    gain = L.double_injection(*quantities)
    assert np.allclose(gain, expected, rtol=1e-9)

    # the voltage ratio alone is far from the loaded gain at DC
    forward_voltage, return_voltage, _, _ = quantities
    assert abs(-return_voltage[0] / forward_voltage[0] / expected[0] - 1) > 1


def test_double_injection_swapped_sides_differ():
    (forward_voltage, return_voltage, forward_current, return_current), expected = loaded_loop(FREQUENCY)
    swapped = L.double_injection(forward_voltage, return_voltage, return_current, forward_current)
    assert not np.allclose(swapped, expected, rtol=0.01)


def test_read_injection_known_answer(tmp_path):
    quantities, expected = loaded_loop(FREQUENCY)
    frequency, gain = L.read_injection(*write_runs(tmp_path, FREQUENCY, *quantities))
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(gain, expected, rtol=1e-6)
    margin, crossover = L.phase_margin(frequency, gain)
    expected_margin, expected_crossover = L.phase_margin(FREQUENCY, expected)
    assert crossover == pytest.approx(expected_crossover, rel=1e-4)
    assert margin == pytest.approx(expected_margin, abs=0.01)


def test_read_injection_missing_file_fails(tmp_path):
    quantities, _ = loaded_loop(FREQUENCY)
    voltage, current = write_runs(tmp_path, FREQUENCY, *quantities)
    with pytest.raises(MeasureError):
        L.read_injection(voltage, str(tmp_path / "none.txt"))
    with pytest.raises(MeasureError):
        L.read_injection(str(tmp_path / "none.txt"), current)


@pytest.mark.parametrize("text", [
    "",
    "frequency forward_real forward_imag return_real\n1 1 0 1\n2 1 0 1\n",
    "frequency forward_real forward_imag return_real return_imag\n1 1 0 x 0\n2 1 0 1 0\n",
    "frequency forward_real forward_imag return_real return_imag\n1 1 0 1 0\n2 1 0 1\n",
    "1 1 0 1 0\n2 1 0 1 0\n",
])
def test_read_injection_garbled_file_fails(tmp_path, text):
    quantities, _ = loaded_loop(FREQUENCY)
    voltage, current = write_runs(tmp_path, FREQUENCY, *quantities)
    with open(current, "w") as f:
        f.write(text)
    with pytest.raises(MeasureError):
        L.read_injection(voltage, current)


def test_read_injection_two_sweeps_fail(tmp_path):
    quantities, _ = loaded_loop(FREQUENCY)
    voltage, _ = write_runs(tmp_path, FREQUENCY, *quantities)
    other = tmp_path / "other"
    other.mkdir()
    _, current = write_runs(other, FREQUENCY * 1.01, *quantities)
    with pytest.raises(MeasureError):
        L.read_injection(voltage, current)


def test_worst_in_both_orders():
    assert L.worst({"v0p30": 50.0, "v0p60": 40.0}) == ("v0p60", 40.0)
    assert L.worst({"v0p60": 40.0, "v0p30": 50.0}) == ("v0p60", 40.0)
    assert L.worst({"v0p30": 40.0, "v0p60": 50.0}) == ("v0p30", 40.0)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        L.worst({})
    with pytest.raises(MeasureError):
        L.worst({"v0p30": float("nan"), "v0p60": 40.0})
