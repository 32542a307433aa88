"""Single chains of full adders, relay_chainN_mix and relay_chainN_dom."""

import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from relay import template, views
from relay.cells import relay_end, relay_fa_dom, relay_fa_tg, relay_swap2, relay_tap
from relay.tile import writers
from relay.tile.writers import (LABEL_LAYERS, METAL1, METAL2, METAL3, PIN_LAYERS, VIA, VIA1, VIA2, VIA_METAL, Pad,
                                check_pads, check_stacks, draw_pad, label_pin, labelled_pins, pad_box, read_cell, shape,
                                via_square)

# Chains: the mixes that relay tile --mix takes, by the suffix of the array cell's name. Stages
# cycle through a mix's adders from bit 0, so a mixed chain runs dom, tg, dom, tg
MIXES = {"mix": ("dom", "tg"), "dom": ("dom",)}
MIX_ARGUMENTS = {",".join(stages): suffix for suffix, stages in MIXES.items()}
LEAST_BITS = 2
CHAIN_GENERATOR = "relay tile --bits {bits} --mix {mix}"


def chain_name(bits: int, mix: str) -> str:
    return f"relay_chain{bits}_{mix}"


def chain_ports(bits: int) -> list[views.Port]:
    """Return a chain's ports in the order that its CDL, LEF and Verilog share.

    CI is the true carry into bit 0, CO the last adder's true carry out and Y the last
    relay_swap2's output. Bit k has its own A{k}, B{k} and S{k}; CLK and CLKS clock every
    Domino stage.
    """
    return [
        views.Port("CI", "input"),
        *[views.Port(f"A{bit}", "input") for bit in range(bits)],
        *[views.Port(f"B{bit}", "input") for bit in range(bits)],
        views.Port("CLK", "input"),
        views.Port("CLKS", "input"),
        *[views.Port(f"S{bit}", "output") for bit in range(bits)],
        views.Port("CO", "output"),
        views.Port("Y", "output"),
        views.Port("VDD", "inout"),
        views.Port("VSS", "inout"),
    ]



# Chain slices: every adder is padded to relay_fa_dom's width with relay_tap fillers after it,
# so that mixed and all-Domino chains of one length have one bit pitch
ADDERS = {"dom": relay_fa_dom, "tg": relay_fa_tg}
CARRY_IN = {"dom": "CI", "tg": "CI_N"}
PADDED_ADDER = relay_fa_dom.WIDTH
BIT_PITCH = template.bit_pitch(full_adder=PADDED_ADDER, swap2=relay_swap2.WIDTH, tap=relay_tap.WIDTH)
CHAIN_OUTPUTS = ("gds", "cdl", "lef", "v", "rst")
CLOCKS = ("CLK", "CLKS")


# Enclosures of the vias on the carry links and clock buses (rules V1.c, V1.c1, V2.c1, M3.c1).
# The Metal2 of Y's stack is long enough for the least area (rule M2.d)
VIA_SIDE = 0.01
WIRE = template.TRACK_WIDTH
ENDCAP = VIA / 2 + VIA_METAL
STACK_LENGTH = 0.75
METAL2_SPACE = views.METAL2_SPACE

# Y's stack sits this far left of wire1, so that its Metal1 pad keeps 0.18 um from the pad of
# C's Via1 (rule M1.b)
STACK_SHIFT = -0.01

# Via1 heights on relay_swap2's tabs, midway between each bar's inner edge and its tab's end
TAB_TOP = template.ROW_HEIGHT - template.RAIL_WIDTH / 2 - relay_swap2.RAIL_SPACING
TAB_BOTTOM = template.RAIL_WIDTH / 2 + relay_swap2.RAIL_SPACING
A_PAD = (template.BAR_TOP - template.BAR_WIDTH / 2, TAB_TOP)
X_PAD = (TAB_BOTTOM, template.BAR_BOTTOM + template.BAR_WIDTH / 2)
A_VIA_Y = round(sum(A_PAD) / 2, 3)
X_VIA_Y = round(sum(X_PAD) / 2, 3)


