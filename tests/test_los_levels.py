import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import los_levels  # noqa: E402

AMPLITUDES = np.array([1, 2, 4, 8, 600.0])


def test_level_between_steps_on_a_log_scale():
    swings = np.array([100, 300, 500, 580, 600.0])
    # 0.5 of 600 is 300 mVppd, reached exactly at 2 mVpp; 400 mVppd lies halfway from 2 to 4 mVpp on a log scale
    assert los_levels.input_level(AMPLITUDES, swings, 600, 0.5) == pytest.approx(2.0)
    assert los_levels.input_level(AMPLITUDES, swings, 600, 400 / 600) == pytest.approx(np.sqrt(8), rel=1e-6)


def test_level_below_the_first_step_is_none():
    swings = np.array([400, 500, 560, 590, 600.0])
    assert los_levels.input_level(AMPLITUDES, swings, 600, 0.6) is None


def test_a_swing_that_never_reaches_the_level_fails():
    swings = np.array([100, 200, 300, 400, 450.0])
    with pytest.raises(SystemExit):
        los_levels.input_level(AMPLITUDES, swings, 600, 0.9)
