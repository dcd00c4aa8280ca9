"""The sequencer's gate netlist from Yosys, written as a SPICE netlist of kit cells, or as ngspice's
XSPICE digital models with the kit cells' Liberty delays; and the clock generator with its stage-2
select delay chain as one XSPICE delay.

    python3 scripts/gate_netlist.py spice GATES.v KIT.spice OUT.spice
    python3 scripts/gate_netlist.py events GATES.v STDCELL_FOLDER OUT.spice
    python3 scripts/gate_netlist.py delay CLOCK_GENERATOR.spice STDCELL_FOLDER OUT.spice
"""

import re
import sys
from pathlib import Path

MODULE = "sequencer"
PORTS = ["P1", "RST_N", "COMP", "SEL", "PA_POL", "PB_POL", "Y"]
SUPPLIES = ["VDD", "VSS"]


def net_name(raw):
    name = raw.strip().lstrip("\\")
    if not re.fullmatch(r"[A-Za-z0-9_\[\].$]+", name):
        raise ValueError("unexpected net name " + raw)
    return re.sub(r"[\[\].$]", "_", name)


def read_gates(text):
    """[(cell, instance, {pin: net})] of the module, from Yosys's write_verilog -noattr -noexpr."""
    module = re.search(rf"module\s+{MODULE}\s*\(([^)]*)\);(.*?)endmodule", text, re.S)
    if not module:
        raise ValueError(f"no module {MODULE}")
    body = module.group(2)
    if re.search(r"\bassign\b", body) or "'b" in body:
        raise ValueError("gate netlist still has assigns or constants")
    instances = []
    for cell, instance, pins in re.findall(r"(\w+)\s+(\\?\S+)\s*\((.*?)\);", body, re.S):
        if cell in ("input", "output", "wire"):
            continue
        connected = {pin: net_name(net) for pin, net in re.findall(r"\.(\w+)\(([^)]*)\)", pins)}
        instances.append((cell, net_name(instance).strip("_"), connected))
    if not instances:
        raise ValueError("no cells in the gate netlist")
    return instances


def read_kit(path):
    """{cell: (ports, definition lines)} of the kit's SPICE library."""
    cells, current = {}, None
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                current = words[1]
                cells[current] = (words[2:], [])
            if current:
                cells[current][1].append(line.rstrip())
            if words and words[0].lower() == ".ends":
                current = None
    return cells


def kit_spice(instances, kit):
    """The module as kit-cell instances, followed by the kit cells it uses."""
    lines, used, unconnected = [], [], 0
    for cell, instance, connected in instances:
        if cell not in kit:
            raise ValueError("cell not in the kit netlist: " + cell)
        ports = kit[cell][0]
        stray = set(connected) - set(ports)
        if stray:
            raise ValueError(f"{cell} has no pins {sorted(stray)}")
        nodes = []
        for port in ports:
            if port in SUPPLIES:
                nodes.append(port)
            elif port in connected:
                nodes.append(connected[port])
            else:
                unconnected += 1
                nodes.append(f"open_{unconnected}")
        lines.append(f"X{instance} {' '.join(nodes)} {cell}")
        if cell not in used:
            used.append(cell)
    text = [f".subckt {MODULE} {' '.join(PORTS + SUPPLIES)}", *lines, f".ends {MODULE}", "",
            "* Kit cells, copied from sg13g2_stdcell.spice because a netlist cell is included as it is"]
    for cell in sorted(used):
        text.extend(kit[cell][1])
    return "\n".join(text) + "\n"


# Event-driven view for the whole-circuit benches

# Liberty corner of each supply, by the digital supply that the bench gives as the parameter vddd
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
CORNER_CHOICE = "vddd < 1.14 ? {slow} : vddd > 1.26 ? {fast} : {typ}"

# input slew of every arc, and wire load on every net, both estimates in ns and pF
SLEW = 0.08
WIRE = 0.005

