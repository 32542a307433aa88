"""Array cells in the routed block: black-box ports, placement and power recipe."""

import os
import re
import subprocess

import pytest

from tests.conftest import CASES, ROOT

BLOCK = ROOT / "flow" / "block"
ARRAYS = ("relay_chain8_mix", "relay_arb_pair")


def stub_ports(text, cell):
    """Direction of each port of a black-box module in array_cells.v."""
    body = re.search(rf"module\s+{cell}\s*\((.*?)\);", text, re.S)
    if not body:
        raise ValueError(f"no module {cell}")
    ports = {}
    for line in body.group(1).splitlines():
        match = re.match(r"\s*(input|output)\s+wire\s+(.*?),?\s*$", line)
        if match:
            for name in match.group(2).split(","):
                ports[name.strip()] = match.group(1).upper()
    return ports


def lef_signal_pins(text, cell):
    """Direction of each signal pin of a LEF macro."""
    macro = re.search(rf"MACRO {cell}\b(.*?)END {cell}\b", text, re.S)
    if not macro:
        raise ValueError(f"no macro {cell}")
    pins = {}
    for name, body in re.findall(r"PIN (\S+)\n(.*?)END \1\n", macro.group(1), re.S):
        if "USE SIGNAL" in body:
            pins[name] = re.search(r"DIRECTION (\w+)", body).group(1)
    return pins


@pytest.mark.parametrize("cell", ARRAYS)
def test_black_box_has_the_lef_signal_pins(cell):
    ports = stub_ports((BLOCK / "array_cells.v").read_text(), cell)
    pins = lef_signal_pins((ROOT / "lef" / f"{cell}.lef").read_text(), cell)
    print(cell, len(ports), "ports,", len(pins), "signal pins")
    assert ports == pins


def test_stub_reader_refuses_a_missing_module():
    with pytest.raises(ValueError, match="no module"):
        stub_ports((BLOCK / "array_cells.v").read_text(), "relay_chain16_mix")


@pytest.mark.parametrize("cell", ARRAYS)
def test_block_wires_every_signal_pin(cell):
    """The block's Verilog connects every signal pin of each array cell."""
    text = (BLOCK / "relay_block.v").read_text()
    instance = re.search(rf"^\s*{cell}\s+\w+\s*\((.*?)\);", text, re.S | re.M)
    assert instance, cell
    wired = dict(re.findall(r"\.(\w+)\(([^)]*)\)", instance.group(1)))
    pins = lef_signal_pins((ROOT / "lef" / f"{cell}.lef").read_text(), cell)
    print(cell, sorted(wired))
    assert sorted(wired) == sorted(pins)
    assert all(net.strip() for net in wired.values())


def run_floorplan(case):
    """Take the array cells alone through the block's placement, taps and power grid."""
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set")
    environment = dict(os.environ, ARRAY_POWER_ROOT=str(ROOT), ARRAY_POWER_CASE=case)
    command = [os.environ.get("OPENROAD_EXE", "openroad"), "-exit", "-no_init", "-no_splash",
               str(CASES / "array_power_floorplan.tcl")]
    print("case", case)
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    print("\n".join(line for line in log.splitlines() if "relay_block:" in line or "PSM-00" in line))
    return result.returncode, log


def test_recipe_joins_the_rails_and_passes_the_power_check():
    code, log = run_floorplan("recipe")
    assert code == 0
    assert "array_power: done" in log
    assert "relay_block: joined 5 followpins across 2 array cells" in log
    assert log.count("[INFO PSM-0040] All shapes on net VDD are connected.") == 1
    assert log.count("[INFO PSM-0040] All shapes on net VSS are connected.") == 1


@pytest.mark.parametrize("case", ["halo_without_join", "without_join"])
def test_platform_grid_without_the_join_leaves_the_array_cells_unconnected(case):
    """With the default halo or with the block's taps, no relay_tap abuts either cell, so nothing
    but the join reaches their rails."""
    code, log = run_floorplan(case)
    assert code != 0
    assert "[ERROR PSM-0069] Check connectivity failed on VDD." in log
    for pin in ("chain/VDD", "race/VDD"):
        assert f"Unconnected instance {pin}" in log


def test_chain_flipped_against_its_row_stops_the_run():
    code, log = run_floorplan("chain_flipped")
    assert code != 0
    assert "no followpin of VDD on the rail of chain/VDD" in log
    assert "array_power: done" not in log


def test_pair_on_an_mx_row_stops_the_run():
    code, log = run_floorplan("pair_on_mx_row")
    assert code != 0
    assert "no followpin of VDD on the rail of race/VDD at y 60.480 um" in log
    assert "array_power: done" not in log


def test_placement_refuses_a_row_past_the_floorplan():
    code, log = run_floorplan("row_past_floorplan")
    assert code != 0
    assert "no row 17 for race, the floorplan has 17" in log
