"""Command line tests."""

import os
import subprocess
import sys

import pytest

from relay import cli
from tests.conftest import ROOT


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "relay.cli", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("name", ["nope", "relay_clk2", "glitch"])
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


def one_line_error(result):
    """The command failed with one line naming the problem, and no traceback."""
    print(result.stderr)
    lines = result.stderr.strip().splitlines()
    return result.returncode != 0 and len(lines) == 1 and "Traceback" not in result.stderr


def run_elsewhere(folder, *arguments, **environment):
    """Run the command from another folder, with the package found on PYTHONPATH."""
    import os

    env = {key: value for key, value in os.environ.items() if key not in environment or environment[key] is not None}
    env.update({key: value for key, value in environment.items() if value is not None})
    env["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "relay.cli", *arguments], cwd=folder, env=env,
                          capture_output=True, text=True)


def test_slice_from_another_folder_finds_the_liberty(tmp_path):
    result = run_elsewhere(tmp_path, "slice", "swap2", "--out", str(tmp_path / "out"))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    verilog = (tmp_path / "out" / "relay_swap2" / "relay_swap2.v").read_text()
    datasheet = (tmp_path / "out" / "relay_swap2" / "relay_swap2.rst").read_text()
    assert "specify" in verilog
    assert "Characterised figures" in datasheet


def test_slice_without_the_committed_liberty_stops_in_one_line(monkeypatch, tmp_path, capsys):
    from relay import build

    monkeypatch.setattr(build, "LIBERTY", {"tt": tmp_path / "none_tt.lib", "ss": tmp_path / "none_ss.lib"})
    assert cli.main(["slice", "swap2", "--out", str(tmp_path / "out")]) == 2
    error = capsys.readouterr().err
    print(error)
    assert len(error.strip().splitlines()) == 1 and "no committed Liberty" in error


def test_slice_into_a_folder_that_cannot_be_made_fails_in_one_line(tmp_path):
    assert one_line_error(run("slice", "tap", "--out", "/proc/relay_out"))


def test_slice_where_a_file_stands_for_the_build_folder_fails_in_one_line(tmp_path):
    blocker = tmp_path / "build"
    blocker.write_text("not a folder\n")
    assert one_line_error(run("slice", "tap", "--out", str(blocker)))
    assert one_line_error(run("slice", "tap", "--out", str(blocker / "deeper")))


def test_slice_into_a_missing_folder_makes_it(tmp_path):
    out = tmp_path / "new" / "deeper"
    assert cli.main(["slice", "tap", "--out", str(out)]) == 0
    assert (out / "relay_tap" / "relay_tap.gds").is_file()


@pytest.mark.parametrize("root", ["", "nokit"])
def test_characterise_without_the_kit_fails_in_one_line(tmp_path, root):
    """PDK_ROOT unset, or naming a folder that holds no ihp-sg13g2."""
    if root:
        (tmp_path / root).mkdir()
    result = run_elsewhere(tmp_path, "characterise", "--cells", "tap", "--out", str(tmp_path / "lib"),
                           PDK_ROOT=str(tmp_path / root) if root else "")
    assert one_line_error(result)
    assert "PDK_ROOT" in result.stderr
    assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("workers", ["abc", "0", "-2", "2.5"])
def test_characterise_with_bad_relay_workers_fails_in_one_line(tmp_path, workers):
    result = run_elsewhere(tmp_path, "characterise", "--cells", "tap", "--out", str(tmp_path / "lib"),
                           RELAY_WORKERS=workers)
    assert one_line_error(result)
    assert "RELAY_WORKERS" in result.stderr


@pytest.mark.parametrize("text, expected", [("1", 1), ("3", 3), ("12", 12)])
def test_relay_workers_takes_a_whole_number_from_one(monkeypatch, text, expected):
    from relay.characterise import default_workers

    monkeypatch.setenv("RELAY_WORKERS", text)
    assert default_workers() == expected


