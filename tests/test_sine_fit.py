import math

import pytest

import sine_fit

LSB = 31.25e-3

# Edges and held plate differences of the sampler_hold bench at ss_cold, which printed
# sine_distortion_lsb = 0.0975707 for them.
HOLD_EDGES = [1.940198e-05, 2.052698e-05, 2.165198e-05, 2.277698e-05, 2.390198e-05, 2.502698e-05,
              2.615198e-05, 2.727698e-05, 2.840198e-05, 2.952698e-05, 3.065198e-05, 3.177698e-05,
              3.290198e-05, 3.402698e-05, 3.515198e-05, 3.627698e-05]
HOLD_VALUES = [1.003521, -0.9298978, 0.7172021, -0.3982912, 0.009509739, 0.3708148, -0.7003645,
               0.9241645, -1.003519, 0.9298975, -0.717204, 0.3983097, -0.009513635, -0.3708113,
               0.7003643, -0.9241645]


def phases(count=16, first=0.5 * math.pi, step=2 * math.pi * 500e3 * 1.125e-6):
    return [first + number * step for number in range(count)]


def test_the_sampler_hold_record_gives_its_own_figure():
    angles = [2 * math.pi * 500e3 * (edge - 18.9e-6) for edge in HOLD_EDGES]
    assert sine_fit.distortion_lsb(angles, HOLD_VALUES, LSB) == pytest.approx(0.0975707, rel=1e-4)


def test_gain_and_delay_drop_out():
    for delay in (0.0, 0.3, -1.1):
        angles = phases()
        values = [0.97 * math.sin(angle + delay) for angle in angles]
        assert sine_fit.distortion_lsb(angles, values, LSB) < 1e-9


def test_uneven_phases_still_fit_a_delayed_sine():
    angles = [0.1, 0.5, 1.7, 2.0, 2.9, 4.4, 5.0]
    values = [0.8 * math.sin(angle - 0.4) for angle in angles]
    assert sine_fit.distortion_lsb(angles, values, LSB) < 1e-9


def test_third_harmonic_is_the_residual():
    angles = phases()
    values = [math.sin(angle) + 0.002 * math.sin(3 * angle) for angle in angles]
    assert sine_fit.distortion_lsb(angles, values, LSB) == pytest.approx(0.064, rel=1e-6)
    values = [math.sin(angle) + 0.004 * math.sin(3 * angle) for angle in angles]
    assert sine_fit.distortion_lsb(angles, values, LSB) == pytest.approx(0.128, rel=1e-6)


def test_an_offset_stays_in_the_residual_whatever_its_sign():
    angles = phases()
    for offset in (1e-3, -1e-3):
        values = [math.sin(angle) + offset for angle in angles]
        assert sine_fit.distortion_lsb(angles, values, LSB) == pytest.approx(0.032, rel=1e-6)


def test_bad_samples_fail():
    angles = phases()
    values = [math.sin(angle) for angle in angles]
    with pytest.raises(sine_fit.FitError, match="against"):
        sine_fit.distortion_lsb(angles, values[:-1], LSB)
    with pytest.raises(sine_fit.FitError, match="too few"):
        sine_fit.distortion_lsb(angles[:3], values[:3], LSB)
    with pytest.raises(sine_fit.FitError, match="finite"):
        sine_fit.distortion_lsb(angles, values[:-1] + [math.nan], LSB)
    with pytest.raises(sine_fit.FitError, match="span"):
        sine_fit.distortion_lsb([0.3] * 16, values, LSB)
    with pytest.raises(sine_fit.FitError, match="LSB"):
        sine_fit.distortion_lsb(angles, values, 0.0)


def test_record_lines_are_read_and_garbled_ones_fail(tmp_path):
    path = tmp_path / "sampled.codes"
    path.write_text("cal_done_ns 1500.000\ntrim_word 3\n"
                    "sampled 2625.500 1.570796326795 0.998765432100\n"
                    "sampled 3625.500 5.105088062083 -0.923456789000\n")
    assert sine_fit.read_sampled(str(path)) == [(1.570796326795, 0.9987654321),
                                                (5.105088062083, -0.923456789)]
    for garbled in ("sampled 2625.500 1.57\n", "sampled 2625.500 1.57 high\n",
                    "sampled 2625.500 1.57 0.9 0.1\n"):
        path.write_text(garbled)
        with pytest.raises(sine_fit.FitError, match="line 1"):
            sine_fit.read_sampled(str(path))
    with pytest.raises(sine_fit.FitError, match="cannot read"):
        sine_fit.read_sampled(str(tmp_path / "missing.codes"))
