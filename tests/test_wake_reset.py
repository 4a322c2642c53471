import pytest

import wake_reset
from synthetic import (CYCLE, LSB, RESET_RELEASE, VDD, conversion_run, edge, first_edge_after,
                       levels, write_wrdata)
from waveform import WaveformError

CODES = [40, 33, 40, 21]
FIRST_FRAME = first_edge_after(RESET_RELEASE) + 12


def centre(code):
    return (code - 31.5) * LSB


def frame_edge(frame, cycle):
    return edge(FIRST_FRAME + 16 * frame + cycle)


def wake_run(codes=CODES, trim_power_up=35, trim_wake=36, clears=True, releases_again=True):
    """Code centres of CODES read as codes, frames 0 and 1 before the reset on waking, 2 and 3 after."""
    frames = [(centre(centre_code), code) for centre_code, code in zip(CODES, codes)]
    waveforms = conversion_run(frames, trim_word=trim_power_up)
    time = waveforms["time"]
    first_done = edge(FIRST_FRAME - 1) + 0.5e-9
    assertion = frame_edge(1, 2) + 2.5e-9
    wake = frame_edge(1, 10) + 2.5e-9
    second_done = frame_edge(2, 3) + 0.5e-9

    reset = [(RESET_RELEASE, VDD), (assertion, 0.0)]
    if releases_again:
        reset.append((wake, VDD))
    cal_done = [(first_done, 1.0), (second_done, 1.0)]
    if clears:
        cal_done.insert(1, (assertion + 1e-9, 0.0))
    waveforms.update({
        "v(RST_SRC)": levels(time, reset, 0.0),
        "v(CAL_DONE_LEVEL)": levels(time, cal_done, 0.0),
        "v(TRIM_VALUE)": levels(time, [(first_done, float(trim_power_up)), (assertion + 1e-9, 0.0),
                                       (second_done, float(trim_wake))], 0.0),
        "v(xadc.vcm)": levels(time, [(frame_edge(0, 12), 0.02), (assertion + 100e-9, 0.497)], 0.5),
        "v(xadc.vboost)": levels(time, [(frame_edge(0, 12), VDD), (wake + 200e-9, VDD + 0.4)],
                                 VDD + 0.4),
    })
    return waveforms, wake, second_done


def figures(waveforms):
    found, withheld = wake_reset.measure(waveforms)
    return dict(found), withheld


def test_conversions_after_waking_are_read():
    waveforms, wake, second_done = wake_run()
    result, withheld = figures(waveforms)
    assert withheld is None
    assert (result["code_1"], result["code_2"]) == (40, 21)
    assert result["input_2_lsb"] == pytest.approx(-10.5)
    assert result["code_error_lsb"] == 0
    assert result["cal_time_us"] == pytest.approx((second_done - wake) * 1e6, abs=1e-3)
    assert result["vcm_at_assert_v"] == pytest.approx(0.02)
    assert result["vcm_at_release_v"] == pytest.approx(0.497)
    assert result["boost_lift_at_assert_v"] == pytest.approx(0.0, abs=1e-9)
    assert (result["trim_word_power_up"], result["trim_word_wake"]) == (35, 36)
    assert result["trim_change_codes"] == 1


@pytest.mark.parametrize("wrong", [2, 3])
def test_worst_code_error_in_either_conversion(wrong):
    codes = list(CODES)
    codes[wrong] -= 2
    waveforms, _, _ = wake_run(codes)
    result, _ = figures(waveforms)
    number = wrong - 1
    assert result[f"code_{number}"] == result[f"ideal_{number}"] - 2
    assert result["code_error_lsb"] == 2


@pytest.mark.parametrize("power_up, wake, change", [(33, 1, 2), (1, 33, 2), (40, 37, 3), (2, 7, 5)])
def test_trim_change_counts_through_zero(power_up, wake, change):
    waveforms, _, _ = wake_run(trim_power_up=power_up, trim_wake=wake)
    assert figures(waveforms)[0]["trim_change_codes"] == change


def test_cal_done_must_clear_at_the_reset():
    waveforms, _, _ = wake_run(clears=False)
    with pytest.raises(WaveformError, match="not cleared"):
        wake_reset.measure(waveforms)


def test_a_missing_second_release_fails():
    waveforms, _, _ = wake_run(releases_again=False)
    with pytest.raises(WaveformError, match="reset releases"):
        wake_reset.measure(waveforms)


def test_a_missing_probe_fails():
    waveforms, _, _ = wake_run()
    del waveforms["v(xadc.vcm)"]
    with pytest.raises(WaveformError, match="xadc.vcm"):
        wake_reset.measure(waveforms)


def test_a_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "wake_reset.dat").write_text("time v(RST_SRC)\n0 0\n1e-9 x\n2e-9 1\n")
    assert wake_reset.main(["wake_reset.py", str(tmp_path)]) == 1
    assert "measurement failed" in capsys.readouterr().out


def test_a_written_run_is_read(tmp_path, capsys):
    waveforms, _, _ = wake_run()
    write_wrdata(tmp_path / "wake_reset.dat", waveforms)
    assert wake_reset.main(["wake_reset.py", str(tmp_path)]) == 0
    assert "code_error_lsb = 0" in capsys.readouterr().out
