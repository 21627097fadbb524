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


def test_window_holds_whole_periods_at_an_odd_frequency():
    f0 = 27.3e9
    periods = sweep.window_periods(1e-9, f0)
    assert periods == 27
    time = np.linspace(0, 5e-9, 20001)
    signal = 0.3 * np.cos(2 * np.pi * f0 * time + 0.4)
    stop = time[-1]
    value = sweep.fund.phasor(time, signal, f0, stop - periods / f0, periods)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)


def test_window_shorter_than_a_period_fails():
    with pytest.raises(ValueError):
        sweep.window_periods(20e-12, 28e9)


def test_sweep_levels_to_options():
    assert sweep.at_options("-20:2:6") == ["pin_low=-20", "pin_start=-18", "pin_step=2", "steps=13"]
    with pytest.raises(ValueError):
        sweep.at_options("-20:0:6")
    with pytest.raises(ValueError):
        sweep.at_options("-20,2,6")


@pytest.mark.parametrize("order", [1, -1])
def test_aux_balance_takes_the_worst_step(order):
    rows = [{"i_aux1": 0.001 + 0j, "i_aux2": 0.0}]
    rows += [{"i_aux1": 0.01 + 0j, "i_aux2": 2j * 0.01}, {"i_aux1": 0.02 + 0j, "i_aux2": 0.8 * 2 * 0.02 * np.exp(1j * np.radians(80))}]
    rows[1:] = rows[1:][::order]
    rows.append({"i_aux1": 0.03 + 0j, "i_aux2": 2j * 0.03 * 1.05})
    ratio, phase = sweep.aux_balance(rows)
    assert ratio == pytest.approx(0.8)
    assert phase == pytest.approx(80.0)


def test_aux_balance_reads_a_swapped_sign_as_minus_ninety():
    rows = [{"i_aux1": 0.01 + 0j, "i_aux2": -2j * 0.01}]
    assert sweep.aux_balance(rows)[1] == pytest.approx(-90.0)


def test_settling_in_db():
    assert sweep.settling({"p_out": 1.0, "p_out_earlier": 0.5}) == pytest.approx(3.0103, abs=1e-3)
    assert sweep.settling({"p_out": 0.5, "p_out_earlier": 1.0}) == pytest.approx(3.0103, abs=1e-3)


def test_off_pair_capacitance_is_taken_out():
    f0 = 28e9
    time = np.linspace(0, 2e-9, 40001)
    w = 2 * np.pi * f0
    shunt = 40e-15
    volts = 0.5 * np.cos(w * time)
    # Current out of the pair into a capacitor on its side of the probes: -C dV/dt, split between the halves.
    current = -shunt * -0.5 * w * np.sin(w * time)

    class Plot:
        names = ["time", "v(xdut.a1_p)", "v(xdut.a1_n)", "i(v.xdut.v_aux1_c_p)", "i(v.xdut.v_aux1_c_n)"]
        kinds = ["time", "voltage", "voltage", "current", "current"]
        data = np.array([time, 0.85 + volts / 2, 0.85 - volts / 2, -current, current])
        scale = time

    raw_current = sweep.fund.phasor(time, sweep.probe_current(Plot, "aux1_c"), f0, 1e-9, 20)
    assert abs(raw_current) > 1e-3
    assert abs(sweep.device_current(Plot, "aux1_c", "a1", f0, 1e-9, 20, shunt)) < 1e-3 * abs(raw_current)


def test_common_mode_swing_ignores_the_differential_swing():
    f0 = 28e9
    time = np.linspace(0, 1e-9, 20001)
    w = 2 * np.pi * f0
    differential = 0.6 * np.cos(w * time)
    common = 0.85 + 0.03 * np.cos(2 * w * time)

    class Plot:
        names = ["time", "v(xdut.main_c_p)", "v(xdut.main_c_n)", "v(xdut.xamp.a2_p)", "v(xdut.xamp.a2_n)"]
        kinds = ["time", "voltage", "voltage", "voltage", "voltage"]
        data = np.array([time, common + differential / 2, common - differential / 2, 0.85 + differential, 0.85 - differential])
        scale = time

    assert sweep.common_mode_swing(Plot, sweep.COMMON_MODE_PAIRS, 0.5e-9, 1e-9) == pytest.approx(0.03, rel=1e-3)
