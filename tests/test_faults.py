"""Fault patches against the design files"""

import subprocess
import tomllib

import pytest

from conftest import ROOT

CONFIGS = [ROOT / "signoff" / "ldo.toml", ROOT / "signoff" / "bias_tree.toml"]
FAULTS = [(config.stem, fault["name"], fault["patch"]) for config in CONFIGS
          for fault in tomllib.loads(config.read_text()).get("fault", []) if "patch" in fault]


def dry_run(patch_text):
    """Whether a patch applies to the checkout, tried without writing"""
    done = subprocess.run(["patch", "--dry-run", "-p1", "-d", str(ROOT)], input=patch_text, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done.returncode == 0


# Each listed fault's patch still applies, so that signoff can plant it
@pytest.mark.parametrize("config, name, patch", FAULTS, ids=[f"{config}:{name}" for config, name, _ in FAULTS])
def test_fault_patch_applies(config, name, patch):
    print(f"{config}: {name} from {patch}")
    assert dry_run((ROOT / patch).read_text())


# A patch whose context the design file no longer holds fails
def test_stale_patch_fails():
    text = (ROOT / "tests" / "faults" / "no_sink_compensation.patch").read_text()
    stale = text.replace("-fingers = 32", "-fingers = 33")
    assert stale != text
    assert not dry_run(stale)
