import numpy as np
import pytest

from harka import sparams, sweep, wakeup


def test_compression_point_interpolated():
    pin = [-20, -18, -16, -14]
    gain = [10.0, 10.0, 9.5, 8.5]
    assert sweep.crossing(pin, gain, 9.0) == pytest.approx(-15.0)


def test_no_compression_gives_none():
    assert sweep.crossing([-20, -18], [10.0, 10.2], 9.0) is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_stability_taken_in_both_orders(order):
    good = {"s_1_1": np.array([0.1]), "s_2_2": np.array([0.1]), "s_1_2": np.array([0.01]), "s_2_1": np.array([3.0])}
    bad = {"s_1_1": np.array([0.9]), "s_2_2": np.array([0.9]), "s_1_2": np.array([0.2]), "s_2_1": np.array([3.0])}
    first, second = (good, bad)[::order]
    k = min(sparams.stability(first)[0].min(), sparams.stability(second)[0].min())
    assert k == pytest.approx(sparams.stability(bad)[0].min())
    assert k < 1


@pytest.mark.parametrize("order", [1, -1])
def test_main_load_deviation_takes_the_worst_step(order):
    loads = [100.0, 104.0, 83.0][::order]
    reference = 100.0
    assert max(abs(load - reference) for load in loads) / reference == pytest.approx(0.17)


def test_band_edges():
    frequency = np.linspace(20e9, 36e9, 161)
    gain = 10 - ((frequency - 28e9) / 4e9) ** 2 * 3
    low, high = sparams.band_edges(frequency, gain, 28e9)
    assert low == pytest.approx(24e9, rel=2e-3)
    assert high == pytest.approx(32e9, rel=2e-3)


def test_wake_time_from_envelope():
    ends = np.arange(1, 1201) * (1 / 28e9)
    amplitude = 1 - np.exp(-np.maximum(ends - 2e-9, 0) / 2e-9)
    seconds, settled = wakeup.wake_time(ends, amplitude, 2e-9, 2e-9)
    # 0.5 dB is 5.6% low, reached after ln(1/0.0559) = 2.88 time constants.
    assert seconds * 1e9 == pytest.approx(5.77, abs=0.1)


def test_unsettled_output_fails():
    ends = np.arange(1, 1201) * (1 / 28e9)
    with pytest.raises(ValueError):
        wakeup.wake_time(ends, ends * 1.0, 0.0, 4e-9)
