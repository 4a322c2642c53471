"""Twelve stepped conversions on transistors and on the model at one corner, and their worst difference."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import adc_step
import model_bench as bench
import sndr
from waveform import WaveformError, column, read_wrdata

# STEPPED RECORD
# Code centres on both signs: either side of zero, mid-scale and near full scale. The input
# steps 200 ns after each sampling edge (1905.5 ns + n us), with a 5 ns edge.
CENTRES = [33, 30, 61, 3, 40, 21, 32, 31, 48, 14, 62, 1]
FIRST_STEP = 2.1e-6
STEP_EDGE = 5e-9
FRAME = 1e-6
STOP = 13.5e-6
COMMON_MODE = 0.5


def step_points(centres, vref):
    """(time, positive source, negative source) corners of the stepped input."""
    lsb = 2 * vref / 64
    levels = [(code - 31.5) * lsb for code in centres]
    points = [(0.0, levels[0])]
    for number in range(1, len(levels)):
        instant = FIRST_STEP + (number - 1) * FRAME
        points += [(instant, levels[number - 1]), (instant + STEP_EDGE, levels[number])]
    return [(instant, COMMON_MODE + level / 2, COMMON_MODE - level / 2) for instant, level in points]


def step_sources(points):
    def pwl(index):
        return " ".join(f"{point[0]:.6g} {point[index]:.9g}" for point in points)

    return f"VINP INP_SRC 0 PWL({pwl(1)})\nVINN INN_SRC 0 PWL({pwl(2)})\n"


def step_stimulus(points, vref):
    lines = [f"vref {vref}", "reset_ns 620.5", f"conversions {len(CENTRES)}",
             f"common_mode {COMMON_MODE}"]
    lines += [f"point {instant * 1e9:.4f} {positive:.9g} {negative:.9g}"
              for instant, positive, negative in points]
    return "\n".join(lines) + "\n"


def code_difference(transistor, model):
    """Worst absolute difference between two code lists of the same conversions."""
    if not transistor or len(transistor) != len(model):
        raise WaveformError(f"{len(transistor)} transistor codes against {len(model)} model codes")
    return max(abs(a - b) for a, b in zip(transistor, model))


# TRANSISTOR RECORD
# ngspice writes some vector names in lower case, so the columns are matched without case.
PROBES = ["time", "v(RST_SRC)", "v(INP_SRC)", "v(INN_SRC)", "v(VDDA)", "v(xadc.xcontrol.clk_in)",
          "v(xadc.xcontrol.cmpp_in)", "v(xadc.clkc)", "v(xadc.sample)", "v(CODE_VALUE)",
          "v(VALID_LEVEL)", "v(CAL_DONE_LEVEL)"]


def spelled(waveforms, names):
    """The columns named in names, found without regard to case."""
    lower = {name.lower(): values for name, values in waveforms.items()}
    missing = [name for name in names if name.lower() not in lower]
    if missing:
        raise WaveformError("the waveform has no column " + ", ".join(missing))
    return {name: lower[name.lower()] for name in names}


def transistor_codes(settings, points):
    """Codes of the whole converter on transistors, and the count of invalid captures."""
    folder = settings["folder"]
    with open(os.path.join(bench.ROOT, "circuits", "sar_adc.spice")) as handle:
        top = handle.read().replace("$ROOT", bench.ROOT)
    top_path = os.path.join(folder, "sar_adc.spice")
    with open(top_path, "w") as handle:
        handle.write(top)
    steps_path = os.path.join(folder, "model_agree_steps.spice")
    with open(steps_path, "w") as handle:
        handle.write(step_sources(points))

    with open(os.path.join(bench.ROOT, "benches", "model_agree.spice")) as handle:
        deck = handle.read()
    fields = {"HEADER": settings["header"], "NETLIST": settings["netlist"], "KIT": settings["kit"],
              "TOP": top_path, "STIMULUS": os.path.join(bench.ROOT, "benches", "stimulus.spice"),
              "STEPS": steps_path, "STOP": f"{STOP * 1e9:.0f}n"}
    for key, value in fields.items():
        deck = deck.replace(f"@{key}@", value)
    if "@" in deck.split(".control")[0]:
        raise bench.BenchError("model_agree has a field left unfilled")
    bench.run_ngspice(folder, "model_agree", deck)

    waveforms = spelled(read_wrdata(os.path.join(folder, "model_agree.dat")), PROBES)
    time = column(waveforms, "time")
    vdd = column(waveforms, "v(VDDA)")[-1]
    lsb = 2 * settings["vref"] / 64
    release, done, _ = adc_step.calibration_time(
        time, column(waveforms, "v(RST_SRC)"),
        column(waveforms, "v(CAL_DONE_LEVEL)"), vdd)
    _, invalid = adc_step.converter_captures(waveforms, release)
    results = adc_step.conversions(waveforms, done, len(CENTRES), lsb, vdd)
    return [code for _, code in results], invalid


# MODEL RECORD
def model_codes(settings, points):
    """Codes of the model with parameters from its own block runs at the corner."""
    path, _, _ = bench.model_parameters(settings)
    binary = bench.build_model(settings["folder"])
    codes_path = bench.run_model(settings["folder"], binary, path,
                                 step_stimulus(points, settings["vref"]), "model_agree_model")
    return sndr.read_codes(codes_path)


def main():
    try:
        settings = bench.environment()
        settings["kit"] = bench.write_kit_cells(settings["folder"], settings["netlist"])
        points = step_points(CENTRES, settings["vref"])
        (transistor, invalid), model = bench.together(lambda: transistor_codes(settings, points),
                                                      lambda: model_codes(settings, points))
        difference = code_difference(transistor, model)
    except (bench.BenchError, WaveformError, sndr.RecordError, OSError, ValueError) as error:
        print(f"model_agree bench failed: {error}")
        return 1

    for number, (first, second) in enumerate(zip(transistor, model), start=1):
        print(f"transistor_code_{number} = {first}")
        print(f"model_code_{number} = {second}")
    print(f"invalid_captures = {invalid}")
    if invalid:
        print(f"model_agree bench failed: {invalid} captures of cmp_p between logic levels")
        return 1
    print(f"code_difference_lsb = {difference}")
    bench.print_cpu_seconds()
    return 0


if __name__ == "__main__":
    sys.exit(main())
