"""Domino sizing rules of the thesis."""

import math

from relay import template

# mu_n over mu_p of sg13_lv devices at tt, from the mobility bench, at the cells' own
# length (L = 0.13 um) with both devices fully on and the drain at mid-rail, which is
# where a keeper fights the pull-down network
MOBILITY_RATIO = 2.0344

# The same ratio in the linear region on W = L = 1 um devices, kept for the record; a
# keeper sized from it is about twice too strong
LONG_DEVICE_RATIO = 4.1352

# Rules of the thesis, Methodology
FOOTER_FACTOR = 2.6
KEEPER_SHARE = 0.16
INVERTER_RATIO = 3.0

# The thesis's minimum width, and the kit's, for scaling Table 1 (Results)
THESIS_MINIMUM = 0.2
KIT_MINIMUM = 0.15

# Widths are rounded up to 10 nm, so that a device's centre stays on the 5 nm grid
ROUNDING = 0.01


def round_up(width: float) -> float:
    return round(math.ceil(round(width / ROUNDING, 6)) * ROUNDING, 4)


def scaled(thesis_width: float) -> float:
    """A width of the thesis's Table 1, scaled to the kit's minimum, never below a contacted device."""
    return max(template.MIN_WIDTH, round_up(thesis_width * KIT_MINIMUM / THESIS_MINIMUM))


def series(*widths: float) -> float:
    """Equivalent width of transistors in series."""
    if not widths or any(width <= 0 for width in widths):
        raise ValueError(f"series widths must be positive: {widths}")
    return 1.0 / sum(1.0 / width for width in widths)


def parallel(*widths: float) -> float:
    """Equivalent width of transistors in parallel."""
    if not widths or any(width <= 0 for width in widths):
        raise ValueError(f"parallel widths must be positive: {widths}")
    return sum(widths)


def footer(worst_pdn: float) -> float:
    """Evaluation transistor: 2.6 times the pull-down network's worst-case equivalent width."""
    return max(template.MIN_WIDTH, round_up(FOOTER_FACTOR * worst_pdn))


def keeper(worst_pdn: float, footer_width: float, ratio: float = MOBILITY_RATIO) -> tuple[float, float]:
    """Keeper width and length: mu_p W_keeper = 0.16 mu_n W(PDN plus footer).

    Where the rule asks for less than a contacted device, the keeper keeps the
    minimum width and takes a longer channel, so that W over L gives the same strength.
    """
    wanted = KEEPER_SHARE * ratio * series(worst_pdn, footer_width)
    if wanted >= template.MIN_WIDTH:
        return round_up(wanted), template.GATE_LENGTH
    length = round_up(template.GATE_LENGTH * template.MIN_WIDTH / wanted)
    return template.MIN_WIDTH, length


def precharge(worst_pdn: float, footer_width: float, ratio: float = MOBILITY_RATIO) -> float:
    """Precharge PMOS as strong as the pull-down network and footer in series.

    The precharge path is then no slower than the evaluation path, which also has the
    keeper to overcome; a bench checks the two delays at the slow corner.
    """
    return max(template.MIN_WIDTH, round_up(ratio * series(worst_pdn, footer_width)))


def inverter_pmos(nmos: float) -> float:
    """Output inverter: W_p = 3 W_n."""
    return round_up(INVERTER_RATIO * nmos)


def check_footer(footer_width: float, worst_pdn: float) -> None:
    if footer_width < FOOTER_FACTOR * worst_pdn - 1e-9:
        raise ValueError(f"footer {footer_width} um is below {FOOTER_FACTOR} times the PDN's {worst_pdn:.3f} um")


def check_keeper(width: float, length: float, worst_pdn: float, footer_width: float,
                 ratio: float = MOBILITY_RATIO, tolerance: float = 0.05) -> None:
    """Refuse a keeper whose strength, W over L in minimum lengths, is off the 16% rule by more than 5%."""
    wanted = KEEPER_SHARE * ratio * series(worst_pdn, footer_width)
    strength = width * template.GATE_LENGTH / length
    if abs(strength - wanted) > tolerance * wanted:
        raise ValueError(f"keeper of {strength:.3f} um at minimum length is off the 16% rule's {wanted:.3f} um")


def check_precharge(width: float, worst_pdn: float, footer_width: float,
                    ratio: float = MOBILITY_RATIO) -> None:
    if width < ratio * series(worst_pdn, footer_width) - 1e-9:
        raise ValueError(f"precharge {width} um is weaker than the pull-down network and footer in series")


def check_inverter(nmos: float, pmos: float, rounding: float = ROUNDING) -> None:
    if abs(pmos - INVERTER_RATIO * nmos) > rounding + 1e-9:
        raise ValueError(f"inverter PMOS {pmos} um is not {INVERTER_RATIO} times its NMOS {nmos} um")
