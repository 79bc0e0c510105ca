# ------------------------------------------------------------------------------
# liberty.py       Liberty libraries from the characterisation results
# ------------------------------------------------------------------------------

import argparse
import decimal
import json
import math
import os
import pathlib
import re
import sys
import tomllib

from egret.char import function

CORNERS = {
    # name            process  vdd   temp
    "tt_025C_1v80": ("tt",     1.80,  25),
    "ss_100C_1v60": ("ss",     1.60, 100),
    "ff_n40C_1v95": ("ff",     1.95, -40),
}

PG_PINS = {
    # pin     type              voltage  bias
    "VPWR": ("primary_power",  "vdd",   "VPB"),
    "VGND": ("primary_ground", "0",     "VNB"),
    "VPB":  ("nwell",          "vdd",   None),
    "VNB":  ("pwell",          "0",     None),
}

CONSTRAINTS = ("setup_rising", "hold_rising", "setup_falling", "hold_falling",
               "recovery_rising", "removal_rising", "recovery_falling", "removal_falling",
               "min_pulse_width")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")

# The tap cell and the fillers are listed as physical cells with their area
# and supply pins only, and dont_use. The signoff liberty check passes with
# or without them, but only a listed cell has its pins and area compared with
# the LEF and the schematic, and an STA of a placed netlist can link it.
PHYSICAL_ONLY = ("egret__tap_1", "egret__fill_1", "egret__fill_2", "egret__fill_4", "egret__fill_8")

# The clock tree builder refuses a buffer without a slew limit, so the
# library limits every pin to the largest slew that was characterised.
MAX_TRANSITION = 1.5   # ns


class LibertyError(ValueError):
    pass


# ==============================================================================
# Numbers
# ==============================================================================

def number(value):
    """Six significant digits, written without an exponent."""
    if not is_number(value):
        raise LibertyError(f"{value!r} is no finite number")
    text = format(decimal.Decimal(f"{value:.6g}"), "f")
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def row(values):
    return ", ".join(number(value) for value in values)


# ==============================================================================
# Other views of a cell
# ==============================================================================

