import pytest

import model_bench as bench
import model_hold_load as hold


def test_blocks_are_swapped_for_the_stand_in_load():
    deck = "Title\n.include x\n* BLOCKS\nXDAC a b sar_cdac\nXCOMP c d sar_comp\n\n.control\ntran 1n 1u\n.endc\n"
    swapped = hold.on_hold_load(deck)
    assert swapped.startswith("Title\n.include x\n* BLOCKS ON SAMPLER_HOLD'S LOAD\n")
    assert "sar_cdac" not in swapped and "sar_comp" not in swapped
    assert "XCDACP TOPP 0 sky130_fd_pr__cap_mim_m3_1 w=35.63 l=35.63" in swapped
    assert swapped.endswith(".control\ntran 1n 1u\n.endc\n")


def test_a_deck_without_blocks_fails():
    with pytest.raises(bench.BenchError, match="BLOCKS"):
        hold.on_hold_load("Title\n.control\n.endc\n")
    with pytest.raises(bench.BenchError, match="BLOCKS"):
        hold.on_hold_load("Title\n.control\n* BLOCKS\n.endc\n")


def test_ideal_halves_and_trim():
    shares = hold.ideal_shares()
    assert len(shares) == 20
    assert sum(shares[f"pa{bit}"] + shares[f"nb{bit}"] for bit in range(5)) == pytest.approx(31 / 32)
    assert shares["pa4"] == pytest.approx(16 * shares["pa0"])
    flips = hold.ideal_flips()
    assert flips[(0, 0)] == 0.0
    assert flips[(1, 0)] == pytest.approx(1e-3) and flips[(0, 1)] == pytest.approx(-1e-3)
    assert flips[(31, 0)] == pytest.approx(31e-3) and len(flips) == 63


def test_lag_only_drops_every_pedestal_value():
    values = [("source_ohm", 1000.0), ("pedestal_p_level_0", 0.0), ("pedestal_n_mv_8", -2.1),
              ("offset_mv", 0.0)]
    assert hold.without_pedestal(values) == [("source_ohm", 1000.0), ("offset_mv", 0.0)]
