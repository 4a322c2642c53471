"""Model parameters from the block runs: sampler resistance, DAC halves, comparator flip points."""

import bisect
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from waveform import WaveformError, column, crossings, value_at, window

SOURCE_OHM = 1000.0
LEVELS = [0.025 * index for index in range(41)]
BITS = [4, 3, 2, 1, 0]

# SAMPLER RAMP
# The P side rises and the N side falls; each level is read over a window of this half-width,
# which spans a whole cycle of the boost pump.
RON_WINDOW = 31.25e-9
PLATE_SPAN = (0.2, 0.8)

# SAMPLER PEDESTAL
PEDESTAL_SLOTS = 9

# DAC MOVES
MOVE_FIRST = 1.05e-6
MOVE_SPACING = 50e-9
MOVE_BEFORE = 2e-9
MOVE_SETTLED = 45e-9

# COMPARATOR SLOTS
SLOT = 62.5e-9
SLOT_CHANGE = 50e-9
SLOT_CLOCK = 82.5e-9
SLOT_EVALUATION = 31e-9
LATCH_LEVEL = 0.9

# LATCH SEARCH
# The latch metric saturates near 9 % of VDD and is linear to a few percent up to about 4 %.
# Its gain was 25 to 40 mV/mV in the runs at ff_hot and tt, so a bracket is interpolated when
# both readings are in that range or lie NARROW_SPAN either side of it. A code
# whose readings all lie on one side moves on by JUMP, doubled on every such pass.
WIDE_SPAN = 1.5e-3
NARROW_SPAN = 0.6e-3
LINEAR_SHARE = 0.04
JUMP = 1.2e-3


def mean(values):
    if not values:
        raise WaveformError("an empty window")
    return sum(values) / len(values)


def side_resistance(waveforms, source, pin, plate, edge):
    """Switch resistance at each of LEVELS, and the plate capacitance, for one side."""
    time = column(waveforms, "time")
    source_values = column(waveforms, source)
    pin_values = column(waveforms, pin)
    plate_values = column(waveforms, plate)
    current = [(a - b) / SOURCE_OHM for a, b in zip(source_values, pin_values)]
    drop = [a - b for a, b in zip(pin_values, plate_values)]

    resistance = []
    for level in LEVELS:
        found = crossings(time, pin_values, level, edge)
        if len(found) != 1:
            raise WaveformError(f"{pin} crosses {level:.3f} V {len(found)} times, not once")
        instant = found[0]
        flow = mean(window(time, current, instant - RON_WINDOW, instant + RON_WINDOW))
        if (flow > 0) != (edge == "rise") or abs(flow) < 1e-7:
            raise WaveformError(f"the plate current on {pin} at {level:.3f} V runs the wrong way "
                                f"or is too small ({flow:.3g} A)")
        across = mean(window(time, drop, instant - RON_WINDOW, instant + RON_WINDOW))
        resistance.append(across / flow)
        if resistance[-1] <= 0:
            raise WaveformError(f"{pin} shows no drop across the switch at {level:.3f} V")

    low, high = PLATE_SPAN if edge == "rise" else PLATE_SPAN[::-1]
    start = crossings(time, plate_values, low, edge)
    end = crossings(time, plate_values, high, edge)
    if len(start) != 1 or len(end) != 1:
        raise WaveformError(f"{plate} does not cross {low} and {high} V once each")
    charge = 0.0
    for index in range(1, len(time)):
        left, right = time[index - 1], time[index]
        if right <= start[0] or left >= end[0]:
            continue
        span = min(right, end[0]) - max(left, start[0])
        charge += span * (current[index - 1] + current[index]) / 2
    capacitance = charge / (high - low)
    if capacitance <= 0:
        raise WaveformError(f"{plate} gives no plate capacitance")
    return resistance, capacitance


def sampler_parameters(waveforms):
    """(resistance of P, resistance of N, plate capacitance of P, of N), Ohm and F."""
    ron_p, plate_p = side_resistance(waveforms, "v(INP_SRC)", "v(INP)", "v(TOPP)", "rise")
    ron_n, plate_n = side_resistance(waveforms, "v(INN_SRC)", "v(INN)", "v(TOPN)", "fall")
    return ron_p, ron_n, plate_p, plate_n


