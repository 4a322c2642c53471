import pytest

import records
from records import RecordError

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + text)
    return path


def yield_rows(samples):
    """values.csv lines for (offset, cal time, trim margin) per sample, None for an absent sample."""
    text = ""
    for number, figures in enumerate(samples, start=1):
        if figures is None:
            continue
        offset, time, margin = figures
        text += (f"offset_calibrated,ss_cold sample {number},{offset},mV,schematic\n"
                 f"cal_time,ss_cold sample {number},{time},us,schematic\n"
                 f"trim_margin,ss_cold sample {number},{margin},codes,schematic\n")
    return text


def test_crossings_table_keeps_rows_and_places(tmp_path):
    rows = records.read_values(values(tmp_path, "sampler_tau,tt_rc_high,18.25,ns,schematic\n"
                                                "convert_common_mode,tt cm=0.45,1.0,LSB,schematic\n"))
    text = records.crossings_record(rows, "make crossings", "abc1234")
    assert "at commit abc1234" in text
    lines = text.splitlines()
    assert "   make crossings" in lines
    assert any(line.split()[:3] == ["sampler_tau", "tt_rc_high", "18.25"] for line in lines)
    first = next(index for index, line in enumerate(lines) if line.startswith("sampler_tau"))
    second = next(index for index, line in enumerate(lines) if line.startswith("convert_common_mode"))
    assert first < second


def test_unmeasured_value_is_printed_plainly(tmp_path):
    rows = records.read_values(values(tmp_path, "sampler_tau,ss_rc_low,,ns,schematic\n"))
    assert rows[0]["value"] is None
    assert "not measured" in records.crossings_record(rows, "make crossings", "abc1234")


def test_yield_counts_against_both_limits():
    rows = [dict(row=name, where=f"ss_cold sample {number}", value=value)
            for number, (offset, time, margin) in enumerate(
                [(-2.0, 0.72, 25), (4.5, 0.73, 20), (-7.0, 0.71, 30), (3.0, 0.74, 22)], start=1)
            for name, value in (("offset_calibrated", offset), ("cal_time", time), ("trim_margin", margin))]
    result = records.yield_figures(rows, 4)
    assert result["within_6_mv"] == 3
    assert result["within_3_mv"] == 2
    assert result["least_trim_margin"] == 20
    assert result["longest_cal_time_us"] == pytest.approx(0.74)
    assert result["worst_offset_mv"] == -7.0
    assert result["failed"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_yield_picks_the_worst_in_either_order(tmp_path, order):
    samples = [(1.0, 0.70, 28), (-5.0, 0.75, 12)][::order]
    result = records.yield_figures(records.read_values(values(tmp_path, yield_rows(samples))), 2)
    assert result["least_trim_margin"] == 12
    assert result["longest_cal_time_us"] == pytest.approx(0.75)
    assert result["worst_offset_mv"] == -5.0


def test_missing_and_unmeasured_samples_count_as_failed(tmp_path):
    text = yield_rows([(1.0, 0.70, 28), None, (2.0, 0.71, 27)])
    text += "offset_calibrated,ss_cold sample 4,,mV,schematic\n"
    result = records.yield_figures(records.read_values(values(tmp_path, text)), 4)
    assert result["measured"] == 2
    assert result["failed"] == 2


def test_statistic_rows_are_left_out(tmp_path):
    text = yield_rows([(1.0, 0.70, 28), (2.0, 0.71, 27)])
    text += 'offset_raw,"ss_cold, sigma of 2 samples",2.3,mV,schematic\n'
    result = records.yield_figures(records.read_values(values(tmp_path, text)), 2)
    assert result["measured"] == 2


def test_needed_row_without_a_sample_fails(tmp_path):
    text = 'trim_margin,"ss_cold, sigma of 2 samples",2.3,codes,schematic\n'
    with pytest.raises(RecordError, match="names no sample"):
        records.yield_figures(records.read_values(values(tmp_path, text)), 2)


def test_sample_beyond_the_count_fails(tmp_path):
    with pytest.raises(RecordError, match="outside"):
        records.yield_figures(records.read_values(values(tmp_path, yield_rows([(1.0, 0.7, 28)] * 3))), 2)


@pytest.mark.parametrize("text", ["sampler_tau,tt,x18,ns,schematic\n", "sampler_tau,tt\n",
                                  "sampler_tau,tt,nan,ns,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(RecordError):
        records.read_values(values(tmp_path, text))


def test_wrong_header_and_missing_file_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nsampler_tau,18\n")
    with pytest.raises(RecordError, match="columns"):
        records.read_values(path)
    with pytest.raises(RecordError, match="cannot read"):
        records.read_values(tmp_path / "absent.csv")
    assert records.main(["records.py", "crossings", str(tmp_path / "absent.csv"), "make crossings", "abc1234"]) == 1


def test_main_writes_the_yield_record(tmp_path, capsys):
    path = values(tmp_path, yield_rows([(1.0, 0.70, 28), (-2.5, 0.72, 26), (4.0, 0.71, 25)]))
    assert records.main(["records.py", "yield", str(path), "3", "make yield", "abc1234"]) == 0
    out = capsys.readouterr().out
    assert "Calibrated within 6 mV" in out and "Calibrated within 3 mV" in out
    line = next(line for line in out.splitlines() if line.startswith("Calibrated within 3 mV"))
    assert line.split()[-1] == "2"


NYQUIST_VALUES = ("sndr_transistors,ss_cold,36.4,dB,schematic\n"
                  "sndr_model,ss_cold,37.2,dB,schematic\n")


def test_nyquist_record_holds_both_figures(tmp_path):
    text = records.nyquist_record(records.read_values(values(tmp_path, NYQUIST_VALUES)),
                                  "signoff run benches/nyquist.toml", "abc1234")
    lines = text.splitlines()
    transistors = next(line for line in lines if line.startswith("Whole converter"))
    model = next(line for line in lines if line.startswith("Real-number model"))
    assert "36.4" in transistors and "37.2" not in transistors
    assert "37.2" in model and "ss_cold" in model
    assert "abc1234" in text


def test_nyquist_record_in_either_order_and_unmeasured(tmp_path):
    swapped = "".join(reversed(NYQUIST_VALUES.splitlines(keepends=True)))
    text = records.nyquist_record(records.read_values(values(tmp_path, swapped)), "command", "abc")
    transistors = next(line for line in text.splitlines() if line.startswith("Whole converter"))
    assert "36.4" in transistors
    rows = records.read_values(values(tmp_path, "sndr_transistors,ss_cold,,dB,schematic\n"
                                                "sndr_model,ss_cold,37.2,dB,schematic\n"))
    assert "not measured" in records.nyquist_record(rows, "command", "abc")


def test_nyquist_record_without_a_figure_fails(tmp_path):
    rows = records.read_values(values(tmp_path, "sndr_model,ss_cold,37.2,dB,schematic\n"))
    with pytest.raises(RecordError, match="sndr_transistors"):
        records.nyquist_record(rows, "command", "abc")


def test_ideal_spread_of_the_short_record():
    low, high = records.ideal_spread()
    assert 35.5 < low < 36.5
    assert 39.5 < high < 40.5
    # a sine of half the amplitude reads about 6 dB lower at every phase
    low5, high5 = records.ideal_spread(amplitude=0.49)
    assert low5 < low - 4 and high5 < high - 4
