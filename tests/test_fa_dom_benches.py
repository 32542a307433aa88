"""relay_fa_dom benches on the schematic stand-in, and the judges that read them."""

import re
from pathlib import Path

import pytest

from relay import sizing, spice, views
from relay.cells import relay_fa_dom, relay_fa_tg

# Found from this file, since the models tests import it under their own conftest
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted"
GENERATOR = "tests/test_fa_dom_benches.py"

# The hold and charge-sharing benches also run at the fast corner, which the sign-off
# specification does not hold: the kit's fast supply, 1.32 V, at the hot end
FAST_HOT = spice.Corner("ff", "ff", 1.32, 125.0, "")

# Limits
OUTPUT_SWING = 0.10
KEEPER_TOLERANCE = 0.05
CURRENT_FLOOR = 1e-9

# A lone keeper gives the cell's keeper current to well under 1%. Two lone off devices give the
# carry leakage a few percent high, since the conducting devices in series with them drop a little.
LONE_KEEPER_TOLERANCE = 0.05
LONE_LEAKAGE_TOLERANCE = 0.25


# Netlists

def standin(module, folder: Path) -> Path:
    """Write a cell's schematic as an ngspice netlist; the kit's devices are subcircuits there."""
    folder.mkdir(parents=True, exist_ok=True)
    cdl = folder / f"{module.NAME}.cdl"
    views.write_cdl(module.circuit(), cdl, GENERATOR)
    netlist = folder / f"{module.NAME}.spice"
    netlist.write_text(re.sub(r"^M", "X", cdl.read_text(), flags=re.M))
    return netlist


def extracted(cell: str, folder: Path = EXTRACTED) -> Path:
    path = folder / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"no {path}; run make extract first")
    return path


def has_net(netlist: Path, net: str) -> bool:
    return re.search(rf"(?<!\S){re.escape(net)}(?!\S)", netlist.read_text()) is not None


def deck(bench: Path, corner: spice.Corner, netlists: list[Path]) -> str:
    """Put the corner and the netlists after a bench's title line, where signoff puts its own."""
    title, body = bench.read_text().split("\n", 1)
    return "\n".join([title, spice.header(corner), *(f".include {path}" for path in netlists), body])


def run_bench(name: str, corner: spice.Corner, netlists: list[Path], folder: Path) -> dict[str, float]:
    print(f"running {name}.sp at {corner.name} on {', '.join(path.name for path in netlists)} in {folder}")
    result = spice.run(deck(BENCHES / f"{name}.sp", corner, netlists), folder)
    print(f"{name} at {corner.name}, {result.seconds:.1f} s: "
          + ", ".join(f"{key} {value:.4g}" for key, value in sorted(result.values.items())))
    return result.values


# Judges

def figure(values: dict[str, float], name: str) -> float:
    if name not in values:
        raise ValueError(f"the bench printed no {name}")
    return values[name]


def keeper_shares(values: dict[str, float]) -> dict[str, float]:
    """Keeper current over pull-down current of each section, both read at mid-rail."""
    shares = {}
    for section in ("carry", "sum"):
        keeper = figure(values, f"keeper_current_{section}")
        pulldown = figure(values, f"pdn_current_{section}")
        if keeper < CURRENT_FLOOR or pulldown < CURRENT_FLOOR:
            raise ValueError(f"{section}: keeper {keeper:.3g} A and pull-down {pulldown:.3g} A must both "
                             f"exceed {CURRENT_FLOOR:g} A; a smaller one flows the wrong way or into a floating node")
        shares[section] = keeper / pulldown
    return shares


def meets_keeper_rule(share: float, rule: float = sizing.KEEPER_SHARE,
                      tolerance: float = KEEPER_TOLERANCE) -> bool:
    return abs(share / rule - 1.0) <= tolerance


