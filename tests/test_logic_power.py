import pytest

import logic_power
from logic_power import PowerError

VDD = 1.2


def log(logic=-6.0e-6, drivers=-1.5e-6, cal_done=1.2, first=1.9077e-6, last=2.9077e-6):
    return (f"Note: lines before\nlogic_current_a: {logic}\ndriver_current_a: {drivers}\n"
            f"cal_done_v: {cal_done}\nvalid_first_s: {first}\nvalid_last_s: {last}\n")


def test_power_from_supply_current():
    found = logic_power.figures(log(logic=-6.0e-6, drivers=-1.5e-6), VDD)
    assert found["power_logic_uw"] == pytest.approx(7.2)
    assert found["power_drivers_uw"] == pytest.approx(1.8)
    assert found["conversions"] == 2


def test_power_scales_with_supply():
    assert logic_power.figures(log(logic=-6.0e-6), 2 * VDD)["power_logic_uw"] == pytest.approx(14.4)


def test_logic_that_never_calibrated_fails():
    with pytest.raises(PowerError, match="calibration"):
        logic_power.figures(log(cal_done=0.0), VDD)


def test_conversions_off_the_rtl_sequence_fail():
    with pytest.raises(PowerError, match="not the RTL's"):
        logic_power.figures(log(first=1.8514e-6, last=2.8514e-6), VDD)
    with pytest.raises(PowerError, match="not the RTL's"):
        logic_power.figures(log(first=1.9705e-6, last=2.9705e-6), VDD)
    with pytest.raises(PowerError, match="1 us apart"):
        logic_power.figures(log(first=1.9077e-6, last=2.7827e-6), VDD)


def test_missing_and_garbled_logs_fail(tmp_path):
    with pytest.raises(PowerError, match="valid_last_s printed 0 times"):
        logic_power.figures(log().replace("valid_last_s", "valid_later_s"), VDD)
    with pytest.raises(PowerError, match="not a number"):
        logic_power.figures(log().replace("valid_first_s: 1.9077e-06", "valid_first_s: failed"), VDD)
    with pytest.raises(PowerError, match="printed 2 times"):
        logic_power.figures(log() + log(), VDD)
    assert logic_power.main([str(tmp_path / "none.log"), "1.2"]) == 1
