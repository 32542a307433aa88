"""Cell generator tests."""

import importlib.util
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT
from relay import build, cells, template, views


def outline(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = kdb.Region(top.begin_shapes_rec(layout.layer(*template.BOUNDARY_LAYER)))
    return layout, top, region.bbox().to_dtype(layout.dbu)


def shapes(gds):
    """Every shape of a layout as text, layer by layer, sorted."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            found.append(f"{info.layer}/{info.datatype} {shape}")
    return sorted(found)


@pytest.mark.parametrize("name", cells.BUILT)
def test_cell_width_is_whole_sites(built, name):
    _, _, box = outline(built[name]["gds"])
    print(f"{name}: {box.width():.3f} x {box.height():.3f} um")
    assert template.on_site_grid(box.width())
    assert box.height() == pytest.approx(template.ROW_HEIGHT)
    assert box.left == 0 and box.bottom == 0


@pytest.mark.parametrize("name", cells.BUILT)
def test_module_width_matches_the_layout(built, name):
    _, _, box = outline(built[name]["gds"])
    assert box.width() == pytest.approx(cells.generator(name).WIDTH)


@pytest.mark.parametrize("name", cells.BUILT)
def test_two_builds_give_the_same_shapes(built, name, tmp_path):
    again = build.build(name, tmp_path)
    assert shapes(again["gds"]) == shapes(built[name]["gds"])


@pytest.mark.parametrize("name", cells.BUILT)
def test_boundary_is_on_datatype_4_only(built, name):
    layout, top, _ = outline(built[name]["gds"])
    other = layout.find_layer(189, 0)
    assert other is None or top.shapes(other).is_empty()


@pytest.mark.parametrize("name", cells.BUILT)
def test_port_lists_agree(built, name):
    cdl = views.cdl_ports(built[name]["cdl"], name)
    lef = views.lef_ports(built[name]["lef"], name)
    verilog = views.verilog_ports(built[name]["v"], name)
    print(f"{name}: CDL {cdl}, LEF {lef}, Verilog {verilog}")
    assert sorted(cdl) == sorted(lef)
    assert sorted(verilog) == sorted(port for port in cdl if port not in views.SUPPLIES)


@pytest.mark.parametrize("name", cells.BUILT)
def test_committed_views_match_the_circuit(name):
    circuit = cells.generator(name).circuit()
    assert views.cdl_ports(ROOT / "cdl" / f"{name}.cdl", name) == circuit.port_names
    assert sorted(views.lef_ports(ROOT / "lef" / f"{name}.lef", name)) == sorted(circuit.port_names)
    signals = [port for port in circuit.port_names if port not in views.SUPPLIES]
    assert views.verilog_ports(ROOT / "verilog" / f"{name}.v", name) == signals


@pytest.mark.parametrize("name", cells.BUILT)
def test_cdl_names_its_generator(built, name):
    first = built[name]["cdl"].read_text().splitlines()[0]
    assert "relay slice" in first and f"relay/cells/{name}.py" in first


def test_swap2_tracks_sit_where_the_template_says(built):
    layout, top, _ = outline(built["relay_swap2"]["gds"])
    metal2 = kdb.Region(top.begin_shapes_rec(layout.layer(10, 0))).merged()
    band = kdb.Region(kdb.DBox(0, 1.0, template.SWAP2_WIDTH, 3.0).to_itype(layout.dbu))
    stripes = sorted(round(piece.bbox().center().x * layout.dbu, 3) for piece in (metal2 & band).each())
    expected = [track.x for track in template.tracks(template.SWAP2_WIDTH / 2) if track.name != "wire1" and track.name != "wire2"]
    assert stripes == expected


def test_generator_that_writes_no_layout_fails(monkeypatch, tmp_path):
    module = cells.generator("relay_tap")
    canvas = module.layout()
    monkeypatch.setattr(canvas, "write_gds", lambda path: None)
    monkeypatch.setattr(module, "layout", lambda: canvas)
    with pytest.raises(RuntimeError, match="wrote no"):
        build.build("relay_tap", tmp_path)


def test_generator_that_writes_an_empty_view_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(views, "write_verilog", lambda circuit, path, generator, delays=None, sequential=None: path.write_text(""))
    with pytest.raises(RuntimeError, match="wrote no"):
        build.build("relay_tap", tmp_path)


def test_unknown_cell_has_no_generator():
    with pytest.raises(KeyError):
        cells.generator("relay_nope")


def test_lef_writer_refuses_a_pin_without_a_label(tmp_path):
    spec = importlib.util.spec_from_file_location("unlabelled_pin", CASES / "unlabelled_pin.py")
    case = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(case)
    canvas = case.layout()
    canvas.write_gds(tmp_path / "relay_case.gds")
    with pytest.raises(ValueError, match="labels none"):
        views.write_lef(tmp_path / "relay_case.gds", canvas.circuit, tmp_path / "relay_case.lef", "test")


def test_port_readers_refuse_a_missing_cell():
    with pytest.raises(ValueError, match="no subcircuit"):
        views.cdl_ports(CASES / "garbled.cdl", "relay_swap2")
    with pytest.raises(FileNotFoundError):
        views.lef_ports(CASES / "no_such.lef", "relay_swap2")


def pin_boxes(gds, label):
    """The Metal1 pin shapes that carry one label."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    pins = kdb.Region(top.begin_shapes_rec(layout.layer(8, 2))).merged()
    texts = kdb.Texts(top.begin_shapes_rec(layout.layer(8, 25)))
    chosen = [text for text in texts.each() if text.string == label]
    return [piece.bbox().to_dtype(layout.dbu) for piece in pins.each()
            if kdb.Region(piece).interacting(kdb.Texts(chosen)).count()]


def test_swap2_data_bars_reach_both_wire_tracks(built):
    """In a twin each crossing wire keeps its own track through both rows, so A and X
    must each lie under both wire tracks and only the Via1 position differs by row."""
    wires = [track.x for track in template.tracks(template.SWAP2_WIDTH / 2) if track.name.startswith("wire")]
    assert len(set(wires)) == 2
    margin = 0.145
    for label in ("A", "X"):
        boxes = pin_boxes(built["relay_swap2"]["gds"], label)
        assert len(boxes) == 1, label
        bar = boxes[0]
        print(f"{label}: {bar}")
        for x in wires:
            assert bar.left <= x - margin and x + margin <= bar.right, (label, x)


def test_swap2_data_bars_are_mirror_images(built):
    """The A bar above the PMOS and the X bar below the NMOS have equal length."""
    a_bar = pin_boxes(built["relay_swap2"]["gds"], "A")[0]
    x_bar = pin_boxes(built["relay_swap2"]["gds"], "X")[0]
    assert a_bar.width() == pytest.approx(x_bar.width())
    assert a_bar.height() == pytest.approx(x_bar.height())


@pytest.mark.parametrize("name, carry_in", [("relay_fa_tg", "CI_N"), ("relay_fa_dom", "CI")])
def test_adder_carry_pins_sit_on_the_carry_tracks(built, name, carry_in):
    """Both full adders offer their carry pins on the same two tracks, for equal carry wires."""
    layout = kdb.Layout()
    layout.read(str(built[name]["gds"]))
    top = layout.top_cell()
    pins = kdb.Region(top.begin_shapes_rec(layout.layer(10, 2))).merged()
    texts = kdb.Texts(top.begin_shapes_rec(layout.layer(10, 25)))
    for label, track in ((carry_in, template.CARRY_IN_TRACK), ("CO", template.CARRY_OUT_TRACK)):
        chosen = kdb.Texts([text for text in texts.each() if text.string == label])
        boxes = [piece.bbox().to_dtype(layout.dbu) for piece in pins.each()
                 if kdb.Region(piece).interacting(chosen).count()]
        print(name, label, boxes)
        assert len(boxes) == 1
        assert boxes[0].center().y == pytest.approx(track)


def test_fa_tg_fills_the_full_adder_width():
    module = cells.generator("relay_fa_tg")
    assert module.WIDTH == template.FULL_ADDER_WIDTH
    template.check_pitch(template.bit_pitch(full_adder=module.WIDTH))


def test_strip_that_needs_one_more_site_fails():
    from relay.layout import Canvas, Strip, column_positions, EDGE_MARGIN

    module = cells.generator("relay_fa_tg")
    needed = column_positions(module.COLUMNS)[-1] + EDGE_MARGIN
    sites = int(needed / template.SITE_WIDTH)
    short = Canvas(module.circuit(), sites * template.SITE_WIDTH)
    print(f"columns need {needed:.2f} um; {sites} sites give {sites * template.SITE_WIDTH:.2f} um")
    with pytest.raises(ValueError, match="columns need"):
        Strip(short, module.COLUMNS)
    Strip(Canvas(module.circuit(), (sites + 1) * template.SITE_WIDTH), module.COLUMNS)


def test_fa_tg_sizes_follow_the_thesis_ratios():
    module = cells.generator("relay_fa_tg")
    circuit = module.circuit()
    n = circuit.device("N_INV_CO").width
    p = sum(circuit.device(name).width for name in ("P_INV_CO_A", "P_INV_CO_B"))
    assert p == pytest.approx(3 * n)
    assert circuit.device("N_CARRY_PASS").width / n == pytest.approx(0.7 / 0.5, rel=0.03)


# Data levels that a flip-flop's model is clocked through
CLOCKED_DATA = (0, 1, 1, 0, 1, 0, 0, 1)


def check_clocked_model(module, name, model, tmp_path):
    """Clock a flip-flop's Verilog model through a data sequence in Icarus.

    After each rising edge the outputs follow the data sampled, and they hold while the data
    moves with the clock high, when the clock falls and while it is low.
    """
    sequential = module.SEQUENTIAL
    clock, data = sequential["clock"], sequential["data"]
    outputs = list(sequential["outputs"])
    shown = " ".join(["%b"] * len(outputs))
    values = ", ".join(outputs)
    lines = ["module bench;", f"  reg {clock}, {data};", *[f"  wire {o};" for o in outputs],
             f"  {name} dut (.{clock}({clock}), .{data}({data}), {', '.join(f'.{o}({o})' for o in outputs)});",
             "  initial begin", f"    {clock} = 0;"]
    for step, level in enumerate(CLOCKED_DATA):
        lines += [f"    {data} = {level}; #1 {clock} = 1; #1 $display(\"{step} rise {shown}\", {values});",
                  f"    {data} = {1 - level}; #1 $display(\"{step} high {shown}\", {values});",
                  f"    {clock} = 0; #1 $display(\"{step} fall {shown}\", {values});",
                  f"    {data} = {level}; #1 $display(\"{step} low {shown}\", {values});"]
    lines += ["  end", "endmodule"]
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join(lines) + "\n")
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(binary), str(bench), str(model)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    rows = [line.split() for line in result.stdout.splitlines() if line and line[0].isdigit()]
    print(f"{name}: {len(rows)} clocked rows")
    assert len(rows) == 4 * len(CLOCKED_DATA)
    for row in rows:
        expected = module.behaviour(**{data: CLOCKED_DATA[int(row[0])]})
        assert row[2:] == [str(expected[o]) for o in outputs], row


