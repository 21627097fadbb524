import math

import numpy as np
import pytest

from harka import envelope

F0 = 28e9
SPACING = 200e6


def two_tone_output(delay, rising_gain_db=0.0, lag=0.0):
    """Output of a memoryless amplifier with a delay, whose gain is rising_gain_db higher while the envelope rises,
    and a bias node that follows the envelope lag later."""
    grid = np.arange(0, 3 / SPACING, 1 / (F0 * envelope.POINTS_PER_PERIOD))
    phase = math.pi * SPACING * (grid - delay)
    level = np.abs(np.sin(phase))
    rising = np.cos(phase) * np.sin(phase) > 0
    gain = np.where(rising, 10 ** (rising_gain_db / 20), 1.0)
    output = 3.0 * level * gain
    bias = 0.7 + 0.1 * np.abs(np.sin(math.pi * SPACING * (grid - delay - lag))) ** 4
    return grid, output, bias


def test_path_delay_is_found():
    grid, output, _ = two_tone_output(40e-12)
    assert envelope.path_delay(grid, output, [1 / SPACING], SPACING) == pytest.approx(40e-12, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_gain_difference_in_both_directions(sign):
    grid, output, _ = two_tone_output(0.0, rising_gain_db=sign * 0.3)
    differences = envelope.gain_differences(grid, output, [1 / SPACING], SPACING, 0.0, envelope.HIGH_LEVELS)
    assert np.max(np.abs(differences)) == pytest.approx(0.3, abs=0.01)
    assert np.sign(differences[0]) == sign


def test_bias_lag_is_measured():
    grid, _, bias = two_tone_output(30e-12, lag=0.25e-9)
    lags = envelope.centre_lag(grid, bias, [1 / SPACING], SPACING, 30e-12)
    assert lags[0] == pytest.approx(0.25e-9, abs=5e-12)


def test_still_bias_node_fails():
    grid, _, bias = two_tone_output(0.0)
    with pytest.raises(ValueError):
        envelope.centre_lag(grid, bias * 0 + 0.7, [1 / SPACING], SPACING, 0.0)


def test_carrier_amplitude_over_a_running_period():
    grid = np.arange(0, 2e-9, 1 / (F0 * envelope.POINTS_PER_PERIOD))
    amplitude = envelope.magnitude(grid, 0.4 * np.cos(2 * np.pi * F0 * grid + 1.0), F0)
    assert np.nanmax(np.abs(amplitude - 0.4)) < 1e-3
