import pytest

import model_blocks as blocks
from waveform import WaveformError


def ramp_run(ron, plate, slope=1e6, start=-0.1, step=0.5e-9, end=1.2e-6):
    """Both sides through 1 kOhm and ron onto plate, the P side rising and the N side falling."""
    tau = (blocks.SOURCE_OHM + ron) * plate
    time = [index * step for index in range(int(end / step) + 1)]
    waveforms = {"time": time}
    for side, sign, origin in (("P", 1, start), ("N", -1, 1 - start)):
        source = [origin + sign * slope * instant for instant in time]
        top = [origin + sign * slope * (instant - tau) for instant in time]
        current = [sign * slope * plate] * len(time)
        pin = [s - blocks.SOURCE_OHM * i for s, i in zip(source, current)]
        waveforms.update({f"v(IN{side}_SRC)": source, f"v(IN{side})": pin, f"v(TOP{side})": top})
    return waveforms


def test_ramp_gives_resistance_and_plate():
    ron_p, ron_n, plate_p, plate_n = blocks.sampler_parameters(ramp_run(1500.0, 3.8e-12))
    assert ron_p[20] == pytest.approx(1500.0, rel=1e-3)
    assert ron_n[0] == pytest.approx(1500.0, rel=1e-3)
    assert plate_p == pytest.approx(3.8e-12, rel=1e-3)
    assert plate_n == pytest.approx(3.8e-12, rel=1e-3)


def test_ramp_that_never_reaches_a_level_fails():
    waveforms = ramp_run(1500.0, 3.8e-12, end=0.6e-6)
    with pytest.raises(WaveformError, match="crosses"):
        blocks.sampler_parameters(waveforms)


def test_dac_shares_and_a_wrong_way_move():
    plan, moves = blocks.move_plan(1.2)
    assert "VPA4" in plan and "VNB0" in plan
    time = [index * 1e-9 for index in range(1000, 1601)]
    top_p, top_n = [0.5] * len(time), [0.5] * len(time)
    for number, (p_half, n_half, direction) in enumerate(moves):
        weight = 2 ** int(p_half[-1]) / 64
        instant = blocks.MOVE_FIRST + number * blocks.MOVE_SPACING
        for index, now in enumerate(time):
            if now > instant:
                top_p[index] += direction * weight * (1.1 if p_half == "pa4" else 1.0)
                top_n[index] -= direction * weight
    waveforms = {"time": time, "v(TOPP)": top_p, "v(TOPN)": top_n, "v(VREF)": [1.0] * len(time)}
    shares = blocks.dac_parameters(waveforms, moves)
    assert shares["pa4"] == pytest.approx(1.1 * 16 / 64)
    assert shares["nb4"] == pytest.approx(16 / 64)
    assert shares["na0"] == pytest.approx(1 / 64)
    waveforms["v(TOPN)"] = [1 - value for value in top_n]
    with pytest.raises(WaveformError, match="wrong way"):
        blocks.dac_parameters(waveforms, moves)


def binary_shares():
    return {f"{half}{bit}": 2 ** bit / 64 for half in ("pa", "pb", "na", "nb") for bit in blocks.BITS}


def test_weight_error_of_a_heavy_and_a_light_half():
    shares = binary_shares()
    assert blocks.worst_weight_error(shares) == 0
    # weight 16 one percent heavy on one half: 32.16 / (62.16 / 31) - 16
    shares["pa4"] *= 1.01
    assert blocks.worst_weight_error(shares) == pytest.approx(0.038610, abs=1e-5)
    # the other direction, a lighter LSB half: 1.5 / (61.5 / 31) - 1
    shares = binary_shares()
    shares["na0"] *= 0.5
    assert blocks.worst_weight_error(shares) == pytest.approx(-0.243902, abs=1e-5)


