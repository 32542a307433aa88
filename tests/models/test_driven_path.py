"""Driven-path error of the pass-gate inputs."""

import os
import re
import subprocess

import pytest

from relay import spice
from relay.characterise import driven
from tests.conftest import ROOT
from tests.models.conftest import EXTRACTED, LIBRARIES

# Agreement of a fresh run with the committed table
NGSPICE_TOLERANCE_PS = 0.5
LIBERTY_TOLERANCE_PS = 0.05

# The kit's Liberty of its inverter against its schematic netlist, into 108 fF
DRIVER_LOAD = 108e-15
DRIVER_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    os.chdir(ROOT)
    assert (EXTRACTED / "relay_swap2.spice").is_file(), "run make extract first"
    names = [name for name in driven.SEARCHED if driven.driven_arcs(name)]
    done = driven.measure(names, list(spice.CORNERS), 3)
    return driven.compare(done, LIBRARIES)


def test_fresh_run_agrees_with_the_committed_table(fresh):
    committed = driven.read_table(ROOT / driven.TABLE)
    key = lambda row: (row["cell"], row["related"], row["pin"], row["corner"], row["output_edge"], row["load_ff"])
    rows = {key(row): row for row in fresh}
    written = {key(row): row for row in committed}
    print(f"{len(rows)} fresh rows, {len(written)} committed")
    assert sorted(rows) == sorted(written), "the committed table has other arcs, edges or loads"
    for name, row in sorted(rows.items()):
        old = written[name]
        print(f"  {' '.join(map(str, name))}: ngspice {row['ngspice_ps']:.2f} ps (committed {old['ngspice_ps']:.2f}), "
              f"Liberty {row['liberty_ps']:.2f} ps (committed {old['liberty_ps']:.2f}), {row['error_pct']:+.1f}%")
        assert row["ngspice_ps"] == pytest.approx(old["ngspice_ps"], abs=NGSPICE_TOLERANCE_PS)
        assert row["liberty_ps"] == pytest.approx(old["liberty_ps"], abs=LIBERTY_TOLERANCE_PS)
        assert (row["ngspice_pin_edge"], row["liberty_pin_edge"]) == (old["ngspice_pin_edge"], old["liberty_pin_edge"])


def test_path_sum_matches_opensta(tmp_path):
    """inv_1 into relay_swap2 A, Y at 100 fF, at tt: the Python path sum against OpenSTA's arrival."""
    (tmp_path / "top.v").write_text(
        "module top (in, out);\n  input in;\n  output out;\n  wire pin;\n"
        f"  {driven.DRIVER} driver (.A(in), .Y(pin));\n"
        "  relay_swap2 cell (.A(pin), .X(1'b0), .C(1'b0), .Y(out));\nendmodule\n")
    kit = driven.kit_file(driven.KIT_LIBERTY["tt"])
    script = [f"read_liberty {kit}", f"read_liberty {LIBRARIES['tt']}", "read_verilog top.v", "link_design top",
              f"set_input_transition {driven.DRIVER_SLEW * 1e9} [get_ports in]", "set_load 0.1 [get_ports out]",
              "report_checks -rise_from [get_ports in] -to [get_ports out] -unconstrained -digits 5",
              "report_checks -fall_from [get_ports in] -to [get_ports out] -unconstrained -digits 5", "exit"]
    (tmp_path / "run.tcl").write_text("\n".join(script) + "\n")
    finished = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                              capture_output=True, text=True)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    arrivals = [float(value) * 1e-9 for value in re.findall(r"^\s*([0-9.]+)\s+data arrival time", finished.stdout, re.M)]
    assert len(arrivals) == 2, f"OpenSTA printed {len(arrivals)} arrival times:\n{finished.stdout}"

    driver = driven.read_arc(kit, driven.DRIVER, "A", "Y")
    cell = driven.read_arc(LIBRARIES["tt"], "relay_swap2", "A", "Y")
    # The driver's input rises first, so the pin and Y fall
    for arrival, edge in zip(arrivals, ("fall", "rise")):
        summed = driven.path_sum(driver, cell, "A", edge, edge, driven.DRIVER_SLEW, 100e-15)["path"]
        print(f"  Y {edge}: OpenSTA {arrival * 1e12:.2f} ps, path sum {summed * 1e12:.2f} ps")
        assert summed == pytest.approx(arrival, abs=0.05e-12)


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_driver_alone_matches_the_kit_liberty(tmp_path, corner):
    """The bench's driver and measures against the kit's own tables, by a separate deck."""
    result = spice.run(driven.driver_deck(spice.corner(corner), DRIVER_LOAD), tmp_path)
    tables = driven.read_arc(driven.kit_file(driven.KIT_LIBERTY[corner]), driven.DRIVER, "A", "Y").tables
    for edge in ("rise", "fall"):
        simulated = result.values[f"driver_{edge}"]
        table = driven.look_up(tables[f"cell_{edge}"], driven.DRIVER_SLEW, DRIVER_LOAD)
        print(f"  {corner} {driven.DRIVER} output {edge} into {DRIVER_LOAD * 1e15:g} fF: ngspice "
              f"{simulated * 1e12:.1f} ps, kit Liberty {table * 1e12:.1f} ps")
        assert simulated == pytest.approx(table, rel=DRIVER_TOLERANCE)
