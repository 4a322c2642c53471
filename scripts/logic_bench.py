"""Runs the self-checking logic testbench around the converter model for a set of known comparators."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["benches/logic_bench.sv", "model/sar_adc_model.sv", "rtl/sar_logic.sv"]

LEVELS = 41
UNIT_FF = 119.0
SOURCE_OHM = 1000.0
SWITCH_OHM = 500.0

# KNOWN COMPARATORS
# (offset with zero trim in mV, first trim step in mV, compression of the step toward code 31)
CASES = {
    "negative_offset": (-17.3, 1.1, 0.0),
    "positive_offset": (9.65, 0.9, 0.0),
    "small_offset": (0.35, 1.2, 0.0),
    "compressed_trim": (-21.4, 1.4, 0.3),
    "beyond_range": (-45.0, 1.1, 0.0),
}


class BenchError(Exception):
    """A compile or simulation that failed, or output that cannot be read."""


def flip_points(offset_mv, step_mv, compression):
    """Flip points against trim codes 1 to 31 of the P and N arrays, monotonic in the code."""
    moves = [step_mv * code * (1 - compression * code / 31) for code in range(1, 32)]
    return [offset_mv + move for move in moves], [offset_mv - move for move in moves]


def parameters(offset_mv, step_mv, compression):
    """Model parameter lines of an ideal DAC, a flat switch and the given comparator, noiseless."""
    lines = [f"source_ohm {SOURCE_OHM}", f"cap_p_fixed_ff {UNIT_FF}", f"cap_n_fixed_ff {UNIT_FF}",
             f"offset_mv {offset_mv}", "noise_uv 0", "noise_seed 1"]
    for index in range(LEVELS):
        lines += [f"ron_level_{index} {index / (LEVELS - 1)}", f"ron_p_{index} {SWITCH_OHM}",
                  f"ron_n_{index} {SWITCH_OHM}"]
    for half in ("pa", "pb", "na", "nb"):
        lines += [f"cap_{half}_{bit} {UNIT_FF * 2 ** bit / 2}" for bit in range(5)]
    flip_p, flip_n = flip_points(offset_mv, step_mv, compression)
    lines += [f"flip_p_{code} {value:.6f}" for code, value in enumerate(flip_p, start=1)]
    lines += [f"flip_n_{code} {value:.6f}" for code, value in enumerate(flip_n, start=1)]
    return "\n".join(lines) + "\n"


def summary(text):
    """(checks, failures) from one run's output; a run that did not report both fails."""
    checks = re.findall(r"^checks = (\d+)$", text, re.M)
    failures = re.findall(r"^failures = (\d+)$", text, re.M)
    if len(checks) != 1 or len(failures) != 1:
        raise BenchError("the run did not report its checks and failures once each")
    if int(checks[0]) == 0:
        raise BenchError("the run made no checks")
    return int(checks[0]), int(failures[0])


def run(folder):
    build = os.path.join(folder, "logic_bench_build")
    compiled = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "--build-jobs", "1",
                               "--top-module", "logic_bench", "-Mdir", build, "-o", "logic_bench"]
                              + [os.path.join(ROOT, source) for source in SOURCES],
                              capture_output=True, text=True, cwd=folder)
    if compiled.returncode != 0:
        raise BenchError("verilator failed:\n" + compiled.stdout[-3000:] + compiled.stderr[-3000:])
    binary = os.path.join(build, "logic_bench")

    total = 0
    for name, case in CASES.items():
        path = os.path.join(folder, f"{name}.params")
        with open(path, "w") as handle:
            handle.write(parameters(*case))
        simulated = subprocess.run([binary, f"+params={path}"],
                                   capture_output=True, text=True, cwd=folder)
        with open(os.path.join(folder, f"{name}.log"), "w") as handle:
            handle.write(simulated.stdout + simulated.stderr)
        if simulated.returncode != 0:
            raise BenchError(f"{name}: the testbench exited with {simulated.returncode}")
        checks, failures = summary(simulated.stdout)
        for line in simulated.stdout.splitlines():
            if line.startswith("FAIL"):
                print(f"{name}: {line}")
        print(f"{name}_checks = {checks}")
        print(f"{name}_failures = {failures}")
        total += failures
    print(f"failures = {total}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            run(folder)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                run(scratch)
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
