"""Logic power of the logic_power bench, read from its ngspice log."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from logic_flow import FlowError, printed_numbers  # noqa: E402

FRAME = 1e-6
FRAMES = 2
WINDOW_START = 1030.5e-9
TIMING_TOLERANCE = 10e-9

# The clock edge that registers the first code: 14 cycles into the first frame, which the
# co-simulated RTL gives for the bench's reset release. A sequence that skips a step moves it.
FIRST_CODE_EDGE = 1905.5e-9
CLOCK_TO_OUTPUT_MAX = 20e-9

NAMES = ("logic_current_a", "driver_current_a", "cal_done_v", "valid_first_s", "valid_last_s")


class PowerError(Exception):
    pass


def values(text):
    try:
        return printed_numbers(text, NAMES)
    except FlowError as error:
        raise PowerError(str(error)) from error


def figures(text, vdd):
    """Core and driver power in uW, once the log shows calibration done and frames of 1 us."""
    found = values(text)
    if found["cal_done_v"] < vdd / 2:
        raise PowerError("calibration had not finished when the frames began")
    first, last = found["valid_first_s"], found["valid_last_s"]
    if not FIRST_CODE_EDGE < first < FIRST_CODE_EDGE + CLOCK_TO_OUTPUT_MAX:
        raise PowerError(f"the first code is valid at {first * 1e9:.1f} ns, not just after "
                         f"{FIRST_CODE_EDGE * 1e9:.1f} ns, so the sequence is not the RTL's")
    if abs(last - first - (FRAMES - 1) * FRAME) > TIMING_TOLERANCE:
        raise PowerError(f"the conversions are not 1 us apart ({(last - first) * 1e9:.1f} ns)")
    # A supply that delivers current reads negative in ngspice.
    return {
        "power_logic_uw": -found["logic_current_a"] * vdd * 1e6,
        "power_drivers_uw": -found["driver_current_a"] * vdd * 1e6,
        "conversions": FRAMES,
    }


def main(arguments):
    log_path, vdd = arguments[0], float(arguments[1])
    try:
        with open(log_path) as log:
            found = figures(log.read(), vdd)
    except (OSError, PowerError) as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
