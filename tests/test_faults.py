"""Planted fault patches."""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CONFIGS = [ROOT / "signoff" / "csense.toml", ROOT / "signoff" / "primitives.toml"]


def faults():
    found = {}
    for config in CONFIGS:
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            found[fault["patch"]] = (config.stem, fault)
    return found


def test_every_fault_of_the_architecture_is_planted():
    names = {fault["name"] for _, fault in faults().values()}
    assert names == {"sense_resistor_halved", "nodes_a_b_shorted", "sense_gate_open", "pair_spacing_cut",
                     "sense_fet_wide", "guard_ring_missing", "dummy_missing"}


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_what_it_is_and_applies(patch):
    print(f"checking {patch.name}")
    assert patch.read_text().startswith("Deliberate test bug:")
    assert f"tests/faults/{patch.name}" in faults()
    done = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_rule_faults_name_the_message_of_the_check():
    from aracs.rules.check import MESSAGES
    for config, fault in faults().values():
        if "command" in fault:
            assert config == "primitives"
            assert "aracs.rules" in fault["command"]
            assert fault["says"] in MESSAGES.values()
