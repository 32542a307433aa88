"""Liberty writing and reading."""

import re
from pathlib import Path

from relay.spice import Corner, pdk_root

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_TEMPLATE = "TIMING_DELAY_7x7ds1"
KIT_CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"

# Units, as in the kit's Liberty
TIME = 1e-9
CAPACITANCE = 1e-12
ENERGY = 1e-12
LEAKAGE = 1e-12


def _kit_template(name: str, size: int) -> tuple[list[float], list[float]]:
    """Read both indices of a square template of the kit's typical Liberty."""
    path = pdk_root() / KIT_LIBERTY
    text = path.read_text()
    match = re.search(rf"lu_table_template\s*\(\s*{name}\s*\)\s*{{(.*?)}}", text, re.S)
    if not match:
        raise ValueError(f"{path}: no template {name}")
    indices = re.findall(r'index_\d\s*\(\s*"([^"]+)"\s*\)', match[1])
    if len(indices) != 2:
        raise ValueError(f"{path}: template {name} has {len(indices)} indices, not 2")
    first, second = ([float(value) for value in index.split(",")] for index in indices)
    if len(first) != size or len(second) != size:
        raise ValueError(f"{path}: template {name} is not {size} by {size}")
    return first, second


def kit_indices() -> tuple[list[float], list[float]]:
    """Read the slew and load indices (ns, pF) of the kit's 7 by 7 delay template."""
    return _kit_template(KIT_TEMPLATE, 7)


def kit_constraint_indices() -> list[float]:
    """Read the slew index (ns) of the kit's 4 by 4 constraint template, the same on both axes."""
    constrained, related = _kit_template(KIT_CONSTRAINT_TEMPLATE, 4)
    if constrained != related:
        raise ValueError(f"template {KIT_CONSTRAINT_TEMPLATE} has unequal indices")
    return constrained


def _numbers(values: list[float]) -> str:
    return ", ".join(f"{value:.6g}" for value in values)


def _table(kind: str, template: str, slews: list[float], loads: list[float], rows: list[list[float]],
           indent: str) -> list[str]:
    lines = [f"{indent}{kind} ({template}) {{",
             f'{indent}  index_1 ("{_numbers(slews)}");',
             f'{indent}  index_2 ("{_numbers(loads)}");',
             f"{indent}  values ( \\"]
    for number, row in enumerate(rows):
        end = ", \\" if number < len(rows) - 1 else " \\"
        lines.append(f'{indent}    "{_numbers(row)}"{end}')
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def _side_loads_comment(cells: list[dict]) -> list[str]:
    lines = []
    for cell in cells:
        if not cell.get("side_loads"):
            continue
        lines.append(f"/* {cell['name']}: while one output is swept, each other output carries its side load:")
        for pin, parts in cell["side_loads"].items():
            total = sum(farads for _, farads in parts)
            listed = ", ".join(f"{what} {farads * 1e15:.2f} fF" for what, farads in parts)
            lines.append(f"   {pin} {total * 1e15:.2f} fF ({listed})")
        lines[-1] += " */"
    return lines


def _timing_type(tables: dict) -> str:
    """combinational, or combinational_rise or _fall for an arc that moves its output one way only."""
    rise, fall = "cell_rise" in tables, "cell_fall" in tables
    if rise and fall:
        return "combinational"
    if rise:
        return "combinational_rise"
    if fall:
        return "combinational_fall"
    raise ValueError("an arc with neither cell_rise nor cell_fall")