# Pin pads. Each port rises through a via stack at the first x, in its adder's frame, to a pad
# centred at the second x and at the height of its level. A port marked for a stub first goes down
# a Metal2 stub to the strip track below its pin. A pad lies over no carry link but its own
# port's: those on the under level lie below the carry-in link and the carry-out links, and those
# on the middle and over levels lie beside the ends of the links that they would cover
PAD_LEVELS = {"low": 0.70, "under": 1.03, "middle": 1.87, "over": 3.08}
PAD_PLACES = {
    "dom": {"B": (7.20, 7.20, "under", False), "A": (9.40, 9.40, "middle", False),
            "S": (16.20, 16.20, "under", True)},
    "tg": {"B": (1.60, 1.60, "under", True), "A": (3.04, 3.04, "over", False), "S": (12.60, 12.60, "under", True)},
}
STUB_TRACK = template.STRIP_TRACKS[2]

# Bit 0 also takes CI on its Metal2 pin and CLK and CLKS on their Metal3 buses, and the last bit
# takes CO and Y right over their Metal3 links
FIRST_PLACES = {"CI": (11.60, "middle"), "CLK": (13.40, "low"), "CLKS": (18.20, "low")}
LAST_PLACES = {"CO": (18.50, "over"), "Y": (23.40, "middle")}


@dataclass(frozen=True)
class Instance:
    name: str
    module: object
    x: float
    nets: dict[str, str]


def check_chain(bits: int, mix: str) -> None:
    if mix not in MIXES:
        raise ValueError(f"unknown mix {mix}; mixes are {', '.join(MIX_ARGUMENTS)}")
    if bits < LEAST_BITS:
        raise ValueError(f"a chain takes {LEAST_BITS} bits or more, not {bits}")


def chain_stages(bits: int, mix: str) -> list[str]:
    """Return the adder kind of each bit, from bit 0."""
    check_chain(bits, mix)
    kinds = MIXES[mix]
    return [kinds[bit % len(kinds)] for bit in range(bits)]


def carry_out(stages: list[str], bit: int) -> str:
    """Return the adder pin that drives relay_swap2: CO_N of a Domino stage before a TG stage."""
    following = stages[bit + 1] if bit + 1 < len(stages) else None
    return "CO_N" if stages[bit] == "dom" and following == "tg" else "CO"


def fillers(kind: str) -> int:
    """Return how many relay_tap pad an adder out to relay_fa_dom's width."""
    count = (PADDED_ADDER - ADDERS[kind].WIDTH) / relay_tap.WIDTH
    if abs(count - round(count)) > 1e-6:
        raise ValueError(f"{ADDERS[kind].NAME} is not padded to {PADDED_ADDER} um by whole relay_tap cells")
    return round(count)


def slice_origin(bit: int) -> float:
    return round(relay_tap.WIDTH + bit * BIT_PITCH, 3)


def swap_origin(bit: int) -> float:
    return round(slice_origin(bit) + PADDED_ADDER, 3)


def chain_width(bits: int) -> float:
    return round(slice_origin(bits) + relay_end.WIDTH + relay_tap.WIDTH, 3)


def stage_nets(stages: list[str], bit: int) -> dict[str, dict[str, str]]:
    """Return the nets on the adder and relay_swap2 of one slice.

    The carry into bit k is CI or stage{k-1}_y, and the last relay_swap2 drives Y. relay_swap2
    takes the straight path: C on VSS, and X on A's net, so that the carry sees both pass-gate
    terminals as in a twin.
    """
    last = bit == len(stages) - 1
    kind = stages[bit]
    carry = "CI" if bit == 0 else f"stage{bit - 1}_y"
    adder = {"A": f"A{bit}", "B": f"B{bit}", CARRY_IN[kind]: carry, "S": f"S{bit}",
             "CO": "CO" if last else f"stage{bit}_co", "VDD": "VDD", "VSS": "VSS"}
    if kind == "dom":
        adder.update({"CLK": "CLK", "CLKS": "CLKS", "CO_N": f"stage{bit}_co_n"})
    driven = adder[carry_out(stages, bit)]
    swap = {"A": driven, "X": driven, "C": "VSS", "Y": "Y" if last else f"stage{bit}_y", "VDD": "VDD", "VSS": "VSS"}
    return {"adder": adder, "swap": swap}


