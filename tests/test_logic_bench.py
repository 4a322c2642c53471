import pytest

import logic_bench
from logic_bench import BenchError


def test_summary_reads_checks_and_failures():
    text = "FAIL at 10.0 ns: something\nchecks = 92\nfailures = 3\n"
    assert logic_bench.summary(text) == (92, 3)


def test_summary_without_failures_line_fails():
    with pytest.raises(BenchError):
        logic_bench.summary("checks = 92\n")


def test_summary_with_garbled_count_fails():
    with pytest.raises(BenchError):
        logic_bench.summary("checks = 92\nfailures = two\n")


def test_summary_of_a_run_that_checked_nothing_fails():
    with pytest.raises(BenchError):
        logic_bench.summary("checks = 0\nfailures = 0\n")


def test_summary_with_two_reports_fails():
    with pytest.raises(BenchError):
        logic_bench.summary("checks = 1\nfailures = 0\nchecks = 1\nfailures = 1\n")


def test_trim_table_moves_each_side_away_from_the_offset():
    flip_p, flip_n = logic_bench.flip_points(-10.0, 1.0, 0.0)
    assert flip_p[0] == pytest.approx(-9.0) and flip_p[30] == pytest.approx(21.0)
    assert flip_n[0] == pytest.approx(-11.0) and flip_n[30] == pytest.approx(-41.0)


def test_compressed_trim_table_stays_monotonic():
    flip_p, _ = logic_bench.flip_points(0.0, 2.0, 0.3)
    assert all(later > earlier for earlier, later in zip(flip_p, flip_p[1:]))
    assert flip_p[30] == pytest.approx(2.0 * 31 * 0.7)


def test_parameters_hold_the_count_the_model_reads():
    lines = logic_bench.parameters(1.0, 1.0, 0.0).splitlines()
    assert len(lines) == 6 + 3 * logic_bench.LEVELS + 20 + 2 * 31
    assert "cap_pa_4 952.0" in lines and "cap_nb_0 59.5" in lines
