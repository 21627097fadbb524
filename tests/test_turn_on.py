import numpy as np
import pytest

from harka import turn_on


def test_turn_on_at_a_tenth_of_the_top():
    pin = np.array([-20, -12, -10, -8, -6, -4])
    current = np.array([1e-6, 2e-6, 4e-6, 20e-6, 60e-6, 100e-6])
    # 10 uA lies between -10 dBm (4 uA) and -8 dBm (20 uA), 6/16 of the way
    assert turn_on.turn_on_input(pin, current) == pytest.approx(-10 + 2 * 6 / 16)


def test_no_current_gives_none():
    assert turn_on.turn_on_input(np.array([-20, -10]), np.array([0.0, 0.0])) is None
