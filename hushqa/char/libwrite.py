"""The Liberty text of one library at one corner."""

from hushqa.char import CharError

INDENT = "    "


def number(value):
    """Seven significant digits, as plain decimals where they fit."""
    if value == 0:
        return "0"
    text = f"{value:.7g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        if -7 <= int(exponent) < 0:
            text = f"{value:.{7 - int(exponent) - 1}f}".rstrip("0")
    return text


def expression(tree, outer=None):
    """A function tree in Liberty's syntax, bracketed only where the operator changes."""
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "const":
        return str(tree[1])
    if kind == "not":
        return f"!{expression(tree[1], kind)}"
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    text = f"{expression(tree[1], kind)}{symbol}{expression(tree[2], kind)}"
    return text if outer in (None, kind) else f"({text})"


def joined(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append(INDENT * self.depth + text)

    def attribute(self, key, value, quoted=False):
        self.line(f'{key} : "{value}";' if quoted else f"{key} : {value};")

    def open(self, kind, *names):
        args = ", ".join(f'"{name}"' for name in names)
        self.line(f"{kind} ({args}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, index_1, index_2, values, time=1.0, load=1.0, value_unit=1.0, own=0.0):
        """A table whose values are keyed by (slew, load); the load index is printed with own added."""
        self.open(kind, template)
        self.line(f"index_1 ({joined([slew / time for slew in index_1])});")
        if index_2 is not None:
            self.line(f"index_2 ({joined([(each + own) / load for each in index_2])});")
            rows = [", ".join(number(values[slew, each] / value_unit) for each in index_2) for slew in index_1]
        else:
            rows = [", ".join(number(values[slew] / value_unit) for slew in index_1)]
        if len(rows) == 1:
            self.line(f'values ("{rows[0]}");')
        else:
            self.line("values ( \\")
            for at, row in enumerate(rows):
                self.line(f'{INDENT}"{row}"' + (", \\" if at < len(rows) - 1 else ");"))
        self.close()


NOTES = [
    "Delays run from the input's {input:g} % point to the output's {output:g} % point, and slews between the",
    "{lower:g} % and {upper:g} % points, of the supply. Inputs are straight ramps whose slew between those points",
    "is the index. Each measured edge comes {settle} after the opposite change, an enabling edge after the",
    "disabling one too. After a sleep much longer than that the virtual rails have drifted, and an enabling",
    "edge at a light load takes some picoseconds longer. Every side state is simulated at every entry. An",
    "entry of a delay or transition table holds the slowest side state there, and an entry of an energy table",
    "the side state whose delay is longest there.",
    "An enabled output starts at the other rail. A disable delay runs from the input's {input:g} % point until",
    "the cell's current into the output, held at half the supply, has fallen to half; the output then floats,",
    "so its transition tables are zero.",
    "Energies (rise_power, fall_power) are what the supplies give from the edge until the cell has settled,",
    "less leakage and less the charge that the supply puts on the load (load times supply times the output's",
    "rise). Sleep pins switch in legal pairs, so each pin holds half the energy of its pair's edge: the enabling",
    "edge on the output, the disabling edge on the pin itself.",
    "The load index is the total capacitance of the output's net, as STA sums it: the capacitor that the entry",
    "was simulated with, plus the output's own capacitance, which its pin states. A net with nothing on it but",
    "the output is the first index point. An output's max_capacitance is the net at which its slowest logic",
    "edge, driven at the tables' slowest input slew, reaches the inputs' max_transition.",
    "Capacitance is charge over swing, with a three-state output's driver off. An input's capacitance is the",
    "mean over its rising and falling edges in the side state that gives the most. Leakage is the settled power",
    "of every source in each legal state, at gmin 1e-18.",
]


def library(name, corner, reference, thresholds, figures_list, entries, settle, area_of, generator):
    """The text of one library: header, templates and every cell, in manifest order."""
    scale = reference.scale
    time, load, energy, power = scale["time"], scale["capacitance"], scale["energy"], scale["power"]
    out = Writer()
    out.lines.append(f"/* {generator} */")
    out.open("library", name)
    shares = {"input": thresholds.input * 100, "output": thresholds.output * 100, "lower": thresholds.lower * 100,
              "upper": thresholds.upper * 100, "settle": settle}
    out.line("/*")
    for note in NOTES:
        out.line(f" * {note.format(**shares)}")
    out.line(" */")
    out.line('technology ("cmos");')
    out.attribute("delay_model", "table_lookup")
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        out.attribute(key, reference.units[key], quoted=True)
    amount, unit = reference.units["capacitive_load_unit"]
    out.line(f'capacitive_load_unit ({number(float(amount))}, {unit});')
    out.attribute("nom_process", "1")
    out.attribute("nom_temperature", number(corner.temp))
    out.attribute("nom_voltage", number(corner.vdd))
    out.open("operating_conditions", corner.name)
    out.attribute("process", "1")
    out.attribute("temperature", number(corner.temp))
    out.attribute("voltage", number(corner.vdd))
    out.attribute("tree_type", "balanced_tree", quoted=True)
    out.close()
    out.attribute("default_operating_conditions", corner.name, quoted=True)
    for port, (_, powered) in sorted(reference.supplies.items()):
        out.line(f'voltage_map ("{port}", {number(corner.vdd if powered else 0.0)});')
    for edge in ("rise", "fall"):
        out.attribute(f"input_threshold_pct_{edge}", number(thresholds.input * 100))
        out.attribute(f"output_threshold_pct_{edge}", number(thresholds.output * 100))
        out.attribute(f"slew_lower_threshold_pct_{edge}", number(thresholds.lower * 100))
        out.attribute(f"slew_upper_threshold_pct_{edge}", number(thresholds.upper * 100))
    out.attribute("slew_derate_from_library", number(thresholds.derate))
    out.attribute("default_max_transition", number(max(figure_slews(figures_list)) / time))

    out.open("lu_table_template", "delay")
    out.attribute("variable_1", "input_net_transition")
    out.attribute("variable_2", "total_output_net_capacitance")
    out.close()
    out.open("lu_table_template", "delay_by_slew")
    out.attribute("variable_1", "input_net_transition")
    out.close()
    out.open("power_lut_template", "energy")
    out.attribute("variable_1", "input_transition_time")
    out.attribute("variable_2", "total_output_net_capacitance")
    out.close()
    out.open("power_lut_template", "energy_by_slew")
    out.attribute("variable_1", "input_transition_time")
    out.close()

    for figures in figures_list:
        cell(out, figures, entries[figures.cell.name], reference, area_of(figures.cell.name), time, load, energy,
             power)
    out.close()
    return "\n".join(out.lines) + "\n"


def figure_slews(figures_list):
    return [slew for figures in figures_list for _, table in figures.timing for slew in table.slews]


def slew_limited_load(figures, limit):
    """The load at which the output's slowest logic edge, driven at the tables' slowest input slew, reaches limit,
    between load points as OpenSTA reads them; the largest load where no table reaches it. Enabling edges are left
    out, because slpinv_1's pass the limit at every load."""
    found = []
    for arc, table in figures.timing:
        if arc.kind != "combinational":
            continue
        slew = max(table.slews)
        found.append(table.loads[-1])
        for low, high in zip(table.loads, table.loads[1:]):
            below, above = table.slew[slew, low], table.slew[slew, high]
            if below >= limit:
                found.append(low)
                break
            if above >= limit:
                found.append(low + (high - low) * (limit - below) / (above - below))
                break
    if not found:
        raise CharError(f"{figures.cell.name}: no table of a logic edge")
    return min(found)


def cell(out, figures, entry, reference, area, time, load, energy, power):
    model = figures.cell
    power_pin, ground_pin = reference.related
    out.open("cell", model.name)
    out.attribute("area", number(area))
    leakage = [watts for _, watts in figures.leakage]
    out.attribute("cell_leakage_power", number(sum(leakage) / len(leakage) / power))
    for when, watts in figures.leakage:
        out.open("leakage_power")
        out.attribute("when", when, quoted=True)
        out.attribute("value", number(watts / power))
        out.close()
    for port in sorted(entry["supplies"]):
        kind, _ = reference.supplies[port]
        out.open("pg_pin", port)
        out.attribute("pg_type", kind, quoted=True)
        out.attribute("voltage_name", port, quoted=True)
        out.close()

    slews = figure_slews([figures])
    for pin in model.inputs:
        out.open("pin", pin)
        out.attribute("direction", "input", quoted=True)
        out.attribute("capacitance", number(figures.capacitance[pin] / load))
        out.attribute("max_transition", number(max(slews) / time))
        out.attribute("related_power_pin", power_pin, quoted=True)
        out.attribute("related_ground_pin", ground_pin, quoted=True)
        for when in sorted({when for owner, _, when, _, _ in figures.entry if owner == pin}):
            out.open("internal_power")
            if when:
                out.attribute("when", when, quoted=True)
            for owner, edge, state, index, values in figures.entry:
                if owner == pin and state == when:
                    out.table(f"{'rise' if edge else 'fall'}_power", "energy_by_slew", index, None,
                              dict(zip(index, values)), time, load, energy)
            out.close()
        out.close()

    output = model.output
    out.open("pin", output)
    out.attribute("direction", "output", quoted=True)
    out.attribute("function", f"({expression(model.function)})", quoted=True)
    if model.three_state:
        out.attribute("three_state", f"({expression(model.three_state)})", quoted=True)
        out.attribute("capacitance", number(figures.capacitance[output] / load))
    # OpenSTA counts the output pin's own capacitance on its net, so the load index does too.
    own = figures.capacitance[output] if model.three_state else 0.0
    out.attribute("max_capacitance", number((slew_limited_load(figures, max(slews)) + own) / load))
    out.attribute("related_power_pin", power_pin, quoted=True)
    out.attribute("related_ground_pin", ground_pin, quoted=True)

    # energies of the output's edges, by related pin
    pairs = {}
    for arc, table in figures.timing:
        if arc.kind != "three_state_disable":
            pairs.setdefault(arc.related, {})[arc.edge] = table
    for related, tables in pairs.items():
        out.open("internal_power")
        out.attribute("related_pin", related, quoted=True)
        for edge in (1, 0):
            if edge in tables:
                table = tables[edge]
                out.table(f"{'rise' if edge else 'fall'}_power", "energy", table.slews, table.loads, table.energy,
                          time, load, energy, own)
        out.close()

    # timing groups, one a related pin and kind
    groups = {}
    for arc, table in figures.timing:
        groups.setdefault((arc.kind, arc.related), []).append((arc, table))
    for (kind, related), found in groups.items():
        out.open("timing")
        out.attribute("related_pin", related, quoted=True)
        out.attribute("timing_sense", found[0][0].sense)
        if kind != "combinational":
            out.attribute("timing_type", kind)
        for arc, table in sorted(found, key=lambda item: -item[0].edge):
            edge = "rise" if arc.edge else "fall"
            if kind == "three_state_disable":
                out.table(f"cell_{edge}", "delay_by_slew", table.slews, None,
                          {slew: table.delay[slew, table.loads[0]] for slew in table.slews}, time, load, time)
                out.table(f"{edge}_transition", "delay_by_slew", table.slews, None,
                          dict.fromkeys(table.slews, 0.0), time, load, time)
            else:
                out.table(f"cell_{edge}", "delay", table.slews, table.loads, table.delay, time, load, time, own)
                out.table(f"{edge}_transition", "delay", table.slews, table.loads, table.slew, time, load, time, own)
        out.close()
    out.close()
    out.close()
