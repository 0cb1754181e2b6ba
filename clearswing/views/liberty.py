import json
import re
from decimal import Decimal
from pathlib import Path

TABLES = {"cell_rise": "cell_rise_ns", "cell_fall": "cell_fall_ns",
          "rise_transition": "rise_transition_ns", "fall_transition": "fall_transition_ns"}
ENERGIES = {"rise_power": "rise_energy_fj", "fall_power": "fall_energy_fj"}
THRESHOLDS = {"input_threshold_pct": "input_pct", "output_threshold_pct": "output_pct",
              "slew_lower_threshold_pct": "slew_lower_pct", "slew_upper_threshold_pct": "slew_upper_pct"}
TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


class LibertyError(Exception):
    pass


# NUMBERS

def number(value, digits=None):
    """Plain decimal text, rounded to significant digits if asked, never in exponent form."""
    text = f"{value:.{digits}g}" if digits else repr(float(value))
    text = format(Decimal(text).normalize(), "f")
    return "0" if text == "-0" else text


def row(values):
    return ", ".join(number(value, 5) for value in values)


# RESULTS

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise LibertyError(f"{where} has no {key!r}")
    return mapping[key]


def need_number(mapping, key, where):
    value = need(mapping, key, where)
    if not is_number(value):
        raise LibertyError(f"{where}: {key} is not a number")
    return value


def load(results):
    if isinstance(results, dict):
        return results, "the results"
    path = Path(results)
    if not path.exists():
        raise LibertyError(f"{path} is missing")
    try:
        return json.loads(path.read_text()), path.name
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path} is not JSON: {error}") from None


def checked_table(arc, key, shape, where):
    table = need(arc, key, where)
    rows, columns = shape
    if not isinstance(table, list) or len(table) != rows or any(not isinstance(line, list) or len(line) != columns for line in table):
        raise LibertyError(f"{where}: {key} is not {rows} rows (slews) of {columns} values (loads)")
    if not all(is_number(value) for line in table for value in line):
        raise LibertyError(f"{where}: {key} holds a value that is not a number")
    return table


# WRITER

