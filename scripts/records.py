"""Recorded runs outside CI: the crossings table, the calibration yield and the Nyquist record, from the sign-off command's values.csv."""

import csv
import math
import re
import sys

COLUMNS = ["row", "where", "value", "unit", "netlist"]

OFFSET_LIMIT = 6.0
OFFSET_STRETCH = 3.0


class RecordError(Exception):
    """A values file that cannot be read as a record."""


def read_values(path):
    """Rows of a values.csv as dicts, with value a float or None where nothing was measured."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != COLUMNS:
                raise RecordError(f"{path} has columns {reader.fieldnames}, not {COLUMNS}")
            rows = list(reader)
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from error

    if not rows:
        raise RecordError(f"{path} holds no row")
    for number, row in enumerate(rows, start=2):
        if None in row.values() or not row["row"] or not row["where"]:
            raise RecordError(f"{path} line {number} is incomplete")
        text = row["value"].strip()
        if text == "":
            row["value"] = None
            continue
        try:
            row["value"] = float(text)
        except ValueError:
            raise RecordError(f"{path} line {number} has a value that is not a number") from None
        if not math.isfinite(row["value"]):
            raise RecordError(f"{path} line {number} has a value that is not finite")
    return rows


def table(header, lines):
    """An rst simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        out.append("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    out.append(rule)
    return out


def number(value):
    return "not measured" if value is None else f"{value:.4g}"


def crossings_record(rows, command, commit):
    """The crossings record in rst, one line a row and place, in the order of the values file."""
    lines = [(row["row"], row["where"], number(row["value"]), row["unit"], row["netlist"]) for row in rows]
    out = ["Crossings of the ranges", "=======================", "",
           f"Made outside CI at commit {commit} by this command, from its values file:", "", "::", "",
           f"   {command}", "",
           "Every run simulates the comparator's extracted layout with the other blocks from their",
           "schematics, although the sign-off command labels its rows as schematic. This page is",
           "written by scripts/records.py.", ""]
    out += table(("Row", "Where", "Value", "Unit", "Netlist"), lines)
    return "\n".join(out) + "\n"


def sample_number(where):
    found = re.search(r"sample (\d+)$", where)
    if not found:
        raise RecordError(f"'{where}' names no sample")
    return int(found.group(1))


def yield_figures(rows, samples):
    """Counts of the yield record: samples within the limits, the worst margin and time, the failures.

    A sample counts as failed when any of its figures is missing or unmeasured. Rows of other
    figures, such as the raw offset's sigma over all samples, are left out.
    """
    needed = ("offset_calibrated", "cal_time", "trim_margin")
    figures = {}
    for row in rows:
        if row["row"] in needed:
            figures.setdefault(sample_number(row["where"]), {})[row["row"]] = row["value"]
    if any(sample < 1 or sample > samples for sample in figures):
        raise RecordError(f"a sample lies outside 1 to {samples}")

    complete = {sample: found for sample, found in figures.items()
                if all(found.get(name) is not None for name in needed)}
    offsets = [found["offset_calibrated"] for found in complete.values()]
    return {
        "samples": samples,
        "measured": len(complete),
        "failed": samples - len(complete),
        "within_6_mv": sum(1 for offset in offsets if abs(offset) <= OFFSET_LIMIT),
        "within_3_mv": sum(1 for offset in offsets if abs(offset) <= OFFSET_STRETCH),
        "least_trim_margin": min((found["trim_margin"] for found in complete.values()), default=None),
        "longest_cal_time_us": max((found["cal_time"] for found in complete.values()), default=None),
        "worst_offset_mv": max(offsets, key=abs, default=None),
    }


def yield_record(rows, samples, command, commit):
    result = yield_figures(rows, samples)
    lines = [
        ("Samples run", result["samples"]),
        ("Samples measured", result["measured"]),
        ("Samples failed", result["failed"]),
        (f"Calibrated within {OFFSET_LIMIT:g} mV", result["within_6_mv"]),
        (f"Calibrated within {OFFSET_STRETCH:g} mV", result["within_3_mv"]),
        ("Worst calibrated offset (mV)", number(result["worst_offset_mv"])),
        ("Least trim margin (codes)", number(result["least_trim_margin"])),
        ("Longest calibration time (us)", number(result["longest_cal_time_us"])),
    ]
    out = ["Calibration yield at ss_cold", "============================", "",
           f"Fixed-seed mismatch samples of the comp_offset bench, made outside CI at commit {commit}",
           "by this command:", "", "::", "", f"   {command}", "",
           "Each sample simulates the comparator's extracted layout with the schematic DAC and VCM",
           "divider, although the sign-off command labels its rows as schematic. This page is written",
           "by scripts/records.py.", ""]
    out += table(("Figure", "Result"), lines)
    return "\n".join(out) + "\n"


NYQUIST_SAMPLES = 64
NYQUIST_CYCLES = 31
NYQUIST_AMPLITUDE = 0.98
NYQUIST_PHASES = 50


def ideal_spread(samples=NYQUIST_SAMPLES, cycles=NYQUIST_CYCLES, amplitude=NYQUIST_AMPLITUDE,
                 phases=NYQUIST_PHASES):
    """Lowest and highest SNDR of an ideal 6-bit quantiser on the record, over the sine's phase."""
    figures = []
    for step in range(phases):
        phase = 2 * math.pi * step / phases / samples
        codes = [min(63, max(0, math.floor(amplitude * math.sin(2 * math.pi * cycles * number / samples
                                                                 + phase) * 32) + 32))
                 for number in range(samples)]
        mean = sum(codes) / samples
        total = sum((code - mean) ** 2 for code in codes) / samples
        signal = 2 * abs(sum(code * complex(math.cos(2 * math.pi * cycles * number / samples),
                                            -math.sin(2 * math.pi * cycles * number / samples))
                             for number, code in enumerate(codes)) / samples) ** 2
        figures.append(10 * math.log10(signal / (total - signal)))
    return min(figures), max(figures)


NYQUIST_ROWS = {
    "sndr_transistors": ("Whole converter on transistors", "64 conversions, 31 cycles"),
    "sndr_model": ("Real-number model", "1024 conversions, 509 cycles"),
}


def nyquist_record(rows, command, commit):
    """Both SNDR figures of the Nyquist record at ss_cold; a figure that is missing fails."""
    found = {row["row"]: row for row in rows if row["row"] in NYQUIST_ROWS}
    missing = [name for name in NYQUIST_ROWS if name not in found]
    if missing:
        raise RecordError("the values hold no row " + ", ".join(missing))
    lines = []
    for name, (record, length) in NYQUIST_ROWS.items():
        row = found[name]
        lines.append((record, length, row["where"], number(row["value"]), row["netlist"]))
    low, high = ideal_spread()
    model_ideal, _ = ideal_spread(samples=1024, cycles=509, phases=1)
    out = ["Nyquist record at ss_cold", "=========================", "",
           "The whole converter on transistors converts a short coherent sine near Nyquist, and the",
           "model, with parameters from its own block runs at the same corner, a long one. Both sines",
           "are 0.98 of full scale, and the comparator is its extracted layout in both. The Netlist",
           "column repeats the sign-off command's own label.", "",
           f"The transistor record holds only {NYQUIST_SAMPLES} conversions. On such a record an ideal",
           f"6-bit quantiser gives {low:.1f} to {high:.1f} dB, depending on the sine's phase, so the",
           "transistor figure is compared with that range, and the model's with the",
           f"{model_ideal:.1f} dB that an ideal quantiser gives on the model's record.", "",
           f"Made outside CI at commit {commit} by this command, from its values file:", "", "::", "",
           f"   {command}", ""]
    out += table(("Record", "Length", "Corner", "SNDR (dB)", "Netlist"), lines)
    return "\n".join(out) + "\n"


def main(arguments):
    """records.py crossings VALUES COMMAND COMMIT, records.py yield VALUES SAMPLES COMMAND COMMIT,
    or records.py nyquist VALUES COMMAND COMMIT."""
    try:
        if len(arguments) == 5 and arguments[1] == "crossings":
            sys.stdout.write(crossings_record(read_values(arguments[2]), arguments[3], arguments[4]))
        elif len(arguments) == 5 and arguments[1] == "nyquist":
            sys.stdout.write(nyquist_record(read_values(arguments[2]), arguments[3], arguments[4]))
        elif len(arguments) == 6 and arguments[1] == "yield":
            sys.stdout.write(yield_record(read_values(arguments[2]), int(arguments[3]), arguments[4],
                                          arguments[5]))
        else:
            print(main.__doc__, file=sys.stderr)
            return 2
    except (RecordError, ValueError) as error:
        print(f"record failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
