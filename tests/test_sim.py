"""Tests of the ngspice runner."""

import stat
import time

import pytest

from aracs import sim
from aracs.sim import SimError

NAMES = ["vsg_diff_mv", "gm_pair_us"]


def fake_ngspice(tmp_path, body):
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


def printing(tmp_path, text, code=0):
    return fake_ngspice(tmp_path, f"cat <<'EOF'\n{text}\nEOF\nexit {code}")


# Parsing
def test_parse_reads_each_name():
    text = "Note: banner\nvsg_diff_mv = -4.1e-01\n  gm_pair_us = 1.864e+02  \nother = 3\n"
    assert sim.parse_values(text, NAMES) == {"vsg_diff_mv": -0.41, "gm_pair_us": 186.4}


def test_parse_fails_on_missing_name():
    with pytest.raises(SimError, match="no value for gm_pair_us"):
        sim.parse_values("vsg_diff_mv = 1.0\n", NAMES)


def test_parse_fails_on_repeated_name():
    with pytest.raises(SimError, match="twice"):
        sim.parse_values("vsg_diff_mv = 1\nvsg_diff_mv = 1\ngm_pair_us = 1\n", NAMES)


@pytest.mark.parametrize("raw", ["", "1.2.3", "abc", "1e", "nan", "inf", "-inf"])
def test_parse_fails_on_garbled_value(raw):
    with pytest.raises(SimError):
        sim.parse_values(f"vsg_diff_mv = {raw}\ngm_pair_us = 1\n", NAMES)


# Runs
def test_simulate_writes_folder_and_reads_values(tmp_path):
    program = printing(tmp_path, "vsg_diff_mv = 0.5\ngm_pair_us = 190")
    folder = tmp_path / "run" / "seed_01"
    values = sim.simulate(folder, "pair", "* deck\n.end\n", NAMES, 10, program=program)
    assert values == {"vsg_diff_mv": 0.5, "gm_pair_us": 190.0}
    assert (folder / ".spiceinit").read_text() == sim.SPICEINIT
    assert (folder / "pair.sp").read_text() == "* deck\n.end\n"
    assert "gm_pair_us = 190" in (folder / "pair.log").read_text()


def test_simulate_runs_in_its_folder_with_the_given_spiceinit(tmp_path):
    program = fake_ngspice(tmp_path, 'echo "args = $#"; echo "deck = $2"; cat .spiceinit; '
                                     'echo "vsg_diff_mv = 1"; echo "gm_pair_us = 2"')
    folder = tmp_path / "plain"
    sim.simulate(folder, "pair", "* deck\n", NAMES, 10, sim.PLAIN_SPICEINIT, program)
    log = (folder / "pair.log").read_text()
    assert "deck = pair.sp" in log
    assert "ngbehavior" not in log and "set numdgt=10" in log
    assert (folder / ".spiceinit").read_text() == sim.PLAIN_SPICEINIT


def test_spiceinit_settings():
    assert "set num_threads=1" in sim.SPICEINIT and "set num_threads=1" in sim.PLAIN_SPICEINIT
    assert "set ngbehavior=hsa" in sim.SPICEINIT and "set ng_nomodcheck" in sim.SPICEINIT
    assert "ngbehavior" not in sim.PLAIN_SPICEINIT and "nomodcheck" not in sim.PLAIN_SPICEINIT
    plain = [line for line in sim.SPICEINIT.splitlines() if "hsa" not in line and "nomodcheck" not in line]
    assert plain == sim.PLAIN_SPICEINIT.splitlines()


def test_simulate_fails_on_exit_code(tmp_path):
    program = printing(tmp_path, "vsg_diff_mv = 1\ngm_pair_us = 2", code=3)
    with pytest.raises(SimError, match=r"exited with 3, see .*pair\.log"):
        sim.simulate(tmp_path / "run", "pair", "* deck\n", NAMES, 10, program=program)
    assert (tmp_path / "run" / "pair.log").is_file()


def test_simulate_fails_on_garbage(tmp_path):
    program = fake_ngspice(tmp_path, "printf '\\377\\376 garbage ###\\nvsg_diff_mv = 1..2\\ngm_pair_us = 2\\n'")
    with pytest.raises(SimError, match=r"run/pair\.sp: vsg_diff_mv has no number.*pair\.log"):
        sim.simulate(tmp_path / "run", "pair", "* deck\n", NAMES, 10, program=program)


def test_simulate_fails_without_values(tmp_path):
    program = printing(tmp_path, "Note: nothing measured")
    with pytest.raises(SimError, match="no value for vsg_diff_mv, gm_pair_us"):
        sim.simulate(tmp_path / "run", "pair", "* deck\n", NAMES, 10, program=program)


def test_simulate_fails_on_time_out(tmp_path):
    # The child keeps the output pipe open, so the time-out must end it too
    program = fake_ngspice(tmp_path, "echo started\nsleep 30 &\nwait\necho vsg_diff_mv = 1")
    start = time.monotonic()
    with pytest.raises(SimError, match=r"ran past 1 s, see .*pair\.log"):
        sim.simulate(tmp_path / "run", "pair", "* deck\n", NAMES, 1, program=program)
    assert time.monotonic() - start < 10
    assert "started" in (tmp_path / "run" / "pair.log").read_text()


def test_ngspice_missing_from_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimError, match="not on PATH"):
        sim.ngspice()
    with pytest.raises(SimError, match="not on PATH"):
        sim.simulate(tmp_path / "run", "pair", "* deck\n", NAMES, 10)