def chain_instances(bits: int, mix: str) -> list[Instance]:
    """Return the row's instances from left to right, each with its x and its nets."""
    stages = chain_stages(bits, mix)
    supplies = {"VDD": "VDD", "VSS": "VSS"}
    row = [Instance("tap_left", relay_tap, 0.0, supplies)]
    for bit, kind in enumerate(stages):
        origin = slice_origin(bit)
        nets = stage_nets(stages, bit)
        row.append(Instance(f"adder{bit}", ADDERS[kind], origin, nets["adder"]))
        for number in range(fillers(kind)):
            row.append(Instance(f"fill{bit}_{number}", relay_tap,
                                round(origin + ADDERS[kind].WIDTH + number * relay_tap.WIDTH, 3), supplies))
        row.append(Instance(f"swap{bit}", relay_swap2, swap_origin(bit), nets["swap"]))
        row.append(Instance(f"tap{bit}", relay_tap, round(swap_origin(bit) + relay_swap2.WIDTH, 3), supplies))
    row.append(Instance("end_cap", relay_end, slice_origin(bits), {"A": "Y", **supplies}))
    row.append(Instance("tap_right", relay_tap, round(slice_origin(bits) + relay_end.WIDTH, 3), supplies))
    return row


def chain_generator(bits: int, mix: str) -> str:
    return CHAIN_GENERATOR.format(bits=bits, mix=",".join(MIXES[mix]))


def write_chain_cdl(bits: int, mix: str, path: Path) -> None:
    """Write the chain's schematic from the circuits of its row cells, with their subcircuits,
    so that the file stands alone."""
    name, generator = chain_name(bits, mix), chain_generator(bits, mix)
    row = chain_instances(bits, mix)
    modules = list(dict.fromkeys(instance.module for instance in row))
    circuits = {module.NAME: module.circuit() for module in modules}
    lines = views.hierarchical_cdl(name, generator, "relay/tile/chains.py", list(circuits.values()), chain_ports(bits))
    for instance in row:
        circuit = circuits[instance.module.NAME]
        lines.append(f"X{instance.name} {' '.join(instance.nets[port] for port in circuit.port_names)} {circuit.name}")
    lines.append(".ENDS")
    path.write_text("\n".join(lines) + "\n")


def tied(net: str) -> str:
    """Return a net as Verilog names it, with a tie to VSS as a constant low."""
    return "1'b0" if net == "VSS" else net


def write_chain_verilog(bits: int, mix: str, path: Path) -> None:
    """Write the chain as a Verilog netlist of its row cells' modules, without the supplies."""
    name, generator = chain_name(bits, mix), chain_generator(bits, mix)
    row = chain_instances(bits, mix)
    signals = [port for port in chain_ports(bits) if port.name not in views.SUPPLIES]
    internal = sorted({net for instance in row for port, net in instance.nets.items()
                       if port not in views.SUPPLIES and net not in views.SUPPLIES}
                      - {port.name for port in signals})
    lines = [
        f"// {name}: netlist of row cells written by {generator} (relay/tile/chains.py)",
        "`timescale 1ns/1ps",
        f"module {name} ({', '.join(port.name for port in signals)});",
        *[f"  {port.direction} {port.name};" for port in signals],
        *[f"  wire {net};" for net in internal],
    ]
    for instance in row:
        circuit = instance.module.circuit()
        connections = [f".{port}({tied(instance.nets[port])})"
                       for port in circuit.port_names if port not in views.SUPPLIES]
        lines.append(f"  {circuit.name} {instance.name} ({', '.join(connections)});")
    lines += ["endmodule"]
    path.write_text("\n".join(lines) + "\n")


def segment(pins: dict[str, list[tuple[str, kdb.DBox]]], name: str, origin: float) -> kdb.DBox:
    """Return a carry pin in the chain, which must be one horizontal Metal2 segment."""
    shapes = pins.get(name, [])
    if len(shapes) != 1 or shapes[0][0] != "Metal2" or shapes[0][1].height() > shapes[0][1].width():
        raise ValueError(f"pin {name} is not one horizontal Metal2 segment")
    return shapes[0][1].moved(origin, 0)


def tab_via(cell: kdb.Cell, layout: kdb.Layout, x: float, y: float, pad: tuple[float, float]) -> None:
    """Join a relay_swap2 bar's tab to Metal2 at (x, y). The Metal1 pad widens the tab to the
    via's end enclosure and keeps the tab's own height, which lies at spacing from the rail."""
    via_square(cell, layout, VIA1, x, y)
    shape(cell, layout, METAL1, x - ENDCAP, pad[0], x + ENDCAP, pad[1])


