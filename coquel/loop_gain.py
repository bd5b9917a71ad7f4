"""Local loop gain, phase margin and crossover"""
import numpy as np

from coquel import measure as M
from coquel.measure import MeasureError

COLUMNS = ("forward_real", "forward_imag", "return_real", "return_imag")


def double_injection(forward_voltage, return_voltage, forward_current, return_current):
    """Middlebrook's loop gain from a voltage and a current injection at one break.

    The voltage run gives the node voltages on either side of the series source, the
    current run the currents that leave the injection node into either side. The loop
    gain is positive for negative feedback at low frequency."""
    values = [np.asarray(x, dtype=complex) for x in (forward_voltage, return_voltage, forward_current, return_current)]
    shape = values[0].shape
    if len(shape) != 1 or shape[0] < 2 or any(x.shape != shape for x in values):
        raise MeasureError("the four injection quantities must be 1-D arrays of one length >= 2")
    if not all(np.all(np.isfinite(x)) for x in values):
        raise MeasureError("NaN or infinite injection quantities")
    forward_voltage, return_voltage, forward_current, return_current = values
    if np.any(forward_voltage == 0) or np.any(forward_current == 0):
        raise MeasureError("no signal on the forward side of the break")

    # combine the voltage and current ratios
    voltage_ratio = -return_voltage / forward_voltage
    current_ratio = return_current / forward_current
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("the injection ratios give no loop gain")
    return (voltage_ratio * current_ratio - 1) / denominator


def read_injection(voltage_path, current_path):
    """(frequency, loop gain) from the two wrdata files of one break."""
    voltage = M.read_wrdata(voltage_path, names=COLUMNS)
    current = M.read_wrdata(current_path, names=COLUMNS)
    if "frequency" not in voltage or "frequency" not in current:
        raise MeasureError(f"{voltage_path}, {current_path}: no frequency column")
    frequency = voltage["frequency"]
    if frequency.shape != current["frequency"].shape or not np.allclose(frequency, current["frequency"], rtol=1e-9):
        raise MeasureError(f"{voltage_path} and {current_path} are not one sweep")
    gain = double_injection(voltage["forward_real"] + 1j * voltage["forward_imag"],
                            voltage["return_real"] + 1j * voltage["return_imag"],
                            current["forward_real"] + 1j * current["forward_imag"],
                            current["return_real"] + 1j * current["return_imag"])
    return frequency, gain


def unwrapped_phase(frequency, gain):
    """Loop phase in degrees, unwrapped from the sweep's first point, which must lie
    within 90 degrees of zero (negative feedback below the loop's poles)."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise MeasureError("frequency and loop gain must be 1-D arrays of one length >= 3")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("NaN or infinite loop gain")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and strictly increasing")
    if np.any(gain == 0):
        raise MeasureError("zero loop gain in the sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"loop phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz: positive feedback, or the "
                           "sweep starts above the loop's poles")
    return phase


def crossovers(frequency, gain):
    """Every fall of |gain| through 1, as (crossover in Hz, phase margin in degrees).

    The crossover is interpolated in log frequency against log |gain|, the phase
    linearly in log frequency. The sweep must start above unity gain and end below it."""
    phase = unwrapped_phase(frequency, gain)
    frequency = np.asarray(frequency, dtype=float)
    level = np.log(np.abs(np.asarray(gain, dtype=complex)))
    if level[0] <= 0:
        raise MeasureError(f"loop gain {np.exp(level[0]):.3g} at {frequency[0]:.3g} Hz: no crossover from above")
    if level[-1] >= 0:
        raise MeasureError(f"loop gain {np.exp(level[-1]):.3g} still at or above 1 at the sweep's end, "
                           f"{frequency[-1]:.3g} Hz")

    # bracket each fall through unity
    found = []
    log_frequency = np.log(frequency)
    for k in np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]:
        share = level[k] / (level[k] - level[k + 1])
        at = log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k])
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        found.append((float(np.exp(at)), float(180 + angle)))
    if not found:
        raise MeasureError("no crossover in the sweep")
    return found


def phase_margin(frequency, gain):
    """(phase margin in degrees, its crossover in Hz): the smallest margin over every
    crossover of the sweep."""
    found = crossovers(frequency, gain)
    crossover, margin = min(found, key=lambda item: item[1])
    return margin, crossover


def worst(margins):
    """(label, margin) of the smallest margin in a mapping of label to margin."""
    if not margins:
        raise MeasureError("no margins to take the worst of")
    values = {label: float(value) for label, value in margins.items()}
    if not all(np.isfinite(v) for v in values.values()):
        raise MeasureError("NaN or infinite margin")
    label = min(values, key=values.get)
    return label, values[label]
