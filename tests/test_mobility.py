"""Mobility bench, its hand calculation and a second simulation."""

import ast
import math
import operator
import os
import re
from pathlib import Path

import pytest

from relay import spice

# Found from this file, so that a run beside tests/models, whose conftest holds no CASES, still reads them
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "mobility.sp"
TAP_SCHEMATIC = ROOT / "cdl" / "relay_tap.cdl"

# Hand calculation point at tt, the bench's W = L = 1 um pair
CORNER = "mos_tt"
TEMPERATURE = 25.0
VDD = 1.2
WIDTH = 1e-6
LENGTH = 1e-6
TOLERANCE = 0.30

# The second simulation times a 1 pF capacitor through 50 mV either side of mid-rail, which
# agrees with the bench's currents at mid-rail to well under 1%
SECOND_TOLERANCE = 0.02
WINDOW = 0.05
SECOND_LOAD = "1p"

# relay/sizing.py must hold the bench's figure at tt to this share
SIZING_TOLERANCE = 0.001

# Physical constants, SI
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
VACUUM_PERMITTIVITY = 8.8541878128e-12
SILICON_PERMITTIVITY = 11.7 * VACUUM_PERMITTIVITY
INTRINSIC_DENSITY = 1.0e16

# PSP103 reference sizes and quantum-mechanical constants
REFERENCE_LENGTH = 1e-6
REFERENCE_WIDTH = 1e-6
QM_ELECTRONS = 5.951993
QM_HOLES = 7.448711

FIGURES = ("mobility_ratio", "short_linear_ratio", "short_saturated_ratio", "long_linear_ratio")
ERROR = re.compile(r"\berror\b", re.I)

OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
    ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos,
}


# Reading and judging a log

def read_figure(log, name="mobility_ratio"):
    """Return the one value of a figure that an ngspice log prints, or raise if the run failed."""
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise ValueError(f"ngspice reported an error: {errors[0]}")
    values = re.findall(rf"^{name} = (.*)$", log, re.M)
    if len(values) != 1:
        raise ValueError(f"expected one {name} line, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise ValueError(f"{name} is no number: {values[0]!r}") from None


def judge(log, hand, name="long_linear_ratio", tolerance=TOLERANCE):
    """Return the simulated figure of a log and whether it lies within tolerance of the hand value."""
    simulated = read_figure(log, name)
    return simulated, abs(simulated / hand - 1.0) <= tolerance


# Kit files

def kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; the mobility check needs the IHP SG13G2 kit")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise FileNotFoundError(f"no ngspice folder in the kit: {folder}")
    return folder


def corner_factors(models, corner):
    """Return the .param factors of one section of cornerMOSlv.lib, by lower-case name."""
    text = (models / "cornerMOSlv.lib").read_text()
    section = re.search(rf"^\.lib {corner}[ \t]*$(.*?)^\.endl", text, re.M | re.S | re.I)
    if not section:
        raise ValueError(f"cornerMOSlv.lib has no section {corner}")
    return {name.lower(): float(value)
            for name, value in re.findall(r"\.param\s+(\w+)\s*=\s*(\S+)", section.group(1))}


def model_card(models, name):
    """Return the parameters of one .model card of sg13g2_moslv_parm.lib as unevaluated text."""
    lines = (models / "sg13g2_moslv_parm.lib").read_text().splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".model", name]), None)
    if start is None:
        raise ValueError(f"sg13g2_moslv_parm.lib has no model card {name}")
    block = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        block.append(line[1:])
    pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(block))
    return {key.lower(): value.strip("'").strip() for key, value in pairs}


def evaluate(expression, names):
    """Evaluate a card's parameter expression: numbers, names, + - * and /."""
    def walk(node):
        if isinstance(node, ast.Constant):
            return float(node.value)
        if isinstance(node, ast.Name):
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp):
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp):
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(f"unexpected term in {expression!r}")

    return walk(ast.parse(expression, mode="eval").body)


# Hand calculation