def carry_links(cell: kdb.Cell, layout: kdb.Layout, pins: dict[str, dict], stages: list[str], bit: int,
                end_pin: kdb.DBox) -> dict[str, float]:
    """Draw one slice's carry links and return their Metal3 lengths.

    The adder's carry out rises through a Via2 to Metal3 and runs to wire1 over relay_swap2,
    where a Metal2 stub takes it down to A's tab. wire2 joins X's tab to A's. Y leaves
    through a Via1 and Via2 stack on wire1 below A's stub and runs on Metal3 along the carry-in
    track to the next adder's carry in. C meets the shield beside it on Metal2.
    """
    kind = stages[bit]
    origin, swap = slice_origin(bit), swap_origin(bit)
    tracks = template.tracks(swap + relay_swap2.CHALLENGE_X)
    named = {track.name: track.x for track in tracks if track.name != "shield"}
    wire1, wire2, challenge = named["wire1"], named["wire2"], named["challenge"]
    shield = min(track.x for track in tracks if track.name == "shield")
    half = WIRE / 2
    lengths = {}

    # Tie X to A on wire2
    tab_via(cell, layout, wire2, X_VIA_Y, X_PAD)
    tab_via(cell, layout, wire2, A_VIA_Y, A_PAD)
    shape(cell, layout, METAL2, wire2 - half, X_VIA_Y - ENDCAP, wire2 + half, A_VIA_Y + ENDCAP)

    # Tie C to the left shield
    shape(cell, layout, METAL2, shield, template.TRACK_BOTTOM, challenge, template.TRACK_BOTTOM + WIRE)

    # Bring the carry out up to Metal3 and over to A's stub on wire1
    out = segment(pins[ADDERS[kind].NAME], carry_out(stages, bit), origin)
    out_x, out_y = round(out.right - ENDCAP, 3), round(out.center().y, 3)
    stack_top = round(template.CARRY_IN_TRACK + STACK_LENGTH / 2, 3)
    stub_bottom = round(stack_top + METAL2_SPACE, 3)
    if out_y - ENDCAP < stub_bottom:
        raise ValueError(f"{ADDERS[kind].NAME}'s carry out at y = {out_y} um lies below A's stub on wire1")
    tab_via(cell, layout, wire1, A_VIA_Y, A_PAD)
    shape(cell, layout, METAL2, wire1 - half, stub_bottom, wire1 + half, A_VIA_Y + ENDCAP)
    for x in (out_x, wire1):
        via_square(cell, layout, VIA2, x, out_y)
    shape(cell, layout, METAL3, out_x - ENDCAP, out_y - half, wire1 + ENDCAP, out_y + half)
    lengths["out"] = round(wire1 - out_x, 3)

    # Take Y down the stack on wire1 and along Metal3 to the next carry in, or to relay_end's A
    if bit + 1 < len(stages):
        following = stages[bit + 1]
        target = segment(pins[ADDERS[following].NAME], CARRY_IN[following], slice_origin(bit + 1))
    else:
        target = end_pin
    y = template.CARRY_IN_TRACK
    if abs(target.center().y - y) > 1e-6:
        raise ValueError(f"carry in at y = {target.center().y} um is off the carry-in track at {y} um")
    in_x = round(target.left + ENDCAP, 3)
    stack = round(wire1 + STACK_SHIFT, 3)
    via_square(cell, layout, VIA1, stack, y)
    shape(cell, layout, METAL1, stack - VIA / 2 - VIA_SIDE, y - ENDCAP, stack + VIA / 2 + VIA_SIDE, y + ENDCAP)
    shape(cell, layout, METAL2, stack - half, y - STACK_LENGTH / 2, stack + half, stack_top)
    for x in (stack, in_x):
        via_square(cell, layout, VIA2, x, y)
    shape(cell, layout, METAL3, stack - ENDCAP, y - half, in_x + ENDCAP, y + half)
    lengths["in"] = round(in_x - stack, 3)
    return lengths


