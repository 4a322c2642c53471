import math

import pytest

import nyquist
import sndr
from synthetic import LSB, conversion_run
from waveform import WaveformError


def sine_frames(error_at=None):
    frames = []
    for number in range(nyquist.CONVERSIONS):
        differential = 0.98 * 1.0 * math.sin(2 * math.pi * nyquist.SIGNAL_BIN * number / 64 + 0.3)
        code = min(63, max(0, math.floor(differential / LSB) + 32))
        if number == error_at:
            code += 8
        frames.append((differential, code))
    return frames


@pytest.fixture(scope="module")
def clean_run():
    return conversion_run(sine_frames())


def test_quantised_sine_gives_the_six_bit_figure(clean_run):
    figures, withheld = nyquist.measure(clean_run)
    figures = dict(figures)
    assert withheld is None
    assert figures["invalid_captures"] == 0
    codes = [code for _, code in sine_frames()]
    assert figures["sndr_db"] == pytest.approx(sndr.sndr_db(codes, nyquist.SIGNAL_BIN))
    assert 35 < figures["sndr_db"] < 40


def test_one_wrong_code_lowers_the_figure():
    figures, _ = nyquist.measure(conversion_run(sine_frames(error_at=20)))
    assert dict(figures)["sndr_db"] < 32


def test_invalid_capture_withholds_the_figure():
    frames = sine_frames()[:nyquist.CONVERSIONS]
    run = conversion_run(frames, invalid_at=lambda run: run.first_frame_edge + 9 + 16 * 3)
    figures, withheld = nyquist.measure(run)
    assert "sndr_db" not in dict(figures)
    assert "between logic levels" in withheld


def test_short_record_and_missing_column_fail(clean_run):
    with pytest.raises(WaveformError, match="sampling edges"):
        nyquist.measure(conversion_run(sine_frames()[:40]))
    broken = dict(clean_run)
    del broken["v(VREF_SRC)"]
    with pytest.raises(WaveformError, match="VREF_SRC"):
        nyquist.measure(broken)