def linear_drive(card, factors, vgs, eta, qm_constant):
    """Return mu_eff Cox (W/L) (|Vgs| - |Vt|) of one device, with the terms it was built from.

    PSP describes the pmos in mirrored voltages, so the same expressions give its |Vt| and |Id|.
    The cards are fitted at 27 C and are taken as they stand at 25 C: the shift moves the ratio
    by under 1%.
    """
    def value(key):
        return evaluate(card[key], factors)

    # Scale the drawn geometry to the effective channel
    drawn_length = REFERENCE_LENGTH / LENGTH
    drawn_width = REFERENCE_WIDTH / WIDTH
    length_variation = value("lvaro") * (1 + value("lvarl") * drawn_length) * (1 + value("lvarw") * drawn_width)
    width_variation = value("wvaro") * (1 + value("wvarl") * drawn_length) * (1 + value("wvarw") * drawn_width)
    length = LENGTH + length_variation - 2 * value("lap")
    width = WIDTH + width_variation - 2 * value("wot")
    inverse_length = REFERENCE_LENGTH / length
    inverse_width = REFERENCE_WIDTH / width

    # Oxide, doping and flat band
    oxide = value("toxo")
    cox = VACUUM_PERMITTIVITY * value("epsroxo") / oxide
    doping = value("nsubo") * (1 + value("nsubw") * inverse_width * math.log(1 + width / value("wseg")))
    flat_band = (value("vfbo") + value("vfbl") * inverse_length + value("vfbw") * inverse_width
                 + value("vfblw") * inverse_length * inverse_width)
    potential_offset = (value("dphibo") + value("dphibl") * inverse_length ** value("dphiblexp")
                        + value("dphibw") * inverse_width + value("dphiblw") * inverse_length * inverse_width)

    # Threshold from the body-effect form
    thermal = BOLTZMANN * (TEMPERATURE + 273.15) / CHARGE
    surface = 2 * thermal * math.log(doping / INTRINSIC_DENSITY) + potential_offset
    body = math.sqrt(2 * CHARGE * SILICON_PERMITTIVITY * doping) / cox

    # Add the quantum-mechanical threshold shift that PSP applies with QMC = 1. At these 2 nm oxides
    # it raises Vt by about 0.08 V (nmos) and 0.13 V (pmos), and the ratio by a tenth.
    bulk_charge = body * math.sqrt(surface)
    shift = 0.75 * value("qmc") * 0.4 * qm_constant * cox ** (2 / 3) * bulk_charge ** (2 / 3)
    body *= 1 + (4 / 3) * shift / bulk_charge
    surface += shift
    threshold = flat_band + surface + body * math.sqrt(surface)
    overdrive = vgs - threshold

    # Low-field mobility with its length and width factors
    fbet1 = value("fbet1") * (1 + value("fbet1w") * inverse_width)
    lp1 = value("lp1") * max(1 + value("lp1w") * inverse_width, 1e-3)
    lp2 = value("lp2")
    length_factor = (1 + fbet1 * lp1 / length * (1 - math.exp(-length / lp1))
                     + value("fbet2") * lp2 / length * (1 - math.exp(-length / lp2)))
    width_factor = (1 + value("betw1") * inverse_width
                    + value("betw2") * inverse_width * math.log(1 + width / value("wbet")))
    low_field = value("uo") * width_factor / length_factor

    # Reduce it by the vertical field, in MV/cm as MUE expects
    field = 1e-8 * cox / SILICON_PERMITTIVITY * (body * math.sqrt(surface) + eta * overdrive)
    reduction = value("mueo") * (1 + value("muew") * inverse_width)
    exponent = value("themuo")
    effective = low_field / (1 + (reduction * field) ** exponent)

    return {
        "toxo_nm": oxide * 1e9, "weff_um": width * 1e6, "leff_um": length * 1e6, "neff_cm3": doping * 1e-6,
        "vfb": flat_band, "dphib": potential_offset, "vt": threshold, "uo_cm2": value("uo") * 1e4,
        "mu0_cm2": low_field * 1e4, "mue": reduction, "themu": exponent, "eeff_mv_cm": field,
        "mueff_cm2": effective * 1e4, "drive": effective * cox * width / length * overdrive,
    }


def hand_ratio():
    """Return the hand-calculated Id_n / |Id_p| at tt, with each device's terms."""
    models = kit_ngspice() / "models"
    factors = corner_factors(models, CORNER)

    # At |Vds| = 50 mV a long device carries Id = mu_eff Cox (W/L) (|Vgs| - |Vt|) |Vds|, so the drain
    # voltage cancels; mu_eff takes the universal vertical-field form that PSP's MUE and THEMU fit,
    # with inversion charge weighted by 1/2 for electrons and 1/3 for holes.
    nmos = linear_drive(model_card(models, "sg13g2_lv_nmos_psp"), factors, VDD, 1 / 2, QM_ELECTRONS)
    pmos = linear_drive(model_card(models, "sg13g2_lv_pmos_psp"), factors, VDD, 1 / 3, QM_HOLES)
    return nmos["drive"] / pmos["drive"], nmos, pmos


# Running the decks

