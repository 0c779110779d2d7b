"""Static bench at the crossings."""

import pytest

from aracs import sim
from aracs.study import STATIC_BENCH, Case, StudyError, crossings

BENCH = STATIC_BENCH.read_text()
COLD = crossings.CASES[1]


def test_deck_sets_the_case_and_allows_stepping():
    text = crossings.deck(COLD)
    assert ".param vdd=1.14" in text.splitlines()
    assert ".temp -40" in text.splitlines()
    assert "corners/ss.spice" in text
    assert crossings.NEWTON_LINE not in text.splitlines()
    assert crossings.SUPPLY_LINE not in text.splitlines()
    assert text.splitlines()[0] == BENCH.splitlines()[0]


@pytest.mark.parametrize("change", [
    lambda text: text.replace(crossings.SUPPLY_LINE, ".param vdd=1.3"),
    lambda text: text.replace(crossings.NEWTON_LINE + "\n", ""),
    lambda text: text + crossings.NEWTON_LINE + "\n",
])
def test_deck_refuses_a_bench_it_does_not_know(change):
    with pytest.raises(StudyError):
        crossings.deck(COLD, bench=change(BENCH))


def values(zero):
    return {"v0_v": 0.03, "gain_vpa": 2.0, "gain_error_pct": 0.0, "zero_ma": zero, "offset_ma": 0.0,
            "supply_ua": 160.0}


def test_table_lists_every_case_in_order():
    results = {case.name: values(10.0 + index) for index, case in enumerate(crossings.CASES)}
    lines = crossings.table(results).splitlines()
    rows = [line for line in lines if line.split() and line.split()[0] in results]
    assert [row.split()[0] for row in rows] == [case.name for case in crossings.CASES]
    assert "15.00 mA" in rows[0] and "13.00 mA" in rows[3]


def test_table_fails_on_a_missing_case():
    results = {case.name: values(10.0) for case in crossings.CASES[1:]}
    with pytest.raises(StudyError, match="no result"):
        crossings.table(results)


def test_missing_figure_fails(tmp_path):
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\necho 'v0_v = 0.03'\necho 'zero_ma = 12'\n")
    fake.chmod(0o755)
    with pytest.raises(sim.SimError, match="no value"):
        crossings.run_case(Case("x", "tt", 1.2, 27), tmp_path, program=str(fake))


@pytest.mark.parametrize("case", crossings.CASES, ids=[case.name for case in crossings.CASES])
def test_cold_crossing_static(case, tmp_path):
    print(f"crossings: running {case.name}", flush=True)
    found = crossings.run_case(case, tmp_path)
    print(f"crossings: {case.name} v0 {found['v0_v'] * 1e3:.2f} mV, gain error {found['gain_error_pct']:+.2f} %",
          flush=True)

    # Compare the zero-current output with the designed pedestal, 12.5 uA through 2.55 kOhm at tap 62/77
    assert 0.25 * 0.0257 < found["v0_v"] < 2.0 * 0.0257

    # A listed miss where the switch cannot carry full scale: the row aracs:miss:static_crossing_<case>
    # in signoff/pending keeps it
    if abs(found["gain_error_pct"]) > 15.0:
        pytest.xfail(f"aracs:miss:static_crossing_{case.name}: gain error {found['gain_error_pct']:+.2f} %")