def table_lines(kind, template, values, indent):
    lines = [f"{indent}{kind} ({template}) {{", f"{indent}  values ( \\"]
    for position, values_row in enumerate(values):
        end = ", \\" if position < len(values) - 1 else " \\"
        lines.append(f'{indent}    "{row(values_row)}"{end}')
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def cell_lines(name, cell, shape, source):
    where = f"{source}: cell {name}"
    pins = need(cell, "pins", where)
    arcs = need(cell, "arcs", where)
    leakage = need(cell, "leakage_uw", where)
    if not leakage:
        raise LibertyError(f"{where} has no leakage state")
    names = [need(pin, "name", where) for pin in pins]
    outputs = [need(pin, "name", where) for pin in pins if need(pin, "direction", where) == "output"]
    for arc in arcs:
        start, end = need(arc, "from", where), need(arc, "to", where)
        if start not in names or end not in outputs:
            raise LibertyError(f"{where}: arc {start} -> {end} does not run from a pin to an output")

    # AREA AND LEAKAGE
    states = [need_number(state, "value", where) * 1000 for state in leakage]
    lines = [f"  cell ({name}) {{", f"    area : {number(need_number(cell, 'area_um2', where))};",
             f"    cell_leakage_power : {number(sum(states) / len(states), 5)};"]
    if len(leakage) > 1 and any("when" not in state for state in leakage):
        raise LibertyError(f"{where}: a cell with more than one leakage state needs a 'when' for each")
    for state, value in zip(leakage, states):
        lines.append("    leakage_power () {")
        if "when" in state:
            lines.append(f'      when : "{state["when"]}";')
        lines += [f"      value : {number(value, 5)};", "    }"]
    lines += ["    pg_pin (VCC) {", "      pg_type : primary_power;", "      voltage_name : VCC;", "    }",
              "    pg_pin (VEE) {", "      pg_type : primary_ground;", "      voltage_name : VEE;", "    }"]

    # SIGNAL AND BIAS PINS
    for pin in pins:
        pin_name, direction = pin["name"], pin["direction"]
        lines += [f"    pin ({pin_name}) {{", f"      direction : {direction};"]
        if pin.get("bias"):
            lines += ["      is_analog : true;", "    }"]
            continue
        lines += ["      related_power_pin : VCC;", "      related_ground_pin : VEE;"]
        if direction == "input":
            for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"):
                lines.append(f"      {attribute} : {number(need_number(pin, attribute + '_ff', f'{where} pin {pin_name}'), 5)};")
            if "complement" in pin:
                lines.append(f'      complementary_pin : "{pin["complement"]}";')
        else:
            lines.append(f'      function : "{need(pin, "function", f"{where} pin {pin_name}")}";')
        for arc in (arc for arc in arcs if arc["to"] == pin_name):
            arc_where = f"{where} arc {arc['from']} -> {pin_name}"
            condition = [f'        when : "{arc["when"]}";'] if "when" in arc else []
            lines += ["      timing () {", f'        related_pin : "{arc["from"]}";', *condition,
                      f"        timing_sense : {need(arc, 'sense', arc_where)};"]
            for kind, key in TABLES.items():
                lines += table_lines(kind, "delay_template", checked_table(arc, key, shape, arc_where), "        ")
            lines.append("      }")
            if any(key in arc for key in ENERGIES.values()):
                lines += ["      internal_power () {", f'        related_pin : "{arc["from"]}";', *condition]
                for kind, key in ENERGIES.items():
                    lines += table_lines(kind, "energy_template", checked_table(arc, key, shape, arc_where), "        ")
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write(results, target):
    results, source = load(results)
    corner = need(results, "corner", source)
    name = need(corner, "name", f"{source}: corner")
    vdd = number(need_number(corner, "vdd", f"{source}: corner"))
    temperature = number(need_number(corner, "temp", f"{source}: corner"))
    thresholds = need(results, "thresholds", source)
    slews, loads = need(results, "slews_ns", source), need(results, "loads_ff", source)
    cells = need(results, "cells", source)
    for key, index in (("slews_ns", slews), ("loads_ff", loads)):
        if not isinstance(index, list) or not index or not all(is_number(value) for value in index):
            raise LibertyError(f"{source}: {key} is not a list of numbers")

    # LIBRARY HEADER
    lines = [f"/* Generated by clearswing.views.liberty from the {need(results, 'generator', source)} results of corner {name}"
             " on the extracted netlists; do not edit. */",
             f"library (clearswing_{name}) {{", "  delay_model : table_lookup;",
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
             '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1, ff);",
             "  nom_process : 1;", f"  nom_voltage : {vdd};", f"  nom_temperature : {temperature};",
             f"  operating_conditions ({name}) {{", "    process : 1;", f"    voltage : {vdd};",
             f"    temperature : {temperature};", "  }", f"  default_operating_conditions : {name};",
             f"  voltage_map (VCC, {vdd});", "  voltage_map (VEE, 0);"]
    for attribute, key in THRESHOLDS.items():
        value = number(need_number(thresholds, key, f"{source}: thresholds"))
        lines += [f"  {attribute}_rise : {value};", f"  {attribute}_fall : {value};"]
    lines.append("  slew_derate_from_library : 1;")

    # TABLE TEMPLATES
    for group, template in (("lu_table_template", "delay_template"), ("power_lut_template", "energy_template")):
        lines += [f"  {group} ({template}) {{", "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{", ".join(number(value) for value in slews)}");',
                  f'    index_2 ("{", ".join(number(value) for value in loads)}");', "  }"]

    for cell_name, cell in cells.items():
        lines += cell_lines(cell_name, cell, (len(slews), len(loads)), source)
    lines += ["}", ""]
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines))
    return target


# READER

class Group:
    def __init__(self, kind, arguments):
        self.kind, self.arguments = kind, arguments
        self.attributes, self.groups = {}, []

    def find(self, kind, argument=None):
        return [group for group in self.groups
                if group.kind == kind and (argument is None or group.arguments[:1] == [argument])]


