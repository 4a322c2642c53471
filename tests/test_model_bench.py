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
