"""Sums bench on an extracted chain, clean and with one link between slices drawn wrong."""

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from relay import spice
from relay.benches import carry, sums

BITS, MIX, CORNER = 8, "dom", "tt"

# The planted link: bit 4's carry in is taken from the link into bit 3, so that stage 3 is skipped
SKIPPED, TAKEN = "stage3_y", "stage2_y"


def skipped_link(text: str) -> str:
    """Move every gate on the link into bit 4 to the link into bit 3.

    In an all-Domino chain only the carry in of bit 4 has gates on stage3_y; the crossover of bit 3
    reaches it through its drains and sources, which stay.
    """
    moved = 0
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 5 and words[2] == SKIPPED:
            words[2] = TAKEN
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if moved != 3:
        raise ValueError(f"moved {moved} gates off {SKIPPED}, not the three of relay_fa_dom's carry in")
    return "\n".join(lines) + "\n"


def counts(log: str) -> dict[str, float]:
    return {name: float(value) for name, value in re.findall(r"^(wrong_bits\w*|late_carries) = (\S+)$", log, re.M)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run the sums bench at tt on the extracted 8-bit all-Domino chain and on its planted copy, side by side."""
    work = tmp_path_factory.mktemp("sums")
    clean = carry.netlist(BITS, MIX)
    assert clean.is_file(), f"no {clean}; run make extract"
    planted = work / clean.name
    planted.write_text(skipped_link(clean.read_text()))
    name, corner = carry.chain(BITS, MIX), spice.corner(CORNER)

    def one(netlist, folder):
        print(f"sums: running {name} at {CORNER} on {netlist}")
        return spice.run(spice.with_models(sums.deck(BITS, MIX), name, corner, netlist), work / folder)

    with ThreadPoolExecutor(max_workers=2) as pool:
        found = {key: pool.submit(one, netlist, key) for key, netlist in (("clean", clean), ("planted", planted))}
        return {key: future.result() for key, future in found.items()}


def test_the_clean_chain_adds_every_operation(runs):
    values = runs["clean"].values
    print(counts(runs["clean"].log))
    assert sums.figures(carry.chain(BITS, MIX), CORNER, values) == {"wrong_bits": 0.0, "late_carries": 0.0}


def test_a_skipped_link_fails_the_row(runs):
    """The planted chain's wrong_bits misses the row's bound of 0, and only the code operations see it."""
    found = counts(runs["planted"].log)
    print(found)
    with pytest.raises(ValueError, match="wrong_bits"):
        sums.figures(carry.chain(BITS, MIX), CORNER, runs["planted"].values)
    assert found["wrong_bits_ripple"] == 0 and found["wrong_bits_no_carry"] == 0
    assert all(found[f"wrong_bits_code{digit}"] > 0 for digit in range(3))


def test_the_planted_link_is_only_moved_gates():
    text = carry.netlist(BITS, MIX).read_text()
    planted = skipped_link(text)
    changed = [(old, new) for old, new in zip(text.splitlines(), planted.splitlines()) if old != new]
    print(*changed, sep="\n")
    assert len(changed) == 3
    assert all(old.replace(f" {SKIPPED} ", f" {TAKEN} ", 1) == new for old, new in changed)