@pytest.mark.parametrize("name", [name for name in cells.BUILT if cells.generator(name).circuit().function])
def test_verilog_model_agrees_with_the_behaviour(built, name, tmp_path):
    """Simulate the written Verilog model in Icarus over every input vector, or clock a
    flip-flop's model through a data sequence."""
    module = cells.generator(name)
    if hasattr(module, "SEQUENTIAL"):
        check_clocked_model(module, name, built[name]["v"], tmp_path)
        return
    circuit = module.circuit()
    inputs = [port.name for port in circuit.ports if port.direction == "input"]
    outputs = list(circuit.function)
    bench = tmp_path / "bench.v"
    lines = ["module bench;", f"  reg [{len(inputs) - 1}:0] v;", *[f"  wire {o};" for o in outputs],
             f"  {name} dut ({', '.join(f'.{i}(v[{len(inputs) - 1 - k}])' for k, i in enumerate(inputs))}, "
             f"{', '.join(f'.{o}({o})' for o in outputs)});",
             "  integer k;", "  initial begin",
             f"    for (k = 0; k < {2 ** len(inputs)}; k = k + 1) begin",
             f"      v = k; #1 $display(\"%0d {' '.join(['%b'] * len(outputs))}\", k, {', '.join(outputs)});",
             "    end", "  end", "endmodule"]
    bench.write_text("\n".join(lines) + "\n")
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(binary), str(bench), str(built[name]["v"])], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    rows = [line.split() for line in result.stdout.splitlines() if line and line[0].isdigit()]
    assert len(rows) == 2 ** len(inputs)
    for row in rows:
        index = int(row[0])
        vector = {i: (index >> (len(inputs) - 1 - k)) & 1 for k, i in enumerate(inputs)}
        expected = module.behaviour(**vector)
        assert [int(bit) for bit in row[1:]] == [expected[o] for o in outputs], (vector, row)


