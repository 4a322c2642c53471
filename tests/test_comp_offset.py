import pytest

import comp_offset
from synthetic import VDD, offset_run, write_wrdata
from waveform import WaveformError


def figures(waveforms):
    found, withheld = comp_offset.measure(waveforms)
    return dict(found), withheld


def test_flip_point_is_the_middle_of_the_bracket():
    decided = [(0.0, 0), (24e-3, 1), (12e-3, 1), (6e-3, 1), (3e-3, 1), (1.5e-3, 0), (2.25e-3, 1),
               (1.875e-3, 1), (1.6875e-3, 0), (1.78125e-3, 1), (1.734375e-3, 0), (1.7578125e-3, 1)]
    assert comp_offset.flip_point(decided) == pytest.approx(1.74609375e-3)
    assert comp_offset.flip_point(list(reversed(decided))) == pytest.approx(1.74609375e-3)


def test_flip_point_scales_with_the_input():
    decided = [(2 * level, decision) for level, decision in [(0.99e-3, 0), (1.01e-3, 1)]]
    assert comp_offset.flip_point(decided) == pytest.approx(2.0e-3)


def test_negative_flip_point_keeps_its_sign():
    decided = [(0.0, 1), (-24e-3, 0), (-12e-3, 0), (-6e-3, 0), (-3e-3, 1), (-4.5e-3, 0),
               (-3.75e-3, 1), (-4.125e-3, 0), (-3.9375e-3, 1), (-4.03125e-3, 0), (-3.984375e-3, 0),
               (-3.9609375e-3, 1)]
    assert comp_offset.flip_point(decided) == pytest.approx(-3.97265625e-3)


def test_one_sided_search_fails():
    with pytest.raises(WaveformError, match="one side"):
        comp_offset.flip_point([(level * 1e-3, 1) for level in range(12)])


def test_inverted_decisions_fail():
    decided = [(-0.2e-3, 1), (0.2e-3, 0)] * 4
    with pytest.raises(WaveformError, match="fall as the input rises"):
        comp_offset.flip_point(decided)


def test_unsettled_search_fails():
    decided = [(0.0, 0), (24e-3, 1), (12e-3, 1), (6e-3, 1), (3e-3, 1), (1.5e-3, 0)]
    with pytest.raises(WaveformError, match="not settled"):
        comp_offset.flip_point(decided)


def test_remembered_decision_stays_central():
    decided = [(0.99e-3, 0), (1.02e-3, 0), (0.98e-3, 1), (1.01e-3, 1)]
    assert comp_offset.flip_point(decided) == pytest.approx(1.0e-3)


@pytest.mark.parametrize("calibrated, raw", [(1.5e-3, -9e-3), (-2.5e-3, 14e-3)])
def test_offsets_from_a_whole_run(calibrated, raw):
    result, withheld = figures(offset_run(calibrated, raw))
    assert withheld is None
    assert result["offset_cal_mv"] == pytest.approx(calibrated * 1e3, abs=0.025)
    assert result["offset_raw_mv"] == pytest.approx(raw * 1e3, abs=0.025)
    assert result["invalid_captures"] == 0


def test_trim_margin_counts_to_the_end_of_the_range():
    result, _ = figures(offset_run(0.0, 5e-3, trim_word=32 + 30))
    assert result["trim_magnitude"] == 30
    assert result["trim_margin"] == 1
    result, _ = figures(offset_run(0.0, 5e-3, trim_word=31))
    assert result["trim_margin"] == 0


def test_vcm_sag_is_the_dip_during_calibration():
    result, _ = figures(offset_run(0.0, 5e-3, sag=3e-3))
    assert result["vcm_sag_mv"] == pytest.approx(3.0, abs=1e-6)
    result, _ = figures(offset_run(0.0, 5e-3))
    assert result["vcm_sag_mv"] == 0


def test_inverted_comparator_fails():
    with pytest.raises(WaveformError, match="one side"):
        comp_offset.measure(offset_run(1e-3, 5e-3, invert=True))


def test_flip_point_beyond_the_search_range_fails():
    with pytest.raises(WaveformError, match="one side"):
        comp_offset.measure(offset_run(1e-3, 60e-3))


def test_search_with_a_slow_step_decay_fails():
    with pytest.raises(WaveformError, match="not settled"):
        comp_offset.measure(offset_run(1e-3, 5e-3, ratio=0.7))


def test_short_search_fails():
    with pytest.raises(WaveformError, match="not settled"):
        comp_offset.measure(offset_run(1e-3, 5e-3, decisions=(8, 8)))


def test_missing_trim_load_fails():
    waveforms = offset_run(1e-3, 5e-3)
    waveforms["v(LOAD_SRC)"] = [0.0] * len(waveforms["time"])
    with pytest.raises(WaveformError, match="never loaded"):
        comp_offset.measure(waveforms)


def test_trim_word_left_after_the_load_fails():
    waveforms = offset_run(1e-3, 5e-3)
    waveforms["v(TRIM_VALUE)"] = [35.0] * len(waveforms["time"])
    with pytest.raises(WaveformError, match="not zero"):
        comp_offset.measure(waveforms)


def test_missing_column_fails():
    waveforms = offset_run(1e-3, 5e-3)
    del waveforms["v(TOPN)"]
    with pytest.raises(WaveformError, match="no column"):
        comp_offset.measure(waveforms)


def test_invalid_calibration_capture_withholds_trim_and_offsets():
    result, withheld = figures(offset_run(1e-3, 5e-3, cal_signs=[VDD, VDD / 2, 0.0, VDD, 0.0, VDD]))
    assert result["invalid_captures"] == 1
    assert "offset_cal_mv" not in result and "trim_margin" not in result
    assert withheld


def test_main_fails_on_garbled_data(tmp_path, capsys):
    (tmp_path / "comp_offset.dat").write_text("time v(a)\n0 1\n1 x\n")
    assert comp_offset.main(["comp_offset", str(tmp_path)]) == 1
    assert comp_offset.main(["comp_offset", str(tmp_path / "absent")]) == 1
    write_wrdata(tmp_path / "comp_offset.dat", offset_run(1e-3, -4e-3))
    assert comp_offset.main(["comp_offset", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    raw = [line for line in printed if line.startswith("offset_raw_mv = ")]
    assert float(raw[0].split("=")[1]) == pytest.approx(-4.0, abs=0.025)
