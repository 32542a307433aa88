"""Command line tests."""

import subprocess
import sys

import pytest

from conftest import ROOT
from relay import cli


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "relay.cli", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("name", ["nope", "relay_srbit", "arb"])
def test_slice_refuses_an_unknown_or_unbuilt_cell(name, tmp_path):
    result = run("slice", name, "--out", str(tmp_path))
    print(result.stderr)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert "relay_swap2" in lines[0] and "relay_tap" in lines[0]
    assert not any(tmp_path.iterdir())


def test_slice_refuses_no_name():
    assert cli.main(["slice"]) == 2


def test_slice_takes_the_short_name(tmp_path):
    assert cli.main(["slice", "swap2", "--out", str(tmp_path)]) == 0
    for kind in ("gds", "cdl", "lef", "rst"):
        assert (tmp_path / "relay_swap2" / f"relay_swap2.{kind}").is_file()