@pytest.mark.parametrize("name", cells.BUILT)
def test_upper_metal_keeps_clear_of_the_top_and_bottom_edges(built, name):
    """Metal2 and above stay half a spacing inside the cell, since a flipped row shares the rail."""
    layout = kdb.Layout()
    layout.read(str(built[name]["gds"]))
    top = layout.top_cell()
    for number in (10, 30, 50, 67):
        shapes = kdb.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        if shapes.is_empty():
            continue
        box = shapes.bbox().to_dtype(layout.dbu)
        print(f"{name}: layer {number} from {box.bottom:.3f} to {box.top:.3f} um")
        assert box.bottom >= template.CELL_EDGE_MARGIN - 1e-9
        assert box.top <= template.ROW_HEIGHT - template.CELL_EDGE_MARGIN + 1e-9


def test_swap2_y_pin_reaches_its_straps(built):
    """The Y pin holds all of Y's Metal1, so that a router finds it beside the tracks."""
    pins = views.lef_pin_rects(built["relay_swap2"]["lef"], "relay_swap2", "Y")
    tallest = max(top - bottom for _, bottom, _, top in pins)
    print(f"Y pin rectangles: {pins}")
    assert tallest > 1.0


def test_fa_dom_sizes_follow_the_thesis_rules():
    """Footer 1.3 W1, keepers on the 16% rule, precharge and inverters by their rules."""
    from relay import sizing

    module = cells.generator("relay_fa_dom")
    size = module.sizes()
    print(size)
    assert size.footer == pytest.approx(sizing.round_up(1.3 * size.evaluation))
    sizing.check_footer(size.footer, size.carry_pdn)
    sizing.check_footer(size.sum_footer, size.sum_pdn)
    sizing.check_keeper(size.keeper_width, size.keeper_length, size.carry_pdn, size.footer,
                        stack_gain=sizing.STACK_GAIN["carry"])
    sizing.check_keeper(size.sum_keeper_width, size.sum_keeper_length, size.sum_pdn, size.sum_footer,
                        stack_gain=sizing.STACK_GAIN["sum"])
    sizing.check_precharge(size.precharge, size.carry_pdn, size.footer)
    sizing.check_precharge(size.sum_precharge, size.sum_pdn, size.sum_footer)
    sizing.check_inverter(size.inverter_n, size.inverter_p)
    circuit = module.circuit()
    assert circuit.device("P_KEEP").length == size.keeper_length
    assert circuit.device("N_FOOT").width == size.footer