def hold_faults(values: dict[str, float]) -> list[str]:
    """Droops or outputs beyond 10% of the supply, and keepers no stronger than the leakage they hold off."""
    supply = figure(values, "supply")
    faults = []
    for section in ("carry", "sum"):
        droop = figure(values, f"droop_{section}")
        leakage = figure(values, f"leakage_{section}")
        keeper = figure(values, f"keeper_{section}")
        if leakage <= 0 or keeper < CURRENT_FLOOR:
            faults.append(f"{section}: leakage {leakage:.3g} A and keeper {keeper:.3g} A flow the wrong way")
        elif keeper <= leakage:
            faults.append(f"{section}: keeper {keeper:.3g} A does not exceed leakage {leakage:.3g} A")
        if droop > OUTPUT_SWING * supply:
            faults.append(f"{section}: droop {droop:.3f} V exceeds {OUTPUT_SWING * supply:.3f} V")
    for output in ("co", "s"):
        highest = figure(values, f"highest_{output}")
        if highest > OUTPUT_SWING * supply:
            faults.append(f"{output}: rose to {highest:.3f} V, over {OUTPUT_SWING * supply:.3f} V")
    return faults


def precharge_faults(values: dict[str, float]) -> list[str]:
    """The precharge must beat both evaluations, and CO_N must stay high while CI is low."""
    supply = figure(values, "supply")
    precharge = figure(values, "precharge")
    evaluation = min(figure(values, "evaluation_clock"), figure(values, "evaluation_carry"))
    faults = []
    if precharge >= evaluation:
        faults.append(f"precharge {precharge * 1e12:.1f} ps is not below evaluation {evaluation * 1e12:.1f} ps")
    if figure(values, "held") < (1 - OUTPUT_SWING) * supply:
        faults.append(f"CO_N fell to {values['held']:.3f} V with CI low")
    return faults


def share_faults(values: dict[str, float]) -> list[str]:
    """CO must stay within 10% of ground, and CO_N must come back within 10% of the supply."""
    supply = figure(values, "supply")
    faults = []
    if figure(values, "peak_co") > OUTPUT_SWING * supply:
        faults.append(f"CO rose to {values['peak_co']:.3f} V, over {OUTPUT_SWING * supply:.3f} V")
    if figure(values, "settled_co_n") < (1 - OUTPUT_SWING) * supply:
        faults.append(f"CO_N settled at {values['settled_co_n']:.3f} V, under {(1 - OUTPUT_SWING) * supply:.3f} V")
    return faults


def within(value: float, reference: float, tolerance: float) -> bool:
    return abs(value / reference - 1.0) <= tolerance


# Second simulation

def lone_devices_deck(corner: spice.Corner) -> str:
    """The carry keeper alone at a 10% droop, and the two off devices of the held carry state alone.

    With A = 1, B = 0 and CI = 0, N_CI and N_GEN_B are off with nearly the whole supply across
    them, while N_PROP_A, N_GEN_A and the footer conduct.
    """
    circuit = relay_fa_dom.circuit()
    keeper, carry_in, generate = (circuit.device(name) for name in ("P_KEEP", "N_CI", "N_GEN_B"))
    return "\n".join([
        "carry keeper and off devices of relay_fa_dom, each alone",
        spice.header(corner),
        "Vsupply supply 0 {vdd}",
        "Vgate gate 0 0",
        "Vkeeper keeper_drain 0 {0.9*vdd}",
        f"Xkeeper keeper_drain gate supply supply sg13_lv_pmos w={views.micron(keeper.width)} "
        f"l={views.micron(keeper.length)}",
        "Vcarry_in carry_in_drain 0 {vdd}",
        f"Xcarry_in carry_in_drain gate 0 0 sg13_lv_nmos w={views.micron(carry_in.width)} "
        f"l={views.micron(carry_in.length)}",
        "Vgenerate generate_drain 0 {vdd}",
        f"Xgenerate generate_drain gate 0 0 sg13_lv_nmos w={views.micron(generate.width)} "
        f"l={views.micron(generate.length)}",
        ".control",
        "op",
        "let keeper = i(Vkeeper)",
        "let leakage = -i(Vcarry_in) - i(Vgenerate)",
        'echo "keeper = $&keeper"',
        'echo "leakage = $&leakage"',
        ".endc",
        ".end",
    ]) + "\n"


# Fixtures

@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin")
    return {module.NAME: standin(module, folder) for module in (relay_fa_dom, relay_fa_tg)}