def clock_buses(cell: kdb.Cell, layout: kdb.Layout, pins: dict[str, list[tuple[str, kdb.DBox]]],
                stages: list[str]) -> dict[str, kdb.DBox]:
    """Join CLK and CLKS of every Domino stage on a Metal3 bus along each pin's own track, and
    return the buses. A bus reaches at least its pad's via in bit 0, which lies beyond the last
    Domino stage only in a mixed chain of two bits."""
    buses = {}
    for name in CLOCKS:
        centre = segment(pins, name, 0.0).center()
        x, y = centre.x, centre.y
        columns = [round(slice_origin(bit) + x, 3) for bit, kind in enumerate(stages) if kind == "dom"]
        for column in columns:
            via_square(cell, layout, VIA2, column, y)
        end = max(columns[-1], round(slice_origin(0) + FIRST_PLACES[name][0], 3))
        buses[name] = kdb.DBox(columns[0] - ENDCAP, y - WIRE / 2, end + ENDCAP, y + WIRE / 2)
        cell.shapes(layout.layer(*METAL3)).insert(buses[name])
    return buses


def on_segment(box: kdb.DBox, x: float, name: str) -> float:
    """Return x, or refuse a via there whose end enclosure would leave the pin segment."""
    if not box.left + ENDCAP - 1e-9 <= x <= box.right - ENDCAP + 1e-9:
        raise ValueError(f"a via at x = {x} um leaves {name}'s segment from {box.left} to {box.right} um")
    return x


def chain_pads(cell: kdb.Cell, layout: kdb.Layout, pins: dict[str, dict], stages: list[str],
               buses: dict[str, kdb.DBox]) -> list[Pad]:
    """Return the pin pad of every signal port, and draw the Metal2 stubs that some need."""
    pads = []

    def place(port: str, bottom: str, x: float, y: float, centre: float, level: str) -> None:
        via = kdb.DPoint(round(x, 3), round(y, 3))
        pads.append(Pad(port, bottom, via, pad_box(via, kdb.DPoint(round(centre, 3), PAD_LEVELS[level]))))

    # Take A, B and S of every adder from its own pin
    for bit, kind in enumerate(stages):
        origin = slice_origin(bit)
        for pin, (x, centre, level, stub) in PAD_PLACES[kind].items():
            box = segment(pins[ADDERS[kind].NAME], pin, origin)
            x = on_segment(box, round(origin + x, 3), f"{ADDERS[kind].NAME}'s {pin}")
            y = box.center().y
            if stub:
                shape(cell, layout, METAL2, x - WIRE / 2, STUB_TRACK - ENDCAP, x + WIRE / 2, y)
                y = STUB_TRACK
            place(f"{pin}{bit}", "Metal2", x, y, origin + centre, level)

    # Take CI from bit 0's carry-in pin, and the clocks from their buses
    origin = slice_origin(0)
    carry_in = segment(pins[ADDERS[stages[0]].NAME], CARRY_IN[stages[0]], origin)
    x, level = FIRST_PLACES["CI"]
    x = on_segment(carry_in, round(origin + x, 3), "CI")
    place("CI", "Metal2", x, carry_in.center().y, x, level)
    for clock in CLOCKS:
        x, level = FIRST_PLACES[clock]
        x = on_segment(buses[clock], round(origin + x, 3), f"the {clock} bus")
        place(clock, "Metal3", x, buses[clock].center().y, x, level)

    # Take CO from the last carry-out link and Y from its link to relay_end
    last = len(stages) - 1
    origin = slice_origin(last)
    carry = segment(pins[ADDERS[stages[last]].NAME], carry_out(stages, last), origin)
    for port, y in (("CO", carry.center().y), ("Y", template.CARRY_IN_TRACK)):
        x, level = LAST_PLACES[port]
        place(port, "Metal3", origin + x, y, origin + x, level)
    return pads


def rails(width: float) -> dict[str, kdb.DBox]:
    """Return the whole rails along the bottom (VSS) and top (VDD) edges."""
    half = template.RAIL_WIDTH / 2
    return {"VDD": kdb.DBox(0, template.ROW_HEIGHT - half, width, template.ROW_HEIGHT + half),
            "VSS": kdb.DBox(0, -half, width, half)}