def test_fa_dom_evaluation_width_is_a_parameter():
    module = cells.generator("relay_fa_dom")
    narrow, wide = module.circuit(0.30), module.circuit(0.52)
    assert wide.device("N_CI").width == 0.52 and narrow.device("N_CI").width == 0.30
    assert wide.device("N_FOOT").width > narrow.device("N_FOOT").width
    for evaluation in (0.30, 0.52):
        canvas = module.layout(evaluation)
        assert template.on_site_grid(canvas.width)


@pytest.mark.parametrize("evaluation", [0.29, 0.53])
def test_fa_dom_refuses_an_evaluation_width_just_out_of_range(evaluation):
    with pytest.raises(ValueError, match="evaluation width"):
        cells.generator("relay_fa_dom").sizes(evaluation)


def test_fa_dom_behaviour_is_a_full_adder_once_both_clocks_are_high():
    module = cells.generator("relay_fa_dom")
    for a in (0, 1):
        for b in (0, 1):
            for ci in (0, 1):
                out = module.behaviour(A=a, B=b, CI=ci, CLK=1, CLKS=1)
                assert out["CO"] == (a + b + ci) // 2 and out["S"] == (a + b + ci) % 2
                assert out["CO_N"] == 1 - out["CO"]
                precharged = module.behaviour(A=a, B=b, CI=ci, CLK=0, CLKS=0)
                assert precharged == {"CO_N": 1, "CO": 0, "S": 0}


def test_fa_dom_stubs_keep_apart_where_both_rows_hold_a_net():
    """In a column whose NMOS and PMOS terminals carry two nets, the NMOS net's track lies
    at least two tracks below the PMOS net's, so that their Metal1 stubs cannot meet."""
    module = cells.generator("relay_fa_dom")
    rails = ("VSS", "VDD")
    for column, mark in enumerate(module.COLUMNS):
        lower, upper = module.NMOS_ROW.get(column), module.PMOS_ROW.get(column)
        if mark != "t" or lower in (None, *rails) or upper in (None, *rails) or lower == upper:
            continue
        print(f"column {column}: {lower} on {module.TRACKS[lower]}, {upper} on {module.TRACKS[upper]}")
        assert module.TRACKS[upper] - module.TRACKS[lower] >= 2


def lef_pin_layers(path, cell):
    """Read the layers of each pin of one macro from a LEF file."""
    layers, inside, pin = {}, False, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["PIN"]:
            pin = words[1]
            layers[pin] = []
        elif inside and pin and words[:2] == ["END", pin]:
            pin = None
        elif pin and words[:1] == ["LAYER"] and words[1] not in layers[pin] and len(words) == 3:
            layers[pin].append(words[1])
    if not layers:
        raise ValueError(f"{path}: no pins of {cell}")
    return {name: ", ".join(found) for name, found in layers.items()}


def datasheet_layers(path):
    """Read the port table of a datasheet: port and layer."""
    rows, inside = {}, False
    for line in path.read_text().splitlines():
        if line.startswith("port  direction"):
            inside = True
            continue
        if inside and line.startswith("="):
            if rows:
                break
            continue
        if inside and line.strip():
            port, _, layer = line.split(None, 2)
            rows[port] = layer
    if not rows:
        raise ValueError(f"{path}: no port table")
    return rows


@pytest.mark.parametrize("name", cells.BUILT)
def test_datasheet_layers_are_the_lef_pins(built, name):
    lef = lef_pin_layers(built[name]["lef"], name)
    sheet = datasheet_layers(built[name]["rst"])
    print(f"{name}: datasheet {sheet}, LEF {lef}")
    assert sheet == lef


def test_layer_readers_refuse_a_file_without_pins(tmp_path):
    empty = tmp_path / "empty.rst"
    empty.write_text("relay_nope\n==========\n")
    with pytest.raises(ValueError, match="no port table"):
        datasheet_layers(empty)
    with pytest.raises(ValueError, match="no pins"):
        lef_pin_layers(CASES / "garbled.cdl", "relay_swap2")


def lef_antenna(path, cell, pin):
    """Read a pin's ANTENNAGATEAREA and ANTENNADIFFAREA, 0 where the LEF gives none."""
    found, inside, current = {"ANTENNAGATEAREA": 0.0, "ANTENNADIFFAREA": 0.0}, False, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["PIN"]:
            current = words[1]
        elif inside and current == pin and words[:1] and words[0] in found:
            found[words[0]] = float(words[1])
    return found["ANTENNAGATEAREA"], found["ANTENNADIFFAREA"]