# Stand-in runs

def test_standin_turns_every_device_into_a_subcircuit_call(schematics):
    lines = schematics["relay_fa_dom"].read_text().splitlines()
    devices = [line for line in lines if line[:1] in "MX"]
    print(f"{len(devices)} devices in the stand-in")
    assert len(devices) == len(relay_fa_dom.circuit().devices)
    assert all(line.startswith("X") for line in devices)
    assert has_net(schematics["relay_fa_dom"], "sum_n")


def test_keeper_fight_prints_both_sections_on_the_standin(schematics, tmp_path):
    values = run_bench("keeper_fight", spice.corner("tt"), [schematics["relay_fa_dom"]], tmp_path)
    shares = keeper_shares(values)
    print(f"keeper share at tt on the stand-in: carry {shares['carry']:.3f}, sum {shares['sum']:.3f}, "
          f"rule {sizing.KEEPER_SHARE}")
    assert shares["carry"] == pytest.approx(values["keeper_share_carry"], rel=1e-3)
    assert shares["sum"] == pytest.approx(values["keeper_share_sum"], rel=1e-3)


def stack_gains(values: dict[str, float], size) -> dict[str, float]:
    """Each worst pull-down path's current over its series width times the evaluation-width
    current per um, the figure that relay.sizing holds as STACK_GAIN."""
    reference = figure(values, "reference_current") * sizing.NMOS_WIDTH_GAIN
    if reference <= CURRENT_FLOOR:
        raise ValueError(f"reference current {reference:.3g} A does not exceed {CURRENT_FLOOR:.0e} A")
    widths = {"carry": sizing.series(size.carry_pdn, size.footer), "sum": sizing.series(size.sum_pdn, size.sum_footer)}
    return {section: figure(values, f"pdn_current_{section}") / (widths[section] * reference) for section in widths}


def test_sizing_stack_gains_are_the_fight_benchs(schematics, tmp_path):
    """relay.sizing's STACK_GAIN agrees within 0.5% with what the fight bench gives at tt."""
    values = run_bench("keeper_fight", spice.corner("tt"), [schematics["relay_fa_dom"]], tmp_path)
    gains = stack_gains(values, relay_fa_dom.sizes())
    for section, gain in gains.items():
        print(f"{section}: bench {gain:.4f}, sizing {sizing.STACK_GAIN[section]:.4f}")
        assert within(sizing.STACK_GAIN[section], gain, 0.005)


def test_stack_gain_without_a_reference_fails():
    with pytest.raises(ValueError, match="reference_current"):
        stack_gains(FIGHT, relay_fa_dom.sizes())
    with pytest.raises(ValueError, match="does not exceed"):
        stack_gains(dict(FIGHT, reference_current=0.0), relay_fa_dom.sizes())


def test_stack_gain_reads_each_section_apart():
    values = dict(FIGHT, reference_current=1e-4 / sizing.NMOS_WIDTH_GAIN)
    size = relay_fa_dom.sizes()
    gains = stack_gains(values, size)
    assert gains["carry"] == pytest.approx(1.0 / sizing.series(size.carry_pdn, size.footer))
    assert gains["sum"] == pytest.approx(0.5 / sizing.series(size.sum_pdn, size.sum_footer))


def test_keeper_fight_on_a_netlist_without_the_sum_node_fails(schematics, tmp_path):
    renamed = tmp_path / "relay_fa_dom.spice"
    renamed.write_text(schematics["relay_fa_dom"].read_text().replace("sum_n", "sum_node"))
    # Either ngspice refuses the zero division or the judge refuses the vanishing currents
    with pytest.raises((spice.SpiceError, ValueError)) as failure:
        keeper_shares(run_bench("keeper_fight", spice.corner("tt"), [renamed], tmp_path / "run"))
    print(f"refused: {failure.value}")


def test_hold_at_the_fast_corner_on_the_standin(schematics, tmp_path):
    values = run_bench("keeper_hold", FAST_HOT, [schematics["relay_fa_dom"]], tmp_path)
    faults = hold_faults(values)
    print("faults:", faults or "none")
    assert not faults


