"""Planted faults."""

import re
import shutil
import subprocess
import tomllib

import pytest

from tests.conftest import ROOT

CONFIGURATION = ROOT / "signoff" / "relay.toml"


def patches():
    return [fault["patch"] for fault in tomllib.loads(CONFIGURATION.read_text()).get("fault", []) if "patch" in fault]


def test_signoff_plants_faults():
    print(patches())
    assert len(patches()) >= 4


@pytest.mark.parametrize("patch", patches())
def test_each_fault_patch_applies_to_the_tree(tmp_path, patch):
    """A patch that no longer applies is no catch; sign-off would report it as an error."""
    text = (ROOT / patch).read_text()
    assert text.lower().startswith("deliberate test bug")
    for path in sorted(set(re.findall(r"^\+\+\+ b/(\S+)", text, re.M))):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(ROOT / patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0 and "FAILED" not in result.stdout and "offset" not in result.stdout