def draw_chain(bits: int, mix: str, path: Path) -> dict[str, float]:
    """Draw the chain from the GDS that its row cells' generators write, as instances, with the
    carry links and clock buses; return the Metal3 lengths of the carry links."""
    name = chain_name(bits, mix)
    stages = chain_stages(bits, mix)
    row = chain_instances(bits, mix)
    layout = kdb.Layout()
    children = {}
    with tempfile.TemporaryDirectory() as folder:
        for module in dict.fromkeys(instance.module for instance in row):
            gds = Path(folder) / f"{module.NAME}.gds"
            module.layout().write_gds(gds)
            children[module.NAME] = read_cell(layout, gds, module.NAME)
    top = layout.create_cell(name)
    pins = {cell_name: labelled_pins(layout, child) for cell_name, child in children.items()}

    # Place the row
    for instance in row:
        top.insert(kdb.DCellInstArray(children[instance.module.NAME].cell_index(),
                                      kdb.DTrans(kdb.DTrans.R0, instance.x, 0.0)))
    width = chain_width(bits)
    top.shapes(layout.layer(*template.BOUNDARY_LAYER)).insert(kdb.DBox(0, 0, width, template.ROW_HEIGHT))

    # Link the carries and the clocks
    end_pin = segment(pins[relay_end.NAME], "A", slice_origin(bits))
    lengths = [carry_links(top, layout, pins, stages, bit, end_pin) for bit in range(bits)]
    buses = clock_buses(top, layout, pins[relay_fa_dom.NAME], stages)

    # Bring every signal port up to its pad, and label the rails whole
    pads = chain_pads(top, layout, pins, stages, buses)
    check_pads(name, pads, width, template.ROW_HEIGHT)
    check_stacks(layout, top, pads)
    for pad in pads:
        draw_pad(top, layout, pad)
    for rail, box in rails(width).items():
        label_pin(top, layout, rail, "Metal1", box)

    # Write without a timestamp, so that two builds give the same bytes
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return {kind: sum(link.get(kind, 0.0) for link in lengths) for kind in ("out", "in")}


def write_chain_lef(bits: int, mix: str, gds: Path, path: Path) -> None:
    """Write the chain's abstract from its own labels: the pads and the rails are the pins, and
    all other metal, the row cells' pins included, is obstruction."""
    name = chain_name(bits, mix)
    layout = kdb.Layout()
    top = read_cell(layout, gds, name)
    for child in layout.each_cell():
        if child.cell_index() != top.cell_index():
            for number in (*PIN_LAYERS.values(), *LABEL_LAYERS.values()):
                child.shapes(layout.layer(*number)).clear()
    top.flatten(True)
    circuit = views.Circuit(name, chain_ports(bits))
    with tempfile.TemporaryDirectory() as folder:
        flat = Path(folder) / f"{name}.gds"
        layout.write(str(flat))
        views.write_lef(flat, circuit, path, f"{chain_generator(bits, mix)} (relay/tile/chains.py, drawn with klayout.db)",
                        "BLOCK", as_labelled=True)


def describe_stages(stages: list[str]) -> str:
    """Say which adder each bit is, in one sentence."""
    if len(set(stages)) == 1:
        return f"Every bit is a {ADDERS[stages[0]].NAME}."
    return ("The stages alternate from bit 0. Even bits are relay_fa_dom and odd bits relay_fa_tg, so "
            f"the last bit, {len(stages) - 1}, is {ADDERS[stages[-1]].NAME}.")


def pad_rows(stages: list[str]) -> list[list[str]]:
    """Tabulate where each port's pad lies and how it reaches its net, from the pad places."""
    rows = []
    for kind in dict.fromkeys(stages):
        for pin, (_, centre, level, stub) in sorted(PAD_PLACES[kind].items()):
            joined = "a Metal2 stub, Via2 and Via3" if stub else "Via2 and Via3"
            rows.append([f"{pin}k, {ADDERS[kind].NAME}", f"slice + {centre:.2f}", f"{PAD_LEVELS[level]:.2f}",
                         f"its Metal2 pin, by {joined}"])
    origin, last = slice_origin(0), slice_origin(len(stages) - 1)
    places = {"CI": (origin, "bit 0's carry-in pin, by Via2 and Via3"),
              "CLK": (origin, "the CLK bus, by Via3"), "CLKS": (origin, "the CLKS bus, by Via3"),
              "CO": (last, "the last carry-out link, by Via3"), "Y": (last, "Y's link to relay_end, by Via3")}
    for port, (start, joined) in places.items():
        x, level = {**FIRST_PLACES, **LAST_PLACES}[port]
        rows.append([port, f"{start + x:.2f}", f"{PAD_LEVELS[level]:.2f}", joined])
    return rows


