"""Carry delay of the extracted chains, against a second simulation and against length."""

from concurrent.futures import ThreadPoolExecutor

import pytest

from relay import spice
from relay.benches import carry
from tests.models.conftest import EXTRACTED

CORNER = "tt"

# The chain's extraction holds the carry wires between the cells, which the joined deck leaves out
AGREEMENT = 0.25

# Edges of the joined deck in ns: one evaluation from power-up, CLKS low throughout
CLOCK_RISE = 0.5
CARRY_RISE = 1.0
STOP_PER_BIT = 0.8


def ports(cell: str) -> list[str]:
    """Read a cell's port order from the .subckt line of its extracted netlist."""
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"no {path}; run make extract"
    line = next((line for line in path.read_text().splitlines() if line.lower().startswith(f".subckt {cell} ")), None)
    assert line, f"{path} has no .subckt {cell}"
    return line.split()[2:]


def instance(name: str, cell: str, nets: dict[str, str]) -> str:
    return f"{name} {' '.join(nets[port] for port in ports(cell))} {cell}"


def joined_deck(bits: int, mix: str) -> str:
    """Join the row cells' own extracted netlists into a chain, without the array's extraction.

    Bit k's adder takes carry net c{k}. A Domino stage in a mixed chain hands its dynamic node
    CO_N to the crossover, and every other stage its CO. The crossover passes its A (C low, X
    tied to A) to c{k+1}, and relay_end loads the last one.
    """
    stages = ["dom", "tg"] if mix == "mix" else ["dom"]
    lines = [f"joined {mix} chain of {bits} bits from the row cells' extracted netlists",
             spice.header(spice.corner(CORNER)).rstrip()]
    lines += [f".include {EXTRACTED / cell}.spice" for cell in ("relay_fa_dom", "relay_fa_tg", "relay_swap2",
                                                                "relay_end")]
    lines += [
        ".param ramp = {96.6p / 0.6}",
        "Vsupply VDD 0 {vdd}",
        "Vground VSS 0 0",
        f"Vclock clk 0 pwl(0 0 {CLOCK_RISE}n 0 {{{CLOCK_RISE}n + ramp}} {{vdd}})",
        f"Vcarry c0 0 pwl(0 0 {CARRY_RISE}n 0 {{{CARRY_RISE}n + ramp}} {{vdd}})",
    ]
    for bit in range(bits):
        stage = stages[bit % len(stages)]
        carry_in, carry_out = f"c{bit}", f"co{bit}"
        if stage == "dom":
            lines.append(instance(f"Xadder{bit}", "relay_fa_dom", {
                "A": "VDD", "B": "VSS", "CI": carry_in, "CLK": "clk", "CLKS": "VSS", "CO": carry_out,
                "CO_N": f"co_n{bit}", "S": f"s{bit}", "VDD": "VDD", "VSS": "VSS"}))
            passed = f"co_n{bit}" if mix == "mix" else carry_out
        else:
            lines.append(instance(f"Xadder{bit}", "relay_fa_tg", {
                "A": "VDD", "B": "VSS", "CI_N": carry_in, "CO": carry_out, "S": f"s{bit}", "VDD": "VDD",
                "VSS": "VSS"}))
            passed = carry_out
        lines.append(instance(f"Xcrossover{bit}", "relay_swap2", {
            "A": passed, "X": passed, "C": "VSS", "Y": f"c{bit + 1}", "VDD": "VDD", "VSS": "VSS"}))
    lines.append(instance("Xend", "relay_end", {"A": f"c{bits}", "VDD": "VDD", "VSS": "VSS"}))
    lines += [
        f".tran 5p {CARRY_RISE + STOP_PER_BIT * bits:g}n",
        f".meas tran carry trig v(c0) val={{vdd/2}} rise=1 targ v(co{bits - 1}) val={{vdd/2}} rise=1",
        f".meas tran crossover trig v(c0) val={{vdd/2}} rise=1 targ v(c{bits}) val={{vdd/2}} rise=1",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    """Run the carry bench on the extracted 8 and 16-bit chains and the joined 8-bit decks at tt, two at a time."""
    work = tmp_path_factory.mktemp("carry")
    for bits in (8, 16):
        for mix in carry.MIXES:
            assert carry.netlist(bits, mix).is_file(), f"no {carry.netlist(bits, mix)}; run make extract"

    def joined(mix: str) -> dict[str, float]:
        print(f"carry: running the joined 8-bit {mix} chain at {CORNER}")
        values = spice.run(joined_deck(8, mix), work / f"joined_{mix}").values
        return {"carry_co_ps": values["carry"] * 1e12, "carry_y_ps": values["crossover"] * 1e12}

    with ThreadPoolExecutor(max_workers=2) as pool:
        chains = {(bits, mix): pool.submit(carry.run, bits, mix, CORNER, work / f"chain{bits}_{mix}")
                  for bits in (8, 16) for mix in carry.MIXES}
        separate = {mix: pool.submit(joined, mix) for mix in carry.MIXES}
        return ({key: future.result() for key, future in chains.items()},
                {key: future.result() for key, future in separate.items()})


@pytest.mark.parametrize("mix", carry.MIXES)
def test_the_chain_agrees_with_its_cells_joined(delays, mix):
    """Per bit to CO and to Y, within 25% of the row cells' extracted netlists joined into a chain."""
    chains, joined = delays
    bench = chains[(8, mix)]
    for figure, bench_figure in (("carry_co_ps", "delay_per_bit_ps"), ("carry_y_ps", "delay_per_bit_y_ps")):
        estimate = joined[mix][figure] / 8
        print(f"relay_chain8_{mix} at {CORNER}: {figure} per bit {bench[bench_figure]:.1f} ps on the chain, "
              f"{estimate:.1f} ps on the joined cells ({bench[bench_figure] / estimate - 1:+.1%})")
        assert bench[bench_figure] == pytest.approx(estimate, rel=AGREEMENT)


@pytest.mark.parametrize("mix", carry.MIXES)
def test_sixteen_bits_take_twice_eight(delays, mix):
    """First CI to the last CO of 16 bits over that of 8, within carry.DOUBLING_BOUND of 2."""
    chains, _ = delays
    short, long = chains[(8, mix)]["carry_co_ps"], chains[(16, mix)]["carry_co_ps"]
    print(f"{mix} at {CORNER}: 8 bits {short:.0f} ps, 16 bits {long:.0f} ps, ratio {long / short:.3f}")
    carry.doubling(short, long)