def test_swap2_antenna_areas_match_a_hand_count(built):
    """C gates both inverters and one pass device of each kind, and A's diffusion runs from its
    terminal's edge to the pass gates on both rows."""
    from relay.cells import relay_swap2
    from relay.layout import CONTACT, CONTACT_ENCLOSURE

    circuit = relay_swap2.circuit()
    gate = sum(device.width * device.length for device in circuit.devices if device.gate == "C")
    span = (relay_swap2.PASS_OFFSETS["terminal"] - relay_swap2.PASS_OFFSETS["gate"] - template.GATE_LENGTH / 2
            + CONTACT / 2 + CONTACT_ENCLOSURE)
    diffusion = span * (relay_swap2.PASS_NMOS + relay_swap2.PASS_PMOS)
    lef_gate, _ = lef_antenna(built["relay_swap2"]["lef"], "relay_swap2", "C")
    _, lef_diffusion = lef_antenna(built["relay_swap2"]["lef"], "relay_swap2", "A")
    print(f"C gate area: hand {gate:.4f}, LEF {lef_gate:.4f}; A diffusion: hand {diffusion:.4f}, LEF {lef_diffusion:.4f}")
    assert lef_gate == pytest.approx(gate, abs=1e-4)
    assert lef_diffusion == pytest.approx(diffusion, abs=1e-4)


def test_antenna_areas_of_a_missing_cell_fail(built):
    with pytest.raises(ValueError, match="no cell"):
        views.antenna_areas(built["relay_swap2"]["gds"], "relay_nope")


@pytest.mark.parametrize("name", [name for name in cells.BUILT if name != "relay_tap"])
def test_every_signal_pin_carries_antenna_data(built, name):
    circuit = cells.generator(name).circuit()
    for port in circuit.ports:
        if port.name in views.SUPPLIES:
            continue
        gate, diffusion = lef_antenna(built[name]["lef"], name, port.name)
        print(f"{name} {port.name}: gate {gate}, diffusion {diffusion}")
        assert gate > 0 or diffusion > 0


def test_tap_is_a_welltap_in_its_lef(built):
    assert "CLASS CORE WELLTAP ;" in built["relay_tap"]["lef"].read_text()
    assert "CLASS CORE ;" in built["relay_swap2"]["lef"].read_text()


@pytest.mark.parametrize("name", cells.BUILT)
def test_verilog_models_are_cell_definitions(built, name):
    lines = [line for line in built[name]["v"].read_text().splitlines() if line.startswith("`")]
    print(name, lines)
    assert "`celldefine" in lines and lines[-1] == "`endcelldefine"


@pytest.mark.parametrize("name", [name for name in cells.BUILT if name != "relay_tap"])
def test_datasheets_say_where_a_tap_must_be_and_who_places_the_cell(built, name):
    text = " ".join(built[name]["rst"].read_text().split())
    assert "relay_tap within 20 um" in text
    assert ("dont_use" in text) == bool(getattr(cells.generator(name), "DONT_USE", False))


def test_swap2_datasheet_gives_the_driven_path_table(built):
    from relay.characterise import driven

    rows = [row for row in driven.read_table(ROOT / "doc" / "driven_path.csv") if row["cell"] == "relay_swap2"]
    text = built["relay_swap2"]["rst"].read_text()
    assert "Behind a real driver" in text
    for row in rows:
        assert f"{row['error_pct']:+.1f}" in text, row


def test_driven_section_refuses_a_pass_gate_cell_without_rows():
    module = cells.generator("relay_swap2")
    with pytest.raises(ValueError, match="no rows"):
        views.driven_section(module.circuit(), [])
    assert "no driven-path error" in " ".join(views.driven_section(cells.generator("relay_fa_dom").circuit(), []))


# Pin access on the router's tracks

def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "flow" / "block" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pin_access = load("pin_access")
route_check = load("route_check")


def test_swap2_tabs_sit_under_both_wire_tracks(built):
    """Each data pin takes a Via1 tab centred on each wire track, out to rail spacing."""
    wires = [track.x for track in template.tracks(template.SWAP2_WIDTH / 2) if track.name.startswith("wire")]
    rail_gap = template.RAIL_WIDTH / 2 + 0.18
    for pin, edge in (("A", template.ROW_HEIGHT - rail_gap), ("X", rail_gap)):
        rects = views.lef_pin_rects(built["relay_swap2"]["lef"], "relay_swap2", pin)
        for x in wires:
            tabs = [rect for rect in rects if rect[0] == pytest.approx(x - 0.08) and rect[2] == pytest.approx(x + 0.08)]
            print(pin, x, tabs)
            assert len(tabs) == 1, (pin, x)
            assert edge in (pytest.approx(tabs[0][1]), pytest.approx(tabs[0][3])), (pin, x)


def test_pin_access_log_with_every_pin_reached_passes():
    reached, missed, placed = pin_access.parse((CASES / "pin_access_reached.txt").read_text())
    print(reached)
    assert placed == 3 and len(reached) == 3 and not missed
    assert reached[("relay_swap2", "MX", 0, 0, "C")] == (2.4, 1.68, "Metal2")


def test_pin_access_log_with_misses_names_each_pin():
    reached, missed, placed = pin_access.parse((CASES / "pin_access_missed.txt").read_text())
    print(missed)
    assert not reached
    assert missed == [("relay_swap2", "R0", 0, 0, "A"), ("relay_swap2", "MX", 0, 0, "X")]