# XSPICE model and (inputs, output) of each kit cell that synthesis may use; a leading ~ inverts
EVENT_CELLS = {
    "sg13g2_inv_1": ("d_inverter", ["A"], "Y"),
    "sg13g2_buf_1": ("d_buffer", ["A"], "X"),
    "sg13g2_and2_1": ("d_and", ["A", "B"], "X"),
    "sg13g2_xor2_1": ("d_xor", ["A", "B"], "X"),
    "sg13g2_xnor2_1": ("d_xnor", ["A", "B"], "Y"),
    "sg13g2_nor2b_1": ("d_nor", ["A", "~B_N"], "Y"),
    "sg13g2_dfrbpq_1": ("d_dff", ["D", "CLK", "~RESET_B"], "Q"),
    "sg13g2_tiehi": ("d_pullup", [], "L_HI"),
}
INPUTS = ["P1", "RST_N", "COMP"]
OUTPUTS = ["SEL", "PA_POL", "PB_POL", "Y"]


def braced(text, start):
    """Text from start up to the brace that closes the first one opened there."""
    depth, index = 0, text.index("{", start)
    for position in range(index, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[index + 1:position]
    raise ValueError("unbalanced braces in Liberty")


def numbers(text):
    return [float(value) for value in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", text)]


class Liberty:
    """Input capacitances and NLDM delay and transition tables of the cells named, from one Liberty file."""

    def __init__(self, path, cells):
        text = Path(path).read_text()
        self.slew_fraction = {}
        for edge in ("rise", "fall"):
            lower = float(re.search(rf"slew_lower_threshold_pct_{edge}\s*:\s*([\d.]+)", text).group(1))
            upper = float(re.search(rf"slew_upper_threshold_pct_{edge}\s*:\s*([\d.]+)", text).group(1))
            self.slew_fraction[edge] = (upper - lower) / 100
        self.capacitance, self.arcs = {}, {}
        for cell in cells:
            found = re.search(rf"\bcell\s*\(\s*\"?{cell}\"?\s*\)", text)
            if not found:
                raise ValueError(f"{cell} is not in {path}")
            self._read_cell(cell, braced(text, found.end()))

    def _read_cell(self, cell, body):
        for found in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)", body):
            pin, block = found.group(1), braced(body, found.end())
            direction = re.search(r"direction\s*:\s*\"?(\w+)", block).group(1)
            if direction == "input":
                self.capacitance[cell, pin] = float(re.search(r"(?<!_)capacitance\s*:\s*([\d.eE+-]+)", block).group(1))
                continue
            for timing in re.finditer(r"\btiming\s*\(\s*\)", block):
                arc = braced(block, timing.end())
                related = re.search(r"related_pin\s*:\s*\"(\w+)\"", arc).group(1)
                kind = re.search(r"timing_type\s*:\s*(\w+)", arc)
                tables = {}
                for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    entry = re.search(rf"\b{table}\s*\(\s*\w*\s*\)", arc)
                    if entry:
                        tables[table] = self._table(braced(arc, entry.end()))
                self.arcs.setdefault((cell, pin), []).append((related, kind.group(1) if kind else "combinational", tables))

    @staticmethod
    def _table(block):
        slews = numbers(re.search(r"index_1\s*\(([^)]*)\)", block).group(1))
        loads = numbers(re.search(r"index_2\s*\(([^)]*)\)", block).group(1))
        values = numbers(re.search(r"values\s*\((.*?)\)\s*;", block, re.S).group(1))
        if len(values) != len(slews) * len(loads):
            raise ValueError("a Liberty table has the wrong number of values")
        return slews, loads, [values[row * len(loads):(row + 1) * len(loads)] for row in range(len(slews))]

    def look_up(self, cell, pin, table, load, related=None):
        """Largest value of table over the arcs into pin (from related, if given) at SLEW and load."""
        found = []
        for source, _, tables in self.arcs.get((cell, pin), []):
            if (related and source != related) or table not in tables:
                continue
            found.append(interpolate(*tables[table], SLEW, load))
        if not found:
            raise ValueError(f"no {table} arc into {cell}/{pin}")
        return max(found)


def interpolate(slews, loads, values, slew, load):
    """Bilinear interpolation in an NLDM table, extrapolating linearly past its edges."""
    def bracket(axis, value):
        index = max(0, min(len(axis) - 2, sum(1 for point in axis if point <= value) - 1))
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])
    row, across = bracket(slews, slew)
    column, down = bracket(loads, load)
    low = values[row][column] + (values[row][column + 1] - values[row][column]) * down
    high = values[row + 1][column] + (values[row + 1][column + 1] - values[row + 1][column]) * down
    return low + (high - low) * across


