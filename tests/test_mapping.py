"""Synthesis beside the kit's library."""

import os
import re
import subprocess

import pytest

from tests.conftest import CASES, ROOT

DESIGN = CASES / "mapping_mux_adder.v"
RELAY_LIBERTY = ROOT / "lib" / "relay_typ_1p20V_25C.lib"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_LINE = re.compile(r"^\s+(\d+)\s+(\w+)\s*$")


def mapped_cells(relay_liberty, folder):
    """Map the mux and adder with Yosys and ABC on both libraries and count the cells it picked."""
    kit = os.path.join(os.environ["PDK_ROOT"], KIT_LIBERTY)
    script = (f"read_verilog {DESIGN}; read_liberty -lib {kit}; read_liberty -lib {relay_liberty}; "
              f"synth -top mapping; abc -liberty {kit} -liberty {relay_liberty}; stat")
    # Yosys's abc hangs where TERM is unset and TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-p", script], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "yosys.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"yosys failed; see {folder / 'yosys.log'}")
    statistics = result.stdout[result.stdout.rindex("Printing statistics"):]
    counts = {match[2]: int(match[1]) for match in map(CELL_LINE.match, statistics.splitlines()) if match}
    if not counts:
        raise RuntimeError("yosys printed no cell counts")
    return counts


def test_synthesis_beside_the_kit_never_picks_a_relay_cell(tmp_path):
    counts = mapped_cells(RELAY_LIBERTY, tmp_path)
    print(counts)
    assert any(name.startswith("sg13g2_") for name in counts)
    assert not [name for name in counts if name.startswith("relay_")]


def test_without_dont_use_synthesis_takes_the_crossover_for_a_mux(tmp_path):
    """The same run on a copy of the Liberty with dont_use dropped picks relay_swap2."""
    stripped = tmp_path / "stripped.lib"
    stripped.write_text(re.sub(r"^\s*dont_use : true;\n", "", RELAY_LIBERTY.read_text(), flags=re.M))
    counts = mapped_cells(stripped, tmp_path)
    print(counts)
    assert counts.get("relay_swap2", 0) > 0


def test_a_run_that_maps_nothing_fails(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("garbled\n")
    with pytest.raises(RuntimeError):
        mapped_cells(empty, tmp_path)