def schematic_ports(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise LibertyError(f"there is no schematic {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[2:]
    raise LibertyError(f"{path} has no .subckt line")


def lef_area(path, cell):
    """Area of the cell's SIZE, computed in decimal so that it keeps exactly
    the digits of the LEF."""
    path = pathlib.Path(path)
    if not path.exists():
        raise LibertyError(f"there is no LEF {path}")
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            if len(words) < 4 or words[2] != "BY":
                raise LibertyError(f"{path}: cannot read {line.strip()!r}")
            width, height = decimal.Decimal(words[1]), decimal.Decimal(words[3])
            return width * height
    raise LibertyError(f"{path} gives no SIZE for {cell}")


def area_text(area):
    text = format(area.normalize(), "f")
    return text.rstrip("0").rstrip(".") if "." in text else text


# ==============================================================================
# Results of the characteriser
# ==============================================================================

def require(record, key, where, kind=None):
    if not isinstance(record, dict) or key not in record:
        raise LibertyError(f"{where} has no field {key!r}")
    value = record[key]
    if kind is not None and not isinstance(value, kind):
        names = " or ".join(each.__name__ for each in (kind if isinstance(kind, tuple) else (kind,)))
        raise LibertyError(f"{where}: field {key!r} is no {names}")
    return value


def is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def require_number(record, key, where):
    value = require(record, key, where)
    if not is_number(value):
        raise LibertyError(f"{where}: field {key!r} is no number")
    return value


def require_expression(record, key, where):
    expression = require(record, key, where, str)
    try:
        function.pins(expression)
    except function.FunctionError as error:
        raise LibertyError(f"{where}: {key!r} cannot be read: {error}") from None
    return expression


def require_numbers(record, key, where):
    values = require(record, key, where, list)
    if not values or not all(is_number(value) for value in values):
        raise LibertyError(f"{where}: {key!r} is no list of numbers")
    return values


def require_index(record, key, where):
    values = require_numbers(record, key, where)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{where}: {key!r} does not rise strictly")
    return values


def require_table(record, key, where, rows, columns):
    table = require(record, key, where, list)
    if len(table) != rows or not all(isinstance(line, list) and len(line) == columns for line in table):
        raise LibertyError(f"{where}: {key!r} is not {rows} by {columns}")
    for line in table:
        require_numbers({key: line}, key, where)
    return table


def check_result(data, cell, corner, where):
    if require(data, "cell", where, str) != cell:
        raise LibertyError(f"{where} holds cell {data['cell']}, not {cell}")
    if require(data, "corner", where, str) != corner:
        raise LibertyError(f"{where} holds corner {data['corner']}, not {corner}")
    process, vdd, temp = CORNERS[corner]
    if require(data, "process", where, str) != process:
        raise LibertyError(f"{where}: process {data['process']} is not {process}")
    for key, expected in (("vdd", vdd), ("temp", temp)):
        value = require_number(data, key, where)
        if abs(value - expected) > 1e-9:
            raise LibertyError(f"{where}: {key} {value} is not {expected} of {corner}")
    require_number(data, "area_um2", where)
    require_number(data, "cell_leakage", where)

    for index, pin in enumerate(require(data, "pins", where, list)):
        place = f"{where} pin {index}"
        require(pin, "name", place, str)
        place = f"{where} pin {pin['name']}"
        direction = require(pin, "direction", place, str)
        if direction == "input":
            require(pin, "clock", place, bool)
            capacitance = require(pin, "capacitance", place, dict)
            for edge in ("rise", "fall"):
                require_number(capacitance, edge, f"{place} capacitance")
            if "power" in pin:
                powers = require(pin, "power", place, (dict, list))
                for power in powers if isinstance(powers, list) else [powers]:
                    if not isinstance(power, dict):
                        raise LibertyError(f"{place} power: a table is no record")
                    slews = require_index(power, "index_slew", f"{place} power")
                    for edge in ("rise", "fall"):
                        if len(require_numbers(power, edge, f"{place} power")) != len(slews):
                            raise LibertyError(f"{place} power: {edge!r} does not match index_slew")
                    if "when" in power:
                        require_expression(power, "when", f"{place} power")
        elif direction == "output":
            require_expression(pin, "function", place)
            require_number(pin, "max_capacitance", place)
        else:
            raise LibertyError(f"{place}: direction {direction!r} is neither input nor output")

    flop = require(data, "ff", where)
    if flop is not None:
        require_expression(flop, "clocked_on", f"{where} ff")
        require_expression(flop, "next_state", f"{where} ff")
        state = require(flop, "state", f"{where} ff", list)
        if len(state) != 2 or not all(isinstance(name, str) for name in state):
            raise LibertyError(f"{where} ff: 'state' is not two names")
    latch = data.get("latch")
    if latch is not None:
        if flop is not None:
            raise LibertyError(f"{where} is both a flip-flop and a latch")
        require_expression(latch, "enable", f"{where} latch")
        require_expression(latch, "data_in", f"{where} latch")
        state = require(latch, "state", f"{where} latch", list)
        if len(state) != 2 or not all(isinstance(name, str) for name in state):
            raise LibertyError(f"{where} latch: 'state' is not two names")

    for index, arc in enumerate(require(data, "timing", where, list)):
        place = f"{where} timing {index}"
        pin = require(arc, "pin", place, str)
        related = require(arc, "related_pin", place, str)
        kind = require(arc, "timing_type", place, str)
        place = f"{where} timing {related} to {pin} ({kind})"
        if kind in CONSTRAINTS:
            slews = require_index(arc, "index_clock_slew", place)
            # a pulse width may be given for one level only
            keys = [key for key in CONSTRAINT_TABLES if key in arc] if kind == "min_pulse_width" \
                else CONSTRAINT_TABLES
            if not keys:
                raise LibertyError(f"{place} has no constraint table")
            for key in keys:
                if len(require_numbers(arc, key, place)) != len(slews):
                    raise LibertyError(f"{place}: {key!r} does not match index_clock_slew")
            continue
        require(arc, "timing_sense", place, str)
        rows = len(require_index(arc, "index_slew", place))
        columns = len(require_index(arc, "index_load", place))
        for key in DELAY_TABLES:
            require_table(arc, key, place, rows, columns)
        for key in POWER_TABLES:
            if key in arc:
                require_table(arc, key, place, rows, columns)
        states = require(arc, "states", place, dict) if "states" in arc else {}
        for key, side in states.items():
            if not isinstance(side, str) or "*/" in side:
                raise LibertyError(f"{place}: side states of {key} are no plain text")

    for index, state in enumerate(require(data, "leakage", where, list)):
        require_expression(state, "when", f"{where} leakage {index}")
        require_number(state, "value", f"{where} leakage {index}")


def read_result(path, cell, corner):
    path = pathlib.Path(path)
    if not path.exists():
        raise LibertyError(f"there is no result {path}; characterise {cell} at {corner} first")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path} is no JSON: {error}") from None
    check_result(data, cell, corner, str(path))
    return data


# ==============================================================================
# Templates
# ==============================================================================

def delay_template(arc):
    return f"delay_{len(arc['index_slew'])}x{len(arc['index_load'])}"


def power_template(arc):
    return f"power_{len(arc['index_slew'])}x{len(arc['index_load'])}"


def input_powers(pin):
    """An input's energy tables: one, or one for each 'when'."""
    powers = pin.get("power", [])
    return powers if isinstance(powers, list) else [powers]


def input_power_template(power):
    return f"power_input_{len(power['index_slew'])}"


def constraint_template(arc):
    count = len(arc["index_clock_slew"])
    return "scalar" if count == 1 else f"constraint_{count}"


def templates(results):
    """Templates of every table shape in the library. Their indices count
    1 to N, and each table gives its own."""
    shapes = {}
    for data in results:
        for pin in data["pins"]:
            for power in input_powers(pin):
                shapes[input_power_template(power)] = (
                    "power_lut_template", ("input_transition_time", len(power["index_slew"])))
        for arc in data["timing"]:
            if arc["timing_type"] in CONSTRAINTS:
                if constraint_template(arc) != "scalar":
                    shapes[constraint_template(arc)] = (
                        "lu_table_template", ("related_pin_transition", len(arc["index_clock_slew"])))
                continue
            axes = (("input_net_transition", len(arc["index_slew"])),
                    ("total_output_net_capacitance", len(arc["index_load"])))
            shapes[delay_template(arc)] = ("lu_table_template",) + axes
            if any(key in arc for key in POWER_TABLES):
                shapes[power_template(arc)] = ("power_lut_template",
                                               ("input_transition_time", axes[0][1]), axes[1])

    lines = []
    for name in sorted(shapes):
        kind, *axes = shapes[name]
        lines.append(f"    {kind} ({name}) {{")
        for position, (variable, _) in enumerate(axes, start=1):
            lines.append(f"        variable_{position} : {variable};")
        for position, (_, count) in enumerate(axes, start=1):
            lines.append(f'        index_{position} ("{row(range(1, count + 1))}");')
        lines.append("    }")
    return lines


# ==============================================================================
# Groups
# ==============================================================================

def table(name, template, indices, values, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{"]
    if template != "scalar":
        for number_of, index in enumerate(indices, start=1):
            lines.append(f'{pad}    index_{number_of} ("{row(index)}");')
    rows = values if values and isinstance(values[0], list) else [values]
    quoted = [f'"{row(line)}"' for line in rows]
    separator = ", \\\n" + pad + "            "
    lines.append(f"{pad}    values ({separator.join(quoted)});")
    lines.append(f"{pad}}}")
    return lines


def pg_groups(ports):
    lines = []
    for pin in (name for name in PG_PINS if name in ports):
        kind, _, bias = PG_PINS[pin]
        lines += [f"        pg_pin ({pin}) {{",
                  f"            voltage_name : {pin};",
                  f"            pg_type : {kind};"]
        if bias in ports:
            lines.append(f"            related_bias_pin : {bias};")
        if kind in ("nwell", "pwell"):
            lines.append("            physical_connection : device_layer;")
        lines.append("        }")
    return lines


def delay_group(arc):
    indices = (arc["index_slew"], arc["index_load"])
    lines = ["            timing () {"]
    states = arc.get("states") or {}
    for key in sorted(states):
        lines.append(f"                /* side states of {key}: {states[key]} */")
    lines += [f'                related_pin : "{arc["related_pin"]}";',
              f"                timing_type : {arc['timing_type']};",
              f"                timing_sense : {arc['timing_sense']};"]
    for key in DELAY_TABLES:
        lines += table(key, delay_template(arc), indices, arc[key], 16)
    lines.append("            }")
    return lines


def power_group(arc):
    if not any(key in arc for key in POWER_TABLES):
        return []
    indices = (arc["index_slew"], arc["index_load"])
    lines = ["            internal_power () {",
             f'                related_pin : "{arc["related_pin"]}";']
    for key in POWER_TABLES:
        if key in arc:
            lines += table(key, power_template(arc), indices, arc[key], 16)
    lines.append("            }")
    return lines


def constraint_group(arc):
    template = constraint_template(arc)
    lines = ["            timing () {",
             f'                related_pin : "{arc["related_pin"]}";',
             f"                timing_type : {arc['timing_type']};"]
    if template == "scalar":
        lines.append(f"                /* related_pin_transition {number(arc['index_clock_slew'][0])} */")
    for key in CONSTRAINT_TABLES:
        if key in arc:
            lines += table(key, template, (arc["index_clock_slew"],), arc[key], 16)
    lines.append("            }")
    return lines


def next_state(data, cell, where):
    given = data["ff"]["next_state"]
    if cell not in function.NEXT_STATE:
        return given
    generated = function.NEXT_STATE[cell]()
    try:
        same = function.same_function(given, generated)
    except function.FunctionError as error:
        raise LibertyError(f"{where}: next_state cannot be read: {error}") from None
    if not same:
        raise LibertyError(f"{where}: next_state {given!r} differs from the generated {generated!r}")
    return generated


def cell_group(data, ports, area, where):
    cell = data["cell"]
    if not {"VPWR", "VGND"} <= set(ports):
        raise LibertyError(f"{where}: the schematic has no VPWR or no VGND")
    signals = [port for port in ports if port not in PG_PINS]
    named = [pin["name"] for pin in data["pins"]]
    if sorted(named) != sorted(signals) or len(set(named)) != len(named):
        raise LibertyError(f"{where}: pins {', '.join(named)} differ from the schematic's "
                           f"{', '.join(signals)}")
    if abs(decimal.Decimal(str(data["area_um2"])) - area) > decimal.Decimal("0.0001"):
        raise LibertyError(f"{where}: area_um2 {data['area_um2']} differs from the LEF's {area_text(area)}")
    for arc in data["timing"]:
        for key in ("pin", "related_pin"):
            if arc[key] not in named:
                raise LibertyError(f"{where}: timing names {arc[key]}, which is no pin of {cell}")

    lines = [f"    cell ({cell}) {{",
             f"        area : {area_text(area)};",
             f"        cell_leakage_power : {number(data['cell_leakage'])};"]
    for state in data["leakage"]:
        lines += ["        leakage_power () {",
                  f'            when : "{state["when"]}";',
                  f"            value : {number(state['value'])};",
                  "        }"]
    lines += pg_groups(ports)
    if data["ff"] is not None:
        first, second = data["ff"]["state"]
        lines += [f'        ff ("{first}", "{second}") {{',
                  f'            clocked_on : "{data["ff"]["clocked_on"]}";',
                  f'            next_state : "{next_state(data, cell, where)}";',
                  "        }"]
    if data.get("latch") is not None:
        first, second = data["latch"]["state"]
        lines += [f'        latch ("{first}", "{second}") {{',
                  f'            enable : "{data["latch"]["enable"]}";',
                  f'            data_in : "{data["latch"]["data_in"]}";',
                  "        }"]

    for pin in data["pins"]:
        name = pin["name"]
        lines.append(f"        pin ({name}) {{")
        lines.append(f"            direction : {pin['direction']};")
        lines += ["            related_power_pin : VPWR;",
                  "            related_ground_pin : VGND;"]
        if pin["direction"] == "input":
            rise, fall = pin["capacitance"]["rise"], pin["capacitance"]["fall"]
            lines += [f"            clock : {'true' if pin['clock'] else 'false'};",
                      f"            capacitance : {number((rise + fall) / 2)};",
                      f"            rise_capacitance : {number(rise)};",
                      f"            fall_capacitance : {number(fall)};"]
            for power in input_powers(pin):
                lines.append("            internal_power () {")
                if "when" in power:
                    lines.append(f'                when : "{power["when"]}";')
                for edge in ("rise", "fall"):
                    lines += table(f"{edge}_power", input_power_template(power),
                                   (power["index_slew"],), power[edge], 16)
                lines.append("            }")
        else:
            lines += [f'            function : "{pin["function"]}";',
                      f"            max_capacitance : {number(pin['max_capacitance'])};"]
        for arc in data["timing"]:
            if arc["pin"] != name:
                continue
            if arc["timing_type"] in CONSTRAINTS:
                lines += constraint_group(arc)
            else:
                lines += power_group(arc)
                lines += delay_group(arc)
        lines.append("        }")
    lines.append("    }")
    return lines


def physical_group(cell, ports, area):
    return ([f"    cell ({cell}) {{",
             f"        area : {area_text(area)};",
             "        dont_use : true;"]
            + pg_groups(ports)
            + ["    }"])


# ==============================================================================
# Reader
# ==============================================================================

class Group:
    """One group of a Liberty file, such as a library, cell, pin or table."""

    def __init__(self, kind, arguments, line):
        self.kind = kind
        self.arguments = arguments
        self.line = line
        self.attributes = {}
        self.complex = []
        self.groups = []

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]

    def values(self, key):
        """Numbers of a complex attribute such as values or index_1, as the
        strings that the file holds."""
        found = [arguments for name, arguments in self.complex if name == key]
        if len(found) != 1:
            raise LibertyError(f"line {self.line}: {self.kind} {self.name} has "
                               f"{len(found)} {key} attributes, not one")
        return [[word.strip() for word in text.split(",")] for text in found[0]]


PUNCTUATION = set("(){}:;,")
TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"\\[ \t]*\n", " \n", text)
    found = []
    for line_number, line in enumerate(text.split("\n"), start=1):
        position = 0
        for match in TOKEN.finditer(line):
            if line[position:match.start()].strip():
                raise LibertyError(f"line {line_number}: cannot read {line.strip()!r}")
            found.append((match.group(0), line_number))
            position = match.end()
        if line[position:].strip():
            raise LibertyError(f"line {line_number}: cannot read {line.strip()!r}")
    return found


def _unquote(word):
    return word[1:-1] if len(word) >= 2 and word[0] == word[-1] == '"' else word


def read(text):
    """The library group of a Liberty text. Anything that is not an
    attribute, a complex attribute or a group fails."""
    tokens = _tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"the file ends early, {expected or 'more'} expected")
        word, line = tokens[position]
        if expected is not None and word != expected:
            raise LibertyError(f"line {line}: {expected} expected, {word} found")
        position += 1
        return word, line

    def statements(group):
        while position < len(tokens) and tokens[position][0] != "}":
            name, line = take()
            if name in PUNCTUATION:
                raise LibertyError(f"line {line}: {name} where a name belongs")
            mark, _ = take()
            if mark == ":":
                words = []
                while position < len(tokens) and tokens[position][0] != ";":
                    words.append(_unquote(take()[0]))
                take(";")
                group.attributes[name] = " ".join(words)
                continue
            if mark != "(":
                raise LibertyError(f"line {line}: : or ( expected after {name}")
            arguments, current = [], []
            while True:
                word, word_line = take()
                if word in (",", ")"):
                    if current or word == ",":
                        arguments.append(" ".join(current))
                    current = []
                    if word == ")":
                        break
                elif word in PUNCTUATION:
                    raise LibertyError(f"line {word_line}: {word} inside the arguments of {name}")
                else:
                    current.append(_unquote(word))
            end, end_line = take()
            if end == ";":
                group.complex.append((name, arguments))
            elif end == "{":
                child = Group(name, arguments, line)
                statements(child)
                take("}")
                group.groups.append(child)
            else:
                raise LibertyError(f"line {end_line}: ; or {{ expected after {name} (...)")

    top = Group("", [], 0)
    statements(top)
    if position != len(tokens):
        raise LibertyError(f"line {tokens[position][1]}: unmatched }}")
    libraries = top.find("library")
    if len(libraries) != 1 or top.attributes or top.complex or len(top.groups) != 1:
        raise LibertyError("the file does not hold exactly one library group")
    return libraries[0]