def output_fanout(kit, clock_generator):
    """(cell, pin, net) of every kit-cell pin in the clock generator on one of the sequencer's outputs."""
    fanout = []
    for line in Path(clock_generator).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or words[-1] not in kit:
            continue
        fanout += [(words[-1], port, net) for port, net in zip(kit[words[-1]][0], words[1:-1]) if net in OUTPUTS]
    return fanout


def fanout_loads(instances, liberty, fanout):
    """Load in pF on every net: the pins it drives in the sequencer and, for an output, in the clock generator."""
    loads = {}
    pins = [(cell, pin.lstrip("~"), connected[pin.lstrip("~")]) for cell, _, connected in instances
            for pin in EVENT_CELLS[cell][1]]
    for cell, pin, net in pins + fanout:
        loads[net] = loads.get(net, WIRE) + liberty.capacitance[cell, pin]
    return loads


def per_corner(values, scale=1e-9):
    """An ngspice expression that picks one corner's value by vddd."""
    return "{" + CORNER_CHOICE.format(**{corner: f"{value * scale:.4e}" for corner, value in values.items()}) + "}"


def event_spice(instances, kit, liberty_folder, clock_generator):
    """The module as XSPICE digital models with bridges at its ports, delays from the Liberty corner of vddd."""
    unknown = sorted({cell for cell, _, _ in instances if cell not in EVENT_CELLS})
    if unknown:
        raise ValueError("no event model for " + ", ".join(unknown))
    fanout = output_fanout(kit, clock_generator)
    cells = sorted({cell for cell, _, _ in instances} | {cell for cell, _, _ in fanout})
    libraries = {corner: Liberty(Path(liberty_folder) / "lib" / name, cells) for corner, name in LIBERTY.items()}
    loads = {corner: fanout_loads(instances, library, fanout) for corner, library in libraries.items()}
    drivers = {connected[EVENT_CELLS[cell][2]]: (cell, EVENT_CELLS[cell][2]) for cell, _, connected in instances}
    missing = [port for port in OUTPUTS if port not in drivers]
    if missing:
        raise ValueError("no cell drives " + ", ".join(missing))

    def value(cell, pin, table, net, **which):
        return {corner: libraries[corner].look_up(cell, pin, table, loads[corner].get(net, WIRE), **which)
                for corner in LIBERTY}

    def ramp(cell, pin, edge, net):
        """0 to 100% time of the output edge, from Liberty's transition between its thresholds."""
        transition = value(cell, pin, f"{edge}_transition", net)
        return {corner: transition[corner] / libraries[corner].slew_fraction[edge] for corner in LIBERTY}

    # Each flip-flop starts from a parameter, so that a run in segments can carry its state over.
    # A state on no port is also bridged to an analog node, NET_level, where the run can read it.
    flops = [connected[EVENT_CELLS[cell][2]] for cell, _, connected in instances if EVENT_CELLS[cell][0] == "d_dff"]
    states = " ".join(f"state_{net.lower()}=0" for net in flops)
    lines = [f".subckt {MODULE}_events {' '.join(PORTS + SUPPLIES)} {states}",
             f"ain [{' '.join(INPUTS)}] [{' '.join(port.lower() + '_d' for port in INPUTS)}] input_bridge",
             ".model input_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)"]
    hidden = [net for net in flops if net not in PORTS]
    if hidden:
        lines.append(f"alevel [{' '.join(hidden)}] [{' '.join(net.lower() + '_level' for net in hidden)}] level_bridge")
        lines.append(".model level_bridge dac_bridge(out_low=0 out_high={vddd} t_rise=10p t_fall=10p)")
    digital = {port: port.lower() + "_d" for port in INPUTS + OUTPUTS}
    for cell, instance, connected in instances:
        model, pins, output = EVENT_CELLS[cell]
        out = digital.get(connected[output], connected[output])
        ports = [("~" if pin.startswith("~") else "") + digital.get(connected[pin.lstrip("~")], connected[pin.lstrip("~")])
                 for pin in pins]
        # an output port's edge is half its ramp late at mid-swing, so its event comes that much early
        early = {edge: ramp(cell, output, edge, connected[output]) if connected[output] in OUTPUTS else dict.fromkeys(LIBERTY, 0.0)
                 for edge in ("rise", "fall")}
        if model == "d_pullup":
            lines.append(f"a{instance} {out} cell{instance}")
            lines.append(f".model cell{instance} d_pullup(load=0)")
            continue
        if model == "d_dff":
            data, clock, reset = ports
            rise = value(cell, output, "cell_rise", connected[output], related="CLK")
            fall = value(cell, output, "cell_fall", connected[output], related="CLK")
            clear = value(cell, output, "cell_fall", connected[output], related="RESET_B")
            lines.append(f"a{instance} {data} {clock} null {reset} {out} null cell{instance}")
            lines.append(f".model cell{instance} d_dff(ic={{state_{connected[output].lower()}}} clk_delay=1p set_delay=1p "
                         f"reset_delay={per_corner({c: max(1e-3, clear[c] - fall[c]) for c in LIBERTY})} "
                         f"rise_delay={per_corner({c: max(1e-3, rise[c] - early['rise'][c] / 2) for c in LIBERTY})} "
                         f"fall_delay={per_corner({c: max(1e-3, fall[c] - early['fall'][c] / 2) for c in LIBERTY})})")
            continue
        rise = value(cell, output, "cell_rise", connected[output])
        fall = value(cell, output, "cell_fall", connected[output])
        inputs = ports[0] if len(ports) == 1 else f"[{' '.join(ports)}]"
        lines.append(f"a{instance} {inputs} {out} cell{instance}")
        lines.append(f".model cell{instance} {model}("
                     f"rise_delay={per_corner({c: max(1e-3, rise[c] - early['rise'][c] / 2) for c in LIBERTY})} "
                     f"fall_delay={per_corner({c: max(1e-3, fall[c] - early['fall'][c] / 2) for c in LIBERTY})})")
    for port in OUTPUTS:
        cell, pin = drivers[port]
        rise, fall = ramp(cell, pin, "rise", port), ramp(cell, pin, "fall", port)
        lines.append(f"a{port.lower()}_out [{digital[port]}] [{port}] {port.lower()}_bridge")
        lines.append(f".model {port.lower()}_bridge dac_bridge(out_low=0 out_high={{vddd}} "
                     f"t_rise={per_corner(rise)} t_fall={per_corner(fall)})")
    lines.append(f".ends {MODULE}_events")
    return "\n".join(lines) + "\n"