@pytest.mark.parametrize("case, message", [
    ("pin_access_other_error.txt", "unexpected error"),
    ("pin_access_garbled_lef.txt", "unexpected error"),
    ("pin_access_unfinished.txt", "neither finished"),
    ("pin_access_short.txt", "placed 3 pins and reported 2"),
    ("pin_access_wrong_master.txt", "as relay_fa_tg"),
    ("pin_access_not_placed.txt", "placed no cells"),
])
def test_pin_access_log_that_is_not_whole_fails(case, message):
    with pytest.raises(ValueError, match=message):
        pin_access.parse((CASES / case).read_text())


def test_pin_access_count_one_short_fails_and_equal_passes():
    lines = (CASES / "pin_access_reached.txt").read_text().splitlines()
    whole = "\n".join(lines)
    pin_access.parse(whole)
    for placed in (2, 4):
        changed = whole.replace("2 placements, 3 pins", f"2 placements, {placed} pins")
        with pytest.raises(ValueError, match=f"placed {placed} pins and reported 3"):
            pin_access.parse(changed)


def run_pin_access(tmp_path, tracks, lef, *extra):
    arguments = ["--tracks", tracks, "--cells", "relay_swap2", "--lef", str(lef), "--out", str(tmp_path), *extra]
    print("pin_access.py", *arguments)
    return pin_access.main(arguments)


def test_pin_access_refuses_a_missing_lef(tmp_path):
    assert run_pin_access(tmp_path, "kit", CASES / "relay_swap2_missing.lef") == 2


def test_pin_access_refuses_a_flow_without_the_platform(tmp_path, monkeypatch, built):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    assert run_pin_access(tmp_path, "platform", built["relay_swap2"]["lef"]) == 2


def test_pin_access_refuses_a_garbled_lef(tmp_path):
    assert run_pin_access(tmp_path, "kit", CASES / "relay_swap2_garbled.lef", "--flips", "N") == 2


@pytest.mark.parametrize("stand_in", ["openroad_silent", "openroad_crash", "no_such_openroad"])
def test_pin_access_refuses_a_run_that_says_nothing(tmp_path, monkeypatch, built, stand_in):
    monkeypatch.setenv("OPENROAD_EXE", str(CASES / stand_in))
    assert run_pin_access(tmp_path, "kit", built["relay_swap2"]["lef"], "--flips", "N") == 2


def test_pin_access_misses_the_untabbed_swap2_on_the_kit_tracks(tmp_path, capsys):
    """Before its tabs, relay_swap2's A and X took no Via1 on the kit tech LEF's tracks."""
    assert run_pin_access(tmp_path, "kit", CASES / "relay_swap2_untabbed.lef", "--flips", "N", "FS") == 1
    report = capsys.readouterr().out
    print(report)
    for pin in ("A", "X"):
        assert f"relay_swap2    {pin}       0 of 1    0 of 1" in report
    for pin in ("C", "Y"):
        assert f"relay_swap2    {pin}       1 of 1    1 of 1" in report


def test_pin_access_misses_the_untabbed_swap2_on_the_platform_tracks(tmp_path, capsys):
    """On the platform's tracks they took one only where a track met x = 1.98 um, one site in seven."""
    assert run_pin_access(tmp_path, "platform", CASES / "relay_swap2_untabbed.lef", "--flips", "N") == 1
    report = capsys.readouterr().out
    print(report)
    for pin in ("A", "X"):
        assert f"relay_swap2    {pin}       1 of 8" in report


def test_pin_access_reaches_the_swap2_on_the_kit_tracks(tmp_path, built):
    assert run_pin_access(tmp_path, "kit", built["relay_swap2"]["lef"], "--flips", "N", "FS") == 0


# Pin access of the array cells, placed as macros

def test_pin_access_log_with_every_macro_pin_reached_passes():
    reached, missed, placed = pin_access.parse((CASES / "pin_access_macro_reached.txt").read_text())
    print(reached)
    assert placed == 6 and len(reached) == 6 and not missed
    assert reached[("relay_arb_pair", "R0", 0, 0, "R1")] == (1.44, 1.26, "Metal4")


def test_pin_access_log_with_a_pad_off_the_tracks_names_it_as_missed():
    reached, missed, placed = pin_access.parse((CASES / "pin_access_off_tracks.txt").read_text())
    print(missed)
    assert placed == 6 and len(reached) == 5
    assert missed == [("relay_arb_pair", "R0", 0, 0, "Q1")]


def test_pin_access_log_that_leaves_a_macro_pin_out_fails():
    with pytest.raises(ValueError, match="placed 6 pins and reported 5"):
        pin_access.parse((CASES / "pin_access_macro_short.txt").read_text())


def table_row(report, cell, pin, counts):
    """Tell whether the report's table gives the pin those counts in the four flips."""
    pattern = rf"^{cell} +{pin} +" + " +".join(re.escape(count) for count in counts) + " *$"
    return re.search(pattern, report, re.MULTILINE) is not None


def run_macro_access(tmp_path, lef, cell, *extra):
    arguments = ["--tracks", "kit", "--cells", cell, "--lef", str(lef), "--out", str(tmp_path), *extra]
    print("pin_access.py", *arguments)
    return pin_access.main(arguments)


