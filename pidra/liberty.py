# ----------------------------------------------------------------------------
# liberty.py : Liberty writer in the kit's units and thresholds
# ----------------------------------------------------------------------------
import math

from . import kit

NS = 1e9
PF = 1e12
NW = 1e9
PJ = 1e12


class LibertyError(RuntimeError):
    pass


def _number(value):
    if value is None or not math.isfinite(value):
        raise LibertyError(f"value {value!r} cannot go into a table")
    return f"{value:.7g}"


def _index(values):
    return ", ".join(_number(v) for v in values)


def _template_name(cell):
    return f"delay_{cell.split('__')[-1]}"


def header(name, corner, vdd, temp, process="tt"):
    return f"""library ("{name}") {{
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_max_transition : 1.5;
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    nom_process : 1.0;
    nom_temperature : {_number(temp)};
    nom_voltage : {_number(vdd)};
    default_operating_conditions : "{corner}";
    operating_conditions ("{corner}") {{
        process : 1.0;
        temperature : {_number(temp)};
        voltage : {_number(vdd)};
        tree_type : "balanced_tree";
    }}
    voltage_map ("VPWR", {_number(vdd)});
    voltage_map ("VPB", {_number(vdd)});
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
"""


def _energy_name(cell, inputs=False):
    return f"energy_{'in_' if inputs else ''}{cell.split('__')[-1]}"


def template(cell, slews, loads, energy=False, input_energy=False):
    text = f"""    lu_table_template ("{_template_name(cell)}") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("{_index(slews)}");
        index_2 ("{_index(loads)}");
    }}
"""
    if energy:
        text += f"""    power_lut_template ("{_energy_name(cell)}") {{
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("{_index(slews)}");
        index_2 ("{_index(loads)}");
    }}
"""
    if input_energy:
        text += f"""    power_lut_template ("{_energy_name(cell, True)}") {{
        variable_1 : "input_transition_time";
        index_1 ("{_index(slews)}");
    }}
"""
    return text


def _table(kind, template_name, slews, loads, values, scale=NS):
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise LibertyError(f"{kind} table is not {len(slews)} by {len(loads)}")
    rows = ", \\\n                        ".join(
        '"' + ", ".join(_number(v * scale) for v in row) + '"' for row in values)
    return f"""                {kind} ("{template_name}") {{
                    index_1 ("{_index(slews)}");
                    index_2 ("{_index(loads)}");
                    values ({rows});
                }}
"""


def _row(kind, template_name, slews, values):
    if len(values) != len(slews):
        raise LibertyError(f"{kind} row has {len(values)} values for {len(slews)} slews")
    return f"""                {kind} ("{template_name}") {{
                    index_1 ("{_index(slews)}");
                    values ("{", ".join(_number(v * PJ) for v in values)}");
                }}
"""


_PG = """        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
"""


def _arc_groups(arcs):
    """Timing groups in order of first appearance: (pin, type, sense, when) to arcs."""
    groups = {}
    for arc in arcs:
        key = (arc["pin"], arc.get("timing_type", "combinational"), arc["sense"], arc.get("when"))
        groups.setdefault(key, []).append(arc)
    return groups


def _power_groups(arcs, three_state):
    """Output internal power groups: (pin, when) to the arc of each output edge.

    A three-state pin's groups go by the level of the other inputs, so that the
    enable arc and the disable arc of one level share a group."""
    groups = {}
    for arc in arcs:
        if arc.get("energy") is None:
            continue
        if arc["pin"] == three_state:
            if len(arc["sides"]) != 1:
                raise LibertyError(f"three-state arc from {arc['pin']} holds {len(arc['sides'])} side states")
            key = (arc["pin"], arc["sides"][0])
        else:
            key = (arc["pin"], arc.get("when"))
        edges = groups.setdefault(key, {})
        if arc["output_edge"] in edges:
            raise LibertyError(f"two {arc['output_edge']} energies for {key[0]} when {key[1]}")
        edges[arc["output_edge"]] = arc
    return groups