def test_relay_workers_defaults_to_the_cores_the_process_may_use(monkeypatch):
    from relay.characterise import default_workers

    monkeypatch.delenv("RELAY_WORKERS", raising=False)
    monkeypatch.setattr("os.sched_getaffinity", lambda pid: {2, 5})
    print(f"two cores allowed out of {os.cpu_count()}: {default_workers()} workers")
    assert default_workers() == 2


def test_make_clean_says_how_to_drop_a_stale_venv(tmp_path):
    (tmp_path / "build").mkdir()
    result = subprocess.run(["make", "-f", str(ROOT / "Makefile"), "-C", str(tmp_path), "clean"],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert not (tmp_path / "build").exists()
    assert "rm -rf .venv" in result.stdout


def test_readme_names_the_python_it_needs():
    import tomllib

    needed = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["requires-python"]
    print(f"pyproject requires {needed}")
    assert needed == ">=3.11,<3.12"
    assert "Python 3.11" in (ROOT / "README.md").read_text()


@pytest.mark.parametrize("arguments", [[], ["--bits", "8"], ["--arbiter", "--mix", "dom,tg"], ["--arbiter", "--out"]])
def test_tile_with_bad_arguments_fails_in_one_line(arguments, tmp_path):
    result = run("tile", *arguments) if "--out" in arguments else run("tile", *arguments, "--out", str(tmp_path))
    assert one_line_error(result)
    assert result.stderr.startswith("relay: ")


def test_tile_where_a_file_stands_for_the_build_folder_fails_in_one_line(tmp_path):
    blocker = tmp_path / "build"
    blocker.write_text("not a folder\n")
    assert one_line_error(run("tile", "--arbiter", "--out", str(blocker)))


@pytest.mark.parametrize("arguments", [
    ["--bits", "1", "--mix", "dom"], ["--bits", "0", "--mix", "dom,tg"], ["--bits", "-3", "--mix", "dom"],
    ["--bits", "abc", "--mix", "dom"], ["--bits", "2.5", "--mix", "dom,tg"], ["--bits", "", "--mix", "dom"],
    ["--bits", "8", "--mix", "tg"], ["--bits", "8", "--mix", "dom,tg,dom"], ["--bits", "8", "--mix", "tg,dom"],
    ["--bits", "8", "--mix", ""], ["--mix", "dom"], ["--arbiter", "--bits", "8", "--mix", "dom"],
])
def test_tile_chain_with_bad_arguments_fails_in_one_line_and_writes_nothing(arguments, tmp_path):
    result = run("tile", *arguments, "--out", str(tmp_path))
    assert one_line_error(result)
    assert result.stderr.startswith("relay: tile: ")
    assert not any(tmp_path.iterdir())


def test_tile_chain_into_a_folder_that_cannot_be_made_fails_in_one_line(tmp_path):
    blocker = tmp_path / "build"
    blocker.write_text("not a folder\n")
    assert one_line_error(run("tile", "--bits", "2", "--mix", "dom", "--out", str(blocker)))
    assert one_line_error(run("tile", "--bits", "2", "--mix", "dom", "--out", "/proc/relay_out"))


@pytest.mark.parametrize("mix, name", [("dom,tg", "relay_chain2_mix"), ("dom", "relay_chain2_dom")])
def test_tile_writes_the_shortest_chain(mix, name, tmp_path):
    """Two bits, the least a chain takes, one past the refused one."""
    assert cli.main(["tile", "--bits", "2", "--mix", mix, "--out", str(tmp_path)]) == 0
    for kind in ("gds", "cdl", "lef", "v", "rst"):
        assert (tmp_path / name / f"{name}.{kind}").is_file()


def test_tile_writes_the_pair_views(tmp_path):
    assert cli.main(["tile", "--arbiter", "--out", str(tmp_path)]) == 0
    for kind in ("gds", "cdl", "lef"):
        assert (tmp_path / "relay_arb_pair" / f"relay_arb_pair.{kind}").is_file()