def unquoted(token):
    return token[1:-1] if token.startswith('"') else token


def parse(path):
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S).replace("\\\n", " ")
    tokens = TOKEN.findall(text)
    root, stack, position = Group("file", []), [], 0
    current = root
    try:
        while position < len(tokens):
            token = tokens[position]
            if token == "}":
                if not stack:
                    raise LibertyError(f"{path}: a closing brace has no group to close")
                current = stack.pop()
                position += 1
            elif tokens[position + 1] == ":":
                end = tokens.index(";", position)
                current.attributes[token] = " ".join(unquoted(word) for word in tokens[position + 2:end])
                position = end + 1
            elif tokens[position + 1] == "(":
                end = tokens.index(")", position)
                arguments = [unquoted(word) for word in tokens[position + 2:end] if word != ","]
                if tokens[end + 1] == "{":
                    group = Group(token, arguments)
                    current.groups.append(group)
                    stack.append(current)
                    current = group
                else:
                    current.attributes[token] = arguments
                position = end + 2
            else:
                raise LibertyError(f"{path}: unexpected {token!r} after {' '.join(tokens[max(0, position - 4):position])}")
    except (IndexError, ValueError):
        raise LibertyError(f"{path}: the file ends inside a statement or group") from None
    if stack:
        raise LibertyError(f"{path}: a group is not closed")
    return root


def numbers(text, path, where):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{path}: {where} has a garbled number in {text!r}") from None


def library_cell(path, cell):
    path = Path(path)
    if not path.exists():
        raise LibertyError(f"{path} is missing")
    libraries = parse(path).find("library")
    if len(libraries) != 1:
        raise LibertyError(f"{path} holds {len(libraries)} library groups, not one")
    found = libraries[0].find("cell", cell)
    if not found:
        raise LibertyError(f"{path} has no cell {cell}")
    return path, libraries[0], found[0]


def arcs(path, cell):
    """The (related pin, output pin) pairs of the timing groups of one cell."""
    path, _, group = library_cell(path, cell)
    return [(timing.attributes.get("related_pin"), pin.arguments[0])
            for pin in group.find("pin") for timing in pin.find("timing")]


def read_table(path, cell, pin, related_pin, table):
    path, library, group = library_cell(path, cell)
    pins = group.find("pin", pin)
    if not pins:
        raise LibertyError(f"{path}: cell {cell} has no pin {pin}")
    where = f"{cell}/{pin} arc from {related_pin}"
    arc_groups = [arc for arc in pins[0].find("timing") + pins[0].find("internal_power")
                  if arc.attributes.get("related_pin") == related_pin]
    if not arc_groups:
        raise LibertyError(f"{path}: cell {cell} has no arc from {related_pin} to {pin}")
    tables = [found for arc in arc_groups for found in arc.find(table)]
    if not tables:
        raise LibertyError(f"{path}: {where} has no {table} table")

    # INDICES FROM THE TABLE OR ITS TEMPLATE
    templates = library.find("lu_table_template") + library.find("power_lut_template")
    template = next((found for found in templates if found.arguments == tables[0].arguments), None)
    indices = []
    for key in ("index_1", "index_2"):
        source = tables[0].attributes.get(key) or (template.attributes.get(key) if template else None)
        if not source:
            raise LibertyError(f"{path}: {where} {table} has no {key}")
        indices.append(numbers(" ".join(source), path, f"{where} {table} {key}"))

    values = tables[0].attributes.get("values")
    if not values:
        raise LibertyError(f"{path}: {where} {table} has no values")
    rows = [numbers(line, path, f"{where} {table}") for line in values]
    if len(rows) != len(indices[0]) or any(len(line) != len(indices[1]) for line in rows):
        raise LibertyError(f"{path}: {where} {table} is not {len(indices[0])} rows of {len(indices[1])} values")
    return rows, indices[0], indices[1]
