"""Liberty writer. The shipped library is read for its header values only and never copied."""

from ..errors import BremlimError

UNITS = {
    "time_unit": {1e-9: "1ns", 1e-12: "1ps", 1e-6: "1us"},
    "voltage_unit": {1.0: "1V", 1e-3: "1mV"},
    "current_unit": {1e-3: "1mA", 1e-6: "1uA", 1.0: "1A"},
    "leakage_power_unit": {1e-9: "1nW", 1e-6: "1uW", 1e-12: "1pW", 1e-3: "1mW"},
}
CAPACITANCE_UNITS = {1e-12: "pf", 1e-15: "ff"}
CELL_ATTRIBUTES = ("cell_footprint", "is_isolation_cell")
PIN_ATTRIBUTES = ("clock", "isolation_cell_data_pin", "isolation_cell_enable_pin", "power_down_function")
CONSTRAINT_TYPES = ("setup_", "hold_", "min_pulse_width")


class LibertyError(BremlimError, ValueError):
    pass


def _unit(table, value, name):
    for scale, text in table.items():
        if abs(value - scale) <= 1e-9 * scale:
            return text
    raise LibertyError(f"no Liberty spelling for {name} = {value:g}")


def number(value):
    text = f"{value:.7g}"
    if text in ("-0", "nan", "inf", "-inf"):
        if text == "-0":
            return "0"
        raise LibertyError(f"non-finite value {value}")
    return text


def _row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def _string(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return number(value)
    return f'"{value}"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, name, template, index_1, values, index_2=None):
        self.open(f'{name} ("{template}")')
        self.line(f"index_1 ({_row(index_1)});")
        if index_2 is None:
            self.line(f"values ({_row(values)});")
        else:
            self.line(f"index_2 ({_row(index_2)});")
            rows = [_row(row) for row in values]
            self.line("values ( \\")
            for number_, row in enumerate(rows):
                self.line("  " + row + (", \\" if number_ < len(rows) - 1 else " \\"))
            self.line(");")
        self.close()


def constraint(group):
    return group["timing_type"].startswith(CONSTRAINT_TYPES)


def _templates(models):
    delay, power, inputs = set(), set(), set()
    for model in models:
        for pin in model["pins"].values():
            for group in pin.get("timing", []):
                if not constraint(group):
                    delay.add((len(group["index_1"]), len(group["index_2"])))
            for group in pin.get("internal_power", []):
                if "index_2" in group:
                    power.add((len(group["index_1"]), len(group["index_2"])))
                else:
                    inputs.add(len(group["index_1"]))
    return sorted(delay), sorted(power), sorted(inputs)


def _constraint_templates(models):
    """(rows, columns) of every constraint table, columns None where it has one index."""
    return sorted({_constraint_shape(group)
                   for model in models for pin in model["pins"].values()
                   for group in pin.get("timing", []) if constraint(group)}, key=lambda shape: (shape[0], shape[1] or 0))


def _constraint_shape(group):
    return len(group["index_1"]), len(group.get("index_2", [])) or None


def _constraint_template(rows, columns):
    return f"constraint_{rows}x{columns}" if columns else f"constraint_{rows}"


def _em_templates(models):
    return sorted({(len(group["index_1"]), len(group["index_2"]))
                   for model in models for pin in model["pins"].values()
                   for group in pin.get("electromigration", [])})


def write(path, name, header, models, comment):
    """Write one library with the given cell models; comment lines go in the leading block comment."""
    out = Writer()
    out.line("/*")
    for text in comment:
        out.line(f" * {text}")
    out.line(" */")
    out.open(f'library ("{name}")')
    out.line('technology ("cmos");')
    out.line('delay_model : "table_lookup";')
    for key, table in UNITS.items():
        out.line(f'{key} : "{_unit(table, header[key], key)}";')
    out.line(f'capacitive_load_unit (1, {_unit(CAPACITANCE_UNITS, header["capacitive_load_unit"], "capacitive_load_unit")});')
    out.line('pulling_resistance_unit : "1kohm";')
    conditions = header["operating_conditions"]
    for key in ("nom_process", "nom_temperature", "nom_voltage"):
        out.line(f"{key} : {number(header[key])};")
    out.open(f'operating_conditions ("{conditions["name"]}")')
    for key in ("process", "temperature", "voltage"):
        out.line(f"{key} : {number(conditions[key])};")
    out.close()
    out.line(f'default_operating_conditions : "{conditions["name"]}";')
    for edge in ("rise", "fall"):
        for key in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
            out.line(f"{key}_{edge} : {number(header[f'{key}_{edge}'])};")
    out.line(f"slew_derate_from_library : {number(header['slew_derate_from_library'])};")
    out.line(f"default_max_transition : {number(header['default_max_transition'])};")
    for pin_name in ("default_input_pin_cap", "default_output_pin_cap", "default_inout_pin_cap",
                     "default_leakage_power_density", "default_cell_leakage_power"):
        out.line(f"{pin_name} : 0;")
    out.line("default_fanout_load : 1;")
    used = sorted({pg["voltage_name"] for model in models for pg in model["pg_pins"]})
    for voltage in used:
        out.line(f'voltage_map ("{voltage}", {number(header["voltage_map"][voltage])});')

    delay, power, inputs = _templates(models)
    for rows, columns in delay:
        out.open(f'lu_table_template ("delay_{rows}x{columns}")')
        out.line('variable_1 : "input_net_transition";')
        out.line('variable_2 : "total_output_net_capacitance";')
        out.line(f'index_1 ({_row(range(1, rows + 1))});')
        out.line(f'index_2 ({_row(range(1, columns + 1))});')
        out.close()
    for rows, columns in power:
        out.open(f'power_lut_template ("power_{rows}x{columns}")')
        out.line('variable_1 : "input_transition_time";')
        out.line('variable_2 : "total_output_net_capacitance";')
        out.line(f'index_1 ({_row(range(1, rows + 1))});')
        out.line(f'index_2 ({_row(range(1, columns + 1))});')
        out.close()
    for rows in inputs:
        out.open(f'power_lut_template ("power_{rows}")')
        out.line('variable_1 : "input_transition_time";')
        out.line(f'index_1 ({_row(range(1, rows + 1))});')
        out.close()

    for rows, columns in _constraint_templates(models):
        out.open(f'lu_table_template ("{_constraint_template(rows, columns)}")')
        out.line('variable_1 : "related_pin_transition";')
        if columns:
            out.line('variable_2 : "constrained_pin_transition";')
        out.line(f'index_1 ({_row(range(1, rows + 1))});')
        if columns:
            out.line(f'index_2 ({_row(range(1, columns + 1))});')
        out.close()

    for rows, columns in _em_templates(models):
        out.open(f'em_lut_template ("em_{rows}x{columns}")')
        out.line('variable_1 : "input_transition_time";')
        out.line('variable_2 : "total_output_net_capacitance";')
        out.line(f'index_1 ({_row(range(1, rows + 1))});')
        out.line(f'index_2 ({_row(range(1, columns + 1))});')
        out.close()

    for model in models:
        _cell(out, model)
    out.close()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out.lines) + "\n")
    return path