def pedestal_parameters(text):
    """Each side's (levels, pedestals) from the pedestal deck's log, levels rising, in V."""
    rows = re.findall(r"^pedestal (\d+) (\S+) (\S+) (\S+) (\S+)\s*$", text, re.M)
    if [int(row[0]) for row in rows] != list(range(PEDESTAL_SLOTS)):
        raise WaveformError(f"the pedestal deck printed {len(rows)} rows, not slots 0 to "
                            f"{PEDESTAL_SLOTS - 1} in order")
    try:
        values = [[float(field) for field in row[1:]] for row in rows]
    except ValueError:
        raise WaveformError("the pedestal deck printed a reading that is not a number") from None
    if not all(math.isfinite(value) for row in values for value in row):
        raise WaveformError("the pedestal deck printed a reading that is not finite")
    sides = []
    for first in (0, 2):
        pairs = sorted((row[first], row[first + 1]) for row in values)
        levels = [level for level, _ in pairs]
        if any(high - low < 0.05 for low, high in zip(levels, levels[1:])):
            raise WaveformError("the pedestal levels do not step apart")
        if any(abs(step) > 0.05 for _, step in pairs):
            raise WaveformError("a pedestal of more than 50 mV")
        sides.append((levels, [step for _, step in pairs]))
    return sides


def move_plan(vdd):
    """PWL sources for the DAC half moves, and the (P half, N half, P direction) of each move."""
    moves = [(f"pa{bit}", f"nb{bit}", -1) for bit in BITS] + [(f"pb{bit}", f"na{bit}", 1) for bit in BITS]
    sample_end = MOVE_FIRST - 50e-9
    lines = [f"VSAMPLE SAMPLE_SRC 0 PWL(0 0 100n {vdd} {sample_end:.4e} {vdd} "
             f"{sample_end + 1e-9:.4e} 0)",
             "XBUF_SAMPLE SAMPLE_SRC 0 0 VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_2"]
    for half in [f"{side}{kind}{bit}" for side in "pn" for kind in "ab" for bit in BITS]:
        start_high = half[1] == "a"
        points = [(0.0, 0.0), (100e-9, vdd if start_high else 0.0)]
        for number, (p_half, n_half, _) in enumerate(moves):
            if half in (p_half, n_half):
                instant = MOVE_FIRST + number * MOVE_SPACING
                level = 0.0 if start_high else vdd
                points += [(instant, points[-1][1]), (instant + 1e-9, level)]
        text = " ".join(f"{instant:.4e} {level:.4g}" for instant, level in points)
        name = half.upper()
        lines.append(f"V{name} {name}_SRC 0 PWL({text})")
        lines.append(f"XBUF_{name} {name}_SRC 0 0 VDDD VDDD {name} sky130_fd_sc_hd__buf_4")
    return "\n".join(lines) + "\n", moves


def dac_parameters(waveforms, moves):
    """Share of the plate capacitance of each half, keyed 'pa4' and so on."""
    time = column(waveforms, "time")
    reference = column(waveforms, "v(VREF)")
    shares = {}
    for number, (p_half, n_half, direction) in enumerate(moves):
        instant = MOVE_FIRST + number * MOVE_SPACING
        vref = value_at(time, reference, instant + MOVE_SETTLED)
        for half, plate, sign in ((p_half, "v(TOPP)", direction), (n_half, "v(TOPN)", -direction)):
            values = column(waveforms, plate)
            step = value_at(time, values, instant + MOVE_SETTLED) - value_at(time, values, instant - MOVE_BEFORE)
            if step * sign <= 0:
                raise WaveformError(f"moving {half} steps {plate} by {step * 1e3:.2f} mV, the wrong way")
            shares[half] = abs(step) / vref
    return shares