def test_precharge_beats_evaluation_at_ss_on_the_standin(schematics, tmp_path):
    values = run_bench("precharge", spice.corner("ss"), [schematics["relay_fa_dom"]], tmp_path)
    faults = precharge_faults(values)
    print("faults:", faults or "none")
    assert not faults


def test_tg_charge_sharing_at_ss_on_the_standin(schematics, tmp_path):
    values = run_bench("tg_share", spice.corner("ss"), [schematics["relay_fa_dom"], schematics["relay_fa_tg"]],
                       tmp_path)
    faults = share_faults(values)
    print("faults:", faults or "none")
    assert not faults


# Judges on planted figures

FIGHT = {"keeper_current_carry": 1.6e-5, "pdn_current_carry": 1e-4,
         "keeper_current_sum": 8e-6, "pdn_current_sum": 5e-5}


def test_shares_divide_keeper_by_pull_down():
    shares = keeper_shares(FIGHT)
    assert shares == pytest.approx({"carry": 0.16, "sum": 0.16})
    swapped = dict(FIGHT, keeper_current_carry=1e-4, pdn_current_carry=1.6e-5)
    assert keeper_shares(swapped)["carry"] == pytest.approx(6.25)


@pytest.mark.parametrize("name", sorted(FIGHT))
def test_missing_fight_figure_raises(name):
    values = {key: value for key, value in FIGHT.items() if key != name}
    with pytest.raises(ValueError, match=name):
        keeper_shares(values)


@pytest.mark.parametrize("name, value", [("keeper_current_sum", 1e-12), ("pdn_current_carry", -1e-4),
                                         ("keeper_current_carry", -1.6e-5), ("pdn_current_sum", 0.0)])
def test_floating_or_reversed_fight_current_raises(name, value):
    with pytest.raises(ValueError, match="exceed"):
        keeper_shares(dict(FIGHT, **{name: value}))


@pytest.mark.parametrize("share, expected", [(0.16, True), (0.16 * 1.049, True), (0.16 * 0.951, True),
                                             (0.16 * 1.051, False), (0.16 * 0.949, False), (0.32, False)])
def test_keeper_rule_edges(share, expected):
    assert meets_keeper_rule(share) is expected


HOLD = {"supply": 1.32, "droop_carry": 0.05, "droop_sum": 0.001, "leakage_carry": 5e-9, "keeper_carry": 4.5e-6,
        "leakage_sum": 6e-9, "keeper_sum": 1.9e-6, "highest_co": 0.001, "highest_s": 0.0015}


def test_hold_judge_passes_a_sound_hold():
    assert hold_faults(HOLD) == []


@pytest.mark.parametrize("section", ["carry", "sum"])
def test_hold_droop_just_past_ten_percent_fails(section):
    assert hold_faults(dict(HOLD, **{f"droop_{section}": 0.1 * 1.32 * 0.999})) == []
    faults = hold_faults(dict(HOLD, **{f"droop_{section}": 0.1 * 1.32 * 1.001}))
    assert len(faults) == 1 and faults[0].startswith(section)


@pytest.mark.parametrize("output", ["co", "s"])
def test_hold_output_just_past_ten_percent_fails(output):
    assert hold_faults(dict(HOLD, **{f"highest_{output}": 0.1 * 1.32 * 0.999})) == []
    faults = hold_faults(dict(HOLD, **{f"highest_{output}": 0.1 * 1.32 * 1.001}))
    assert len(faults) == 1 and faults[0].startswith(f"{output}:")


@pytest.mark.parametrize("section", ["carry", "sum"])
def test_keeper_weaker_than_leakage_fails(section):
    faults = hold_faults(dict(HOLD, **{f"leakage_{section}": 2e-6, f"keeper_{section}": 1.9e-6}))
    assert len(faults) == 1 and "does not exceed" in faults[0]
    assert hold_faults(dict(HOLD, **{f"leakage_{section}": 1.8e-6, f"keeper_{section}": 1.9e-6})) == []


