import pytest

import adc_step
from synthetic import LSB, conversion_run, edge, write_wrdata
from waveform import WaveformError

CENTRES = [33, 30, 61, 3, 40, 21]


def centre(code):
    return (code - 31.5) * LSB


def figures(waveforms):
    found, withheld = adc_step.measure(waveforms)
    return dict(found), withheld


def test_ideal_code_of_sign_magnitude_quantiser():
    assert adc_step.ideal_code(0.0, LSB) == 32
    assert adc_step.ideal_code(-1e-9, LSB) == 31
    assert adc_step.ideal_code(centre(33), LSB) == 33
    assert adc_step.ideal_code(centre(30), LSB) == 30
    assert adc_step.ideal_code(5.0, LSB) == 63
    assert adc_step.ideal_code(-5.0, LSB) == 0


def test_ideal_code_follows_the_lsb():
    assert adc_step.ideal_code(centre(40), 2 * LSB) == 36


def test_exact_codes_give_zero_error():
    result, withheld = figures(conversion_run([(centre(code), code) for code in CENTRES]))
    assert withheld is None
    assert result["code_error_lsb"] == 0
    assert [result[f"code_{number}"] for number in range(1, 7)] == CENTRES
    assert result["input_3_lsb"] == pytest.approx(29.5)
    assert result["invalid_captures"] == 0
    assert result["captures"] == 6 + 6 * 6


@pytest.mark.parametrize("wrong", [0, 5])
def test_worst_error_in_either_position(wrong):
    frames = [(centre(code), code) for code in CENTRES]
    frames[wrong] = (frames[wrong][0], CENTRES[wrong] - 2)
    frames[3 if wrong == 0 else 1] = (frames[3 if wrong == 0 else 1][0], CENTRES[3 if wrong == 0 else 1] + 1)
    result, _ = figures(conversion_run(frames))
    assert result["code_error_lsb"] == 2


def test_error_sign_is_code_less_ideal():
    frames = [(centre(code), code) for code in CENTRES]
    frames[2] = (frames[2][0], 60)
    result, _ = figures(conversion_run(frames))
    assert result["error_3_lsb"] == -1


def test_input_is_taken_at_the_falling_sampling_edge():
    frames = [(centre(code), code) for code in CENTRES]
    result, _ = figures(conversion_run(frames, input_changes_in_tracking=True))
    assert result["code_error_lsb"] == 0
    assert result["input_1_lsb"] == pytest.approx(1.5)


def test_calibration_time_and_trim_word():
    result, _ = figures(conversion_run([(centre(code), code) for code in CENTRES], trim_word=37))
    assert result["cal_time_us"] == pytest.approx((edge(21) + 0.5e-9 - 620e-9) * 1e6, abs=1e-3)
    assert result["trim_word"] == 37
    assert result["trim_magnitude"] == 5


def test_invalid_capture_withholds_the_figure():
    frames = [(centre(code), code) for code in CENTRES]
    waveforms = conversion_run(frames, invalid_at=lambda run: run.first_frame_edge + 16 + 10)
    result, withheld = figures(waveforms)
    assert result["invalid_captures"] == 1
    assert "code_error_lsb" not in result
    assert "between logic levels" in withheld


@pytest.mark.parametrize("settles_before, invalid", [(5.0e-9, 0), (7.0e-9, 1)])
def test_a_decision_must_settle_before_the_setup_time(settles_before, invalid):
    frames = [(centre(code), code) for code in CENTRES]
    waveforms = conversion_run(frames)
    edge = adc_step.converter_captures(waveforms, 0.0)[0][20]
    probe = waveforms["v(xadc.xcontrol.cmpp_in)"]
    for index, instant in enumerate(waveforms["time"]):
        if edge - settles_before <= instant < edge:
            probe[index] = 0.6
    result, _ = figures(waveforms)
    assert result["invalid_captures"] == invalid


def test_too_few_conversions_fail():
    with pytest.raises(WaveformError, match="sampling edges"):
        adc_step.measure(conversion_run([(centre(code), code) for code in CENTRES[:4]]))


def test_missing_column_fails():
    waveforms = conversion_run([(centre(code), code) for code in CENTRES])
    del waveforms["v(CODE_VALUE)"]
    with pytest.raises(WaveformError, match="CODE_VALUE"):
        adc_step.measure(waveforms)


def test_main_prints_figures_and_fails_without_data(tmp_path, capsys):
    write_wrdata(tmp_path / "adc_step.dat", conversion_run([(centre(code), code) for code in CENTRES]))
    assert adc_step.main(["adc_step", str(tmp_path)]) == 0
    assert "code_error_lsb = 0" in capsys.readouterr().out
    assert adc_step.main(["adc_step", str(tmp_path / "absent")]) == 1
    assert "measurement failed" in capsys.readouterr().out
