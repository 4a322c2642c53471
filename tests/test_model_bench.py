import math
import os
import sys
import threading
import time

import pytest

import model_bench as bench

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/parameters_fet_tt.spice
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.2
"""


def test_own_draw_switches_mismatch_on_with_its_seed():
    text, seed = bench.mismatch_header(HEADER, sampled=False)
    assert seed == bench.OWN_SEED == 101
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=101 reltol=1e-4\n" in text
    assert text.replace("=101 ", "=1 ").replace("SWITCH=1\n.param MC_PR", "SWITCH=0\n.param MC_PR") == HEADER


def test_sample_from_the_command_is_used_as_it_is():
    given = HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace("seed=1 ", "seed=7 ")
    text, seed = bench.mismatch_header(given, sampled=True)
    assert text == given
    assert seed == 7


def test_header_and_environment_must_agree():
    with pytest.raises(bench.BenchError, match="gave no sample"):
        bench.mismatch_header(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), sampled=False)
    with pytest.raises(bench.BenchError, match="draws no mismatch"):
        bench.mismatch_header(HEADER, sampled=True)


def test_garbled_or_missing_header_fails():
    for text in ["", HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                 HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=on"),
                 HEADER.replace(".option seed=1 reltol=1e-4\n", ""),
                 HEADER + ".param MC_MM_SWITCH=1\n"]:
        with pytest.raises(bench.BenchError, match="once each"):
            bench.mismatch_header(text, sampled=False)


def test_own_draw_is_written_for_the_block_runs(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    settings = {"header": str(path), "folder": str(tmp_path), "sampled": False}
    bench.use_mismatch_sample(settings)
    assert settings["header"] == str(tmp_path / "sample_header.spice")
    assert "MC_MM_SWITCH=1" in (tmp_path / "sample_header.spice").read_text()
    assert settings["mismatch_seed"] == 101
    with pytest.raises(OSError):
        bench.use_mismatch_sample({"header": str(tmp_path / "none.spice"), "folder": str(tmp_path),
                                   "sampled": False})


# TWO DECKS AT ONCE
FAKE_NGSPICE = """#!{python}
import sys, time
deck = open(sys.argv[2]).read()
with open("{stamps}", "a") as stamps:
    stamps.write(f"start {{time.monotonic()}}\\n")
if "burn" in deck:
    while time.process_time() < 0.6:
        pass
if "sleep" in deck:
    time.sleep(float(deck.split("sleep")[1].split()[0]))
with open("{stamps}", "a") as stamps:
    stamps.write(f"end {{time.monotonic()}}\\n")
print("error: asked to fail" if "fail" in deck else "done")
sys.exit(1 if "fail" in deck else 0)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE.format(python=sys.executable, stamps=tmp_path / "stamps"))
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setattr(bench, "CPU_SECONDS", {})
    monkeypatch.setattr(bench, "_stopped", threading.Event())
    monkeypatch.setattr(bench, "_failures", [])
    return tmp_path


def deck_run(folder, name, deck):
    return lambda: bench.run_ngspice(str(folder), name, deck)


def most_at_once(stamps):
    events = sorted((float(instant), 1 if kind == "start" else -1)
                    for kind, instant in (line.split() for line in stamps.read_text().splitlines()))
    running = most = 0
    for _, change in events:
        running += change
        most = max(most, running)
    return most


def test_each_deck_keeps_its_own_cpu_time(fake_ngspice):
    for first, second in (("burn", "sleep 0.8"), ("sleep 0.8", "burn")):
        bench.CPU_SECONDS.clear()
        bench.together(deck_run(fake_ngspice, "first", first), deck_run(fake_ngspice, "second", second))
        burner, sleeper = ("first", "second") if first == "burn" else ("second", "first")
        assert 0.5 < bench.CPU_SECONDS[burner] < 1.5
        assert bench.CPU_SECONDS[sleeper] < 0.3
    assert most_at_once(fake_ngspice / "stamps") == 2


def test_results_come_back_in_order(fake_ngspice):
    first, second = bench.together(deck_run(fake_ngspice, "a", "sleep 0.3"), lambda: "beside")
    assert "done" in first and second == "beside"


def test_never_more_than_two_decks_at_once(fake_ngspice):
    def lane(name):
        def decks():
            for number in range(2):
                bench.run_ngspice(str(fake_ngspice), f"{name}{number}", "sleep 0.3")
        return decks

    started = time.monotonic()
    bench.together(lane("a"), lambda: bench.together(lane("b"), lane("c")))
    assert most_at_once(fake_ngspice / "stamps") == 2
    assert time.monotonic() - started > 0.85
    assert len(bench.CPU_SECONDS) == 6


def test_a_failing_deck_fails_the_bench_and_stops_the_other(fake_ngspice):
    for failing_first in (True, False):
        bench._stopped.clear()
        bench._failures.clear()
        failing = deck_run(fake_ngspice, "broken", "fail")
        long = deck_run(fake_ngspice, "long", "sleep 30")
        started = time.monotonic()
        with pytest.raises(bench.BenchError, match="broken failed .status 1.: error: asked to fail"):
            bench.together(*((failing, long) if failing_first else (long, failing)))
        assert time.monotonic() - started < 10
        assert "broken" not in bench.CPU_SECONDS and "long" not in bench.CPU_SECONDS
        with pytest.raises(bench.BenchError, match="not started"):
            bench.run_ngspice(str(fake_ngspice), "after", "sleep 0.1")


def test_a_failure_beside_the_decks_stops_them(fake_ngspice):
    def broken():
        raise ValueError("garbled waveform")

    started = time.monotonic()
    with pytest.raises(ValueError, match="garbled"):
        bench.together(deck_run(fake_ngspice, "long", "sleep 30"), broken)
    assert time.monotonic() - started < 10


# SAMPLED SINE
def test_held_sine_is_sampler_holds():
    stimulus = dict(line.split() for line in bench.held_stimulus(1.0).splitlines())
    assert float(stimulus["sine_hz"]) == 500e3 and float(stimulus["sine_amplitude"]) == 1.0
    assert int(stimulus["sampled_edges"]) == 16 and int(stimulus["conversions"]) == 0
    # 1 us frames plus the skip give sampler_hold's 1.125 us, so the 16 edges fall on every
    # sixteenth of the sine's cycle once, starting at 90 degrees
    period = 1e-6 + float(stimulus["sine_skip_ns"]) * 1e-9
    assert period == pytest.approx(1.125e-6)
    sixteenths = sorted(round((float(stimulus["sine_phase"]) / (2 * math.pi) + 500e3 * period * number)
                              * 16) % 16 for number in range(16))
    assert sixteenths == list(range(16))
    assert float(stimulus["sine_phase"]) == pytest.approx(math.pi / 2)
