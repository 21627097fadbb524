import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from harka import fund, raw

CASES = Path(__file__).resolve().parent / "cases"
F0 = 28e9


def test_sinusoid_amplitude_and_phase():
    time = np.linspace(0, 20 / F0, 4001)
    signal = 0.3 * np.cos(2 * math.pi * F0 * time - math.radians(50)) + 0.1
    value = fund.phasor(time, signal, F0, 2 / F0, 16)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(-50, abs=0.1)


def test_window_must_hold_whole_periods():
    time = np.linspace(0, 4 / F0, 401)
    with pytest.raises(ValueError):
        fund.phasor(time, np.sin(time), F0, 0, 1.5)
    with pytest.raises(ValueError):
        fund.phasor(time, np.sin(time), F0, 2 / F0, 3)


def test_harmonics_do_not_leak():
    time = np.linspace(0, 10 / F0, 5001)
    signal = np.cos(2 * math.pi * F0 * time) + 0.5 * np.cos(2 * math.pi * 2 * F0 * time)
    assert abs(fund.phasor(time, signal, F0, 0, 10)) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("name", ["sine_binary.raw", "sine_ascii.raw"])
def test_differential_load_from_probes(name):
    plot = raw.last(CASES / name, "transient")
    voltage, current, impedance = fund.load(plot, "main_c", F0)
    assert abs(voltage) == pytest.approx(0.4, rel=5e-3)
    assert math.degrees(np.angle(voltage)) == pytest.approx(30, abs=0.5)
    assert impedance.real == pytest.approx(100, rel=1e-3)
    assert abs(impedance.imag) < 0.5


def test_swapped_current_sign_flips_real_part():
    plot = raw.last(CASES / "sine_binary.raw", "transient")
    for index, name in enumerate(plot.names):
        if name.startswith("i("):
            plot.data[index] = 0.02 - plot.data[index]
    _, _, impedance = fund.load(plot, "main_c", F0)
    assert impedance.real == pytest.approx(-100, rel=1e-3)


def test_shunt_capacitance_is_added_back():
    time = np.linspace(0, 20 / F0, 8001)
    w = 2 * math.pi * F0
    volts = 0.5 * np.cos(w * time)
    capacitance = 40e-15
    # The network alone shows R in parallel with -C, because it was tuned to absorb C on the device side.
    for resistance in (100.0, 200.0):
        load_current = volts / resistance - capacitance * (-0.5 * w * np.sin(w * time))
        names = ["time", "v(main_c_p)", "v(main_c_n)", "i(v_main_c_p)", "i(v_main_c_n)"]
        plot = raw.Plot("t", "Transient Analysis", False, names,
                        np.array([time, volts / 2, -volts / 2, -load_current, load_current]),
                        ["time", "voltage", "voltage", "current", "current"])
        _, _, plain = fund.load(plot, "main_c", F0)
        _, _, corrected = fund.load(plot, "main_c", F0, shunt=capacitance)
        assert corrected.real == pytest.approx(resistance, rel=5e-3)
        assert plain.real < 0.9 * resistance


def test_truncated_file_fails():
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(CASES / "truncated.raw")


def test_garbled_ascii_fails(tmp_path):
    text = (CASES / "sine_ascii.raw").read_text().split("\n")
    text[20] = "\t0.1x3"
    broken = tmp_path / "garbled.raw"
    broken.write_text("\n".join(text))
    with pytest.raises(raw.RawError):
        raw.read(broken)


def test_command_line_reports_missing_node():
    done = subprocess.run([sys.executable, "-m", "harka.fund", str(CASES / "sine_binary.raw"), "--f0", "28e9", "--node", "aux1_c"],
                          capture_output=True, text=True, cwd=Path(__file__).resolve().parents[1])
    assert done.returncode == 1
    assert "aux1_c" in done.stderr


def test_command_line_prints_the_load():
    done = subprocess.run([sys.executable, "-m", "harka.fund", str(CASES / "sine_binary.raw"), "--f0", "28e9", "--node", "main_c"],
                          capture_output=True, text=True, cwd=Path(__file__).resolve().parents[1])
    assert done.returncode == 0
    assert "z = 100" in done.stdout


def test_ambiguous_node_fails():
    time = np.linspace(0, 4 / F0, 401)
    names = ["time", "v(xdut.rfout)", "v(xtwo.rfout)"]
    plot = raw.Plot("t", "Transient Analysis", False, names, np.array([time, time, time]), ["time", "voltage", "voltage"])
    with pytest.raises(raw.RawError, match="2 voltage"):
        fund._find(plot, "voltage", "rfout")


def test_name_must_match_whole():
    time = np.linspace(0, 4 / F0, 401)
    plot = raw.Plot("t", "Transient Analysis", False, ["time", "v(xdut.ben)"], np.array([time, time]), ["time", "voltage"])
    with pytest.raises(raw.RawError, match="no voltage"):
        fund._find(plot, "voltage", "en")
