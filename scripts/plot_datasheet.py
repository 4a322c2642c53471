"""Datasheet plots from a whole sign-off run's folder: stepped transfer, model spectrum, offsets."""

import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_agree  # noqa: E402
import sndr  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


class PlotError(Exception):
    """A run folder that lacks what a plot needs."""


def figures_of(log_path):
    """Every 'name = number' line of a bench's log."""
    try:
        with open(log_path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {log_path}: {error.strerror}") from error
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+\d.eE]+)$", text, re.M)}


def transfer(spec, out):
    found = figures_of(os.path.join(spec, "model_agree", "tt", "command.log"))
    inputs = [code - 31.5 for code in model_agree.CENTRES]
    try:
        transistor = [found[f"transistor_code_{number}"] for number in range(1, len(inputs) + 1)]
        model = [found[f"model_code_{number}"] for number in range(1, len(inputs) + 1)]
    except KeyError as error:
        raise PlotError(f"model_agree's log lacks {error}") from error

    levels = [value / 10 - 32 for value in range(0, 641)]
    ideal = [min(63, max(0, math.floor(level) + 32)) for level in levels]
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    axes.step(levels, ideal, where="post", color="0.7", label="ideal")
    axes.plot(inputs, transistor, "o", label="transistors, extracted comparator")
    axes.plot(inputs, model, "x", label="model")
    axes.set_xlabel("differential input (LSB)")
    axes.set_ylabel("code")
    axes.set_title("Stepped transfer at tt")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def spectrum(spec, corner, out):
    codes = sndr.read_codes(os.path.join(spec, "model", corner, "nyquist.codes"))
    samples = codes[-1024:]
    if len(samples) != 1024:
        raise PlotError(f"the model record at {corner} holds {len(samples)} codes")
    mean = sum(samples) / len(samples)
    powers = [sndr.bin_power([value - mean for value in samples], index) for index in range(1, 513)]
    peak = max(powers)
    levels = [10 * math.log10(max(power, peak * 1e-12) / peak) for power in powers]

    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    axes.plot([index / 1024 * 1000 for index in range(1, 513)], levels, linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dB below the signal")
    axes.set_ylim(-90, 5)
    axes.set_title(f"Model spectrum at {corner}, 1,024 conversions, 497 kHz sine")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def offsets(spec, out):
    folder = os.path.join(spec, "comp_offset")
    try:
        runs = sorted(os.listdir(folder))
    except OSError as error:
        raise PlotError(f"cannot read {folder}: {error.strerror}") from error

    values = {}
    for run in runs:
        match = re.match(r"(\w+)_sample_(\d+)$", run)
        if not match:
            continue
        found = figures_of(os.path.join(folder, run, "post.log"))
        if "offset_raw_mv" not in found or "offset_cal_mv" not in found:
            raise PlotError(f"{run} gave no offsets")
        values[("offset_raw", match.group(1), int(match.group(2)))] = found["offset_raw_mv"]
        values[("offset_calibrated", match.group(1), int(match.group(2)))] = found["offset_cal_mv"]
    if not values:
        raise PlotError(f"{folder} holds no offset samples")

    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        samples = sorted(sample for name, place, sample in values if name == "offset_raw" and place == corner)
        pairs = [(values[("offset_raw", corner, sample)], values[("offset_calibrated", corner, sample)])
                 for sample in samples if ("offset_calibrated", corner, sample) in values]
        if not pairs:
            raise PlotError(f"no offset pairs at {corner}")
        axes.plot([raw for raw, _ in pairs], [calibrated for _, calibrated in pairs], "o",
                  markersize=4, label=corner)
    for limit in (-6, 6):
        axes.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("offset with zero trim (mV)")
    axes.set_ylabel("offset after calibration (mV)")
    axes.set_title("Offset, 20 fixed-seed samples a corner")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main(arguments):
    if len(arguments) != 3:
        print("usage: plot_datasheet.py SIGNOFF_SPEC_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    spec, folder = arguments[1], arguments[2]
    try:
        transfer(spec, os.path.join(folder, "datasheet_transfer.png"))
        spectrum(spec, "ss_cold", os.path.join(folder, "datasheet_spectrum.png"))
        offsets(spec, os.path.join(folder, "datasheet_offsets.png"))
    except (PlotError, sndr.RecordError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
