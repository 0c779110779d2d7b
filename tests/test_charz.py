"""Tests of the mismatch characterisation bench."""

import json
import math
import random
import re
import stat
from pathlib import Path

import pytest

from aracs import charz, design, sim
from aracs.model import measured, transfer

NETLIST = Path(__file__).resolve().parents[1] / "netlists" / "csense.spice"
NAMES = [figure.name for figure in charz.FIGURES]


def figure_values(scale=1.0):
    return {figure.name: (figure.low + figure.high) / 2 * scale for figure in charz.FIGURES + charz.STIMULUS}


def fake_ngspice(tmp_path, text, code=0):
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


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
    text, _ = charz.deck("pair_vin", 5)
    assert len(re.findall(r"^xm1a_\d+ ", text, re.M)) == design.PAIR["fingers"]
    assert len(re.findall(r"^xm1b_\d+ ", text, re.M)) == design.PAIR["fingers"]
    nominal, _ = charz.deck("pair_vin", None)
    assert ".param MC_MM_SWITCH=0" in nominal


def instances(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def test_pair_benches_draw_the_same_instances_in_order():
    # The rows compare seed by seed only while every pair deck lists the same fingers in the same order
    names = [[fields[0] for fields in instances(charz.deck(bench, 5)[0], "xm1")]
             for bench in ("pair_vin", "pair_a", "pair_sources")]
    assert names[0] == names[1] == names[2]
    assert len(names[0]) == 2 * design.PAIR["fingers"]


def test_pair_vin_bench_has_the_wells_on_the_rail_and_m1b_below_it():
    text, _ = charz.deck("pair_vin", 5)
    assert f"vsp top sp {charz.PEDESTAL_DROP}" in text
    for fields in instances(text, "xm1b_"):
        assert fields[1:5] == ["g1", "g1", "sp", "top"]
    for fields in instances(text, "xm1a_"):
        assert fields[1:5] == ["da", "g1", "sa", "top"]


@pytest.mark.parametrize("wells", ["b", "", None])
def test_pair_bench_fails_on_unknown_wells(wells):
    with pytest.raises(charz.CharzError, match="pair wells"):
        charz.pair_bench(wells)


def test_replica_bench_is_the_replica_as_drawn():
    """Every finger of the schematic's replica, with sw at the rail and q at 0 V."""
    def normalise(fields, nodes):
        # Compare parameters by value, and drop the netlister's m=1
        parameters = dict(field.split("=") for field in fields[6:])
        parameters.pop("m", None)
        return ([nodes.get(node, node) for node in fields[:6]],
                sorted((key, float(value)) for key, value in parameters.items()))

    print(f"reading the replica from {NETLIST}")
    drawn = [normalise(fields, {"sw": "top"}) for fields in instances(NETLIST.read_text(), "xmr")]
    bench = [normalise(fields, {}) for fields in instances(charz.deck("replica", 5)[0], "xmr")]
    fingers = design.REPLICA["series"] * design.REPLICA["parallel"] * design.SWITCH["fingers_per_unit"]
    print(f"the bench draws {len(bench)} fingers, the schematic {len(drawn)}")
    assert len(bench) == design.REPLICA["series"] * design.REPLICA_CHAINS == fingers
    assert sorted(bench) == sorted(drawn)
    assert all(nodes[2] == "q" and nodes[4] == "sp" for nodes, _ in bench)


@pytest.mark.parametrize("change", [{"series": 0}, {"series": 2.5}, {"series": None}])
def test_replica_bench_fails_on_garbled_size(monkeypatch, change):
    monkeypatch.setattr(design, "REPLICA", dict(design.REPLICA, **change))
    with pytest.raises(charz.CharzError, match="replica series count"):
        charz.deck("replica", 1)


@pytest.mark.parametrize("chains", [0, -1, 8.0])
def test_replica_bench_fails_on_garbled_chain_count(monkeypatch, chains):
    monkeypatch.setattr(design, "REPLICA_CHAINS", chains)
    with pytest.raises(charz.CharzError, match="replica chain count"):
        charz.deck("replica", 1)


def drawn_parts(fields, nodes):
    """Nodes, kit model and sizes of one instance line, with the width of a fixed-width resistor spelt out."""
    position = next(index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__"))
    parameters = dict(field.split("=") for field in fields[position + 1:])
    parameters.pop("m", None)
    model = fields[position]
    fixed = re.fullmatch(r"(sky130_fd_pr__res_xhigh_po)_(\d+)p(\d+)", model)
    if fixed:
        model = fixed.group(1)
        parameters["w"] = f"{fixed.group(2)}.{fixed.group(3)}"
    return ([nodes.get(node, node) for node in fields[1:position]], model,
            tuple(sorted((key, float(value)) for key, value in parameters.items())))


def test_driver_bench_is_the_driver_as_drawn():
    """Every transistor of the schematic's driver with x on inp, vcc on inn and g1 on out."""
    print(f"reading the g1 driver from {NETLIST}")
    netlist = NETLIST.read_text()
    text, _ = charz.deck("driver", 5)
    nodes = {"x": "inp", "vcc": "inn", "g1": "out", "vss": "0"}
    for prefix in ("xmda_", "xmdb_", "xmla_", "xmlb_"):
        drawn = sorted(drawn_parts(fields, nodes) for fields in instances(netlist, prefix))
        bench = sorted(drawn_parts(fields, {}) for fields in instances(text, prefix))
        assert drawn and bench == drawn, prefix
    assert len(instances(text, "xmda_")) == design.DRIVER_INPUT["fingers"] == 4
    assert len(instances(text, "xmla_")) == design.DRIVER_LOAD["fingers"] == 2

    # Compare the tail strips by size, since the joints have other names
    drawn = [drawn_parts(fields, nodes) for fields in instances(netlist, "xrt_")]
    bench = [drawn_parts(fields, {}) for fields in instances(text, "xrt_")]
    assert len(bench) == len(drawn) == design.DRIVER_TAIL_RES["strips"] == 6
    assert {(model, size) for _, model, size in bench} == {(model, size) for _, model, size in drawn}
    assert bench[0][0][0] == "tail" and bench[-1][0][1:] == ["0", "0"]


def test_rx_bench_is_rx_as_drawn():
    drawn = [drawn_parts(fields, {}) for fields in instances(NETLIST.read_text(), "xrx ")]
    bench = [drawn_parts(fields, {}) for fields in instances(charz.deck("rx", 5)[0], "xrx_")]
    assert len(drawn) == len(bench) == 1
    assert bench[0][1:] == drawn[0][1:]
    assert bench[0][0] == ["rxh", "rxl", "0"]


def test_driver_servo_closes_around_the_output():
    # inp must rise when out sits below the set level, the sign that makes the loop negative
    text, _ = charz.deck("driver", 5)
    assert f"einp inp inn set out {charz.DRIVER_SERVO:g}" in text
    assert f"vinn inn 0 {charz.DRIVER_INN}" in text and f"vset set 0 {charz.DRIVER_OUT}" in text


def test_benches_print_every_figure():
    printed = [name for bench in charz.BENCHES for name in charz.deck(bench, 1)[1]]
    assert sorted(printed) == sorted(f.name for f in charz.FIGURES + charz.STIMULUS)


# Failing runs

def test_run_fails_on_output_without_values(tmp_path):
    program = fake_ngspice(tmp_path, "Note: nothing measured")
    with pytest.raises(sim.SimError, match="no value for"):
        charz.run(3, tmp_path / "out", program)


def test_run_fails_on_garbled_value(tmp_path):
    program = fake_ngspice(tmp_path, "vos_vin_mv = \ngm_pair_us = 186\ngm_id_pair = 18\nslope_pair = 1.27")
    with pytest.raises(sim.SimError, match="vos_vin_mv has no number"):
        charz.run(3, tmp_path / "out", program)


def test_run_fails_on_ngspice_exit_code(tmp_path):
    program = fake_ngspice(tmp_path, "vos_vin_mv = 0.1", code=1)
    with pytest.raises(sim.SimError, match="exited with 1"):
        charz.run(3, tmp_path / "out", program)


def test_run_fails_on_a_value_past_its_limit(tmp_path):
    values = figure_values()
    values["iref_ua"] = 10.02
    program = fake_ngspice(tmp_path, "\n".join(f"{name} = {value}" for name, value in values.items()))
    with pytest.raises(charz.CharzError, match="iref_ua = 10.02 uA is outside"):
        charz.run(3, tmp_path / "out", program)


@pytest.mark.parametrize("seeds, jobs", [(1, 4), (0, 4), (40, 0), (40, 5)])
def test_bad_arguments_fail(tmp_path, seeds, jobs):
    with pytest.raises(charz.CharzError):
        charz.characterise(seeds, tmp_path, jobs)


def test_command_fails_on_missing_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    doc, data = tmp_path / "charz.rst", tmp_path / "measured.json"
    for extra in ([], ["--compare"]):
        argv = ["--seeds", "2", "--out", str(tmp_path / "out"), "--doc", str(doc), "--data", str(data)]
        assert charz.main(argv + extra) == 1
        assert "model file" in capsys.readouterr().err
        assert not doc.exists() and not data.exists()


# Whole bench at 40 seeds against hand figures

@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    out = tmp_path_factory.mktemp("charz")
    return {row["figure"].name: row for row in charz.characterise(40, out, jobs=3)}


def card_value(relative_path, name):
    text = (sim.model_root() / relative_path).read_text()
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


def test_ladder_nominal_matches_model_card(rows):
    assert rows["r_ladder_ohm"]["nominal"] == pytest.approx(xhigh_po_hand(design.LADDER), rel=1e-3)


def test_mirror_sigma_matches_pelgrom(rows):
    coefficient = card_value("continuous/models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt")
    sink = design.SINK
    threshold = math.sqrt(2) * coefficient / math.sqrt(sink["w"] * sink["l"] * sink["fingers"])
    expected = rows["gm_id_sink"]["nominal"] * threshold * 100
    assert rows["ratio_pct"]["sigma"] == pytest.approx(expected, rel=0.35)
    assert rows["delta_na"]["sigma"] == pytest.approx(rows["ratio_pct"]["sigma"] * 100, rel=1e-3)


def test_pair_sigma_matches_pelgrom(rows):
    # 40 seeds estimate sigma to about 11%, so 35% still catches a factor of 2
    coefficient = card_value("continuous/models_global.spice", "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt")
    pair = design.PAIR
    expected = math.sqrt(2) * coefficient * 1000 / math.sqrt(pair["w"] * pair["l"] * pair["fingers"])
    print(f"pair V_SG sigma {rows['vsg_diff_mv']['sigma']:.4g} mV, Pelgrom {expected:.4g} mV")
    assert rows["vsg_diff_mv"]["sigma"] == pytest.approx(expected, rel=0.35)


def test_pair_offset_with_fixed_wells_is_the_threshold_difference_over_n(rows):
    # The three pair decks draw the same thresholds for a seed, so the ratios are free of sampling error
    slope = rows["slope_pair"]["nominal"]
    sources = rows["vsg_diff_mv"]["sigma"]
    print(f"sigma wells on vin {rows['vos_vin_mv']['sigma']:.4g} mV, on A {rows['vos_pair_mv']['sigma']:.4g} mV, "
          f"on sources {sources:.4g} mV, n = {slope:.4f}")
    assert 1.1 < slope < 1.6
    assert rows["vos_vin_mv"]["sigma"] == pytest.approx(sources / slope, rel=0.03)
    assert rows["vos_pair_mv"]["sigma"] == pytest.approx(sources / slope, rel=0.03)
    assert rows["vos_vin_mv"]["sigma"] == pytest.approx(rows["vos_pair_mv"]["sigma"], rel=0.02)
    assert rows["vos_vin_mv"]["mean"] == pytest.approx(rows["vsg_diff_mv"]["mean"] / slope, rel=0.03)


def test_pair_transconductance_lies_in_moderate_inversion(rows):
    # g_m/I cannot pass the weak-inversion limit 1/(n U_T), and at 10 uA the pair is not far below it
    thermal = 1.380649e-23 * (273.15 + charz.TEMPERATURE) / 1.602176634e-19
    limit = 1 / (rows["slope_pair"]["nominal"] * thermal)
    ratio = rows["gm_id_pair"]["nominal"]
    print(f"pair g_m/I {ratio:.4g} 1/V against the weak-inversion limit {limit:.4g} 1/V")
    assert limit / 2 < ratio < limit
    assert rows["gm_pair_us"]["nominal"] == pytest.approx(ratio * charz.BIAS * 1e6, rel=1e-9)


def test_driver_sigma_matches_pelgrom(rows):
    # Thresholds of both inputs, and of both loads over the inputs' g_m; 35% still catches a factor of 2
    first, load = design.DRIVER_INPUT, design.DRIVER_LOAD
    coefficients = [card_value("continuous/models_global.spice", f"sw_mm_vth0_sky130_fd_pr__{size['model']}")
                    for size in (first, load)]
    inputs = math.sqrt(2) * coefficients[0] * 1000 / math.sqrt(first["w"] * first["l"] * first["fingers"])
    loads = math.sqrt(2) * coefficients[1] * 1000 / math.sqrt(load["w"] * load["l"] * load["fingers"])
    ratio = rows["gm_driver_load_us"]["nominal"] / rows["gm_driver_input_us"]["nominal"]
    expected = math.hypot(inputs, ratio * loads)
    print(f"driver V_os sigma {rows['vos_driver_mv']['sigma']:.4g} mV, Pelgrom {expected:.4g} mV "
          f"(inputs {inputs:.4g} mV, loads {loads:.4g} mV x g_m ratio {ratio:.3f})")
    assert 0.3 < ratio < 1.0
    assert rows["vos_driver_mv"]["sigma"] == pytest.approx(expected, rel=0.35)


def test_driver_runs_at_the_block_current(rows):
    # rt sets about 0.5 uA; the inputs' g_m/I stays under the weak-inversion limit
    current = rows["i_driver_ua"]["nominal"]
    ratio = rows["gm_driver_input_us"]["nominal"] / (current / 2)
    print(f"driver tail {current:.4g} uA, input g_m/I {ratio:.4g} 1/V")
    assert 0.35 < current < 0.65
    assert 10 < ratio < 1 / 0.0259


def test_rx_nominal_matches_model_card_with_narrow_strip(rows):
    # The card narrows strips under 0.69 um by 0.0672 um per um, which the transfer model leaves out
    size = design.DRIVER_RES
    sheet = card_value("continuous/parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs")
    width = size["w"] - 0.056 - 0.0672 * (0.69 - size["w"])
    expected = sheet * (size["l"] - 0.0592) / width + 2 * 188.2 / (width + 1.41)
    model = transfer.xhigh_po_resistance(size)
    print(f"rx {rows['r_x_ohm']['nominal']:.5g} Ohm, card {expected:.5g} Ohm, transfer model {model:.5g} Ohm")
    assert rows["r_x_ohm"]["nominal"] == pytest.approx(expected, rel=1e-3)
    assert 0.90 < model / rows["r_x_ohm"]["nominal"] < 0.95


def test_replica_nominal_is_its_ratio_of_switch_units(rows):
    """series / parallel R_u, a little lower because of the drop and the wells on sp.

    The unit is read with its well on its source at V_SD = 25 mV, so its channel loses about
    n x 12.5 mV of overdrive on average. Each of the 10 replica fingers in a chain drops about
    3 mV, and the upper fingers have their sources up to 27 mV above their well on sp, which
    lowers their threshold by (n - 1) times that. Over an overdrive near 0.7 V both stay well
    under 3%.
    """
    unit = rows["ron_ohm"]["nominal"]
    expected = design.REPLICA_RATIO * unit
    replica = rows["r_replica_ohm"]["nominal"]
    print(f"replica {replica:.5g} Ohm against {design.REPLICA_RATIO:g} x {unit:.5g} = {expected:.5g} Ohm")
    assert design.REPLICA_RATIO == design.REPLICA["series"] / design.REPLICA["parallel"]
    assert replica == pytest.approx(expected, rel=0.03)
    assert replica < expected


def test_replica_sigma_is_the_unit_sigma_over_its_unit_count(rows):
    # The replica's fingers make series x parallel units. Both sigmas come from 40 seeds of
    # unrelated draws, so their ratio must pass the two-sided F bound at 1% with (39, 39)
    # degrees of freedom.
    units = design.REPLICA["series"] * design.REPLICA_CHAINS / design.SWITCH["fingers_per_unit"]
    expected = rows["ron_ohm"]["sigma"] / math.sqrt(units)
    low, high = charz.f_bounds(40, 40)
    ratio = rows["r_replica_ohm"]["sigma"] / expected
    print(f"replica sigma {rows['r_replica_ohm']['sigma']:.4g} % against {expected:.4g} % "
          f"over {units:g} units, ratio {ratio:.3f}")
    assert units == design.REPLICA["series"] * design.REPLICA["parallel"]
    assert math.sqrt(low) < ratio < math.sqrt(high)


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


# Comparison of the settings
LOW, HIGH = charz.f_bounds(40, 40)


def rows_of(sigma=1.0, nominal=1.0, seeds=40):
    return [{"figure": figure, "nominal": nominal, "mean": nominal, "sigma": sigma,
             "sigma_unit": "%" if figure.relative else figure.unit, "seeds": seeds}
            for figure in charz.FIGURES]


def test_f_bounds_at_one_percent():
    assert LOW == pytest.approx(0.430796, rel=1e-5)
    assert HIGH == pytest.approx(2.321286, rel=1e-5)
    assert LOW == pytest.approx(1 / HIGH, rel=1e-12)


@pytest.mark.parametrize("edge", ["low", "high"])
def test_ratio_just_inside_and_just_past_each_bound_in_both_orders(edge):
    bound = math.sqrt(LOW if edge == "low" else HIGH)
    inward = 1 + 1e-9 if edge == "low" else 1 - 1e-9
    for ratio, within in ((bound * inward, True), (bound / inward, False)):
        for hsa, plain in ((ratio, 1.0), (1.0, ratio)):
            print(f"{edge} bound: sigma {hsa:.12g} against {plain:.12g}, expected within {within}")
            compared = charz.compare(rows_of(hsa), rows_of(plain))
            assert all(row["within"] is within for row in compared)
            assert all(row["agrees"] for row in compared)
            assert charz.comparison_fails(compared) == ([] if within else NAMES)


def test_equal_sigmas_are_within_sampling_error():
    compared = charz.compare(rows_of(0.3532), rows_of(0.3532))
    assert all(row["ratio"] == 1.0 and row["within"] for row in compared)
    assert compared[0]["bounds"] == (LOW, HIGH)
    assert not charz.comparison_fails(compared)


def test_one_figure_outside_is_named_in_both_orders():
    wide = rows_of()
    wide[NAMES.index("ron_ohm")]["sigma"] = 1.6
    for hsa, plain in ((wide, rows_of()), (rows_of(), wide)):
        assert charz.comparison_fails(charz.compare(hsa, plain)) == ["ron_ohm"]


def test_nominals_agree_to_five_digits_or_near_zero():
    cases = [
        (916.5, 916.504, True), (916.5, 916.506, False),
        (2448.0, 2448.0, True), (1.0, 1.000049, True), (1.0, 1.000051, False),
        (2.138e-8, 0.0, True), (0.9999e-6, 0.0, True), (1.0001e-6, 0.0, False),
        (-0.01459, -0.014591, True), (-0.01459, -0.0145925, False), (0.0, 0.0, True),
    ]
    for first, second, agrees in cases:
        assert charz.nominals_agree(first, second) is agrees, (first, second)
        assert charz.nominals_agree(second, first) is agrees, (second, first)


def test_differing_nominal_fails_the_comparison():
    shifted = rows_of()
    shifted[NAMES.index("gm_id_pair")]["nominal"] = 1.0001
    for hsa, plain in ((shifted, rows_of()), (rows_of(), shifted)):
        compared = charz.compare(hsa, plain)
        assert [row["figure"].name for row in compared if not row["agrees"]] == ["gm_id_pair"]
        assert charz.comparison_fails(compared) == ["gm_id_pair"]


@pytest.mark.parametrize("missing", ["hsa", "plain"])
def test_comparison_fails_on_missing_figure(missing):
    rows = {"hsa": rows_of(), "plain": rows_of()}
    del rows[missing][NAMES.index("ron_ohm")]
    with pytest.raises(charz.CharzError, match=f"{missing}: no row for ron_ohm"):
        charz.compare(rows["hsa"], rows["plain"])


@pytest.mark.parametrize("change", [
    {"sigma": "0.35"}, {"sigma": math.nan}, {"sigma": math.inf}, {"sigma": 0.0}, {"sigma": -1.0},
    {"sigma": None}, {"nominal": math.nan}, {"nominal": "1"}, {"seeds": 1}, {"seeds": "40"}, {"seeds": 40.0},
])
def test_comparison_fails_on_garbled_rows(change):
    garbled = rows_of()
    garbled[0].update(change)
    for hsa, plain in ((garbled, rows_of()), (rows_of(), garbled)):
        with pytest.raises(charz.CharzError):
            charz.compare(hsa, plain)


@pytest.mark.parametrize("rows", [None, {}, [None], [{"nominal": 1.0}], rows_of() + rows_of()[:1]])
def test_comparison_fails_on_garbled_tables(rows):
    with pytest.raises(charz.CharzError):
        charz.compare(rows, rows_of())
    with pytest.raises(charz.CharzError):
        charz.compare(rows_of(), rows)


def test_comparison_fails_on_a_missing_key():
    rows = rows_of()
    del rows[NAMES.index("gm_pair_us")]["sigma"]
    with pytest.raises(charz.CharzError, match="gm_pair_us: row has no sigma"):
        charz.compare(rows_of(), rows)


# Budget terms
def budget_rows(**sigmas):
    rows = rows_of()
    for name, (nominal, sigma) in sigmas.items():
        rows[NAMES.index(name)].update(nominal=nominal, mean=nominal, sigma=sigma)
    return rows


@pytest.mark.parametrize("vin, other", [(0.30, 0.20), (0.20, 0.30)])
def test_budget_takes_the_wells_on_vin_pair_in_both_orders(vin, other):
    rows = budget_rows(vos_vin_mv=(0.0, vin), vos_pair_mv=(0.0, other), vsg_diff_mv=(0.0, other * 1.3),
                       gm_pair_us=(192.3, 0.005), r_replica_ohm=(2037.1, 0.21), ron_ohm=(916.5, 1.17))
    terms = charz.budget_terms(rows, "python -m aracs.charz, 2026-12-23 00:00 UTC")
    assert set(terms) == set(measured.CHARZ_UNITS)
    for name, unit in measured.CHARZ_UNITS.items():
        measured.check_entry(name, terms[name], unit)
    assert terms["pair_offset_sigma"]["value"] == pytest.approx(vin * 1e-3, rel=1e-12)
    assert "wells on vin" in terms["pair_offset_sigma"]["basis"]
    assert terms["m1_transconductance"]["value"] == pytest.approx(192.3e-6, rel=1e-12)
    assert terms["replica_resistance"]["value"] == pytest.approx(2037.1, rel=1e-12)
    assert terms["replica_resistance_sigma"]["value"] == pytest.approx(0.0021, rel=1e-12)
    assert terms["unit_resistance_sigma"]["value"] == pytest.approx(0.0117, rel=1e-12)
    assert terms["switch_resistance"]["value"] == pytest.approx(916.5 / design.SENSE_RATIO, rel=1e-12)
    assert "pedestal_resistance_sigma" not in terms


@pytest.mark.parametrize("sigma, resistance", [(2.6, 54204.3), (1.3, 27102.15)])
def test_budget_takes_the_driver_offset_and_rx(sigma, resistance):
    rows = budget_rows(vos_driver_mv=(1.435, sigma), r_x_ohm=(resistance, 3.1), vos_vin_mv=(0.0, 0.28))
    terms = charz.budget_terms(rows, "python -m aracs.charz, 2026-12-23 00:00 UTC")
    print(f"driver_offset_sigma {terms['driver_offset_sigma']['value']:.4g} V, "
          f"driver_resistance {terms['driver_resistance']['value']:.6g} ohm")
    assert terms["driver_offset_sigma"]["value"] == pytest.approx(sigma * 1e-3, rel=1e-12)
    assert terms["driver_resistance"]["value"] == pytest.approx(resistance, rel=1e-12)
    assert measured.check_entry("driver_offset_sigma", terms["driver_offset_sigma"], "V") > 0
    assert measured.check_entry("driver_resistance", terms["driver_resistance"], "ohm") > 0


@pytest.mark.parametrize("name", ["vos_vin_mv", "gm_pair_us", "r_replica_ohm", "vos_driver_mv", "r_x_ohm"])
def test_budget_fails_without_its_row(name):
    rows = [row for row in rows_of() if row["figure"].name != name]
    with pytest.raises(charz.CharzError, match=f"no row for {name}"):
        charz.budget_terms(rows, "run")


@pytest.mark.parametrize("change", [{"nominal": math.nan}, {"sigma": "0.2"}, {"sigma": 0.0}])
def test_budget_fails_on_a_garbled_replica_row(change):
    rows = rows_of()
    rows[NAMES.index("r_replica_ohm")].update(change)
    with pytest.raises(charz.CharzError, match="r_replica_ohm"):
        charz.budget_terms(rows, "run")


@pytest.mark.parametrize("name, change", [
    ("vos_driver_mv", {"sigma": "2.6"}), ("vos_driver_mv", {"sigma": math.nan}), ("vos_driver_mv", {"sigma": 0.0}),
    ("vos_driver_mv", {"sigma": None}), ("r_x_ohm", {"nominal": math.inf}), ("r_x_ohm", {"nominal": "54k"}),
])
def test_budget_fails_on_a_garbled_driver_row(name, change):
    rows = rows_of()
    rows[NAMES.index(name)].update(change)
    with pytest.raises(charz.CharzError, match=name):
        charz.budget_terms(rows, "run")


# Command with both settings, against a stand-in for ngspice
def spread_ngspice(tmp_path, hsa_scale):
    """A stand-in whose figures rise with the seed, hsa_scale times as fast with the hsa lines."""
    prints = []
    for figure in charz.FIGURES + charz.STIMULUS:
        middle = (figure.low + figure.high) / 2
        step = (figure.high - figure.low) * 1e-4
        prints.append(f'printf "{figure.name} = %.10g\\n", {middle!r} + {step!r} * seed * scale')
    script = tmp_path / "spread_ngspice"
    script.write_text(
        "#!/bin/sh\n"
        "seed=$(sed -n 's/^\\.option seed=//p' \"$2\")\n"
        "grep -q 'MC_MM_SWITCH=0' \"$2\" && seed=0\n"
        f"scale=1\ngrep -q 'ngbehavior=hsa' .spiceinit && scale={hsa_scale}\n"
        f"awk -v seed=\"$seed\" -v scale=\"$scale\" 'BEGIN {{ {'; '.join(prints)} }}'\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return script


OTHER_SECTIONS = {"headroom": {"corners": {"tt": "as before"}}, "loop": {"points": {}},
                  "static": {"terms": {"vdda_current": 1}}}


def compare_command(tmp_path, monkeypatch, hsa_scale):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").symlink_to(spread_ngspice(tmp_path, hsa_scale))
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    data = tmp_path / "measured.json"
    stamp = charz.datetime(2026, 12, 1, tzinfo=charz.timezone.utc)
    for name, content in OTHER_SECTIONS.items():
        measured.write_section(name, content, f"python -m {name}", stamp, data)
    before = json.loads(data.read_text())
    doc = tmp_path / "charz.rst"
    code = charz.main(["--seeds", "3", "--compare", "--jobs", "2", "--out", str(tmp_path / "out"),
                       "--doc", str(doc), "--data", str(data)])
    after = json.loads(data.read_text())
    for name in OTHER_SECTIONS:
        assert after[name] == before[name]
    assert (tmp_path / "out" / "hsa" / "seed_03" / "pair_vin.log").is_file()
    assert "ngbehavior" not in (tmp_path / "out" / "plain" / "seed_03" / ".spiceinit").read_text()
    return code, " ".join(doc.read_text().split()), after["charz"]


def test_compare_command_passes_on_equal_spread(tmp_path, monkeypatch, capsys):
    code, text, section = compare_command(tmp_path, monkeypatch, 1)
    assert code == 0
    assert "every sigma within sampling error" in capsys.readouterr().out
    assert "Results with the default reading" in text and "Comparison of the settings" in text
    assert "Every sigma lies within sampling error and every nominal agrees." in text
    assert "OUTSIDE" not in text and "DIFFERS" not in text
    assert "with (2, 2) degrees of" in text
    assert section["command"].startswith("python -m aracs.charz --seeds 3 --compare")
    assert set(section["terms"]) == set(measured.CHARZ_UNITS)
    for name, unit in measured.CHARZ_UNITS.items():
        assert measured.check_entry(name, section["terms"][name], unit) > 0


def test_compare_command_fails_on_wider_spread(tmp_path, monkeypatch, capsys):
    # 20 times the sigma is past the F bound of 2 and 2 degrees of freedom (a sigma ratio of 14.1)
    code, text, section = compare_command(tmp_path, monkeypatch, 20)
    assert code == 1
    assert f"comparison fails on {NAMES[0]}" in capsys.readouterr().out
    assert text.count("OUTSIDE") == len(charz.FIGURES)
    assert "These sigmas lie outside sampling error" in text
    hsa = section["terms"]["pair_offset_sigma"]["value"]
    assert hsa == pytest.approx(20 * 40 * 1e-4 * 1e-3, rel=1e-6)
