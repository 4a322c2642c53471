"""Block runs at one corner, the converter model's parameters from them, and its SNDR at Nyquist."""

import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_blocks as blocks
import sine_fit
import sndr
from waveform import WaveformError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__clkinv_2",
             "sky130_fd_sc_hd__dlclkp_4"]
MODEL_SOURCES = ["model/model_tb.sv", "model/sar_adc_model.sv", "rtl/sar_logic.sv"]

LSB_SHARE = 1 / 32

# NYQUIST RECORD
# 509 cycles in 1024 conversions at 1 MS/s; 509 is prime, so every code phase is visited once.
SAMPLES = 1024
SIGNAL_BIN = 509
SETTLING_CONVERSIONS = 6
AMPLITUDE = 0.98                        # V differential peak, 0.18 dB under full scale

# SAMPLED SINE
# The sampler_hold bench's sine: 500 kHz, 1 V differential peak, read at 16 edges 1.125 us
# apart, the first at 90 degrees. The model's edges are 1 us apart, so the testbench moves the
# sine on by the other 125 ns while the plates hold.
HELD_HZ = 500e3
HELD_AMPLITUDE = 1.0
HELD_EDGES = 16
HELD_SKIP_NS = 125.0
HELD_FIRST_ANGLE = 0.5 * math.pi

# COMPARATOR STAGES
# The latch is read code by code in stages of growing code, each stage's estimates fitted to
# the codes read before it (model_blocks.predict_flip). A stage ends when every code is
# bracketed (model_blocks.next_read), after FINE_PASSES passes at most. Zero trim is read alone
# first, because a sample's offset of several mV would leave the first codes' guesses outside
# their spans. GUESS_STEP lies within 0.5 mV of the first trim step at every corner.
STAGES = [(0, 0), (1, 1), (2, 4), (5, 9), (10, 17), (18, 31)]
GUESS_STEP = 1.8e-3
FINE_PASSES = 6
LEAD_SLOTS = 1

# MISMATCH SAMPLE
# A run without a sample from the sign-off command draws its own with the kit's mismatch
# statistics, so the SNDR row sees a mismatched converter at every corner. Seed 101 lies clear
# of the seeds that the rows' samples take (1 to 20).
OWN_SEED = 101


class BenchError(Exception):
    """A block run or model run that failed or gave nothing to read."""


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by the sign-off command: " + ", ".join(missing) + " unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vref": float(os.environ.get("SIGNOFF_VREF", "1.0")),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
        "sampled": bool(os.environ.get("SIGNOFF_SEED")),
    }


def mismatch_header(text, sampled):
    """The header of a mismatch sample and its seed: the sign-off command's, or an own draw."""
    switches = re.findall(r"^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", text, re.M | re.I)
    seeds = re.findall(r"^\.option\s.*\bseed\s*=\s*(\d+)\b", text, re.M | re.I)
    if len(switches) != 1 or switches[0] not in ("0", "1") or len(seeds) != 1:
        raise BenchError("the header does not set the mismatch switch and the seed once each")
    if switches[0] == "1":
        if not sampled:
            raise BenchError("the header draws mismatch, but the sign-off command gave no sample")
        return text, int(seeds[0])
    if sampled:
        raise BenchError("the sign-off command gave a sample, but the header draws no mismatch")
    text = re.sub(r"^(\.param\s+mc_mm_switch\s*=\s*)0", r"\g<1>1", text, flags=re.M | re.I)
    text = re.sub(r"^(\.option\s.*\bseed\s*=\s*)\d+", rf"\g<1>{OWN_SEED}", text, flags=re.M | re.I)
    return text, OWN_SEED


def use_mismatch_sample(settings):
    """Point the block runs at a header that draws one fixed-seed mismatch sample."""
    with open(settings["header"]) as handle:
        text, seed = mismatch_header(handle.read(), settings["sampled"])
    if not settings["sampled"]:
        path = os.path.join(settings["folder"], "sample_header.spice")
        with open(path, "w") as handle:
            handle.write(text)
        settings["header"] = path
    settings["mismatch_seed"] = seed