def test_weight_error_keeps_the_worst_sign_in_either_order():
    shares = binary_shares()
    shares["pa4"] *= 1.01
    shares["na0"] *= 0.5
    assert blocks.worst_weight_error(shares) == pytest.approx(-0.243902, abs=1e-5)
    shares = binary_shares()
    shares["pb0"] *= 1.2
    shares["nb3"] *= 0.995
    assert blocks.worst_weight_error(shares) == pytest.approx(2.2 * 31 / 62.2 - 1, abs=1e-5)
    # a uniform gain leaves the weights exact
    shares = {name: 0.97 * value for name, value in binary_shares().items()}
    assert blocks.worst_weight_error(shares) == pytest.approx(0, abs=1e-12)


def test_weight_error_needs_every_half():
    shares = binary_shares()
    del shares["nb2"]
    with pytest.raises(WaveformError, match="nb2"):
        blocks.worst_weight_error(shares)
    with pytest.raises(WaveformError, match="no charge"):
        blocks.worst_weight_error({name: 0.0 for name in binary_shares()})


def test_difference_read_where_the_mean_falls_through_the_level():
    time = [index * 1e-9 for index in range(40)]
    first = [1.2 - 0.05 * index for index in range(40)]
    second = [1.2 - 0.04 * index for index in range(40)]
    # mean 1.2 - 0.045 t falls through 0.6 at t = 13.33 ns, where first - second = -0.1333
    assert blocks.difference_at_level(time, first, second, 0, 40e-9, 0.6) == pytest.approx(-0.13333, rel=1e-3)
    assert blocks.difference_at_level(time, second, first, 0, 40e-9, 0.6) == pytest.approx(0.13333, rel=1e-3)
    with pytest.raises(WaveformError, match="no fall"):
        blocks.difference_at_level(time, first, second, 0, 10e-9, 0.6)


def test_slot_sources_set_trim_bits_and_inputs():
    text, stop = blocks.slot_sources([(0, 0, 0.0), (5, 0, 4e-3), (0, 17, -6e-3)], 1.2)
    assert stop == pytest.approx(blocks.SLOT_CLOCK + 3 * blocks.SLOT)
    lines = {line.split()[0]: line for line in text.splitlines()}
    # code 5 sets bits 2 and 0 in the second slot, from 112.5 ns, and clears them in the third
    assert "1.13500e-07 1.2" in lines["vtp2"] and lines["vtp2"].endswith("1.76000e-07 0)")
    assert " 1.2 " not in lines["vtp1"]
    assert lines["vtn4"].rstrip(")").endswith("1.2")
    assert "0.502" in lines["vinp"] and "0.498" in lines["vinn"]


def pair(low, metric_low, high, metric_high):
    return [(low, metric_low), (high, metric_high)]


def test_next_read_accepts_a_linear_bracket():
    flip, read = blocks.next_read(pair(1e-3, 20e-3, 3e-3, -20e-3), 1.2)
    assert read is None
    assert flip == pytest.approx(2e-3)
    flip, read = blocks.next_read(pair(1e-3, 30e-3, 3e-3, -10e-3), 1.2)
    assert flip == pytest.approx(2.5e-3)


def test_next_read_narrows_a_bracket_that_reaches_saturation():
    flip, read = blocks.next_read(pair(1e-3, 20e-3, 3e-3, -100e-3), 1.2)
    assert flip is None
    assert read == pytest.approx((1e-3 + 2e-3 / 6, blocks.NARROW_SPAN))
    flip, read = blocks.next_read(pair(1e-3, 20e-3, 1e-3 + 2 * blocks.NARROW_SPAN, -100e-3), 1.2)
    assert read is None
    assert flip == pytest.approx(1e-3 + 2 * blocks.NARROW_SPAN / 6)


def test_next_read_brackets_across_passes():
    # the first pair lies above the flip point, the second below it
    readings = pair(-8.5e-3, -36e-3, -5.5e-3, -97e-3) + pair(-13e-3, 110e-3, -10e-3, 30e-3)
    flip, read = blocks.next_read(readings, 1.2)
    assert read is None
    assert flip == pytest.approx(-10e-3 + 1.5e-3 * 30 / 66)
    flip, read = blocks.next_read(readings[2:] + readings[:2], 1.2)
    assert flip == pytest.approx(-10e-3 + 1.5e-3 * 30 / 66)


