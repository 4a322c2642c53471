"""The model's sampled sine on sampler_hold's load, with its sampler parameters from block runs on that load."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_bench as bench
import model_blocks as blocks
import sine_fit
import sndr
from waveform import WaveformError

# STAND-IN BLOCKS
# The sampled plates do not depend on the comparator or on the DAC's weights, so those are ideal:
# binary halves, 1 mV a trim code and no noise. Calibration then ends as on the real blocks.
TRIM_STEP = 1e-3


def on_hold_load(deck):
    """A block deck with its blocks swapped for sampler_hold's load."""
    with open(os.path.join(bench.ROOT, "benches", "model", "hold_load.spice")) as handle:
        load = handle.read()
    start, end = deck.find("* BLOCKS"), deck.find(".control")
    if start < 0 or end < start:
        raise bench.BenchError("the deck has no BLOCKS section ahead of its .control")
    return deck[:start] + load + deck[end:]


def ideal_shares():
    return {f"{side}{kind}{bit}": 2 ** bit / 64 for side in "pn" for kind in "ab" for bit in blocks.BITS}


def ideal_flips():
    flips = {(0, 0): 0.0}
    for code in range(1, 32):
        flips[(code, 0)], flips[(0, code)] = code * TRIM_STEP, -code * TRIM_STEP
    return flips


def without_pedestal(values):
    return [(name, value) for name, value in values if not name.startswith("pedestal_")]


def main():
    try:
        settings = bench.environment()
        folder = settings["folder"]
        settings["kit"] = bench.write_kit_cells(folder, settings["netlist"])

        def sampler():
            deck = on_hold_load(bench.template("sampler_ron", settings))
            bench.run_ngspice(folder, "sampler_ron", deck)
            return blocks.sampler_parameters(bench.waveforms(folder, "sampler_ron"))

        def pedestal():
            deck = on_hold_load(bench.template("sampler_pedestal", settings))
            return blocks.pedestal_parameters(bench.run_ngspice(folder, "sampler_pedestal", deck))

        ron, (steps, binary) = bench.together(sampler, lambda: (pedestal(), bench.build_model(folder)))
        values = bench.parameters(settings, ron, ideal_shares(), ideal_flips(), 0.0, steps)
        figures = []
        for name, chosen in (("sampled_distortion_lsb", values),
                             ("sampled_distortion_lag_lsb", without_pedestal(values))):
            path = bench.write_parameters(folder, chosen)
            figures.append((name, bench.sampled_distortion(folder, binary, path, settings["vref"])))
        _, _, plate_p, plate_n = ron
        figures += [("plate_p_ff", plate_p * 1e15), ("plate_n_ff", plate_n * 1e15),
                    ("ron_worst_ohm", max(ron[0] + ron[1]))]
    except (bench.BenchError, WaveformError, sine_fit.FitError, sndr.RecordError, OSError,
            ValueError) as error:
        print(f"model_hold_load bench failed: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    bench.print_cpu_seconds()
    return 0


if __name__ == "__main__":
    sys.exit(main())