def _cell(out, model):
    out.open(f'cell ("{model["name"]}")')
    out.line(f"area : {number(model['area'])};")
    for key in CELL_ATTRIBUTES:
        if key in model.get("attributes", {}):
            out.line(f"{key} : {_string(model['attributes'][key])};")
    for state in model["leakage_power"]:
        out.open("leakage_power ()")
        out.line(f'when : "{state["when"]}";')
        out.line(f"value : {number(state['value'])};")
        out.close()
    out.line(f"cell_leakage_power : {number(model['cell_leakage_power'])};")
    if "latch" in model:
        latch = model["latch"]
        out.open("latch (" + ", ".join(f'"{name}"' for name in latch["names"]) + ")")
        out.line(f'enable : "{latch["enable"]}";')
        out.line(f'data_in : "{latch["data_in"]}";')
        out.close()
    for pg in model["pg_pins"]:
        out.open(f'pg_pin ("{pg["name"]}")')
        out.line(f'pg_type : "{pg["pg_type"]}";')
        out.line(f'voltage_name : "{pg["voltage_name"]}";')
        for key in ("related_bias_pin", "physical_connection"):
            if key in pg:
                out.line(f'{key} : "{pg[key]}";')
        out.close()
    for name, pin in model["pins"].items():
        _pin(out, name, pin)
    out.close()


def _pin(out, name, pin):
    out.open(f'pin ("{name}")')
    out.line(f'direction : "{pin["direction"]}";')
    if "function" in pin:
        out.line(f'function : "{pin["function"]}";')
    for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance"):
        if key in pin:
            out.line(f"{key} : {number(pin[key])};")
    for key in ("related_power_pin", "related_ground_pin"):
        if key in pin:
            out.line(f'{key} : "{pin[key]}";')
    for key in PIN_ATTRIBUTES:
        if key in pin.get("attributes", {}):
            out.line(f"{key} : {_string(pin['attributes'][key])};")
    for group in pin.get("timing", []):
        out.open("timing ()")
        out.line(f'related_pin : "{group["related_pin"]}";')
        if "related_output_pin" in group:
            out.line(f'related_output_pin : "{group["related_output_pin"]}";')
        if "timing_sense" in group:
            out.line(f'timing_sense : "{group["timing_sense"]}";')
        out.line(f'timing_type : "{group["timing_type"]}";')
        if constraint(group):
            template = _constraint_template(*_constraint_shape(group))
        else:
            template = f"delay_{len(group['index_1'])}x{len(group['index_2'])}"
        for table, values in group["tables"].items():
            out.table(table, template, group["index_1"], values, group.get("index_2"))
        out.close()
    for group in pin.get("internal_power", []):
        out.open("internal_power ()")
        if "related_pin" in group:
            out.line(f'related_pin : "{group["related_pin"]}";')
        if "when" in group:
            out.line(f'when : "{group["when"]}";')
        for table, values in group["tables"].items():
            if "index_2" in group:
                template = f"power_{len(group['index_1'])}x{len(group['index_2'])}"
                out.table(table, template, group["index_1"], values, group["index_2"])
            else:
                out.table(table, f"power_{len(group['index_1'])}", group["index_1"], values)
        out.close()
    for group in pin.get("electromigration", []):
        out.open("electromigration ()")
        out.line(f'related_pin : "{group["related_pin"]}";')
        out.table("em_max_toggle_rate", f"em_{len(group['index_1'])}x{len(group['index_2'])}", group["index_1"],
                  group["values"], group["index_2"])
        out.close()
    out.close()