def test_next_read_follows_the_metric_toward_the_flip_point():
    # both below the flip point: extrapolate upward from the falling metric
    flip, read = blocks.next_read(pair(1e-3, 40e-3, 2e-3, 20e-3), 1.2)
    assert flip is None
    assert read == pytest.approx((3e-3, blocks.NARROW_SPAN))
    # both above it: downward
    flip, read = blocks.next_read(pair(1e-3, -20e-3, 2e-3, -40e-3), 1.2)
    assert read == pytest.approx((0.0, blocks.NARROW_SPAN))


def test_next_read_jumps_past_saturated_readings():
    flip, read = blocks.next_read(pair(1e-3, 110e-3, 2e-3, 105e-3), 1.2)
    assert read == pytest.approx((2e-3 + blocks.JUMP, blocks.JUMP / 2))
    flip, read = blocks.next_read(pair(1e-3, -105e-3, 2e-3, -110e-3), 1.2)
    assert read == pytest.approx((1e-3 - blocks.JUMP, blocks.JUMP / 2))
    # a metric that rises with the input on one side gives no extrapolation, only the jump
    flip, read = blocks.next_read(pair(1e-3, 20e-3, 2e-3, 40e-3), 1.2)
    assert read == pytest.approx((2e-3 + blocks.JUMP, blocks.JUMP / 2))
    # the jump doubles on the second pass that stays on one side
    readings = pair(1e-3, 110e-3, 2e-3, 105e-3) + pair(3.5e-3, 108e-3, 6.5e-3, 104e-3)
    flip, read = blocks.next_read(readings, 1.2)
    assert read == pytest.approx((6.5e-3 + 2 * blocks.JUMP, blocks.JUMP))


def test_next_read_settles_readings_that_disagree():
    # the last pair lies wholly below the flip point but above a reading that lay above it
    readings = pair(34.9e-3, -7e-3, 36.1e-3, -84e-3) + pair(34.2e-3, 52e-3, 35.4e-3, 70e-3)
    flip, read = blocks.next_read(readings, 1.2)
    assert flip is None
    assert read == pytest.approx(((34.9e-3 + 35.4e-3) / 2, blocks.NARROW_SPAN))
    # a last pair that brackets the flip point wins over the earlier readings
    readings = pair(35.0e-3, 80e-3, 36.1e-3, 60e-3) + pair(34.6e-3, 30e-3, 35.2e-3, -20e-3)
    flip, read = blocks.next_read(readings, 1.2)
    assert read is None
    assert flip == pytest.approx(34.6e-3 + 0.6e-3 * 30 / 50)
    # two close readings in rising order lie either side of the flip point
    flip, read = blocks.next_read(pair(1e-3, -20e-3, 2e-3, 20e-3), 1.2)
    assert read is None
    assert flip == pytest.approx(1.5e-3)
    flip, read = blocks.next_read(pair(1e-3, -20e-3, 3e-3, 20e-3), 1.2)
    assert read == pytest.approx((2e-3, blocks.NARROW_SPAN))


def test_next_read_rejects_bad_readings():
    with pytest.raises(WaveformError, match="whole pairs"):
        blocks.next_read([(1e-3, 20e-3)], 1.2)
    with pytest.raises(WaveformError, match="rises"):
        blocks.next_read(pair(1e-3, -110e-3, 3e-3, 110e-3), 1.2)
    with pytest.raises(WaveformError, match="not in order"):
        blocks.next_read(pair(3e-3, 20e-3, 3e-3, -20e-3), 1.2)