def write_chain_datasheet(bits: int, mix: str, lengths: dict[str, float], path: Path, layers: dict[str, str],
                          measured: list[str] | None = None) -> None:
    """Write the chain's datasheet in reStructuredText, with each port's drawn pin layers and the
    sections of the runs that measured it (measured), or a line that none did."""
    name, generator = chain_name(bits, mix), chain_generator(bits, mix)
    stages = chain_stages(bits, mix)
    row = chain_instances(bits, mix)
    width = chain_width(bits)
    taps = sum(1 for instance in row if instance.module is relay_tap)
    meanings = {
        "CI": "true carry into bit 0", "CLK": "carry clock of every Domino stage",
        "CLKS": "sum clock of every Domino stage, rising after CLK", "CO": "true carry out of the last adder",
        "Y": "output of the last relay_swap2, which also drives relay_end",
        "VDD": "supply, the Metal1 rail along the top edge", "VSS": "ground, the Metal1 rail along the bottom edge",
    }
    ports = []
    for port in chain_ports(bits):
        meaning = meanings.get(port.name)
        if meaning is None:
            letter, bit = port.name[0], port.name[1:]
            meaning = {"A": f"addend of bit {bit}", "B": f"addend of bit {bit}", "S": f"sum of bit {bit}"}[letter]
        ports.append([port.name, port.direction, layers[port.name], meaning])
    lines = [
        f".. Generated by {generator} from relay/tile/chains.py; edit the generator.",
        "",
        name,
        "=" * len(name),
        "",
        f"{writers.article(bits)} {bits}-bit ripple-carry chain of {'mixed Domino and transmission-gate' if mix == 'mix' else 'Domino'} "
        "full adders, one side of the race track. Each bit is one slice, a full adder, a relay_swap2 on the "
        "straight path and a relay_tap, and the carry runs from CI through every slice to CO and Y.",
        "",
        "Ports",
        "-----",
        "",
        *views.rst_table(["port", "direction", "layer", "meaning"], ports),
        "",
        "Some inputs of the row cells are tied inside the chain and have no port.",
        "",
        *views.rst_table(["input", "tied to", "so that"], [
            ["C of every relay_swap2", "VSS", "every crossover takes the straight path, A to Y"],
            ["X of every relay_swap2", "its own A", "the carry sees both pass-gate terminals, as in a twin"],
            ["A of relay_end", "Y", "the last crossover drives the load of one more stage"],
        ]),
        "",
        "Stages",
        "------",
        "",
        describe_stages(stages) + " A Domino stage takes a true carry and hands its dynamic node CO_N to a "
        "TG stage after it, or its CO to a Domino stage. Each relay_swap2 passes its A to Y, since C is tied "
        "to VSS, and its X is wired to A so that the carry sees both pass-gate terminals, as in a twin.",
        "",
        "Clock the chain as you clock relay_fa_dom. Hold CLK and CLKS low to precharge, raise CLK, then "
        "CI, and raise CLKS only once the last carry has settled. Give CLKS an edge at its pad no slower "
        "than 96.6 ps (20 to 80%), or read the sums later than 1 ns after CLKS.",
        "",
        "Size",
        "----",
        "",
        *views.rst_table(["item", "value"], [
            ["width", f"{width:.2f} um ({round(width / template.SITE_WIDTH)} sites)"],
            ["height", f"{template.ROW_HEIGHT:.2f} um, one row"],
            ["area", f"{width * template.ROW_HEIGHT:.1f} um2"],
            ["bit pitch", f"{BIT_PITCH:.2f} um"],
            ["relay_tap cells", str(taps)],
            ["Metal3 from the adders' carry outs to relay_swap2", f"{lengths['out']:.2f} um in all"],
            ["Metal3 from relay_swap2's Y to the next carry in or relay_end", f"{lengths['in']:.2f} um in all"],
        ]),
        "",
        f"The bit pitch is relay_fa_dom's {PADDED_ADDER:.2f} um plus relay_swap2 and relay_tap. "
        f"relay_fa_tg, {relay_fa_tg.WIDTH:.2f} um wide, is padded to it by {fillers('tg')} relay_tap cells, so "
        "that mixed and all-Domino chains of one length have one pitch and continuous rows. A relay_tap closes "
        "each end of the row, and relay_end after the last slice gives the last relay_swap2 the load of "
        f"one more stage. The wire lengths come from the drawing that {generator} writes.",
        "",
        "Layout",
        "------",
        "",
        "Drawn with klayout.db from the GDS that the row cells' own generators write, placed as instances. "
        "Each carry link rises from its Metal2 pin through a Via2 and runs on Metal3, because a horizontal "
        "Metal2 wire cannot cross relay_swap2's shields. On relay_swap2 the carry out comes down wire1 to "
        "A's tab, Y leaves through a Via1 and Via2 stack on wire1 below it, and wire2 joins X's tab to A's. "
        "A Metal2 bridge ties C to the shield beside it. CLK and CLKS reach every Domino stage on Metal3 "
        "buses along their own tracks.",
        "",
        "Pins",
        "----",
        "",
        f"Every signal port is a square pad on Metal4, {writers.PAD:.2f} um on a side, and VDD and VSS are "
        "the Metal1 rails along the whole row, which the platform's Metal1 followpins meet. Reach a pad on "
        "Metal4 or through a Via4 from Metal5. At any site, on any row and in any flip, at least "
        f"{writers.LEAST_TRACKS} Metal4 tracks and {writers.LEAST_TRACKS} Metal5 tracks cross every pad, both "
        "on the platform's make_tracks and on the kit tech LEF's. Pads keep "
        f"{writers.PAD_MARGIN:.2f} um inside the outline. The table gives the centre of each pad, where "
        f"slice is the left edge of bit k's slice, {slice_origin(0):.2f} + {BIT_PITCH:.2f} k um.",
        "",
        *views.rst_table(["port", "x (um)", "y (um)", "joined to"], pad_rows(stages)),
        "",
        "Only CI's, CO's and Y's pads lie over their own carry metal, so that the carry nets stay short. "
        "The other pads lie clear of the carry links. relay_fa_tg's B, which lies under the carry-in "
        "link, and each S, which lies under a carry-out link or beside it, first go down a Metal2 stub to "
        "the strip track below.",
        "",
        "The abstract gives only the pads and the rails as pins. On Metal1, Metal2 and Metal3 one "
        "obstruction covers all the chain's metal, the port nets' own included, so a router reaches no "
        "inner net. Route across the chain on Metal4 between the pads and on Metal5.",
        "",
        *(measured or ["Carry delay", "-----------", "",
                       f"No committed run has measured a {bits}-bit chain. ``relay report carry --bits 8 {bits}`` "
                       "measures it on its extracted netlist."]),
        "",
        *writers.block_sections(rows=1),
        "",
    ]
    path.write_text("\n".join(lines))


def chain(bits: int, mix: str, out: Path, measured: list[str] | None = None) -> dict[str, Path]:
    """Write the layout, schematic, abstract, netlist and datasheet of a chain to out/NAME/, with
    the datasheet sections of the runs that measured it."""
    check_chain(bits, mix)
    template.check_pitch(BIT_PITCH)
    name = chain_name(bits, mix)
    paths = views.output_paths(out, name, CHAIN_OUTPUTS)

    # Draw the layout, then write the schematic and netlist from the circuits and the abstract from the layout
    lengths = draw_chain(bits, mix, paths["gds"])
    write_chain_cdl(bits, mix, paths["cdl"])
    write_chain_lef(bits, mix, paths["gds"], paths["lef"])
    write_chain_verilog(bits, mix, paths["v"])
    layers = writers.port_layers(paths["gds"], name, chain_ports(bits))
    write_chain_datasheet(bits, mix, lengths, paths["rst"], layers, measured)

    # Refuse a step that left any view out or empty
    missing = [str(path) for path in paths.values() if not path.is_file() or path.stat().st_size == 0]
    if missing:
        raise RuntimeError(f"{name}: wrote no {', '.join(missing)}")
    return paths