def write(path: Path, corner: Corner, cells: list[dict], slews: list[float], loads: list[float],
          generator: str, constraint_slews: list[float] | None = None) -> None:
    """Write one corner's library.

    Each cell is a dict with name, area, leakage {when: watts}, inputs {pin: farads} and
    outputs {pin: {function, arcs: [{related, sense, tables}]}}; tables hold cell_rise,
    rise_transition, cell_fall, fall_transition (seconds) and rise_power, fall_power (joules),
    or the tables of one output edge only. A cell may also give dont_use, side_loads
    {pin: ((what, farads), ...)} and constraints {pin: [{related, type, tables}]}, whose
    tables (seconds) run over constraint_slews for the pin (rows) and the related clock.
    A flip-flop also gives flop (its clock, data and state names), its arcs a type, and pulses
    {clock: {high, low: [seconds over constraint_slews]}}, the narrowest pulses.
    """
    name = corner.library
    constrained = any(cell.get("constraints") for cell in cells)
    if constrained and constraint_slews is None:
        raise ValueError("a cell has constraints but no constraint index was given")
    lines = [
        f"/* {name}: written by {generator} from ngspice runs on the netlists of signoff extract */",
        *_side_loads_comment(cells),
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {slews[-1]:.6g};",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        "  lu_table_template (delay_7x7) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_numbers(slews)}");',
        f'    index_2 ("{_numbers(loads)}");',
        "  }",
        "  power_lut_template (energy_7x7) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_numbers(slews)}");',
        f'    index_2 ("{_numbers(loads)}");',
        "  }",
    ]
    if any(cell.get("pulses") for cell in cells):
        lines += ["  lu_table_template (pulse_4) {",
                  "    variable_1 : related_pin_transition;",
                  f'    index_1 ("{_numbers(constraint_slews)}");',
                  "  }"]
    if constrained:
        lines += ["  lu_table_template (constraint_4x4) {",
                  "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;",
                  f'    index_1 ("{_numbers(constraint_slews)}");',
                  f'    index_2 ("{_numbers(constraint_slews)}");',
                  "  }"]
    for cell in cells:
        lines += [f"  cell ({cell['name']}) {{", f"    area : {cell['area']:.4f};"]
        leakage = cell["leakage"]
        if not cell["outputs"] and not cell["inputs"]:
            lines += ['    cell_footprint : "tap";', "    dont_touch : true;", "    dont_use : true;"]
        elif cell.get("dont_use"):
            lines.append("    dont_use : true;")
        mean = sum(leakage.values()) / len(leakage)
        lines.append(f"    cell_leakage_power : {mean / LEAKAGE:.6g};")
        for when, watts in leakage.items():
            # Write a state that draws no current at all as 0, where ngspice gives -0
            if when != "1":
                lines += ["    leakage_power () {", f'      when : "{when}";',
                          f"      value : {watts / LEAKAGE + 0.0:.6g};", "    }"]
        sequential = cell.get("flop")
        if sequential:
            state, inverted = sequential["state"]
            lines += [f"    ff ({state},{inverted}) {{", f'      clocked_on : "{sequential["clock"]}";',
                      f'      next_state : "{sequential["data"]}";', "    }"]
        for pin, farads in cell["inputs"].items():
            lines += [f"    pin ({pin}) {{", '      direction : "input";']
            if sequential and pin == sequential["clock"]:
                lines.append("      clock : true;")
            elif sequential and pin == sequential["data"]:
                lines.append('      nextstate_type : "data";')
            lines += [f"      capacitance : {farads / CAPACITANCE:.6g};",
                      f"      max_transition : {slews[-1]:.6g};"]
            pulses = cell.get("pulses", {}).get(pin)
            if pulses:
                lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
                for kind, pulse in (("rise_constraint", "high"), ("fall_constraint", "low")):
                    values = ", ".join(f"{value / TIME:.6g}" for value in pulses[pulse])
                    lines += [f"        {kind} (pulse_4) {{", f'          index_1 ("{_numbers(constraint_slews)}");',
                              f'          values ("{values}");', "        }"]
                lines.append("      }")
            for constraint in cell.get("constraints", {}).get(pin, []):
                lines += ["      timing () {", f'        related_pin : "{constraint["related"]}";',
                          f"        timing_type : {constraint['type']};"]
                for kind, rows in constraint["tables"].items():
                    lines += _table(kind, "constraint_4x4", constraint_slews, constraint_slews,
                                    [[value / TIME for value in row] for row in rows], "        ")
                lines.append("      }")
            lines.append("    }")
        for pin, output in cell["outputs"].items():
            lines += [f"    pin ({pin}) {{", '      direction : "output";',
                      f'      function : "{output["function"]}";',
                      f"      max_capacitance : {loads[-1]:.6g};"]
            for arc in output["arcs"]:
                tables = arc["tables"]
                lines += ["      timing () {", f'        related_pin : "{arc["related"]}";',
                          f"        timing_sense : {arc['sense']};",
                          f"        timing_type : {arc.get('type') or _timing_type(tables)};"]
                for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    if kind not in tables:
                        continue
                    rows = [[value / TIME for value in row] for row in tables[kind]]
                    lines += _table(kind, "delay_7x7", slews, loads, rows, "        ")
                lines.append("      }")
            for arc in output["arcs"]:
                tables = arc["tables"]
                lines += ["      internal_power () {", f'        related_pin : "{arc["related"]}";']
                for kind in ("rise_power", "fall_power"):
                    if kind not in tables:
                        continue
                    rows = [[value / ENERGY for value in row] for row in tables[kind]]
                    lines += _table(kind, "energy_7x7", slews, loads, rows, "        ")
                lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def _cell(library, path: Path, cell: str):
    groups = [group for group in library.get_groups("cell") if group.args and str(group.args[0]).strip('"') == cell]
    if not groups:
        raise ValueError(f"{path}: no cell {cell}")
    return groups[0]


