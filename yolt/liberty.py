"""Liberty files from the characterised points: one whole library per corner."""

from collections import defaultdict
from pathlib import Path

import numpy as np

from . import lef, logic

ROOT = Path(__file__).resolve().parent.parent

SIDE_SUPPLIES = ("VPWR", "VGND")


def file_name(corner):
    return f"yolt_{corner.name}_0p{round(corner.vdd * 100):02d}v_{'n' if corner.temp < 0 else ''}{abs(round(corner.temp))}c.lib"


def library_name(corner):
    return file_name(corner).removesuffix(".lib")


def numbers(values, scale, digits=5):
    return ", ".join(f"{value * scale:.{digits}g}" for value in values)


def table_text(kind, template, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{"]
    if len(rows) == 1:
        lines.append(f'{pad}  values ("{rows[0]}") ;')
    else:
        body = f' \\\n{pad}          '.join(f'"{row}"' for row in rows)
        lines.append(f"{pad}  values ({body}) ;")
    lines.append(f"{pad}}}")
    return lines


def grid(corner, points, value):
    """A slews-by-loads array of value(point) for the points of one case."""
    found = np.full((len(corner.slews), len(corner.loads)), np.nan)
    for point in points:
        found[corner.slews.index(point["slew"]), corner.loads.index(point["load"])] = value(point)
    if np.isnan(found).any():
        raise ValueError("a grid point has no measurement")
    return found


def arc_tables(corner, record):
    """{(pin, output edge): {"delay", "slew", "energy"}}: the slowest side state at each grid point, and the mean energy."""
    cases = defaultdict(lambda: defaultdict(list))
    for point in record["points"]:
        for arc in point["arcs"]:
            cases[arc["pin"], arc["output_edge"]][point["slew"], point["load"]].append(arc)
    tables = {}
    for key, by_point in cases.items():
        delay, slew, energy = (np.zeros((len(corner.slews), len(corner.loads))) for _ in range(3))
        for (s, l), found in by_point.items():
            at = corner.slews.index(s), corner.loads.index(l)
            _, worst = logic.slowest((arc["delay"], arc) for arc in found)
            delay[at], slew[at] = worst["delay"], worst["slew"]
            energy[at] = float(np.mean([arc["energy"] for arc in found]))
        if len(by_point) != len(corner.slews) * len(corner.loads):
            raise ValueError(f"{record['cell']}: the arc {key} lacks grid points")
        tables[key] = {"delay": delay, "slew": slew, "energy": energy}
    return tables


def quiet_tables(corner, record):
    """{(pin, edge): energy per slew} for input toggles that leave the output alone."""
    found = defaultdict(lambda: defaultdict(list))
    for point in record["points"]:
        for toggle in point["quiet"]:
            found[toggle["pin"], toggle["edge"]][point["slew"]].append(toggle["energy"])
    return {key: [float(np.mean(by_slew[slew])) for slew in corner.slews] for key, by_slew in found.items()}


def capacitance(corner, record, pin):
    """Charge over swing at the lightest grid point, over every edge of the pin."""
    first = [point for point in record["points"] if point["slew"] == corner.slews[0] and point["load"] == corner.loads[0]]
    values = [abs(entry["charge"]) / corner.vdd for point in first for entry in point["charges"] if entry["pin"] == pin]
    if not values:
        raise ValueError(f"{record['cell']}: no charge was measured on {pin}")
    return float(np.mean(values))


def area(name, root=ROOT):
    """um2 from the SIZE of the cell's LEF, written from its layout."""
    width, height = lef.size(root / "build/lef" / f"{name}.lef", name)
    return width * height


def cell_text(corner, name, record, leaks, pulse=None):
    area_um2 = area(name)
    gate = logic.GATES.get(name)
    lines = [f"  cell ({name}) {{", f"    area : {area_um2:.6g} ;"]
    if gate is None and name not in logic.CONSTANTS:
        lines += ["    dont_touch : true ;", "    dont_use : true ;"]
        for pin in SIDE_SUPPLIES:
            lines += [f"    pg_pin ({pin}) {{", f"      pg_type : primary_{'power' if pin == 'VPWR' else 'ground'} ;", f"      voltage_name : {pin} ;", "    }"]
        return lines + ["  }"]
    mine = [leak for leak in leaks if leak["cell"] == name]
    if not mine:
        raise ValueError(f"{name}: no leakage was measured")
    lines.append(f"    cell_leakage_power : {np.mean([leak['power'] for leak in mine]) * 1e12:.5g} ;")
    for leak in mine:
        if leak["when"]:
            lines += ["    leakage_power () {", f'      when : "{leak["when"]}" ;', f"      value : {leak['power'] * 1e12:.5g} ;", "    }"]
    for pin, kind in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        lines += [f"    pg_pin ({pin}) {{", f"      pg_type : {kind} ;", f"      voltage_name : {pin} ;"]
        lines += ["      physical_connection : device_layer ;"] * (kind.endswith("well"))
        lines.append("    }")
    if gate is None:
        for pin, level in logic.CONSTANTS[name].items():
            lines += [f"    pin ({pin}) {{", "      direction : output ;", f'      function : "{level}" ;',
                      "      related_power_pin : VPWR ;", "      related_ground_pin : VGND ;", "    }"]
        return lines + ["  }"]
    if gate.holds:
        lines += [f'    statetable ("{" ".join(gate.inputs)}", "IQ") {{']
        rows = [f"{inputs} : - : {after}" for inputs, after in gate.rows()]
        lines.append("      table : \"" + ", \\\n               ".join(rows) + "\" ;")
        lines += ["    }", "    pin (IQ) {", "      direction : internal ;", '      internal_node : "IQ" ;', "    }"]
    tables, quiet = arc_tables(corner, record), quiet_tables(corner, record)
    for pin in gate.inputs:
        lines += [f"    pin ({pin}) {{", "      direction : input ;", f"      capacitance : {capacitance(corner, record, pin) * 1e15:.5g} ;",
                  "      related_power_pin : VPWR ;", "      related_ground_pin : VGND ;"]
        if (pin, 1) in quiet and (pin, 0) in quiet:
            lines += ["      internal_power () {"]
            lines += table_text("rise_power", "energy_slew", [numbers(quiet[pin, 1], 1e15)], 8)
            lines += table_text("fall_power", "energy_slew", [numbers(quiet[pin, 0], 1e15)], 8)
            lines.append("      }")
        if pin == gate.reset:
            if pulse is None:
                raise ValueError(f"{name}: no least pulse width was measured for {pin}")
            lines += ["      timing () {", f'        related_pin : "{pin}" ;', "        timing_type : min_pulse_width ;"]
            lines += table_text("rise_constraint", "pulse_slew", [numbers(pulse["widths"], 1e9)], 8)
            lines.append("      }")
        lines.append("    }")
    lines += [f"    pin ({gate.output}) {{", "      direction : output ;",
              f'      {"state_function" if gate.holds else "function"} : "{"IQ" if gate.holds else gate.expression}" ;',
              "      related_power_pin : VPWR ;", "      related_ground_pin : VGND ;",
              f"      max_capacitance : {corner.loads[-1] * 1e15:.5g} ;"]
    for pin in gate.inputs:
        rise, fall = tables[pin, 1], tables[pin, 0]
        sense = {arc.sense for key, found in logic.arcs(gate).items() if key[0] == pin for arc in found}
        if len(sense) != 1:
            raise ValueError(f"{name}: {pin} is not unate")
        lines += ["      timing () {", f'        related_pin : "{pin}" ;', f"        timing_sense : {sense.pop()} ;", "        timing_type : combinational ;"]
        for kind, data, field in (("cell_rise", rise, "delay"), ("rise_transition", rise, "slew"), ("cell_fall", fall, "delay"), ("fall_transition", fall, "slew")):
            lines += table_text(kind, "delay_grid", [numbers(row, 1e9) for row in data[field]], 8)
        lines.append("      }")
        lines += ["      internal_power () {", f'        related_pin : "{pin}" ;']
        lines += table_text("rise_power", "energy_grid", [numbers(row, 1e15) for row in rise["energy"]], 8)
        lines += table_text("fall_power", "energy_grid", [numbers(row, 1e15) for row in fall["energy"]], 8)
        lines.append("      }")
    return lines + ["    }", "  }"]


def library_text(corner, names, points, leaks, pulses=None):
    name = library_name(corner)
    slews, loads = numbers(corner.slews, 1e9), numbers(corner.loads, 1e15)
    lines = [f"/* Generated by yolt/characterise.py from the extracted netlists at {corner.name}; do not edit. */",
             f"library ({name}) {{", "  technology (cmos) ;", "  delay_model : table_lookup ;",
             '  time_unit : "1ns" ;', '  voltage_unit : "1V" ;', '  current_unit : "1uA" ;', '  pulling_resistance_unit : "1kohm" ;',
             '  leakage_power_unit : "1pW" ;', "  capacitive_load_unit (1, ff) ;",
             "  nom_process : 1 ;", f"  nom_voltage : {corner.vdd:g} ;", f"  nom_temperature : {corner.temp:g} ;",
             f"  operating_conditions ({name}) {{", "    process : 1 ;", f"    voltage : {corner.vdd:g} ;",
             f"    temperature : {corner.temp:g} ;", "  }", f"  default_operating_conditions : {name} ;",
             f"  voltage_map (VPWR, {corner.vdd:g}) ;", "  voltage_map (VGND, 0) ;", f"  voltage_map (VPB, {corner.vdd:g}) ;", "  voltage_map (VNB, 0) ;"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50 ;", f"  output_threshold_pct_{edge} : 50 ;",
                  f"  slew_lower_threshold_pct_{edge} : 20 ;", f"  slew_upper_threshold_pct_{edge} : 80 ;"]
    lines += ["  slew_derate_from_library : 1 ;", "  default_cell_leakage_power : 0 ;", "  default_fanout_load : 1 ;",
              "  default_inout_pin_cap : 1 ;", "  default_input_pin_cap : 1 ;", "  default_output_pin_cap : 0 ;",
              f"  default_max_transition : {corner.slews[-1] * 1e9:.5g} ;",
              "  lu_table_template (delay_grid) {", "    variable_1 : input_net_transition ;", "    variable_2 : total_output_net_capacitance ;",
              f'    index_1 ("{slews}") ;', f'    index_2 ("{loads}") ;', "  }",
              "  power_lut_template (energy_grid) {", "    variable_1 : input_transition_time ;", "    variable_2 : total_output_net_capacitance ;",
              f'    index_1 ("{slews}") ;', f'    index_2 ("{loads}") ;', "  }",
              "  power_lut_template (energy_slew) {", "    variable_1 : input_transition_time ;", f'    index_1 ("{slews}") ;', "  }",
              "  lu_table_template (pulse_slew) {", "    variable_1 : related_pin_transition ;", f'    index_1 ("{slews}") ;', "  }"]
    for cell in names:
        lines += cell_text(corner, cell, points.get(cell), leaks, (pulses or {}).get(cell))
    return "\n".join(lines + ["}", ""])


def write(path: Path, corner, names, points, leaks, pulses=None):
    text = library_text(corner, names, points, leaks, pulses)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
