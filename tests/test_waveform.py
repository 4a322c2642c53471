import pytest

from synthetic import write_wrdata
from waveform import WaveformError, crossings, read_wrdata, value_at, window

TIME = [0.0, 1.0, 2.0, 3.0, 4.0]
RAMP = [0.0, 0.0, 1.0, 1.0, 0.0]


def test_rising_and_falling_crossings_are_interpolated():
    assert crossings(TIME, RAMP, 0.25, "rise") == [pytest.approx(1.25)]
    assert crossings(TIME, RAMP, 0.25, "fall") == [pytest.approx(3.75)]


def test_edge_names_are_checked():
    with pytest.raises(ValueError):
        crossings(TIME, RAMP, 0.5, "up")


def test_value_at_interpolates_and_refuses_outside():
    assert value_at(TIME, RAMP, 1.5) == pytest.approx(0.5)
    assert value_at(TIME, RAMP, 2.0) == 1.0
    with pytest.raises(WaveformError):
        value_at(TIME, RAMP, 4.5)


def test_window_keeps_inclusive_span():
    assert window(TIME, RAMP, 1.0, 3.0) == [0.0, 1.0, 1.0]


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "wave.dat"
    write_wrdata(path, {"time": TIME, "v(a)": RAMP})
    waveforms = read_wrdata(path)
    assert waveforms["v(a)"] == RAMP


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize("text, message", [
    ("", "no waveform"),
    ("v(a) time\n1 2\n3 4\n", "time first"),
    ("time v(a)\n0 1\n1 2 3\n", "fields"),
    ("time v(a)\n0 1\n1 nope\n", "not numeric"),
    ("time v(a)\n0 1\n1 nan\n", "not finite"),
    ("time v(a)\n0 1\n0 2\n", "does not increase"),
])
def test_garbled_files_fail(tmp_path, text, message):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_wrdata(path)
