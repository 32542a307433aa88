"""Cell generators."""

from importlib import import_module

BUILT = ("relay_tap", "relay_swap2", "relay_fa_tg", "relay_fa_dom", "relay_arb", "relay_srbit", "relay_end")
SPECIFIED = (
    "relay_fa_dom", "relay_fa_tg", "relay_swap2", "relay_arb", "relay_srbit",
    "relay_clk2", "relay_roen", "relay_glitch", "relay_tap", "relay_end",
)


def full_name(name: str) -> str:
    """Accept a cell's name with or without its relay_ prefix."""
    return name if name.startswith("relay_") else f"relay_{name}"


def generator(name: str):
    """Return the generator module of a built cell."""
    cell = full_name(name)
    if cell not in BUILT:
        raise KeyError(cell)
    return import_module(f"relay.cells.{cell}")