def test_pin_access_reaches_every_pad_of_the_arbiter_pair(tmp_path, capsys):
    from relay.tile import pair

    paths = pair.arbiter(tmp_path / "views")
    assert run_macro_access(tmp_path, paths["lef"], pair.ARBITER_PAIR) == 0
    report = capsys.readouterr().out
    print(report)
    for pin in ("R1", "R2", "Q1", "Q2"):
        assert table_row(report, "relay_arb_pair", pin, ["1 of 1"] * 4), pin


def test_pin_access_misses_a_walled_pad_in_every_flip(tmp_path, capsys):
    """P is walled in on Metal4 and roofed on Metal5, so the router stops on it; Q is free."""
    assert run_macro_access(tmp_path, CASES / "relay_pad_walled.lef", "relay_pad_walled") == 1
    report = capsys.readouterr().out
    print(report)
    assert table_row(report, "relay_pad_walled", "P", ["0 of 1"] * 4)
    assert table_row(report, "relay_pad_walled", "Q", ["1 of 1"] * 4)


def test_pin_access_misses_a_pad_between_tracks(tmp_path, capsys):
    """P, 0.3 um wide, lies between two kit Metal4 tracks at every placement, so any access
    point that the router finds on it is off the tracks."""
    assert run_macro_access(tmp_path, CASES / "relay_pad_narrow.lef", "relay_pad_narrow") == 1
    report = capsys.readouterr().out
    print(report)
    assert table_row(report, "relay_pad_narrow", "P", ["0 of 1"] * 4)
    assert table_row(report, "relay_pad_narrow", "Q", ["1 of 1"] * 4)


def test_route_check_takes_the_platform_tracks():
    script = "flow_home/platforms/ihp-sg13g2/make_tracks.tcl"
    print(route_check.check(CASES / "route_floorplan_platform.txt", Path(script)))
    with pytest.raises(ValueError, match="not"):
        route_check.check(CASES / "route_floorplan_platform.txt", ROOT / "flow" / "block" / "kit_tracks.tcl")


@pytest.mark.parametrize("case", ["route_floorplan_two_scripts.txt", "route_floorplan_no_script.txt"])
def test_route_check_wants_one_track_script(case):
    with pytest.raises(ValueError, match="expected one"):
        route_check.track_script(CASES / case)


def test_route_check_passes_a_clean_route_and_fails_one_violation():
    script = Path("flow_home/platforms/ihp-sg13g2/make_tracks.tcl")
    floorplan = CASES / "route_floorplan_platform.txt"
    print(route_check.check(floorplan, script, CASES / "route_clean.json"))
    with pytest.raises(ValueError, match="left 1 violations"):
        route_check.check(floorplan, script, CASES / "route_one_violation.json")


@pytest.mark.parametrize("case, error", [
    ("route_no_count.json", ValueError),
    ("route_garbled.json", ValueError),
    ("route_missing.json", OSError),
])
def test_route_check_refuses_a_route_without_its_count(case, error):
    with pytest.raises(error):
        route_check.violations(CASES / case)


def metal2_case(path, bar_left):
    """A 2.4 um wide cell with one vertical Metal2 bar 0.2 um wide."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("relay_case")
    cell.shapes(layout.layer(*template.BOUNDARY_LAYER)).insert(kdb.DBox(0, 0, 2.4, template.ROW_HEIGHT))
    cell.shapes(layout.layer(10, 0)).insert(kdb.DBox(bar_left, 0.5, bar_left + 0.2, 3.0))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("bar_left, free", [(1.0, 2), (1.75, 3), (1.745, 2)])
def test_metal2_crossings_keep_the_spacing_rule(tmp_path, bar_left, free):
    """Tracks at 0.48, 0.96, 1.44 and 1.92 um; a bar 0.21 um from a track's wire leaves it free,
    and one 5 nm nearer blocks it."""
    gds = metal2_case(tmp_path / "case.gds", bar_left)
    counted = views.metal2_crossings(gds, "relay_case", 0.48, 0.0)
    print(f"bar at {bar_left} um: {counted}")
    assert counted == (4, free)


def test_metal2_crossings_of_a_missing_cell_fail(tmp_path):
    with pytest.raises(ValueError, match="no cell"):
        views.metal2_crossings(metal2_case(tmp_path / "case.gds", 1.0), "relay_nope", 0.48, 0.0)


# The arbiter latch pair's crossing wires over relay_arb

@pytest.fixture(scope="module")
def arb_gds(tmp_path_factory):
    from relay.cells import relay_arb

    path = tmp_path_factory.mktemp("arb") / "relay_arb.gds"
    relay_arb.layout().write_gds(path)
    return path


def test_arb_cross_tracks_are_symmetric_and_apart():
    from relay.cells import relay_arb

    first, second = relay_arb.CROSS_TRACKS
    print(f"tracks at {first} and {second} um in a {relay_arb.WIDTH} um cell")
    assert first + second == pytest.approx(relay_arb.WIDTH)
    assert second - first >= template.TRACK_PITCH - 1e-9
    for x in (first, second):
        assert round(x / template.GRID, 6) == round(x / template.GRID)


def test_arb_has_no_metal2_beside_the_cross_tracks(arb_gds):
    """The pair's wires are 0.2 um wide and need 0.21 um of Metal2 spacing over the whole height."""
    from relay.cells import relay_arb

    layout = kdb.Layout()
    layout.read(str(arb_gds))
    top = layout.top_cell()
    metal2 = kdb.Region(top.begin_shapes_rec(layout.layer(10, 0)))
    half = template.TRACK_WIDTH / 2 + views.METAL2_SPACE
    for x in relay_arb.CROSS_TRACKS:
        band = kdb.Region(kdb.DBox(x - half, 0, x + half, template.ROW_HEIGHT).to_itype(layout.dbu))
        print(f"x = {x}: {(band & metal2).count()} Metal2 pieces in the band")
        assert (band & metal2).is_empty()