def _delays(found, row: int, column: int) -> dict[tuple[str, str], tuple[float | None, float | None]]:
    delays = {}
    for pin in found.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if not str(timing["timing_type"]).startswith(("combinational", "rising_edge")):
                continue
            related = str(timing["related_pin"]).strip('"')
            edges = []
            for kind in ("cell_rise", "cell_fall"):
                groups = timing.get_groups(kind)
                edges.append(float(groups[0].get_array("values")[row][column]) if groups else None)
            delays[(related, str(pin.args[0]).strip('"'))] = tuple(edges)
    return delays


def read_delays(path: Path, cell: str, row: int = 1,
                column: int = 1) -> dict[tuple[str, str], tuple[float | None, float | None]]:
    """Return {(related, pin): (rise, fall)} in ns at one table entry of a cell's arcs.

    An arc that moves its output one way only gives None for the other edge.
    """
    from liberty.parser import parse_liberty

    return _delays(_cell(parse_liberty(path.read_text()), path, cell), row, column)


def read_summary(path: Path, cell: str, row: int = 1, column: int = 1) -> dict:
    """Return a cell's input capacitances (pF), mean leakage (pW) and arc delays (ns) at one table entry."""
    from liberty.parser import parse_liberty

    library = parse_liberty(path.read_text())
    found = _cell(library, path, cell)
    inputs = {}
    for pin in found.get_groups("pin"):
        if str(pin["direction"]).strip('"') == "input":
            inputs[str(pin.args[0]).strip('"')] = float(pin["capacitance"])
    template = library.get_group("lu_table_template", "delay_7x7")
    slews, loads = (template.get_array(index)[0] for index in ("index_1", "index_2"))
    return {"inputs": inputs, "leakage": float(found["cell_leakage_power"]),
            "delays": _delays(found, row, column), "slew": slews[row], "load": loads[column],
            "constraints": _constraints(found)}


def _constraints(found, row: int = 1,
                 column: int = 1) -> dict[tuple[str, str, str, str], tuple[float, float, float]]:
    """Return {(pin, related, timing type, pin edge): (value, pin slew, related slew)} in ns at
    one entry of each constraint table."""
    constraints = {}
    for pin in found.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = str(timing["timing_type"])
            if kind.startswith(("combinational", "rising_edge")):
                continue
            for edge in ("rise_constraint", "fall_constraint"):
                for table in timing.get_groups(edge):
                    if kind == "min_pulse_width":
                        # Read a pulse width's one index as the clock's slew
                        value = float(table.get_array("values")[0][column])
                        pin_slew = related_slew = float(table.get_array("index_1")[0][column])
                        key = (str(pin.args[0]).strip('"'), str(timing["related_pin"]).strip('"'), kind,
                               "high" if edge.startswith("rise") else "low")
                        constraints[key] = (value, pin_slew, related_slew)
                        continue
                    value = float(table.get_array("values")[row][column])
                    pin_slew = float(table.get_array("index_1")[0][row])
                    related_slew = float(table.get_array("index_2")[0][column])
                    key = (str(pin.args[0]).strip('"'), str(timing["related_pin"]).strip('"'), kind, edge[:4])
                    constraints[key] = (
                        value, pin_slew, related_slew)
    return constraints