DELAY_CELL = "sg13g2_dlygate4sd3_1"


def delay_chain_events(text, kit, liberty_folder):
    """clock_generator_events: the clock generator with its chain of delay cells from SEL, but the last,
    as one XSPICE delay between bridges, its delay the sum of each cell's Liberty delay at its load.

    The last cell stays a kit cell, so the select logic after it sees a real edge.
    """
    begin = re.search(r"^\.subckt\s+clock_generator\s", text, re.M | re.I)
    if not begin:
        raise ValueError("no subcircuit clock_generator")
    end = re.search(r"^\.ends\b.*$", text[begin.start():], re.M | re.I)
    body = text[begin.start():begin.start() + end.start()].splitlines()
    ports = kit[DELAY_CELL][0]
    chain, net = [], "SEL"
    while True:
        found = [index for index, line in enumerate(body) if line.split()[-1:] == [DELAY_CELL]
                 and dict(zip(ports, line.split()[1:-1]))["A"] == net]
        if len(found) != 1:
            break
        chain.append(found[0])
        net = dict(zip(ports, body[found[0]].split()[1:-1]))["X"]
    if len(chain) < 2:
        raise ValueError(f"no chain of {DELAY_CELL} from SEL in clock_generator")
    replaced = chain[:-1]
    last = dict(zip(ports, body[replaced[-1]].split()[1:-1]))["X"]
    libraries = {corner: Liberty(Path(liberty_folder) / "lib" / name, [DELAY_CELL]) for corner, name in LIBERTY.items()}
    load = {corner: library.capacitance[DELAY_CELL, "A"] + WIRE for corner, library in libraries.items()}
    total = {edge: {corner: len(replaced) * libraries[corner].look_up(DELAY_CELL, "X", f"cell_{edge}", load[corner])
                    for corner in LIBERTY} for edge in ("rise", "fall")}
    ramp = {edge: {corner: libraries[corner].look_up(DELAY_CELL, "X", f"{edge}_transition", load[corner])
                   / libraries[corner].slew_fraction[edge] for corner in LIBERTY} for edge in ("rise", "fall")}
    events = [
        f"* {len(replaced)} of the {len(chain)} stage-2 delay cells as one delay with their Liberty delays at the corner of vddd",
        "asel_delay_in [SEL] [sel_delay_d] sel_delay_in",
        ".model sel_delay_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)",
        "asel_delay sel_delay_d sel_delay_q sel_delay",
        f".model sel_delay d_buffer(rise_delay={per_corner({c: total['rise'][c] - ramp['rise'][c] / 2 for c in LIBERTY})} "
        f"fall_delay={per_corner({c: total['fall'][c] - ramp['fall'][c] / 2 for c in LIBERTY})})",
        f"asel_delay_out [sel_delay_q] [{last}] sel_delay_out",
        f".model sel_delay_out dac_bridge(out_low=0 out_high={{vddd}} t_rise={per_corner(ramp['rise'])} "
        f"t_fall={per_corner(ramp['fall'])})"]
    lines = []
    for index, line in enumerate(body):
        if index == replaced[0]:
            lines.extend(events)
        if index in replaced:
            continue
        lines.append(re.sub(r"^(\.subckt\s+)clock_generator\b", r"\1clock_generator_events", line, flags=re.I))
    used = sorted({line.split()[-1] for line in lines if line[:1].upper() == "X" and line.split()[-1] in kit})
    text = ["\n".join(lines), ".ends clock_generator_events", "",
            "* Kit cells, copied from sg13g2_stdcell.spice because a netlist cell is included as it is"]
    for cell in used:
        text.extend(kit[cell][1])
    return "\n".join(text) + "\n"


