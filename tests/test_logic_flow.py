import pytest

import logic_flow
from logic_flow import FlowError


def timing_log(path, setup, hold, derate=5, enable=5.0, enable_slack=24.0, required=20.0, analog=10.0,
               electrical=0):
    path.write_text(f"report lines\nderate_percent: {derate}\nsetup_slack_ns: {setup}\n"
                    f"hold_slack_ns: {hold}\ncomp_enable_arrival_ns: {enable}\n"
                    f"comp_enable_slack_ns: {enable_slack}\ncmp_p_required_ns: {required}\n"
                    f"analog_output_delay_ns: {analog}\nelectrical_violations: {electrical}\n")
    return str(path)


def layout_log(path, antennas=0, unrouted=0):
    path.write_text(f"antenna_violations: {antennas}\nunrouted_nets: {unrouted}\n")
    return str(path)


def drc_report(path, count):
    entry = "violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    path.write_text(entry * count)
    return str(path)


def test_worst_of_both_corners_in_either_order(tmp_path):
    slow = timing_log(tmp_path / "slow.log", setup=0.4, hold=0.7, enable=5.9, enable_slack=23.1, required=25.5,
                      analog=14.0)
    fast = timing_log(tmp_path / "fast.log", setup=5.6, hold=0.1, enable=0.9, enable_slack=28.6, required=29.7,
                      analog=3.2)
    layout = layout_log(tmp_path / "layout.log")
    drc = drc_report(tmp_path / "drc.rpt", 0)
    for order in ([slow, fast], [fast, slow]):
        found = logic_flow.figures(order, layout, drc)
        assert found["setup_slack_ns"] == pytest.approx(0.4)
        assert found["hold_slack_ns"] == pytest.approx(0.1)
        assert found["comp_enable_arrival_ns"] == pytest.approx(5.9)
        assert found["comp_enable_slack_ns"] == pytest.approx(23.1)
        assert found["cmp_p_required_ns"] == pytest.approx(25.5)
        assert found["analog_output_delay_ns"] == pytest.approx(14.0)
        assert found["derate_percent"] == 5
        assert found["violations"] == 0


def test_negative_slack_keeps_its_sign(tmp_path):
    slow = timing_log(tmp_path / "slow.log", setup=-0.8, hold=0.2)
    fast = timing_log(tmp_path / "fast.log", setup=2.0, hold=-0.05)
    found = logic_flow.figures([slow, fast], layout_log(tmp_path / "layout.log"),
                               drc_report(tmp_path / "drc.rpt", 0))
    assert found["setup_slack_ns"] == pytest.approx(-0.8)
    assert found["hold_slack_ns"] == pytest.approx(-0.05)


def test_violations_add_up(tmp_path):
    slow = timing_log(tmp_path / "slow.log", setup=1, hold=1, electrical=1)
    fast = timing_log(tmp_path / "fast.log", setup=1, hold=1)
    found = logic_flow.figures([slow, fast], layout_log(tmp_path / "layout.log", antennas=2, unrouted=3),
                               drc_report(tmp_path / "drc.rpt", 4))
    assert found["violations"] == 10


def test_unequal_derates_fail(tmp_path):
    slow = timing_log(tmp_path / "slow.log", setup=1, hold=1, derate=5)
    fast = timing_log(tmp_path / "fast.log", setup=1, hold=1, derate=10)
    with pytest.raises(FlowError, match="different derates"):
        logic_flow.figures([slow, fast], layout_log(tmp_path / "layout.log"), drc_report(tmp_path / "drc.rpt", 0))


def test_one_corner_fails(tmp_path):
    slow = timing_log(tmp_path / "slow.log", setup=1, hold=1)
    with pytest.raises(FlowError, match="both needed"):
        logic_flow.figures([slow], layout_log(tmp_path / "layout.log"), drc_report(tmp_path / "drc.rpt", 0))


def test_missing_and_garbled_inputs_fail(tmp_path):
    slow = timing_log(tmp_path / "slow.log", setup=1, hold=1)
    fast = timing_log(tmp_path / "fast.log", setup=1, hold=1)
    layout = layout_log(tmp_path / "layout.log")
    drc = drc_report(tmp_path / "drc.rpt", 0)

    with pytest.raises(FlowError, match="cannot read"):
        logic_flow.figures([slow, str(tmp_path / "none.log")], layout, drc)
    with pytest.raises(FlowError, match="cannot read"):
        logic_flow.figures([slow, fast], layout, str(tmp_path / "none.rpt"))

    (tmp_path / "cut.log").write_text("derate_percent: 5\nsetup_slack_ns: 1\n")
    with pytest.raises(FlowError, match="hold_slack_ns printed 0 times"):
        logic_flow.figures([slow, str(tmp_path / "cut.log")], layout, drc)

    timing_log(tmp_path / "nan.log", setup="INF?", hold=1)
    with pytest.raises(FlowError, match="not a number"):
        logic_flow.figures([slow, str(tmp_path / "nan.log")], layout, drc)


def test_main_exits_non_zero_on_a_missing_log(tmp_path, capsys):
    assert logic_flow.main([str(tmp_path / "a.log"), str(tmp_path / "b.log"), str(tmp_path / "c.log"),
                            str(tmp_path / "d.rpt")]) == 1
