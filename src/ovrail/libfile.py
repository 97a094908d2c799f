"""Liberty writer"""

from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from . import conditions as ch
from . import logic
from . import text as text_file

DELAY_TEMPLATE = "delay_7x7"
ENERGY_TEMPLATE = "energy_7x7"
POWER_PINS = [("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
              ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB")]


class LibertyError(ch.CharacterizeError):
    pass


def quoted(text):
    return EscapedString(text)


def number(value):
    return float(f"{value:.7g}")


def row(values):
    # liberty-parser's own arrays keep six decimals, which loses small energies
    return EscapedString(", ".join(f"{value:.7g}" for value in values))


def table(kind, template, slews, loads, values):
    group = Group(kind, [template])
    group["index_1"] = [row(slews)]
    group["index_2"] = [row(loads)]
    group["values"] = [row(line) for line in values]
    return group


def lef_area(lef):
    lef = Path(lef)
    if not lef.is_file():
        raise LibertyError(f"LEF {lef} does not exist; the area is taken from it")
    for line in text_file.read_text(lef, LibertyError).splitlines():
        words = line.split()
        if words[:1] == ["SIZE"]:
            try:
                return float(words[1]) * float(words[3])
            except (IndexError, ValueError):
                raise LibertyError(f"{lef}: cannot read the SIZE line {line.strip()!r}") from None
    raise LibertyError(f"{lef} has no SIZE line")


def library_name(corner, library=""):
    return f"ovrail_{library}_{corner.name}" if library else f"ovrail_{corner.name}"


def header(corner, library="", thresholds=ch.FULL_SWING):
    conditions = f"{corner.name}_{corner.temp:03.0f}C_{corner.vdd:.2f}".replace(".", "v")
    library = Group("library", [library_name(corner, library)])
    simple = [
        ("delay_model", "table_lookup"),
        ("time_unit", quoted("1ns")),
        ("voltage_unit", quoted("1V")),
        ("current_unit", quoted("1mA")),
        ("leakage_power_unit", quoted("1nW")),
        ("pulling_resistance_unit", quoted("1kohm")),
        ("nom_process", 1.0),
        ("nom_temperature", corner.temp),
        ("nom_voltage", corner.vdd),
        ("default_operating_conditions", quoted(conditions)),
        ("default_cell_leakage_power", 0.0),
        ("default_fanout_load", 1.0),
        ("default_inout_pin_cap", 0.0),
        ("default_input_pin_cap", 0.0),
        ("default_output_pin_cap", 0.0),
        ("default_leakage_power_density", 0.0),
        ("default_max_transition", ch.SLEWS_NS[-1]),
        ("input_threshold_pct_rise", percent(thresholds.input)),
        ("input_threshold_pct_fall", percent(thresholds.input)),
        ("output_threshold_pct_rise", percent(thresholds.output)),
        ("output_threshold_pct_fall", percent(thresholds.output)),
        ("slew_lower_threshold_pct_rise", percent(thresholds.low)),
        ("slew_lower_threshold_pct_fall", percent(thresholds.low)),
        ("slew_upper_threshold_pct_rise", percent(thresholds.high)),
        ("slew_upper_threshold_pct_fall", percent(thresholds.high)),
        ("slew_derate_from_library", 1.0),
    ]
    library.attributes += [Attribute("technology", ["cmos"]),
                           Attribute("capacitive_load_unit", [1.0, "pf"])]
    library.attributes += [Attribute(name, value) for name, value in simple]
    for name, rail in (("VPWR", corner.vdd), ("VPB", corner.vdd), ("VGND", 0.0), ("VNB", 0.0)):
        library.attributes.append(Attribute("voltage_map", [name, rail]))

    operating = Group("operating_conditions", [conditions])
    operating["process"] = 1.0
    operating["temperature"] = corner.temp
    operating["voltage"] = corner.vdd
    operating["tree_type"] = quoted("balanced_tree")
    library.groups.append(operating)

    # placeholder indices, since every table states its own
    for kind, name in (("lu_table_template", DELAY_TEMPLATE), ("power_lut_template", ENERGY_TEMPLATE)):
        template = Group(kind, [name])
        template["variable_1"] = "input_transition_time" if "power" in kind else "input_net_transition"
        template["variable_2"] = "total_output_net_capacitance"
        template["index_1"] = [row(range(1, 8))]
        template["index_2"] = [row(range(1, 8))]
        library.groups.append(template)
    return library


def percent(share):
    return round(share * 100, 6)


def power_pins(cell_group):
    for name, kind, bias in POWER_PINS:
        pin = Group("pg_pin", [name])
        pin["pg_type"] = kind
        pin["voltage_name"] = name
        if bias:
            pin["related_bias_pin"] = quoted(bias)
        else:
            pin["physical_connection"] = "device_layer"
        cell_group.groups.append(pin)


def arc_groups(cell, arc, tables, related, flipped):
    """Timing and internal power of one arc, for the pin that toggles or for its complement."""
    positive = arc.positive != flipped
    condition = logic.condition(arc.state) if arc.state else None
    timing = Group("timing", [])
    timing["related_pin"] = quoted(related)
    timing["timing_sense"] = "positive_unate" if positive else "negative_unate"
    timing["timing_type"] = "combinational"
    if condition:
        timing["when"] = quoted(condition)
        timing["sdf_cond"] = quoted(condition)
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        timing.groups.append(table(kind, DELAY_TEMPLATE, cell.slews, cell.loads, tables[kind]))

    power = Group("internal_power", [])
    power["related_pin"] = quoted(related)
    if condition:
        power["when"] = quoted(condition)
    for kind in ("rise_power", "fall_power"):
        power.groups.append(table(kind, ENERGY_TEMPLATE, cell.slews, cell.loads, tables[kind]))
    return timing, power


def cell_group(cell, figures, area):
    group = Group("cell", [cell.name])
    group["area"] = number(area)
    leakage = figures["leakage"]
    group["cell_leakage_power"] = number(sum(power for _, power in leakage) / len(leakage))
    for condition, power in leakage:
        item = Group("leakage_power", [])
        item["value"] = number(power) + 0.0
        if condition:
            item["when"] = quoted(condition)
        group.groups.append(item)
    power_pins(group)

    for pin in cell.inputs:
        rise, fall = figures["capacitance"][pin]
        item = Group("pin", [pin])
        item["direction"] = "input"
        item["capacitance"] = number(max(rise, fall))
        item["rise_capacitance"] = number(rise)
        item["fall_capacitance"] = number(fall)
        item["max_transition"] = cell.slews[-1]
        item["related_power_pin"] = quoted("VPWR")
        item["related_ground_pin"] = quoted("VGND")
        group.groups.append(item)

    for output in cell.outputs:
        item = Group("pin", [output])
        item["direction"] = "output"
        item["function"] = quoted(cell.functions[output])
        item["related_power_pin"] = quoted("VPWR")
        item["related_ground_pin"] = quoted("VGND")
        arcs = [arc for arc in cell.arcs() if arc.output == output]
        if arcs:
            # a pass output may carry no more than the derate covers
            item["max_capacitance"] = number(ch.PASS_LOAD_PF if cell.pass_inputs else cell.loads[-1])
            item["max_transition"] = cell.slews[-1]
        timings, powers = [], []
        for arc in arcs:
            tables = figures["tables"][arc.index]
            for related in [arc.pin] + cell.partners(arc.pin):
                timing, power = arc_groups(cell, arc, tables, related, flipped=related != arc.pin)
                timings.append(timing)
                powers.append(power)
        item.groups += powers + timings
        group.groups.append(item)
    return group


def write(path, corner, cells, figures, lef_dir, entries, library="", levels=None):
    """One library at one corner; levels gives the rise levels of its cells at each corner of the run."""
    thresholds = shared_thresholds(cells)
    group = header(corner, library, thresholds)
    for name, cell in cells.items():
        area = lef_area(Path(lef_dir) / f"{name}.lef")
        group.groups.append(cell_group(cell, normalised(figures[name]), area))
    title = library_name(corner, library) if library else "ovrail"
    text = (f"/* {title} at {corner.name}: generated by ovrail.characterize from the netlists that signoff "
            f"extract writes; do not edit. {threshold_note(cells, thresholds, levels)}Pin capacitance is charge "
            f"over swing at a {ch.SLEWS_NS[ch.CAP_SLEW]} ns input slew, each output on its smallest load index, "
            f"the largest over the states of the other inputs of the functions that read the pin. */\n"
            + str(group) + "\n")

    # read the text back, so that a file the parser cannot take is never written
    try:
        parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"the Liberty {library_name(corner, library)} does not parse back: {error}") from None
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def shared_thresholds(cells):
    found = {cell.thresholds for cell in cells.values()} or {ch.FULL_SWING}
    if len(found) > 1:
        raise LibertyError(f"the cells {', '.join(cells)} of one library differ in their thresholds")
    return found.pop()


def threshold_note(cells, thresholds, levels):
    """The header's statement of thresholds that are not the rails', with the levels that bound them."""
    if thresholds == ch.FULL_SWING:
        return ""
    def shown(share):
        return f"{percent(share):g} %"

    reached = []
    for corner, found in (levels or {}).items():
        for name, outputs in found.items():
            for output, (load, volts) in outputs.items():
                reached.append(f"{name} {output} {volts:.3f} V at {corner}")
    if not reached:
        raise LibertyError(f"no rise level was measured for {', '.join(cells)}, so the thresholds "
                           f"cannot be shown to lie below it")
    loads = {load for found in levels.values() for outputs in found.values() for load, _ in outputs.values()}
    return (f"It holds {', '.join(cells)}, whose outputs stop short of the supply, so they cannot share the "
            f"rails' thresholds. Inputs are taken at {shown(thresholds.input)} and outputs at "
            f"{shown(thresholds.output)} of the supply, and slews between {shown(thresholds.low)} and "
            f"{shown(thresholds.high)}, at inputs and outputs alike. Every rising output must stand at "
            f"{shown(thresholds.high_level)} of the supply or more by the end of its window, so every threshold "
            f"lies below the level that it reaches. On the heaviest load of the index "
            f"({', '.join(f'{load:g}' for load in sorted(loads))} pF) the lowest level at the end of a rise window "
            f"({ch.SETTLE_NS:g} ns after the input ramp ends) was {', '.join(reached)}. ")


def normalised(figures):
    """Table keys as integers, as JSON writes them as strings."""
    result = dict(figures)
    if "tables" in result:
        result["tables"] = {int(key): value for key, value in result["tables"].items()}
    return result