def write_kit_cells(folder, netlist):
    """The kit cells that the decks use and the netlist lacks, copied from the kit's library."""
    with open(netlist) as handle:
        present = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I))
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_LIBRARY)
    with open(library) as handle:
        text = handle.read()
    lines = []
    for cell in KIT_CELLS:
        if cell in present:
            continue
        found = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.S | re.M | re.I)
        if not found:
            raise BenchError(f"{cell} is not in {library}")
        lines.append(found.group(0))
    path = os.path.join(folder, "kit_cells.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


# DECK RUNS
# Independent decks run two at a time, each ngspice on one thread. Each child is reaped with
# os.wait4, so every deck's CPU time is its own even while another deck runs beside it.
NGSPICE_AT_ONCE = 2

CPU_SECONDS = {}
_slots = threading.BoundedSemaphore(NGSPICE_AT_ONCE)
_lock = threading.Lock()
_running = {}
_stopped = threading.Event()
_failures = []


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def command_seconds():
    """CPU time of this command and every process it has waited for."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + child_seconds()


def run_child(command, folder, log):
    """Run one child to its end; return its exit status and its own CPU seconds."""
    with _lock:
        if _stopped.is_set():
            raise BenchError(f"{os.path.basename(command[-1])} not started, another deck failed")
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _running[process.pid] = process
    # The child is waited for without being reaped, so that stop_children never signals a
    # pid that the system may already have given to another process.
    os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
    with _lock:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        del _running[process.pid]
    return process.returncode, usage.ru_utime + usage.ru_stime


def stop_children(error):
    """Keep the first failure, kill every deck still running and start no more."""
    with _lock:
        if not _failures:
            _failures.append(error)
        _stopped.set()
        for process in _running.values():
            process.kill()


def run_ngspice(folder, name, deck):
    """Run one deck in folder, failing on an ngspice error."""
    path = os.path.join(folder, f"{name}.spice")
    with open(path, "w") as handle:
        handle.write(deck)
    with _slots:
        with open(os.path.join(folder, f"{name}.log"), "w") as log:
            status, seconds = run_child(["ngspice", "-b", path], folder, log)
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "simulation(s) aborted" in line]
    if status != 0 or errors:
        raise BenchError(f"{name} failed (status {status}): " + "; ".join(errors[:3]))
    CPU_SECONDS[name] = seconds
    return text


def together(first, second):
    """Run first here and second beside it, and return both results.

    A failure on either side stops the other at once, and the first failure is raised.
    """
    def stop_on_failure(future):
        if future.exception() is not None:
            stop_children(future.exception())

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        beside = pool.submit(second)
        beside.add_done_callback(stop_on_failure)
        try:
            result = first()
        except Exception as error:
            stop_children(error)
            concurrent.futures.wait([beside])
            raise _failures[0] from None
        concurrent.futures.wait([beside])
        if beside.exception() is not None:
            raise _failures[0] from None
        return result, beside.result()


def print_cpu_seconds():
    for name in sorted(CPU_SECONDS):
        print(f"cpu_{name}_s = {CPU_SECONDS[name]:.3g}")
    print(f"cpu_command_s = {command_seconds():.3g}")


def template(name, settings, **fields):
    with open(os.path.join(ROOT, "benches", "model", f"{name}.spice")) as handle:
        text = handle.read()
    fields.update(HEADER=settings["header"], NETLIST=settings["netlist"], KIT=settings["kit"])
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.split(".control")[0]:
        raise BenchError(f"{name} has a field left unfilled")
    return text


def waveforms(folder, name):
    return read_wrdata(os.path.join(folder, f"{name}.dat"))


# BLOCK RUNS
def run_sampler(settings):
    folder = settings["folder"]
    run_ngspice(folder, "sampler_ron", template("sampler_ron", settings))
    return blocks.sampler_parameters(waveforms(folder, "sampler_ron"))


def run_pedestal(settings):
    text = run_ngspice(settings["folder"], "sampler_pedestal", template("sampler_pedestal", settings))
    return blocks.pedestal_parameters(text)


def run_dac(settings):
    folder = settings["folder"]
    sources, moves = blocks.move_plan(settings["vdd"])
    with open(os.path.join(folder, "dac_moves.spice"), "w") as handle:
        handle.write(sources)
    run_ngspice(folder, "dac_caps", template("dac_caps", settings,
                                             MOVES=os.path.join(folder, "dac_moves.spice")))
    return blocks.dac_parameters(waveforms(folder, "dac_caps"), moves)


def comparator_slots(settings, name, slots):
    """Run one slot deck and return each slot's latch metric."""
    # A lead-in slot repeats the first one and is not read, because the plates and VCM are
    # still settling from power-up during the first decision.
    folder = settings["folder"]
    slots = [slots[0]] * LEAD_SLOTS + list(slots)
    sources, stop = blocks.slot_sources(slots, settings["vdd"])
    path = os.path.join(folder, f"{name}_slots.spice")
    with open(path, "w") as handle:
        handle.write(sources)
    deck = template("comp_slots", settings, SLOTS=path, STOP=f"{stop * 1e9:.1f}n")
    deck = deck.replace("comp_slots.dat", f"{name}.dat")
    run_ngspice(folder, name, deck)
    return blocks.slot_metrics(waveforms(folder, name), len(slots))[LEAD_SLOTS:]


def search_flips(settings, name, centres, first_span):
    """Flip point of every code from pairs of latch readings, moved until they bracket it."""
    flips, readings = {}, {code: [] for code in centres}
    pending = {code: (centre, first_span) for code, centre in centres.items()}
    for number_of_pass in range(FINE_PASSES):
        slots = []
        for (trim_p, trim_n), (centre, span) in pending.items():
            slots += [(trim_p, trim_n, centre - span), (trim_p, trim_n, centre + span)]
        metrics = comparator_slots(settings, f"{name}{number_of_pass}", slots)
        again = {}
        for number, code in enumerate(pending):
            readings[code] += [(slots[2 * number][2], metrics[2 * number]),
                               (slots[2 * number + 1][2], metrics[2 * number + 1])]
            flip, read = blocks.next_read(readings[code], settings["vdd"])
            if read is None:
                flips[code] = flip
            else:
                again[code] = read
        if not again:
            return flips
        pending = again
    raise BenchError("the flip points of trim " + ", ".join(str(code) for code in pending)
                     + f" are not bracketed after {FINE_PASSES} passes")


def run_comparator(settings):
    """Flip points at zero trim and at every code of each side, read by the latch."""
    flips = {}
    for number, (first, last) in enumerate(STAGES):
        codes = [(0, 0)] if first == 0 else []
        codes += [(code, 0) for code in range(max(first, 1), last + 1)]
        codes += [(0, code) for code in range(max(first, 1), last + 1)]
        centres = {}
        for code in codes:
            side = 0 if code[0] else 1
            known = {trim[side]: flip for trim, flip in flips.items() if trim[1 - side] == 0}
            centres[code] = blocks.predict_flip(known, code[side], 1 if side == 0 else -1, GUESS_STEP)
        span = blocks.WIDE_SPAN if first == 0 else blocks.NARROW_SPAN
        flips.update(search_flips(settings, f"comp_stage{number}_", centres, span))
    return flips


def run_noise(settings):
    with open(os.path.join(ROOT, "benches", "comp_noise.spice")) as handle:
        body = handle.read()
    deck = ("Comparator noise for the converter model, as the comp_noise bench\n"
            f".include {settings['header']}\n.include {settings['netlist']}\n"
            f".include {settings['kit']}\n" + body)
    text = run_ngspice(settings["folder"], "comp_noise", deck)
    found = re.findall(r"^noise_mv = (\S+)", text, re.M)
    if len(found) != 1:
        raise BenchError("comp_noise printed no noise_mv")
    return float(found[0])


# PARAMETERS
def parameters(settings, sampler, shares, flips, noise_mv, pedestal):
    ron_p, ron_n, plate_p, plate_n = sampler
    values = [("source_ohm", blocks.SOURCE_OHM)]
    for side, (levels, steps) in zip("pn", pedestal):
        for index, (level, step) in enumerate(zip(levels, steps)):
            values += [(f"pedestal_{side}_level_{index}", level), (f"pedestal_{side}_mv_{index}", step * 1e3)]
    for side, plate in (("p", plate_p), ("n", plate_n)):
        switched = 0.0
        for kind in "ab":
            for bit in blocks.BITS:
                capacitance = shares[f"{side}{kind}{bit}"] * plate * 1e15
                values.append((f"cap_{side}{kind}_{bit}", capacitance))
                switched += capacitance
        fixed = plate * 1e15 - switched
        if fixed <= 0:
            raise BenchError(f"the {side.upper()} halves add up to more than the plate")
        values.append((f"cap_{side}_fixed_ff", fixed))
    for index, level in enumerate(blocks.LEVELS):
        values += [(f"ron_level_{index}", level), (f"ron_p_{index}", ron_p[index]),
                   (f"ron_n_{index}", ron_n[index])]
    values.append(("offset_mv", flips[(0, 0)] * 1e3))
    for code in range(1, 32):
        values += [(f"flip_p_{code}", flips[(code, 0)] * 1e3), (f"flip_n_{code}", flips[(0, code)] * 1e3)]
    values += [("noise_uv", noise_mv * 1e3), ("noise_seed", settings["seed"])]
    return values


def headline(sampler, shares, flips, noise_mv):
    ron_p, ron_n, plate_p, plate_n = sampler
    offset = flips[(0, 0)]
    step_p, step_n = flips[(1, 0)] - offset, offset - flips[(0, 1)]
    worst_step = max(step_p, step_n) if min(step_p, step_n) > 0 else min(step_p, step_n)
    ron_worst = max(ron_p + ron_n)
    down = sum(shares[f"pa{bit}"] + shares[f"nb{bit}"] for bit in blocks.BITS) / LSB_SHARE - 31
    up = sum(shares[f"pb{bit}"] + shares[f"na{bit}"] for bit in blocks.BITS) / LSB_SHARE - 31
    return [
        ("offset_mv", offset * 1e3),
        ("trim_step_first_mv", worst_step * 1e3),
        ("trim_range_mv", min(flips[(30, 0)] - offset, offset - flips[(0, 30)]) * 1e3),
        ("noise_mv", noise_mv),
        ("ron_worst_ohm", ron_worst),
        ("tau_worst_ns", (blocks.SOURCE_OHM + ron_worst) * max(plate_p, plate_n) * 1e9),
        ("plate_p_ff", plate_p * 1e15),
        ("plate_n_ff", plate_n * 1e15),
        ("dac_gain_error_lsb", down if abs(down) >= abs(up) else up),
        ("dac_weight_error_lsb", blocks.worst_weight_error(shares)),
    ]


# MODEL
def build_model(folder):
    build = os.path.join(folder, "model_build")
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "--build-jobs", "1",
               "--top-module", "model_tb", "-Mdir", build, "-o", "model_tb"]
    command += [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    with open(os.path.join(folder, "model_build.log"), "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"the model does not build (status {status}, model_build.log)")
    return os.path.join(build, "model_tb")


def run_model(folder, binary, params_path, stimulus, name):
    """Run the model on a stimulus given as (name, value) pairs and point lines; return the codes file."""
    stimulus_path = os.path.join(folder, f"{name}.stimulus")
    with open(stimulus_path, "w") as handle:
        handle.write(stimulus)
    codes_path = os.path.join(folder, f"{name}.codes")
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        status = subprocess.run([binary, f"+params={params_path}", f"+stimulus={stimulus_path}",
                                 f"+codes={codes_path}"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"the model run {name} failed (status {status}, {name}.log)")
    return codes_path


def write_parameters(folder, values):
    path = os.path.join(folder, "model.params")
    with open(path, "w") as handle:
        for name, value in values:
            handle.write(f"{name} {value:.9g}\n")
    return path


def model_parameters(settings, build=False):
    """Every block run at the corner; returns the parameters file, the headline figures and,
    with build, the model's binary, built beside the comparator stages."""
    if not settings.get("kit"):
        settings["kit"] = write_kit_cells(settings["folder"], settings["netlist"])

    def beside_comparator():
        found = run_sampler(settings), run_dac(settings), run_noise(settings), run_pedestal(settings)
        return found, build_model(settings["folder"]) if build else None

    flips, ((sampler, shares, noise_mv, pedestal), binary) = together(lambda: run_comparator(settings),
                                                                      beside_comparator)
    path = write_parameters(settings["folder"],
                            parameters(settings, sampler, shares, flips, noise_mv, pedestal))
    return path, headline(sampler, shares, flips, noise_mv), binary


def nyquist_stimulus(vref):
    frequency = SIGNAL_BIN / SAMPLES * 1e6
    return (f"vref {vref}\nreset_ns 620.5\nconversions {SAMPLES + SETTLING_CONVERSIONS}\n"
            f"common_mode 0.5\nsine_amplitude {AMPLITUDE * vref}\nsine_hz {frequency!r}\nsine_phase 0.3\n")


def held_stimulus(vref):
    return (f"vref {vref}\nreset_ns 620.5\nconversions 0\ncommon_mode 0.5\n"
            f"sine_amplitude {HELD_AMPLITUDE}\nsine_hz {HELD_HZ!r}\nsine_phase {HELD_FIRST_ANGLE!r}\n"
            f"sine_skip_ns {HELD_SKIP_NS}\nsampled_edges {HELD_EDGES}\n")


def sampled_distortion(folder, binary, params_path, vref):
    """Peak residual of the model's sampled plates against a fitted sine, in LSB."""
    path = run_model(folder, binary, params_path, held_stimulus(vref), "sampled")
    samples = sine_fit.read_sampled(path)
    if len(samples) != HELD_EDGES:
        raise BenchError(f"the model gave {len(samples)} sampled edges, not {HELD_EDGES}")
    angles, values = zip(*samples)
    return sine_fit.distortion_lsb(angles, values, 2 * vref / 64)


def main():
    try:
        settings = environment()
        use_mismatch_sample(settings)
        path, figures, binary = model_parameters(settings, build=True)
        figures.append(("mismatch_seed", settings["mismatch_seed"]))
        codes_path = run_model(settings["folder"], binary, path, nyquist_stimulus(settings["vref"]), "nyquist")
        codes = sndr.read_codes(codes_path)
        if len(codes) != SAMPLES + SETTLING_CONVERSIONS:
            raise BenchError(f"the model gave {len(codes)} codes, not {SAMPLES + SETTLING_CONVERSIONS}")
        figures.append(("sndr_db", sndr.sndr_db(codes[SETTLING_CONVERSIONS:], SIGNAL_BIN)))
        figures.append(("sampled_distortion_lsb",
                        sampled_distortion(settings["folder"], binary, path, settings["vref"])))
    except (BenchError, WaveformError, sndr.RecordError, sine_fit.FitError, OSError, ValueError) as error:
        print(f"model bench failed: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print_cpu_seconds()
    return 0


if __name__ == "__main__":
    sys.exit(main())