def run_deck(folder, corner="tt"):
    """Run benches/mobility.sp at one corner in folder and return its log."""
    # Put the corner header after the title line, where signoff puts its own. The committed
    # relay_tap schematic stands in for the cell that signoff would supply.
    title, body = DECK.read_text().split("\n", 1)
    header = spice.header(spice.corner(corner)) + f".include {TAP_SCHEMATIC}\n"
    return spice.run("\n".join([title, header, body]), folder).log


def second_deck(corner="tt"):
    """A transient apart from the bench: each device alone drives 1 pF through mid-rail."""
    return "\n".join([
        "mid-rail drive of sg13_lv devices from the time each takes to move a capacitor",
        spice.header(spice.corner(corner)),
        "Vsupply supply 0 {vdd}",
        "* nmos discharges its capacitor from the supply, pmos charges its own from ground",
        "Xpull falling supply 0 0 sg13_lv_nmos w=1u l=0.13u",
        f"Cfalling falling 0 {SECOND_LOAD}",
        "Xpush rising 0 supply supply sg13_lv_pmos w=1u l=0.13u",
        f"Crising rising 0 {SECOND_LOAD}",
        ".ic v(falling)={vdd} v(rising)=0",
        ".tran 1p 10n",
        f".meas tran fall_window trig v(falling) val={{vdd/2+{WINDOW}}} fall=1 "
        f"targ v(falling) val={{vdd/2-{WINDOW}}} fall=1",
        f".meas tran rise_window trig v(rising) val={{vdd/2-{WINDOW}}} rise=1 "
        f"targ v(rising) val={{vdd/2+{WINDOW}}} rise=1",
        ".end",
    ]) + "\n"


def second_ratio(values):
    """Current ratio from the two window times; equal swings on equal capacitors make it t_p / t_n."""
    fall, rise = values.get("fall_window"), values.get("rise_window")
    if fall is None or rise is None:
        raise ValueError("the second simulation printed no fall_window or rise_window")
    if fall <= 0 or rise <= 0:
        raise ValueError(f"window times must be positive: fall {fall}, rise {rise}")
    return rise / fall


def agrees(bench, second, tolerance=SECOND_TOLERANCE):
    return abs(bench / second - 1.0) <= tolerance


def sizing_agrees(bench, sizing_ratio, tolerance=SIZING_TOLERANCE):
    return abs(sizing_ratio / bench - 1.0) <= tolerance


@pytest.fixture(scope="module")
def tt_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mobility")
    print(f"running {DECK.name} at tt in {folder}")
    return run_deck(folder)


# Tests

def test_deck_prints_every_ratio_at_tt(tt_log):
    ratios = {name: read_figure(tt_log, name) for name in FIGURES}
    print("at tt: " + ", ".join(f"{name} {value:.4f}" for name, value in ratios.items()))
    assert all(value > 0 for value in ratios.values())


def test_ratio_falls_from_linear_through_mid_rail_to_saturation(tt_log):
    """Velocity saturation takes more from the nmos, so the ratio falls as the drain moves out."""
    linear, middle, saturated = (read_figure(tt_log, name) for name in
                                 ("short_linear_ratio", "mobility_ratio", "short_saturated_ratio"))
    print(f"L = 0.13 um at tt: linear {linear:.3f}, mid-rail {middle:.3f}, saturated {saturated:.3f}")
    assert linear > middle > saturated


def test_long_device_ratio_matches_the_hand_calculation(tt_log):
    hand, nmos, pmos = hand_ratio()
    for name, terms in (("nmos", nmos), ("pmos", pmos)):
        print(name, " ".join(f"{key}={value:.4g}" for key, value in terms.items()))
    simulated, close = judge(tt_log, hand)
    print(f"long_linear_ratio at tt: simulated {simulated:.3f}, hand {hand:.3f}, "
          f"deviation {100 * (simulated / hand - 1):+.1f}% (limit {100 * TOLERANCE:.0f}%)")
    assert close


def test_mid_rail_ratio_matches_a_second_simulation(tt_log, tmp_path):
    bench = read_figure(tt_log)
    print(f"running the capacitor transient at tt in {tmp_path}")
    second = second_ratio(spice.run(second_deck(), tmp_path).values)
    print(f"mobility_ratio at tt: bench {bench:.4f}, second simulation {second:.4f}, "
          f"deviation {100 * (bench / second - 1):+.2f}% (limit {100 * SECOND_TOLERANCE:.0f}%)")
    assert agrees(bench, second)


def test_sizing_uses_the_benchs_ratio(tt_log):
    """The keeper rule's mobility ratio is the one that this bench prints at tt."""
    from relay import sizing

    ratio = read_figure(tt_log)
    print(f"bench {ratio:.4f}, sizing {sizing.MOBILITY_RATIO:.4f}")
    assert sizing_agrees(ratio, sizing.MOBILITY_RATIO)