def test_predict_flip_from_a_compressed_trim():
    def flip(code):
        return 0.5e-3 + 2e-3 * code / (1 + code / 60)

    known = {code: flip(code) for code in range(8)}
    assert blocks.predict_flip(known, 31, 1, 1.25e-3) == pytest.approx(flip(31), rel=1e-6)
    mirrored = {code: 1e-3 - value for code, value in known.items()}
    assert blocks.predict_flip(mirrored, 31, -1, 1.25e-3) == pytest.approx(1e-3 - flip(31), rel=1e-6)


def test_predict_flip_with_few_codes_known():
    assert blocks.predict_flip({}, 2, -1, 1.25e-3) == pytest.approx(-2.5e-3)
    assert blocks.predict_flip({0: 1e-3}, 2, 1, 1.25e-3) == pytest.approx(3.5e-3)
    assert blocks.predict_flip({0: 1e-3, 1: 3e-3}, 3, 1, 1.25e-3) == pytest.approx(7e-3)
    assert blocks.predict_flip({0: 1e-3, 1: -1e-3}, 3, -1, 1.25e-3) == pytest.approx(-5e-3)


def test_predict_flip_is_anchored_at_the_highest_code_read():
    # shifts of 1, 2, 3 and 4.5 mV fit code / 0.97222 (the fitted slope is negative and kept
    # at zero), which gives 4.1143 mV at code 4, so code 9 lies 0.3857 mV above the fit
    known = {0: 0.0, 1: 1e-3, 2: 2e-3, 3: 3e-3, 4: 4.5e-3}
    assert blocks.predict_flip(known, 9, 1, 1.25e-3) == pytest.approx(9.6429e-3, rel=1e-4)
    assert blocks.predict_flip(known, 4, 1, 1.25e-3) == pytest.approx(4.5e-3)
    mirrored = {code: 2e-3 - value for code, value in known.items()}
    assert blocks.predict_flip(mirrored, 9, -1, 1.25e-3) == pytest.approx(2e-3 - 9.6429e-3, rel=1e-4)


# SAMPLER PEDESTAL
def pedestal_log(rows=None):
    if rows is None:
        rows = [(index, 0.125 * index, -2e-3 + 0.4e-3 * index, 1 - 0.125 * index, 1e-3 - 0.4e-3 * index)
                for index in range(9)]
    lines = ["Circuit: pedestal", "p_before_0 = 1.0e-06"]
    lines += ["pedestal " + " ".join(str(field) for field in row) for row in rows]
    return "\n".join(lines) + "\n"


def test_pedestal_tables_rise_in_level_on_both_sides():
    (levels_p, steps_p), (levels_n, steps_n) = blocks.pedestal_parameters(pedestal_log())
    assert levels_p == pytest.approx([0.125 * index for index in range(9)])
    assert steps_p[0] == pytest.approx(-2e-3) and steps_p[8] == pytest.approx(1.2e-3)
    # the N side falls as the P side rises, so its table is the slots in reverse
    assert levels_n == pytest.approx([0.125 * index for index in range(9)])
    assert steps_n[0] == pytest.approx(1e-3 - 3.2e-3) and steps_n[8] == pytest.approx(1e-3)


def test_missing_or_garbled_pedestal_rows_fail():
    good = [(index, 0.125 * index, 1e-3, 1 - 0.125 * index, -1e-3) for index in range(9)]
    for rows, message in ((good[:8], "8 rows"), (good[1:] + good[:1], "in order"),
                          (good[:4] + [(4, 0.5, "nan", 0.5, 0.0)] + good[5:], "finite"),
                          (good[:4] + [(4, 0.5, 1e-3, 0.5, 0.2)] + good[5:], "50 mV"),
                          (good[:4] + [(4, 0.375, 1e-3, 0.5, 0.0)] + good[5:], "step apart")):
        with pytest.raises(WaveformError, match=message):
            blocks.pedestal_parameters(pedestal_log(rows))
    with pytest.raises(WaveformError, match="0 rows"):
        blocks.pedestal_parameters("pedestal 0 0.0 1e-3\n")