@pytest.mark.parametrize("name", sorted(HOLD))
def test_missing_hold_figure_raises(name):
    with pytest.raises(ValueError, match=name):
        hold_faults({key: value for key, value in HOLD.items() if key != name})


def test_reversed_leakage_fails():
    assert "wrong way" in hold_faults(dict(HOLD, leakage_carry=-5e-9))[0]


PRECHARGE = {"supply": 1.08, "precharge": 480e-12, "evaluation_clock": 570e-12, "evaluation_carry": 520e-12,
             "held": 1.08}


def test_precharge_judge_passes_a_fast_precharge():
    assert precharge_faults(PRECHARGE) == []


@pytest.mark.parametrize("faster", ["evaluation_clock", "evaluation_carry"])
def test_precharge_just_past_the_faster_evaluation_fails(faster):
    evaluations = {"evaluation_clock": 600e-12, "evaluation_carry": 600e-12, faster: 500e-12}
    assert precharge_faults(dict(PRECHARGE, **evaluations, precharge=499e-12)) == []
    faults = precharge_faults(dict(PRECHARGE, **evaluations, precharge=501e-12))
    assert len(faults) == 1 and "not below" in faults[0]


def test_precharge_equal_to_evaluation_fails():
    assert precharge_faults(dict(PRECHARGE, precharge=520e-12))


def test_node_falling_with_the_carry_low_fails():
    assert precharge_faults(dict(PRECHARGE, held=0.9 * 1.08 * 1.001)) == []
    assert "CI low" in precharge_faults(dict(PRECHARGE, held=0.9 * 1.08 * 0.999))[0]


@pytest.mark.parametrize("name", sorted(PRECHARGE))
def test_missing_precharge_figure_raises(name):
    with pytest.raises(ValueError, match=name):
        precharge_faults({key: value for key, value in PRECHARGE.items() if key != name})


SHARE = {"supply": 1.08, "peak_co": 0.004, "settled_co_n": 1.075}


def test_share_judge_passes_a_quiet_output():
    assert share_faults(SHARE) == []


def test_output_just_past_ten_percent_fails():
    assert share_faults(dict(SHARE, peak_co=0.1 * 1.08 * 0.999)) == []
    assert "CO rose" in share_faults(dict(SHARE, peak_co=0.1 * 1.08 * 1.001))[0]


def test_node_not_recovering_fails():
    assert share_faults(dict(SHARE, settled_co_n=0.9 * 1.08 * 1.001)) == []
    assert "CO_N settled" in share_faults(dict(SHARE, settled_co_n=0.9 * 1.08 * 0.999))[0]


@pytest.mark.parametrize("name", sorted(SHARE))
def test_missing_share_figure_raises(name):
    with pytest.raises(ValueError, match=name):
        share_faults({key: value for key, value in SHARE.items() if key != name})


@pytest.mark.parametrize("value, reference, tolerance, expected", [
    (1.049, 1.0, 0.05, True), (1.0, 1.049, 0.05, True), (1.051, 1.0, 0.05, False), (1.0, 1.053, 0.05, False),
    (1.24, 1.0, 0.25, True), (0.76, 1.0, 0.25, True), (1.26, 1.0, 0.25, False), (0.74, 1.0, 0.25, False),
    (2.0, 1.0, 0.25, False), (0.5, 1.0, 0.25, False),
])
def test_within_edges(value, reference, tolerance, expected):
    assert within(value, reference, tolerance) is expected


def test_lone_devices_take_the_circuits_sizes():
    text = lone_devices_deck(spice.corner("tt"))
    size = relay_fa_dom.sizes()
    print(text)
    assert f"w={views.micron(size.keeper_width)} l={views.micron(size.keeper_length)}" in text
    assert f"w={views.micron(size.evaluation)} l=0.13u" in text


@pytest.mark.parametrize("case", ["fa_dom_fight_no_sum.txt", "fa_dom_hold_aborted.txt"])
def test_failed_bench_log_raises(case):
    print(f"reading {case}")
    with pytest.raises(spice.SpiceError):
        spice.parse((CASES / case).read_text())


def test_missing_extracted_netlist_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="make extract"):
        extracted("relay_fa_dom", tmp_path)