def test_simulate_fails_on_a_program_that_cannot_start(tmp_path):
    with pytest.raises(SimError, match="cannot start"):
        sim.simulate(tmp_path / "run", "pair", "* deck\n", NAMES, 10, program=str(tmp_path / "none"))


# Model header
def test_header_nominal_and_seeded():
    nominal = sim.header("charz pair, nominal, tt, 27 C")
    assert nominal[0] == "* charz pair, nominal, tt, 27 C"
    assert ".param MC_MM_SWITCH=0" in nominal and ".option seed=1" in nominal and ".temp 27" in nominal
    seeded = sim.header("charz pair, seed_07", seed=7)
    assert ".param MC_MM_SWITCH=1" in seeded and ".option seed=7" in seeded
    includes = [line for line in nominal if line.startswith(".include ")]
    assert len(includes) == len(sim.MODEL_FILES)
    assert all(str(sim.model_root()) in line for line in includes)


def test_header_swaps_process_files():
    text = "\n".join(sim.header("study", "sf", -40))
    for name in ("continuous/parameters_fet_sf.spice", "corners/sf.spice", "corners/sf/specialized_cells.spice"):
        assert name in text
    assert "_tt" not in text and "corners/tt" not in text
    assert ".temp -40" in text and "rescap/res_typical__cap_typical.spice" in text


@pytest.mark.parametrize("process", ["xx", "TT", "", "tt "])
def test_header_rejects_unknown_process(process):
    with pytest.raises(SimError, match="is not one of tt, ff, ss, fs, sf"):
        sim.header("study", process)


@pytest.mark.parametrize("corner", ["high", "low"])
def test_header_swaps_the_resistor_corner(corner):
    includes = [line for line in sim.header("study", "ss", 27, resistors=corner) if line.startswith(".include ")]
    assert len(includes) == len(sim.MODEL_FILES)
    assert sum(line.endswith(f"continuous/parameters_res_{corner}.spice") for line in includes) == 1
    assert not any("parameters_res_nom" in line for line in includes)
    assert sum(line.endswith("rescap/res_typical__cap_typical.spice") for line in includes) == 1
    assert sum(line.endswith("continuous/parameters_fet_ss.spice") for line in includes) == 1


def test_header_keeps_typical_resistors_by_default():
    assert sim.header("study", "sf", -40) == sim.header("study", "sf", -40, resistors="typical")
    assert sim.process_files("tt") == sim.MODEL_FILES


@pytest.mark.parametrize("corner", ["nokit", "High", ""])
def test_header_rejects_unknown_resistor_corner(corner):
    with pytest.raises(SimError, match="resistor corner .* is not one of typical, high, low"):
        sim.header("study", "tt", resistors=corner)


def test_header_fails_on_missing_model_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimError, match="model file .*nokit.* is missing"):
        sim.header("study")


def test_header_fails_on_one_missing_model_file(tmp_path, monkeypatch):
    root = tmp_path / "kit" / "sky130A" / "libs.tech" / "combined"
    for name in sim.process_files("ss"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("* model\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    assert len(sim.header("study", "ss")) == 6 + len(sim.MODEL_FILES) + 3
    (root / "corners/ss.spice").unlink()
    with pytest.raises(SimError, match="corners/ss.spice is missing"):
        sim.header("study", "ss")


# Parallel runs
def test_run_all_collects_results_and_errors():
    said = []

    def fails():
        raise SimError("second broke")

    assert sim.run_all({"a": lambda: 1, "b": lambda: 2}, 2, said.append) == {"a": 1, "b": 2}
    assert len(said) == 2 and all(" done (" in line for line in said)
    with pytest.raises(SimError, match="second broke"):
        sim.run_all({"first": lambda: 1, "second": fails}, 2, said.append)


@pytest.mark.parametrize("jobs", [0, sim.MAX_JOBS + 1])
def test_run_all_limits_jobs(jobs):
    with pytest.raises(SimError, match="--jobs"):
        sim.run_all({}, jobs, print)


# Trim sources
def test_trim_sources_put_each_bit_on_its_own_pin():
    print("codes 1 and 16 set opposite ends of the bus")
    assert sim.trim_sources(1, "1.2") == ["vtrim4 trim4 0 0", "vtrim3 trim3 0 0", "vtrim2 trim2 0 0",
                                           "vtrim1 trim1 0 0", "vtrim0 trim0 0 1.2"]
    assert sim.trim_sources(16, "1.2") == ["vtrim4 trim4 0 1.2", "vtrim3 trim3 0 0", "vtrim2 trim2 0 0",
                                            "vtrim1 trim1 0 0", "vtrim0 trim0 0 0"]
    assert sim.trim_sources(sim.RESET_CODE)[0] == "vtrim4 trim4 0 {vdd}"


def test_trim_alters_follow_the_sources():
    assert sim.trim_alters(31, "1.2") == [f"alter vtrim{bit} dc = 1.2" for bit in (4, 3, 2, 1, 0)]
    assert sim.trim_alters(0, "1.2") == [f"alter vtrim{bit} dc = 0" for bit in (4, 3, 2, 1, 0)]


@pytest.mark.parametrize("code", [-1, 32, 1.0, True, "16", None])
def test_trim_code_outside_the_bus_fails(code):
    with pytest.raises(sim.SimError, match="is not an integer from 0 to 31"):
        sim.trim_sources(code)
    with pytest.raises(sim.SimError, match="is not an integer from 0 to 31"):
        sim.trim_alters(code, "1.2")