# ==============================================================================
# Library
# ==============================================================================

def library_text(corner, cells, results, views):
    """`results` maps each characterised cell to its JSON data, and `views`
    maps every cell to its schematic ports and LEF area."""
    process, vdd, temp = CORNERS[corner]
    ports_used = {port for ports, _ in views.values() for port in ports}
    source = "build/char/" + corner
    lines = [f"/* Generated by python -m egret.char, which writes {source}/CELL.json,",
             "   and python -m egret.char.liberty, which writes this file. Do not edit. */",
             "",
             f"library (egret__{corner}) {{",
             "    technology (cmos);",
             "    delay_model : table_lookup;",
             '    time_unit : "1ns";',
             '    voltage_unit : "1V";',
             '    leakage_power_unit : "1nW";',
             '    current_unit : "1mA";',
             '    pulling_resistance_unit : "1kohm";',
             "    capacitive_load_unit (1, pf);",
             "",
             "    input_threshold_pct_rise : 50;",
             "    input_threshold_pct_fall : 50;",
             "    output_threshold_pct_rise : 50;",
             "    output_threshold_pct_fall : 50;",
             "    slew_lower_threshold_pct_rise : 20;",
             "    slew_lower_threshold_pct_fall : 20;",
             "    slew_upper_threshold_pct_rise : 80;",
             "    slew_upper_threshold_pct_fall : 80;",
             "    slew_derate_from_library : 1;",
             f"    default_max_transition : {number(MAX_TRANSITION)};",
             "",
             "    nom_process : 1;",
             f"    nom_voltage : {number(vdd)};",
             f"    nom_temperature : {number(temp)};",
             f"    operating_conditions ({corner}) {{",
             "        process : 1;",
             f"        voltage : {number(vdd)};",
             f"        temperature : {number(temp)};",
             "    }",
             f"    default_operating_conditions : {corner};",
             ""]
    for pin in (name for name in PG_PINS if name in ports_used):
        level = vdd if PG_PINS[pin][1] == "vdd" else 0
        lines.append(f"    voltage_map ({pin}, {number(level)});")
    lines.append("")
    lines += templates([results[cell] for cell in cells if cell in results])
    for cell in cells:
        ports, area = views[cell]
        lines.append("")
        if cell in results:
            lines += cell_group(results[cell], ports, area, f"{cell} at {corner}")
        else:
            lines += physical_group(cell, ports, area)
    lines += ["}", ""]
    return "\n".join(lines)