def test_sizing_uses_the_benchs_gains(tt_log):
    """The keeper rule's width and length gains are the ones that this bench prints at tt."""
    from relay import sizing

    pairs = [("nmos_width_gain", sizing.NMOS_WIDTH_GAIN)]
    pairs += [(f"pmos_gain_l{length:g}".replace(".", "p"), gain) for length, gain in sizing.PMOS_GAIN]
    for name, held in pairs:
        printed = read_figure(tt_log, name)
        print(f"{name}: bench {printed:.5f}, sizing {held:.5f}")
        assert sizing_agrees(printed, held)


def test_long_keeper_carries_more_than_its_length_suggests(tt_log):
    gains = [read_figure(tt_log, name) for name in ("pmos_gain_l0p13", "pmos_gain_l0p68", "pmos_gain_l3")]
    print(f"pmos gains at 0.13, 0.68 and 3.0 um: {gains}")
    assert gains[0] < gains[1] < gains[2]


@pytest.mark.parametrize("bench, sizing_ratio, expected", [
    (2.0, 2.0 * 1.0011, False), (2.0 * 1.0011, 2.0, False), (2.0, 2.0 * 1.0009, True),
    (2.0 * 1.0009, 2.0, True), (2.0344, 4.1352, False),
])
def test_sizing_tolerance_edges(bench, sizing_ratio, expected):
    print(f"bench {bench:.5f}, sizing {sizing_ratio:.5f}, expected {expected}")
    assert sizing_agrees(bench, sizing_ratio) is expected


def test_hand_calculation_reads_the_tt_section():
    factors = corner_factors(kit_ngspice() / "models", CORNER)
    print(f"{len(factors)} factors in {CORNER}, nmos muew factor {factors['sg13g2_lv_nmos_muew']}")
    assert factors["sg13g2_lv_nmos_ctl"] == pytest.approx(1.208)
    assert factors["sg13g2_lv_pmos_muew"] == pytest.approx(1.052)


def test_missing_corner_section_fails():
    with pytest.raises(ValueError, match="mos_none"):
        corner_factors(kit_ngspice() / "models", "mos_none")


@pytest.mark.parametrize("case, name", [
    ("mobility_garbled.txt", "mobility_ratio"),
    ("mobility_no_vector.txt", "mobility_ratio"),
    ("mobility_long_garbled.txt", "long_linear_ratio"),
    ("mobility_long_garbled.txt", "mobility_ratio"),
])
def test_failed_log_raises(case, name):
    log = (CASES / case).read_text()
    print(f"judging {name} in {case}")
    with pytest.raises(ValueError):
        judge(log, 4.0, name)


@pytest.mark.parametrize("factor, expected", [(2.0, False), (0.5, False), (1.31, False), (0.69, False),
                                              (1.29, True), (0.71, True)])
def test_hand_tolerance_edges(factor, expected):
    simulated, close = judge(f"long_linear_ratio = {4.0 * factor:.6f}\n", 4.0)
    print(f"hand 4.0, planted {simulated:.4f}, agrees {close}, expected {expected}")
    assert close is expected


@pytest.mark.parametrize("bench, second, expected", [
    (2.0, 2.0 * 1.021, False), (2.0 * 1.021, 2.0, False), (2.0, 2.0 * 1.019, True), (2.0 * 1.019, 2.0, True),
    (2.0, 1.0, False), (2.0, 0.5, False),
])
def test_second_simulation_tolerance_edges(bench, second, expected):
    print(f"bench {bench:.4f}, second {second:.4f}, expected {expected}")
    assert agrees(bench, second) is expected


@pytest.mark.parametrize("values", [{}, {"fall_window": 3e-10}, {"rise_window": 6e-10},
                                    {"fall_window": 0.0, "rise_window": 6e-10},
                                    {"fall_window": -3e-10, "rise_window": 6e-10}])
def test_second_simulation_needs_both_windows(values):
    with pytest.raises(ValueError):
        second_ratio(values)


def test_second_ratio_takes_the_pmos_time_over_the_nmos_time():
    assert second_ratio({"fall_window": 3e-10, "rise_window": 6e-10}) == pytest.approx(2.0)
    assert second_ratio({"fall_window": 6e-10, "rise_window": 3e-10}) == pytest.approx(0.5)


def test_two_figures_in_one_log_raise():
    with pytest.raises(ValueError, match="found 2"):
        read_figure("mobility_ratio = 4.1\nmobility_ratio = 4.2\n")