def worst_weight_error(shares):
    """Worst error of a trial's weight against its binary share of the array, in LSB.

    A trial moves one half of each side, P down with N up (pa with nb) or the other way (pb
    with na). Each direction's weights are scaled to its own 31 LSB, so the figure holds the
    mismatch between weights and leaves the gain to dac_gain_error_lsb.
    """
    worst = 0.0
    for first, second in (("pa", "nb"), ("pb", "na")):
        try:
            weights = {bit: shares[f"{first}{bit}"] + shares[f"{second}{bit}"] for bit in BITS}
        except KeyError as missing:
            raise WaveformError(f"no share for the DAC half {missing}") from None
        lsb = sum(weights.values()) / 31
        if lsb <= 0:
            raise WaveformError(f"the {first} and {second} halves carry no charge")
        for bit, weight in weights.items():
            error = weight / lsb - 2 ** bit
            if abs(error) > abs(worst):
                worst = error
    return worst


def slot_sources(slots, vdd, common_mode=0.5):
    """PWL sources for slots given as (trim P code, trim N code, differential input)."""
    inputs_p, inputs_n = [(0.0, common_mode)], [(0.0, common_mode)]
    bits = {f"t{side}{bit}": [(0.0, 0.0)] for side in "pn" for bit in BITS}
    for number, (trim_p, trim_n, differential) in enumerate(slots):
        instant = number * SLOT + SLOT_CHANGE
        for points, level in ((inputs_p, common_mode + differential / 2),
                              (inputs_n, common_mode - differential / 2)):
            points += [(instant, points[-1][1]), (instant + 1e-9, level)]
        for bit in BITS:
            for side, code in (("p", trim_p), ("n", trim_n)):
                points = bits[f"t{side}{bit}"]
                points += [(instant, points[-1][1]), (instant + 1e-9, vdd * ((code >> bit) & 1))]

    def pwl(points):
        return " ".join(f"{instant:.5e} {level:.7g}" for instant, level in points)

    lines = [f"vinp inp_src 0 pwl({pwl(inputs_p)})", f"vinn inn_src 0 pwl({pwl(inputs_n)})",
             f"vclk clk_src 0 pulse(0 {vdd} {SLOT_CLOCK * 1e9:g}n 0.5n 0.5n 30.75n 62.5n)"]
    for name, points in bits.items():
        lines.append(f"v{name} {name}_src 0 pwl({pwl(points)})")
    stop = SLOT_CLOCK + len(slots) * SLOT
    return "\n".join(lines) + "\n", stop


def difference_at_level(time, first, second, start, end, level):
    """first - second where their mean first falls through level within start..end."""
    low = bisect.bisect_left(time, start)
    for index in range(max(low, 1), len(time)):
        if time[index] > end:
            break
        before = (first[index - 1] + second[index - 1]) / 2
        after = (first[index] + second[index]) / 2
        if before > level >= after:
            share = (before - level) / (before - after)
            left = first[index - 1] - second[index - 1]
            right = first[index] - second[index]
            return left + share * (right - left)
    raise WaveformError(f"no fall through {level:.3f} V between {start * 1e9:.1f} and {end * 1e9:.1f} ns")


def slot_metrics(waveforms, count):
    """Per slot, the latch outputs' difference where their mean falls through LATCH_LEVEL."""
    time = column(waveforms, "time")
    vdd = column(waveforms, "v(vdd)")[-1]
    first = column(waveforms, "v(xdut.xp)")
    second = column(waveforms, "v(xdut.xn)")
    metrics = []
    for number in range(count):
        start = SLOT_CLOCK + number * SLOT
        metrics.append(difference_at_level(time, first, second, start, start + SLOT_EVALUATION,
                                           LATCH_LEVEL * vdd))
    return metrics


def bracket(readings):
    """The closest readings either side of the flip point, or None if they are not both there."""
    below = [reading for reading in readings if reading[1] > 0]
    above = [reading for reading in readings if reading[1] <= 0]
    if not below or not above:
        return None
    return max(below), min(above)