def build_library(corner, cells, char_dir, lef_dir, schematic_dir):
    if corner not in CORNERS:
        raise LibertyError(f"unknown corner {corner}; the corners are {', '.join(CORNERS)}")
    results, views, included = {}, {}, []
    for cell in cells:
        ports = schematic_ports(pathlib.Path(schematic_dir, f"{cell}.spice"))
        area = lef_area(pathlib.Path(lef_dir, f"{cell}.lef"), cell)
        if all(port in PG_PINS for port in ports):
            if cell not in PHYSICAL_ONLY:
                continue
        else:
            path = pathlib.Path(char_dir, corner, f"{cell}.json")
            results[cell] = read_result(path, cell, corner)
        views[cell] = (ports, area)
        included.append(cell)
    return library_text(corner, included, results, views)


def write(path, text):
    """Write through a temporary file, so that a failed run leaves no part
    of a library behind."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".partial")
    temporary.write_text(text)
    os.replace(temporary, path)


def library_cells(config="signoff/egret.toml"):
    with open(config, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Liberty library of each corner.")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--cells", nargs="+", help="default: [library] cells of signoff/egret.toml")
    parser.add_argument("--char", default="build/char", help="folder of CORNER/CELL.json")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--out", default="build/lib")
    args = parser.parse_args(argv)
    cells = args.cells or library_cells()
    try:
        texts = {corner: build_library(corner, cells, args.char, args.lef, args.schematics)
                 for corner in args.corners}
    except LibertyError as error:
        print(f"egret.char.liberty: {error}", file=sys.stderr)
        return 1
    for corner, text in texts.items():
        path = pathlib.Path(args.out, f"egret__{corner}.lib")
        write(path, text)
        print(f"{path}: {len(cells)} cells listed, {text.count(chr(10) + '    cell (')} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