def main():
    if len(sys.argv) != 5 or sys.argv[1] not in ("spice", "events", "delay"):
        sys.exit(__doc__)
    source, library, out = sys.argv[2:5]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    if sys.argv[1] == "spice":
        instances = read_gates(open(source).read())
        text = kit_spice(instances, read_kit(library))
        title = f"* {MODULE}, generated by scripts/synth_sequencer.sh from rtl/{MODULE}.sv; do not edit"
        done = f"{len(instances)} cells written to {out}"
    elif sys.argv[1] == "events":
        instances = read_gates(open(source).read())
        root = Path(__file__).resolve().parents[1]
        kit = read_kit(Path(library) / "spice" / "sg13g2_stdcell.spice")
        text = event_spice(instances, kit, library, root / "spice" / "clock_generator.spice")
        title = f"* {MODULE} as XSPICE digital models, generated by scripts/gate_netlist.py from {source}; do not edit"
        done = f"{len(instances)} cells written as events to {out}"
    else:
        kit = read_kit(Path(library) / "spice" / "sg13g2_stdcell.spice")
        text = delay_chain_events(Path(source).read_text(), kit, library)
        title = f"* clock_generator with an XSPICE delay, generated by scripts/gate_netlist.py from {source}; do not edit"
        done = f"stage-2 delay chain written as events to {out}"
    with open(out, "w") as stream:
        stream.write(title + "\n")
        stream.write(text)
    print(done)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"gate_netlist: {error}")
