"""The wake-up bench's back-off inputs against the tran sweeps that they come from."""

import pytest

from harka import backoff


def make_run(root, sweep, wake=None):
    for corner, value in sweep.items():
        folder = root / "spec" / "tran" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"gain_low_db = 12.4\nsweep_pin_bo_dbm = {value}\n")
        if wake is not None:
            folder = root / "spec" / "wakeup" / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"wake_pin_dbm = -10\nwake_pin_bo_dbm = {wake[corner]}\n")
    return root


SWEEP = {"tt": -6.91, "slow_cold": -4.88, "fast_hot": -9.56}


def test_write_names_each_corner_by_its_vcc(tmp_path):
    run = make_run(tmp_path / "run", SWEEP)
    table = tmp_path / "table.spice"
    backoff.write([run], table)
    text = table.read_text()
    assert ".param pin_bo_slow_cold = -4.88" in text
    assert "abs(vcc - 0.81) < 1e-3 ? pin_bo_slow_cold" in text
    assert text.rstrip().endswith(": 99)))}")


def test_check_passes_within_tolerance_and_names_the_corner_outside(tmp_path):
    good = make_run(tmp_path / "good", SWEEP, {"tt": -6.93, "slow_cold": -4.89, "fast_hot": -9.91 + 0.2})
    assert backoff.check(good)[1] == []
    stale = make_run(tmp_path / "stale", SWEEP, {"tt": -6.93, "slow_cold": -4.0, "fast_hot": -9.56})
    assert backoff.check(stale)[1] == ["slow_cold"]


def test_a_missing_run_is_an_error(tmp_path):
    with pytest.raises(ValueError):
        backoff.sweep_inputs(tmp_path)