def cell(name, base, spec, area, run, comment=None):
    """One cell from one resistance of a record (or the envelope of several)."""
    slews, loads = spec["slews"], spec["loads"]
    template_name = _template_name(base)
    three_state = spec.get("three_state")
    leakage = run["leakage"]
    if not leakage:
        raise LibertyError(f"{name} has no leakage states")
    lines = [f'    cell ("{name}") {{\n']
    if comment:
        lines.append(f"        /* {comment} */\n")
    lines.append(f"        area : {_number(area)};\n")
    mean = sum(row["power"] for row in leakage) / len(leakage)
    lines.append(f"        cell_leakage_power : {_number(mean * NW)};\n")
    for row in leakage:
        lines.append(f'        leakage_power () {{\n            value : {_number(row["power"] * NW)};\n'
                     f'            when : "{row["state"]}";\n        }}\n')
    lines.append(_PG)

    # input pins
    input_energy = run.get("input_energy") or {}
    for pin in spec["inputs"]:
        caps = run["capacitance"].get(pin)
        if caps is None:
            raise LibertyError(f"{name}: pin {pin} has no capacitance")
        rise, fall = caps["rise"] * PF, caps["fall"] * PF
        lines.append(f"""        pin ("{pin}") {{
            direction : "input";
            capacitance : {_number((rise + fall) / 2)};
            rise_capacitance : {_number(rise)};
            fall_capacitance : {_number(fall)};
""")
        if pin in input_energy:
            energy_name = _energy_name(base, True)
            lines.append("            internal_power () {\n")
            if input_energy[pin].get("when"):
                lines.append(f'                when : "{input_energy[pin]["when"]}";\n')
            lines.append(_row("rise_power", energy_name, slews, input_energy[pin]["rise"]))
            lines.append(_row("fall_power", energy_name, slews, input_energy[pin]["fall"]))
            lines.append("            }\n")
        lines.append(f"""            max_transition : {_number(max(slews))};
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }}
""")

    # output pin
    output = spec["output"]
    lines.append(f"""        pin ("{output}") {{
            direction : "output";
            function : "({spec['function']})";
            max_capacitance : {_number(max(loads))};
            max_transition : {_number(max(slews))};
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
""")
    if three_state:
        caps = run["capacitance"].get(output)
        if caps is None:
            raise LibertyError(f"{name}: three-state pin {output} has no capacitance")
        rise, fall = caps["rise"] * PF, caps["fall"] * PF
        lines.append(f'            three_state : "{three_state}";\n'
                     f"            capacitance : {_number((rise + fall) / 2)};\n"
                     f"            rise_capacitance : {_number(rise)};\n"
                     f"            fall_capacitance : {_number(fall)};\n")

    energy_name = _energy_name(base)
    for (pin, condition), edges in _power_groups(run["arcs"], three_state).items():
        if set(edges) != {"rise", "fall"}:
            raise LibertyError(f"{name}: internal power of {pin} when {condition} lacks an edge")
        lines.append(f'            internal_power () {{\n                related_pin : "{pin}";\n')
        if condition:
            lines.append(f'                when : "{condition}";\n')
        for edge in ("rise", "fall"):
            lines.append(_table(f"{edge}_power", energy_name, slews, loads, edges[edge]["energy"], PJ))
        lines.append("            }\n")

    for (pin, timing_type, sense, condition), arcs in _arc_groups(run["arcs"]).items():
        # an edge left out of this library keeps its energy and loses its tables
        if all(arc["delay"] is None for arc in arcs):
            continue
        lines.append(f"""            timing () {{
                related_pin : "{pin}";
                timing_sense : "{sense}";
                timing_type : "{timing_type}";
""")
        if condition:
            lines.append(f'                when : "{condition}";\n')
        edges = [arc["output_edge"] for arc in arcs]
        if sorted(edges) != ["fall", "rise"]:
            raise LibertyError(f"{name}: {timing_type} arcs from {pin} have output edges {edges}")
        for arc in sorted(arcs, key=lambda a: a["output_edge"]):
            edge = arc["output_edge"]
            if arc["delay"] is None:
                continue
            lines.append(_table(f"cell_{edge}", template_name, slews, loads, arc["delay"]))
            if arc.get("transition") is not None:
                lines.append(_table(f"{edge}_transition", template_name, slews, loads, arc["transition"]))
        lines.append("            }\n")
    lines.append("        }\n    }\n")
    return "".join(lines)


def library(name, corner, cells, note, vdd=kit.VDD, temp=kit.TEMP):
    """`cells` holds (cell name, base cell, spec, area, run, comment)."""
    text = [f"/* {note} */\n", header(name, corner, vdd, temp)]
    # one set of templates per base cell, with power templates where any of its entries has power
    bases = {}
    for entry in cells:
        base, spec, run = entry[1], entry[2], entry[4]
        first_spec, energy, input_energy = bases.get(base, (spec, False, False))
        bases[base] = (first_spec,
                       energy or any(arc.get("energy") is not None for arc in run["arcs"]),
                       input_energy or bool(run.get("input_energy")))
    for base, (spec, energy, input_energy) in bases.items():
        text.append(template(base, spec["slews"], spec["loads"], energy, input_energy))
    for entry in cells:
        text.append(cell(*entry))
    text.append("}\n")
    return "".join(text)
