"""relay_srbit chain on the extracted netlist."""

import re
from pathlib import Path

import pytest

from relay import spice, template
from tests.test_fa_dom_benches import extracted

BITS = 3
PERIOD = 4e-9
CLOCK_RAMP = 96.6e-12 / 0.6
PATTERN = (1, 0, 1, 1, 0, 0, 1)
# Wire between bits: one slice pitch of Metal2, as the tiler draws the register beside the chain
WIRE_LENGTH = template.bit_pitch(full_adder=19.20)
SET_RC = Path("platforms/ihp-sg13g2/setRC.tcl")


def metal2_rc(flow_home: Path) -> tuple[float, float]:
    """Read Metal2's resistance (ohm/um) and capacitance (F/um) from the platform's setRC.tcl."""
    path = flow_home / SET_RC
    for line in path.read_text().splitlines():
        match = re.match(r"\s*set_layer_rc\s+-layer\s+Metal2\s+-resistance\s+(\S+)\s+-capacitance\s+(\S+)", line)
        if match:
            return float(match[1]) * 1e3, float(match[2]) * 1e-12
    raise ValueError(f"{path}: no set_layer_rc line for Metal2")


def chain_deck(netlist: Path, corner: spice.Corner, resistance: float, capacitance: float) -> str:
    """Three bits abutted Q to D through a pi model of the wire, shifting a pattern on one clock."""
    lines = ["* relay_srbit chain", spice.header(corner).rstrip(), f".include {netlist}",
             "VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    for bit in range(BITS):
        data = "d0" if bit == 0 else f"d{bit}"
        lines.append(f"X{bit} {data} CLK q{bit} qn{bit} VDD VSS relay_srbit")
        if bit + 1 < BITS:
            wire = resistance * WIRE_LENGTH
            load = capacitance * WIRE_LENGTH / 2
            lines += [f"C{bit}a q{bit} 0 {load:.4e}", f"R{bit} q{bit} d{bit + 1} {wire:.4e}",
                      f"C{bit}b d{bit + 1} 0 {load:.4e}"]
    lines.append(f"C{BITS - 1}q q{BITS - 1} 0 5f")

    # Clock rises at the middle of each period; the serial input moves at each period's start
    clock = ["0 0"]
    data = ["0 0"]
    for cycle, level in enumerate(PATTERN):
        edge = (cycle + 0.5) * PERIOD
        clock += [f"{edge:.6e} 0", f"{edge + CLOCK_RAMP:.6e} {{vdd}}",
                  f"{edge + PERIOD / 4:.6e} {{vdd}}", f"{edge + PERIOD / 4 + CLOCK_RAMP:.6e} 0"]
        start = cycle * PERIOD + 0.1e-9
        before = PATTERN[cycle - 1] if cycle else 0
        data += [f"{start:.6e} {{{before}*vdd}}", f"{start + CLOCK_RAMP:.6e} {{{level}*vdd}}"]
    lines += [f"VCLK CLK 0 PWL({' '.join(clock)})", f"VD d0 0 PWL({' '.join(data)})"]
    controls = [".control", f"tran 2e-12 {(len(PATTERN) + 1) * PERIOD:.6e} 0 10e-12"]
    for cycle in range(len(PATTERN)):
        sample = (cycle + 1) * PERIOD + 0.4 * PERIOD
        controls += [f"meas tran q{bit}_{cycle} find v(q{bit}) at={sample:.6e}" for bit in range(BITS)]
        if cycle in changes():
            edge = (cycle + 0.5) * PERIOD + CLOCK_RAMP / 2
            controls.append(f"meas tran arrival_{cycle} when v(d1)={corner.vdd / 2} cross=1 td={edge:.6e}")
    lines += [*controls, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def changes() -> list[int]:
    """Edges after which bit 0's Q moves, so that bit 1's D crosses once."""
    return [cycle for cycle in range(len(PATTERN)) if PATTERN[cycle] != (PATTERN[cycle - 1] if cycle else 0)]


def expected(bit: int, cycle: int) -> int | None:
    """Bit k holds the serial input of k edges before, and is not judged before the pattern reaches it."""
    source = cycle - bit
    return PATTERN[source] if source >= 0 else None


def test_metal2_rc_read(tmp_path):
    platform = tmp_path / SET_RC
    platform.parent.mkdir(parents=True)
    platform.write_text("set_layer_rc -layer Metal1 -resistance 1E-03 -capacitance 1E-04\n"
                        "set_layer_rc -layer Metal2 -resistance 2.5E-03 -capacitance 1.7E-04\n")
    resistance, capacitance = metal2_rc(tmp_path)
    print(f"Metal2: {resistance:.2f} ohm/um, {capacitance * 1e15:.3f} fF/um")
    assert (resistance, capacitance) == (pytest.approx(2.5), pytest.approx(1.7e-16))
    platform.write_text("set_layer_rc -layer Metal1 -resistance 1E-03 -capacitance 1E-04\n")
    print("a setRC.tcl without Metal2: expect ValueError")
    with pytest.raises(ValueError, match="Metal2"):
        metal2_rc(tmp_path)


@pytest.mark.parametrize("corner_name", ["ss", "tt"])
def test_chain_shifts(corner_name, tmp_path):
    import os

    corner = spice.corner(corner_name)
    resistance, capacitance = metal2_rc(Path(os.environ["FLOW_HOME"]))
    netlist = extracted("relay_srbit")
    result = spice.run(chain_deck(netlist.resolve(), corner, resistance, capacitance), tmp_path / "chain")
    print(f"{corner_name}: {BITS} bits, wire {WIRE_LENGTH:.2f} um of Metal2 "
          f"({resistance * WIRE_LENGTH:.0f} ohm, {capacitance * WIRE_LENGTH * 1e15:.2f} fF) between bits")
    wrong = []
    for cycle in range(len(PATTERN)):
        levels = [result.values[f"q{bit}_{cycle}"] for bit in range(BITS)]
        want = [expected(bit, cycle) for bit in range(BITS)]
        print(f"  after edge {cycle}: Q {' '.join(f'{level:.2f}' for level in levels)} V, expected {want}")
        for bit, (level, bit_want) in enumerate(zip(levels, want)):
            if bit_want is not None and (level > corner.vdd / 2) != bool(bit_want):
                wrong.append((cycle, bit))
    arrivals = [result.values[f"arrival_{cycle}"] - ((cycle + 0.5) * PERIOD + CLOCK_RAMP / 2) for cycle in changes()]
    print(f"  earliest arrival of bit 1's D after the clock's midpoint: {min(arrivals) * 1e12:.1f} ps")
    assert not wrong, f"bits that did not shift: {wrong}"
