import pytest

import model_agree
from waveform import WaveformError


def test_step_points_hold_code_centres():
    points = model_agree.step_points([33, 30, 62], 1.0)
    lsb = 2.0 / 64
    assert points[0] == pytest.approx((0.0, 0.5 + 0.75 * lsb, 0.5 - 0.75 * lsb))
    # each change starts 200 ns after a sampling edge and lasts 5 ns
    assert points[1] == pytest.approx((2.1e-6, 0.5 + 0.75 * lsb, 0.5 - 0.75 * lsb))
    assert points[2] == pytest.approx((2.105e-6, 0.5 - 0.75 * lsb, 0.5 + 0.75 * lsb))
    assert points[4] == pytest.approx((3.105e-6, 0.5 + 15.25 * lsb, 0.5 - 15.25 * lsb))
    assert len(points) == 5


def test_centres_cover_both_signs_zero_and_full_scale():
    centres = model_agree.CENTRES
    assert len(centres) == 12
    assert {31, 32} <= set(centres)
    assert max(centres) >= 60 and min(centres) <= 3


def test_sources_and_stimulus_carry_the_same_points():
    points = model_agree.step_points([33, 30], 1.0)
    sources = model_agree.step_sources(points)
    assert sources.startswith("VINP INP_SRC 0 PWL(0 0.5234375 2.1e-06 0.5234375")
    assert "VINN INN_SRC 0 PWL(0 0.4765625" in sources
    stimulus = model_agree.step_stimulus(points, 1.0)
    assert "point 2105.0000 0.4765625 0.5234375" in stimulus
    assert "conversions 12" in stimulus


def test_code_difference_is_the_worst_in_either_order():
    assert model_agree.code_difference([33, 30, 61], [33, 30, 61]) == 0
    assert model_agree.code_difference([33, 30, 61], [34, 30, 59]) == 2
    assert model_agree.code_difference([34, 30, 59], [33, 30, 61]) == 2
    assert model_agree.code_difference([33, 28, 61], [33, 30, 62]) == 2


def test_code_difference_needs_whole_records():
    with pytest.raises(WaveformError, match="transistor codes"):
        model_agree.code_difference([33, 30], [33, 30, 61])
    with pytest.raises(WaveformError, match="transistor codes"):
        model_agree.code_difference([], [])


def test_columns_are_found_without_case():
    found = model_agree.spelled({"time": [0.0], "v(code_value)": [1.0]}, ["time", "v(CODE_VALUE)"])
    assert found == {"time": [0.0], "v(CODE_VALUE)": [1.0]}
    with pytest.raises(WaveformError, match="v\\(VALID_LEVEL\\)"):
        model_agree.spelled({"time": [0.0]}, ["time", "v(VALID_LEVEL)"])
