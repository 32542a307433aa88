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

# Current per square at mid-rail of the devices the cell draws, over that of the 1 um wide
# devices behind MOBILITY_RATIO, at tt (the mobility bench's nmos_width_gain and pmos_gain_*).
# A long keeper is less velocity-saturated than a short device, so its current falls more
# slowly than 1/L, and scaling W/L alone made both keepers a quarter or more too strong.
NMOS_WIDTH_GAIN = 0.938762
PMOS_GAIN = (
    (0.13, 1.04198), (0.30, 1.19062), (0.50, 1.31885), (0.68, 1.37751), (0.90, 1.41896),
    (1.20, 1.45127), (1.60, 1.47515), (2.00, 1.48907), (2.40, 1.49805), (3.00, 1.50664),
)

# Current of each worst pull-down path, with its footer, over what its series width W_eq gives
# at the evaluation-width current per um, at tt (keeper fight bench: pdn_current over W_eq times
# reference_current times NMOS_WIDTH_GAIN). Devices in series each see less than the full drop,
# so a stack conducts more than W_eq suggests, and the keeper rule's 16% means 16% of this current.
STACK_GAIN = {"carry": 1.1389, "sum": 1.1589}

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


def pmos_gain(length: float, table=PMOS_GAIN) -> float:
    """Current per square of a keeper-width PMOS at this length, interpolated in the table."""
    lengths = [point[0] for point in table]
    if not lengths[0] - 1e-9 <= length <= lengths[-1] + 1e-9:
        raise ValueError(f"keeper length {length} um is outside the measured {lengths[0]} to {lengths[-1]} um")
    for (short, low), (long, high) in zip(table, table[1:]):
        if length <= long + 1e-9:
            return low + (high - low) * (length - short) / (long - short)
    return table[-1][1]


def keeper_target(worst_pdn: float, footer_width: float, ratio: float = MOBILITY_RATIO,
                  stack_gain: float = 1.0) -> float:
    """The keeper strength that the rule asks for, as the width of a minimum-length PMOS of the
    1 um wide device's current per square: 0.16 mu_n W(PDN plus footer) / mu_p."""
    return KEEPER_SHARE * ratio * NMOS_WIDTH_GAIN * stack_gain * series(worst_pdn, footer_width)


def keeper_strength(width: float, length: float) -> float:
    """A keeper's strength in the same measure, W over L in minimum lengths times its gain."""
    return width * template.GATE_LENGTH / length * pmos_gain(length)


def keeper(worst_pdn: float, footer_width: float, ratio: float = MOBILITY_RATIO,
           stack_gain: float = 1.0) -> tuple[float, float]:
    """Keeper width and length: mu_p W_keeper = 0.16 mu_n W(PDN plus footer).

    Where the rule asks for less than a contacted device, the keeper keeps the minimum width
    and takes the longer channel that gives the same current, found by bisection.
    """
    wanted = keeper_target(worst_pdn, footer_width, ratio, stack_gain)
    if wanted >= keeper_strength(template.MIN_WIDTH, template.GATE_LENGTH):
        return round_up(wanted / pmos_gain(template.GATE_LENGTH)), template.GATE_LENGTH
    short, long = template.GATE_LENGTH, PMOS_GAIN[-1][0]
    if keeper_strength(template.MIN_WIDTH, long) > wanted:
        raise ValueError(f"a keeper of {wanted:.4f} um needs a channel longer than {long} um")
    for _ in range(40):
        middle = (short + long) / 2
        if keeper_strength(template.MIN_WIDTH, middle) > wanted:
            short = middle
        else:
            long = middle
    return template.MIN_WIDTH, round_up(short)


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
                 ratio: float = MOBILITY_RATIO, stack_gain: float = 1.0, tolerance: float = 0.05) -> None:
    """Refuse a keeper whose strength is off the 16% rule by more than 5%."""
    wanted = keeper_target(worst_pdn, footer_width, ratio, stack_gain)
    strength = keeper_strength(width, length)
    if abs(strength - wanted) > tolerance * wanted:
        raise ValueError(f"keeper of {strength:.4f} um at minimum length is off the 16% rule's {wanted:.4f} um")


def check_precharge(width: float, worst_pdn: float, footer_width: float,
                    ratio: float = MOBILITY_RATIO) -> None:
    if width < ratio * series(worst_pdn, footer_width) - 1e-9:
        raise ValueError(f"precharge {width} um is weaker than the pull-down network and footer in series")


def check_inverter(nmos: float, pmos: float, rounding: float = ROUNDING) -> None:
    if abs(pmos - INVERTER_RATIO * nmos) > rounding + 1e-9:
        raise ValueError(f"inverter PMOS {pmos} um is not {INVERTER_RATIO} times its NMOS {nmos} um")
