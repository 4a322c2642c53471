"""Figures of the routed logic, read from the per-corner timing logs and the layout checks."""

import re
import sys


class FlowError(Exception):
    pass


def fields(path, names):
    """The 'name: number' lines of one log, every name in names required exactly once."""
    try:
        with open(path) as log:
            text = log.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")

    return printed_numbers(text, names, f"{path}: ")


def printed_numbers(text, names, where=""):
    """The 'name: number' lines of a log's text, every name in names required exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}: (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{where}{name} printed {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise FlowError(f"{where}{name} is not a number: {values[0]}")
    return found


def drc_count(path):
    """Violations in the detailed router's report, which is empty when it is clean."""
    try:
        with open(path) as report:
            return sum(1 for line in report if line.startswith("violation type"))
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")


TIMING = ("derate_percent", "setup_slack_ns", "hold_slack_ns", "comp_enable_arrival_ns", "comp_enable_slack_ns",
          "cmp_p_required_ns", "analog_output_delay_ns", "electrical_violations")
LAYOUT = ("antenna_violations", "unrouted_nets")


def figures(timing_logs, layout_log, drc_report):
    corners = [fields(path, TIMING) for path in timing_logs]
    if len(corners) < 2:
        raise FlowError("the slow and the fast corner are both needed")
    derates = {corner["derate_percent"] for corner in corners}
    if len(derates) != 1:
        raise FlowError(f"the corners were timed with different derates: {sorted(derates)}")

    layout = fields(layout_log, LAYOUT)
    violations = (drc_count(drc_report) + layout["antenna_violations"] + layout["unrouted_nets"]
                  + sum(corner["electrical_violations"] for corner in corners))
    return {
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in corners),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in corners),
        "derate_percent": derates.pop(),
        "comp_enable_arrival_ns": max(corner["comp_enable_arrival_ns"] for corner in corners),
        "comp_enable_slack_ns": min(corner["comp_enable_slack_ns"] for corner in corners),
        "cmp_p_required_ns": min(corner["cmp_p_required_ns"] for corner in corners),
        "analog_output_delay_ns": max(corner["analog_output_delay_ns"] for corner in corners),
        "violations": violations,
    }


def main(arguments):
    *timing_logs, layout_log, drc_report = arguments
    try:
        found = figures(timing_logs, layout_log, drc_report)
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