def next_read(readings, vdd):
    """The flip point from a code's latch readings, or the (centre, span) of its next pair.

    readings are (input, metric) pairs, a pair a pass, in the order read. Returns (flip, None)
    when they settle the flip point and (None, (centre, span)) when they do not. Readings of
    different passes can disagree by about 0.1 mV near the flip point. Earlier readings that
    disagree with the last pair then give way to it, or the next pair is read between the two
    that disagree.
    """
    if len(readings) < 2 or len(readings) % 2:
        raise WaveformError(f"{len(readings)} readings, not whole pairs")
    (low, metric_low), (high, metric_high) = sorted(readings[-2:])
    if not high > low:
        raise WaveformError(f"points {low * 1e3:.3f} and {high * 1e3:.3f} mV are not in order")
    linear = LINEAR_SHARE * vdd
    if metric_high > 0 > metric_low:
        # Two readings that disagree in this order lie close to the flip point on either side.
        if max(metric_high, -metric_low) > 2 * linear:
            raise WaveformError(f"the latch metric rises with the input between "
                                f"{low * 1e3:.3f} and {high * 1e3:.3f} mV")
        middle = (low + high) / 2
        if high - low <= 2.01 * NARROW_SPAN:
            return middle, None
        return None, (middle, NARROW_SPAN)
    found = bracket(readings)
    if found and not found[1][0] > found[0][0]:
        disagreeing = found
        found = bracket(readings[-2:])
        if not found:
            return None, ((disagreeing[0][0] + disagreeing[1][0]) / 2, NARROW_SPAN)

    if found:
        (low, metric_low), (high, metric_high) = found
        flip = low + metric_low * (high - low) / (metric_low - metric_high)
        if max(metric_low, -metric_high) <= linear or high - low <= 2.01 * NARROW_SPAN:
            return flip, None
        return None, (flip, NARROW_SPAN)

    # All readings on one side: a positive metric lies below the flip point.
    up = metric_low > 0
    nearest = max(readings)[0] if up else min(readings)[0]
    jump = JUMP * 2 ** (len(readings) // 2 - 1)
    limit = nearest + jump if up else nearest - jump
    if metric_low > metric_high and max(abs(metric_low), abs(metric_high)) < 2 * linear:
        target = low + metric_low * (high - low) / (metric_low - metric_high)
        return None, ((min(target, limit) if up else max(target, limit)), NARROW_SPAN)
    return None, (limit, jump / 2)


def predict_flip(known, code, sign, guess_step):
    """Flip point of code on one side from the side's codes already read.

    known maps codes (0 included) to flip points. The shift from code 0 is fitted as
    code / (a + b code) with b >= 0, the compression of a load-capacitor trim, over every known
    code above zero; with one such code the shift is taken as proportional, and with none as
    guess_step a code. With two or more, the fitted curve is moved to pass through the highest
    known code. sign is +1 for the P array and -1 for the N array.
    """
    prediction = fitted_flip(known, code, sign, guess_step)
    if 0 not in known:
        return prediction
    above = [number for number, flip in known.items() if number > 0 and sign * (flip - known[0]) > 0]
    if len(above) < 2:
        return prediction
    # The real trim compresses faster than the fitted form, so the fit overshoots codes well
    # above those read. Anchoring it at the highest code read takes up most of that.
    last = max(above)
    return prediction + known[last] - fitted_flip(known, last, sign, guess_step)


def fitted_flip(known, code, sign, guess_step):
    if 0 not in known:
        return sign * guess_step * code
    offset = known[0]
    points = [(number, sign * (flip - offset)) for number, flip in known.items() if number > 0]
    points = [(number, shift) for number, shift in points if shift > 0]
    if not points:
        return offset + sign * guess_step * code
    if len(points) == 1:
        number, shift = points[0]
        return offset + sign * shift * code / number
    ratios = [(number, number / shift) for number, shift in points]
    count = len(ratios)
    mean_code = sum(number for number, _ in ratios) / count
    mean_ratio = sum(ratio for _, ratio in ratios) / count
    spread = sum((number - mean_code) ** 2 for number, _ in ratios)
    slope = sum((number - mean_code) * (ratio - mean_ratio) for number, ratio in ratios) / spread
    # A load-capacitor trim only compresses, so the fit is kept from expanding.
    denominator = mean_ratio + max(slope, 0.0) * (code - mean_code)
    return offset + sign * code / denominator