@pytest.mark.parametrize("pin", ["G", "GX"])
def test_arb_bars_take_a_via1_under_both_tracks(arb_gds, pin):
    """A Via1 at either track on the pin's bar has its Metal1 enclosure (0.29 by 0.21 um) on the
    pin's own metal, with no other net's Metal1 within spacing of it."""
    from relay.cells import relay_arb

    layout = kdb.Layout()
    layout.read(str(arb_gds))
    top = layout.top_cell()
    metal1 = kdb.Region(top.begin_shapes_rec(layout.layer(8, 0))).merged()
    texts = kdb.Texts([text for text in kdb.Texts(top.begin_shapes_rec(layout.layer(8, 25))).each()
                       if text.string == pin])
    own = metal1.interacting(texts)
    others = metal1 - own
    y = relay_arb.TAB_Y[pin]
    spacing = round(0.18 / layout.dbu)
    for x in relay_arb.CROSS_TRACKS:
        enclosure = kdb.Region(kdb.DBox(x - 0.145, y - 0.105, x + 0.145, y + 0.105).to_itype(layout.dbu))
        print(f"{pin} at ({x}, {y}): outside the pin {(enclosure - own).area()}, "
              f"other nets near {(enclosure.sized(spacing) & others).count()}")
        assert (enclosure - own).is_empty()
        assert (enclosure.sized(spacing) & others).is_empty()


# relay_end

def metal2_tracks(gds, y):
    """The left and right ends of each Metal2 piece centred on height y, in um, left to right."""
    layout = kdb.Layout()
    layout.read(str(gds))
    metal2 = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(10, 0))).merged()
    found = []
    for polygon in metal2.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if abs(box.center().y - y) < 1e-3:
            found.append((round(box.left, 3), round(box.right, 3)))
    return sorted(found)


@pytest.mark.parametrize("evaluation", [0.49, 0.40])
def test_end_takes_the_carry_input_devices(evaluation):
    from relay.cells import relay_end, relay_fa_dom

    wanted = sorted((device.name, device.width, device.length)
                    for device in relay_fa_dom.circuit(evaluation).devices if device.gate == "CI")
    drawn = relay_end.circuit(evaluation).devices
    print(f"W1 = {evaluation} um: relay_fa_dom's CI devices {wanted}")
    assert sorted((device.name, device.width, device.length) for device in drawn) == wanted
    assert all((device.gate, device.drain, device.source) == ("A", "VSS", "VSS") for device in drawn)


def test_end_copies_the_carry_input_track(built):
    """A's track is as long and as high as CI's in relay_fa_dom, and the grounded tracks beside it
    run where B and A run beside CI there, as read from both layouts."""
    from relay.cells import relay_fa_dom

    own = template.STRIP_TRACKS[relay_fa_dom.TRACKS["CI"]]
    (carry_left, carry_right), = metal2_tracks(built["relay_fa_dom"]["gds"], own)
    (end_left, end_right), = metal2_tracks(built["relay_end"]["gds"], own)
    print(f"CI track {carry_left} to {carry_right} um, A track {end_left} to {end_right} um")
    assert end_right - end_left == pytest.approx(carry_right - carry_left)

    for index in (relay_fa_dom.TRACKS["CI"] - 1, relay_fa_dom.TRACKS["CI"] + 1):
        y = template.STRIP_TRACKS[index]
        beside = [(max(left, carry_left), min(right, carry_right))
                  for left, right in metal2_tracks(built["relay_fa_dom"]["gds"], y)
                  if left < carry_right and right > carry_left]
        copied = [(left - end_left + carry_left, right - end_left + carry_left)
                  for left, right in metal2_tracks(built["relay_end"]["gds"], y)]
        print(f"  y = {y}: beside CI {beside}, copied {copied}")
        assert copied == [pytest.approx(stretch) for stretch in beside]


@pytest.mark.parametrize("track, count", [(2, 2), (5, 0)])
def test_end_refuses_a_side_it_cannot_copy(monkeypatch, track, count):
    """Two nets beside CI on one track, or none, is a layout that relay_end does not copy."""
    from relay.cells import relay_end, relay_fa_dom

    monkeypatch.setitem(relay_fa_dom.TRACKS, "A", track)
    print(f"relay_fa_dom's A moved to track {track}: expect {count} nets on one side")
    with pytest.raises(ValueError, match=f"runs {count} nets beside CI"):
        relay_end.shields()
