import math

import pytest

import sndr

COUNT = 1024
BIN = 509


def sine(amplitude, signal_bin=BIN, count=COUNT, phase=0.3):
    return [amplitude * math.sin(2 * math.pi * signal_bin * number / count + phase)
            for number in range(count)]


def quantise(values, bits=6):
    levels = 2 ** bits
    return [min(levels - 1, max(0, math.floor(value * levels / 2) + levels // 2)) for value in values]


def test_ideal_six_bit_quantiser_of_a_full_scale_sine():
    assert sndr.sndr_db(quantise(sine(0.999)), BIN) == pytest.approx(37.9, abs=0.4)


def test_one_bit_less_costs_six_decibels():
    assert sndr.sndr_db(quantise(sine(0.999), bits=5), BIN) == pytest.approx(31.9, abs=0.5)


def test_known_added_tone():
    record = [a + b for a, b in zip(sine(1.0), sine(10 ** (-30 / 20), signal_bin=101))]
    assert sndr.sndr_db(record, BIN) == pytest.approx(30.0, abs=0.01)


def test_tone_of_twice_the_amplitude_reads_six_decibels_worse():
    record = [a + b for a, b in zip(sine(1.0), sine(2 * 10 ** (-30 / 20), signal_bin=101))]
    assert sndr.sndr_db(record, BIN) == pytest.approx(30.0 - 20 * math.log10(2), abs=0.01)


def test_offset_is_not_an_error():
    record = [value + 0.3 for value in quantise(sine(0.999))]
    assert sndr.sndr_db(record, BIN) == pytest.approx(sndr.sndr_db(quantise(sine(0.999)), BIN))


def test_signal_bin_must_hold_the_signal():
    assert sndr.sndr_db(quantise(sine(0.999)), 101) < 0


@pytest.mark.parametrize("signal_bin", [0, 512, 600, 508])
def test_bins_that_cannot_measure_fail(signal_bin):
    with pytest.raises(sndr.RecordError):
        sndr.sndr_db(quantise(sine(0.999)), signal_bin)


def test_read_codes_and_main(tmp_path, capsys):
    path = tmp_path / "record.codes"
    lines = ["cal_done_ns 1343.0", "trim_word 3"]
    lines += [f"code {1000.0 * number:.1f} {code}" for number, code in enumerate(quantise(sine(0.999)))]
    path.write_text("\n".join(lines) + "\n")
    assert len(sndr.read_codes(path)) == COUNT
    assert sndr.main(["sndr.py", str(path), str(COUNT), str(BIN)]) == 0
    assert "sndr_db = 37." in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    ("code 1.0 64\n", "outside 0 to 63"),
    ("code 1.0 x\n", "not numeric"),
    ("code 1.0\n", "not 'code time value'"),
])
def test_garbled_records_fail(tmp_path, text, message):
    path = tmp_path / "record.codes"
    path.write_text(text)
    with pytest.raises(sndr.RecordError, match=message):
        sndr.read_codes(path)


def test_missing_or_short_records_fail(tmp_path, capsys):
    assert sndr.main(["sndr.py", str(tmp_path / "absent"), "1024", "509"]) == 1
    short = tmp_path / "short.codes"
    short.write_text("code 1.0 30\ncode 2.0 33\n")
    assert sndr.main(["sndr.py", str(short), "1024", "509"]) == 1
    assert "measurement failed" in capsys.readouterr().out
