"""Tests of the mismatch characterisation bench."""

import math
import random
import re
import stat

import pytest

from aracs import charz, design

NAMES = ["vsg_diff_mv", "gm_pair_us"]


def figure_values(scale=1.0):
    return {figure.name: (figure.low + figure.high) / 2 * scale for figure in charz.FIGURES}


def fake_ngspice(tmp_path, text, code=0):
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


# Parsing

def test_parse_reads_each_name():
    text = "Note: banner\nvsg_diff_mv = -4.1e-01\n  gm_pair_us = 1.864e+02  \nother = 3\n"
    assert charz.parse_values(text, NAMES) == {"vsg_diff_mv": -0.41, "gm_pair_us": 186.4}


def test_parse_fails_on_missing_name():
    with pytest.raises(charz.CharzError, match="no value for gm_pair_us"):
        charz.parse_values("vsg_diff_mv = 1.0\n", NAMES)


@pytest.mark.parametrize("raw", ["", "1.2.3", "abc", "nan", "inf", "-inf"])
def test_parse_fails_on_garbled_value(raw):
    with pytest.raises(charz.CharzError):
        charz.parse_values(f"vsg_diff_mv = {raw}\ngm_pair_us = 1\n", NAMES)


def test_parse_fails_on_repeated_name():
    with pytest.raises(charz.CharzError, match="twice"):
        charz.parse_values("vsg_diff_mv = 1\nvsg_diff_mv = 1\ngm_pair_us = 1\n", NAMES)


# Limits

@pytest.mark.parametrize("figure", charz.FIGURES + charz.STIMULUS, ids=lambda f: f.name)
def test_limits_pass_at_edges_and_fail_just_past(figure):
    for edge in (figure.low, figure.high):
        charz.check_limits({figure.name: edge}, [figure])
    for past in (math.nextafter(figure.low, -math.inf), math.nextafter(figure.high, math.inf)):
        with pytest.raises(charz.CharzError, match=figure.name):
            charz.check_limits({figure.name: past}, [figure])


# Statistics

def test_spread_gives_sample_sigma():
    mean, sigma = charz.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5
    assert sigma == pytest.approx(math.sqrt(5 / 3), rel=1e-12)


def test_spread_relative_is_percent_of_mean():
    mean, sigma = charz.spread([99.0, 101.0], relative=True)
    assert mean == 100.0
    assert sigma == pytest.approx(math.sqrt(2), rel=1e-12)


def test_spread_is_order_independent():
    values = [random.Random(7).gauss(2464.0, 17.0) for _ in range(40)]
    shuffled = values[:]
    random.Random(3).shuffle(shuffled)
    for relative in (False, True):
        forward = charz.spread(values, relative)
        assert charz.spread(values[::-1], relative) == forward
        assert charz.spread(shuffled, relative) == forward


@pytest.mark.parametrize("samples", [[], [1.0], [1.0, math.nan], [1.0, math.inf]])
def test_spread_fails_without_two_finite_samples(samples):
    with pytest.raises(charz.CharzError):
        charz.spread(samples)


@pytest.mark.parametrize("samples", [[-1.0, 1.0], [-2.0, -1.0]])
def test_relative_spread_fails_without_positive_mean(samples):
    with pytest.raises(charz.CharzError, match="positive mean"):
        charz.spread(samples, relative=True)


def test_summarise_is_order_independent():
    samples = {seed: figure_values(1 + 0.01 * seed) for seed in range(1, 6)}
    reordered = {seed: samples[seed] for seed in [4, 1, 5, 3, 2]}
    assert charz.summarise(figure_values(), samples) == charz.summarise(figure_values(), reordered)


def test_summarise_fails_on_missing_figure():
    samples = {seed: figure_values() for seed in (1, 2)}
    del samples[2]["ron_ohm"]
    with pytest.raises(charz.CharzError, match="seed_02 has no value for ron_ohm"):
        charz.summarise(figure_values(), samples)


# Decks

def test_deck_draws_one_instance_per_finger_without_m():
    for bench in charz.BENCHES:
        text, names = charz.deck(bench, 5)
        assert not re.search(r"\sm\s*=", text)
        assert ".option seed=5" in text
        assert ".param MC_MM_SWITCH=1" in text
        assert all(f"print {name}" in text for name in names)
    text, _ = charz.deck("pair", 5)
    assert len(re.findall(r"^xm1a_\d+ ", text, re.M)) == design.PAIR["fingers"]
    assert len(re.findall(r"^xm1b_\d+ ", text, re.M)) == design.PAIR["fingers"]
    nominal, _ = charz.deck("pair", None)
    assert ".param MC_MM_SWITCH=0" in nominal


def test_benches_print_every_figure():
    printed = [name for bench in charz.BENCHES for name in charz.deck(bench, 1)[1]]
    assert sorted(printed) == sorted(f.name for f in charz.FIGURES + charz.STIMULUS)


# Failing runs

def test_run_fails_on_output_without_values(tmp_path):
    program = fake_ngspice(tmp_path, "Note: nothing measured")
    with pytest.raises(charz.CharzError, match="no value for"):
        charz.run(3, tmp_path / "out", program)


def test_run_fails_on_garbled_value(tmp_path):
    program = fake_ngspice(tmp_path, "vos_pair_mv = \ngm_pair_us = 186\ngm_id_pair = 18")
    with pytest.raises(charz.CharzError, match="vos_pair_mv has no number"):
        charz.run(3, tmp_path / "out", program)


def test_run_fails_on_ngspice_exit_code(tmp_path):
    program = fake_ngspice(tmp_path, "vos_pair_mv = 0.1", code=1)
    with pytest.raises(charz.CharzError, match="exited with 1"):
        charz.run(3, tmp_path / "out", program)


@pytest.mark.parametrize("seeds, jobs", [(1, 4), (0, 4), (40, 0), (40, 5)])
def test_bad_arguments_fail(tmp_path, seeds, jobs):
    with pytest.raises(charz.CharzError):
        charz.characterise(seeds, tmp_path, jobs)


def test_command_fails_on_missing_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    doc = tmp_path / "charz.rst"
    assert charz.main(["--seeds", "2", "--out", str(tmp_path / "out"), "--doc", str(doc)]) == 1
    assert "model file" in capsys.readouterr().err
    assert not doc.exists()


# Whole bench at 40 seeds against hand figures

@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    out = tmp_path_factory.mktemp("charz")
    return {row["figure"].name: row for row in charz.characterise(40, out)}


def card_value(relative_path, name):
    text = (charz.model_root() / relative_path).read_text()
    match = re.search(rf"{name}\s*=\s*\{{?\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)", text)
    assert match, f"{name} not in {relative_path}"
    return float(match.group(1))


def xhigh_po_hand(size):
    """2000 Ohm/sq over leff/weff plus two heads, from the kit's model card."""
    sheet = card_value("continuous/parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs")
    leff = size["l"] - 0.0592
    weff = size["w"] - 0.056
    head = 188.2 / (weff + 1.41)
    return size.get("strips", 1) * (sheet * leff / weff + 2 * head) / size.get("parallel", 1)


def test_resistor_nominals_match_model_card(rows):
    assert rows["r_pedestal_ohm"]["nominal"] == pytest.approx(xhigh_po_hand(design.PEDESTAL_RES), rel=1e-3)
    assert rows["r_ladder_ohm"]["nominal"] == pytest.approx(xhigh_po_hand(design.LADDER), rel=1e-3)


def test_pair_sigma_matches_pelgrom(rows):
    # 40 seeds estimate sigma to about 11%, so 35% still catches a factor of 2
    coefficient = card_value("continuous/models_global.spice", "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt")
    pair = design.PAIR
    expected = math.sqrt(2) * coefficient * 1000 / math.sqrt(pair["w"] * pair["l"] * pair["fingers"])
    assert rows["vsg_diff_mv"]["sigma"] == pytest.approx(expected, rel=0.35)
    assert rows["vos_pair_mv"]["sigma"] < rows["vsg_diff_mv"]["sigma"]


def test_mirror_sigma_matches_pelgrom(rows):
    coefficient = card_value("continuous/models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt")
    sink = design.SINK
    threshold = math.sqrt(2) * coefficient / math.sqrt(sink["w"] * sink["l"] * sink["fingers"])
    expected = rows["gm_id_sink"]["nominal"] * threshold * 100
    assert rows["ratio_pct"]["sigma"] == pytest.approx(expected, rel=0.35)
    assert rows["delta_na"]["sigma"] == pytest.approx(rows["ratio_pct"]["sigma"] * 100, rel=1e-3)


def test_switch_unit_matches_recorded_on_resistance(rows):
    # The architecture records 7.7 kOhm um for one device at V_SG = 1.2 V and tt
    width = design.SWITCH["w"] * design.SWITCH["fingers_per_unit"]
    assert rows["ron_ohm"]["nominal"] == pytest.approx(7700 / width, rel=0.15)


def test_document_names_command_and_figures(rows):
    text = charz.document(list(rows.values()), "python -m aracs.charz", charz.datetime.now(charz.timezone.utc), 5.0)
    assert text.startswith("Mismatch characterisation\n=========================\n")
    assert "``python -m aracs.charz``" in text
    for figure in charz.FIGURES:
        assert figure.label in text
