#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = KIT / "lib/sky130_fd_sc_hd__ff_100C_1v95.lib"
CELL_NETLIST = KIT / "spice/sky130_fd_sc_hd.spice"
MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
MODEL_SECTION = "ff"
VDD = 1.98
TEMP = 85

CLOCK_PORT = "clk"
POWER_DOWN_PORT = "pd"
RESET_PORT = "por_n"
WORD_PORT = "word"
COLUMNS = 16

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
NETLIST_NAME = "6_final.v"
PLACEMENT_NAME = "6_final.def"

# reset sequence and hold, in ns
RAMP = 100
RESET_RELEASE = 300
CLOCK_START = 400
CLOCK_PERIOD = 50
CLOCK_CYCLES = 4
EDGE = 0.5
MAX_STEP = 20
WRITE_START = 800
WRITE_LENGTH = 20
WINDOWS = ((2000, 3000), (3000, 4000))
SETTLED = 0.01
RAIL_MARGIN = 0.1
NGSPICE_SECONDS = 1800
CORES = 2


class LeakageError(Exception):
    pass


# verilog netlist

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    module: str
    ports: dict = field(default_factory=dict)
    nets: set = field(default_factory=set)
    instances: list = field(default_factory=list)
    aliases: list = field(default_factory=list)

    def counts(self):
        return Counter(instance.cell for instance in self.instances)


VERILOG_TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>1'[bB][01])
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<mark>[()\[\]:;,.=])
""", re.VERBOSE)


def verilog_tokens(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = VERILOG_TOKEN.match(text, position)
        if not match:
            raise LeakageError(f"netlist line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            kind, value = "name", value[1:]
        if kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class VerilogReader:
    def __init__(self, text):
        self.tokens = verilog_tokens(text)
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return (None, None, self.tokens[-1][2] if self.tokens else 1)
        return self.tokens[self.index]

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] is None or (kind and token[0] != kind) or (value and token[1] != value):
            expected = value or kind or "more text"
            raise LeakageError(f"netlist line {token[2]}: expected {expected}, found {token[1]!r}")
        self.index += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "mark":
            self.index += 1
            return True
        return False

    def range(self):
        if not self.accept("["):
            return None
        high = int(self.take("number")[1])
        self.take("mark", ":")
        low = int(self.take("number")[1])
        self.take("mark", "]")
        return high, low

    def names(self):
        names = [self.take("name")[1]]
        while self.accept(","):
            names.append(self.take("name")[1])
        self.take("mark", ";")
        return names

    def reference(self, netlist, buses):
        kind, value, line = self.peek()
        if kind == "constant":
            self.index += 1
            return "1" if value.endswith("1") else "0"
        name = self.take("name")[1]
        if self.accept("["):
            bit = int(self.take("number")[1])
            self.take("mark", "]")
            if name not in buses:
                raise LeakageError(f"netlist line {line}: {name} is not a bus")
            high, low = buses[name]
            if not min(high, low) <= bit <= max(high, low):
                raise LeakageError(f"netlist line {line}: {name}[{bit}] is out of range")
            name = f"{name}[{bit}]"
        elif name in buses:
            raise LeakageError(f"netlist line {line}: the whole bus {name} on one pin")
        if name not in netlist.nets:
            raise LeakageError(f"netlist line {line}: {name} is not declared")
        return name

    def read(self):
        self.take("name", "module")
        netlist = Netlist(self.take("name")[1])
        if self.accept("("):
            while not self.accept(")"):
                self.take("name")
                self.accept(",")
        self.take("mark", ";")
        buses = {}
        while True:
            kind, word, line = self.take("name")
            if word == "endmodule":
                break
            if word in ("input", "output", "inout", "wire"):
                bits = self.range()
                for name in self.names():
                    if bits:
                        buses[name] = bits
                        high, low = bits
                        step = 1 if high >= low else -1
                        members = [f"{name}[{bit}]" for bit in range(low, high + step, step)]
                    else:
                        members = [name]
                    netlist.nets.update(members)
                    if word != "wire":
                        netlist.ports[name] = (word, members)
            elif word == "assign":
                left = self.reference(netlist, buses)
                self.take("mark", "=")
                right = self.reference(netlist, buses)
                self.take("mark", ";")
                netlist.aliases.append((left, right))
            else:
                instance = Instance(self.take("name")[1], word, {})
                self.take("mark", "(")
                while not self.accept(")"):
                    self.take("mark", ".")
                    pin = self.take("name")[1]
                    self.take("mark", "(")
                    net = None if self.peek()[1] == ")" else self.reference(netlist, buses)
                    self.take("mark", ")")
                    if pin in instance.pins:
                        raise LeakageError(f"netlist line {line}: pin {pin} of {instance.name} given twice")
                    instance.pins[pin] = net
                    if not self.accept(","):
                        self.take("mark", ")")
                        break
                self.take("mark", ";")
                netlist.instances.append(instance)
        if self.peek()[0] is not None:
            raise LeakageError(f"netlist line {self.peek()[2]}: text after endmodule")
        if not netlist.instances:
            raise LeakageError("the netlist has no instances")
        return netlist


def parse_verilog(text):
    return VerilogReader(text).read()


def def_name(text):
    return re.sub(r"\\(.)", r"\1", text)


def parse_def_components(text):
    match = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.S | re.M)
    if not match:
        raise LeakageError("the placement has no COMPONENTS section")
    components = {}
    for entry in match.group(2).split(";"):
        if not entry.strip():
            continue
        words = entry.split()
        if words[0] != "-" or len(words) < 3:
            raise LeakageError(f"unreadable component: {entry.strip()[:60]!r}")
        components[def_name(words[1])] = words[2]
    if len(components) != int(match.group(1)):
        raise LeakageError(f"the placement declares {match.group(1)} components and lists {len(components)}")
    return components


def physical_cells(netlist, components):
    """Instances that the placement holds and the netlist leaves out (fill, tap, decap)."""
    extra = dict(components)
    for instance in netlist.instances:
        placed = extra.pop(instance.name, None)
        if placed is None:
            raise LeakageError(f"{instance.name} is in the netlist but not in the placement")
        if placed != instance.cell:
            raise LeakageError(f"{instance.name} is {instance.cell} in the netlist and {placed} in the placement")
    return [Instance(name, cell, {}) for name, cell in sorted(extra.items())]


# liberty

@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def named(self, kind):
        return [group for group in self.groups if group.kind == kind]


LIBERTY_TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def liberty_tokens(text):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            raise LeakageError(f"Liberty line {line}: cannot read {text[position:position + 20]!r}")
        value = match.group(0)
        if not (value.isspace() or value.startswith("/*") or value == "\\\n"):
            tokens.append((value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


def parse_liberty(text):
    tokens = liberty_tokens(text)
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(tokens):
            raise LeakageError("Liberty ends inside a group")
        value, line = tokens[index]
        if expected and value != expected:
            raise LeakageError(f"Liberty line {line}: expected {expected!r}, found {value!r}")
        index += 1
        return value, line

    def word(value):
        return value[1:-1] if value.startswith('"') else value

    def body(group):
        while True:
            name, line = take()
            if name == "}":
                return
            if name in "(){}:;,":
                raise LeakageError(f"Liberty line {line}: unexpected {name!r}")
            mark, _ = take()
            if mark == ":":
                value, _ = take()
                take(";")
                group.attributes.setdefault(name, []).append(word(value))
            elif mark == "(":
                arguments = []
                while True:
                    value, line = take()
                    if value == ")":
                        break
                    if value != ",":
                        arguments.append(word(value))
                after, line = take()
                if after == "{":
                    child = Group(name, arguments)
                    body(child)
                    group.groups.append(child)
                elif after == ";":
                    group.attributes.setdefault(name, []).append(arguments)
                else:
                    raise LeakageError(f"Liberty line {line}: expected '{{' or ';', found {after!r}")
            else:
                raise LeakageError(f"Liberty line {line}: expected ':' or '(' after {name}")

    kind, _ = take()
    take("(")
    name, _ = take()
    take(")")
    take("{")
    library = Group(kind, [word(name)])
    body(library)
    if kind != "library":
        raise LeakageError(f"the Liberty holds a {kind}, not a library")
    if index != len(tokens):
        raise LeakageError(f"Liberty line {tokens[index][1]}: text after the library")
    return library


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LeakageError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise LeakageError(f"{what} is not finite: {text!r}")
    return value


def single(group, name, what):
    values = group.attributes.get(name)
    if not values or len(values) != 1:
        raise LeakageError(f"{what} has no single {name}")
    return values[0]


def power_unit_w(text):
    match = re.fullmatch(r"(1|10|100)([munpf]?)W", text.strip())
    if not match:
        raise LeakageError(f"unknown leakage_power_unit {text!r}")
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2)]
    return int(match.group(1)) * scale


@dataclass
class LibertyCell:
    leakage: float
    storage: bool
    pins: dict


@dataclass
class Library:
    name: str
    power_unit_w: float
    voltage: float
    cells: dict


def read_library(text):
    library = parse_liberty(text)
    unit = power_unit_w(single(library, "leakage_power_unit", "the library"))
    voltage = number(single(library, "nom_voltage", "the library"), "nom_voltage")
    if voltage <= 0:
        raise LeakageError(f"nom_voltage {voltage} is not positive")
    cells = {}
    for cell in library.named("cell"):
        name = cell.arguments[0]
        # cell_leakage_power, the cell's state-independent figure, is taken
        # where given, and the mean of its leakage_power entries otherwise
        if "cell_leakage_power" in cell.attributes:
            leakage = number(single(cell, "cell_leakage_power", name), f"{name} cell_leakage_power")
        else:
            entries = [number(single(group, "value", f"{name} leakage_power"), f"{name} leakage_power")
                       for group in cell.named("leakage_power")]
            if not entries:
                raise LeakageError(f"{name} has no leakage in the Liberty")
            leakage = sum(entries) / len(entries)
        pins = {}
        for pin in cell.named("pin"):
            direction = single(pin, "direction", f"{name}/{pin.arguments[0]}")
            function = pin.attributes.get("function", [None])[0]
            pins[pin.arguments[0]] = (direction, function)
        cells[name] = LibertyCell(leakage, bool(cell.named("ff")), pins)
    return Library(library.arguments[0], unit, voltage, cells)


def liberty_leakage_ua(counts, library, cells):
    # The sum is divided by the library's nom_voltage, not by the simulated
    # supply. Fill and tap cells are in no Liberty and count only because their
    # kit subcircuits hold no device.
    total = 0.0
    for name, count in counts.items():
        if name in library.cells:
            total += count * library.cells[name].leakage
        elif name in cells and not cells[name].devices:
            continue
        else:
            raise LeakageError(f"{name} is not in the Liberty {library.name}")
    return total * library.power_unit_w / library.voltage * 1e6


# cell netlists

@dataclass
class Subcircuit:
    ports: list
    devices: list


def parse_spice_cells(text):
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise LeakageError(f"cell netlist line {line_number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((line_number, raw))
    cells = {}
    current = None
    for line_number, raw in lines:
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise LeakageError(f"cell netlist line {line_number}: unexpected .subckt")
            current = words[1]
            cells[current] = Subcircuit(words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise LeakageError(f"cell netlist line {line_number}: .ends outside a subcircuit")
            current = None
        elif keyword == ".end" and current is None:
            continue
        elif current is not None and keyword[0] in "xmrcd":
            cells[current].devices.append(words)
        else:
            raise LeakageError(f"cell netlist line {line_number}: cannot read {raw.strip()[:60]!r}")
    if current is not None:
        raise LeakageError(f"the cell netlist ends inside {current}")
    return cells


def output_stage_gate(subcircuit, pin):
    """The node whose inverter drives an output pin."""
    gates = set()
    kinds = set()
    for words in subcircuit.devices:
        if len(words) < 6 or "fet" not in words[5]:
            continue
        drain, gate, source = words[1], words[2], words[3]
        for end, other in ((drain, source), (source, drain)):
            if end == pin and other in SUPPLY_PINS:
                gates.add(gate)
                kinds.add(SUPPLY_PINS[other])
    if len(gates) != 1 or kinds != {"vdd", "0"}:
        raise LeakageError(f"output {pin} is not driven by one inverter")
    return gates.pop()


# deck

@dataclass
class Design:
    netlist: Netlist
    physical: list
    library: Library
    cells: dict

    @property
    def instances(self):
        return self.netlist.instances + self.physical


def resolve(netlist):
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for left, right in netlist.aliases:
        a, b = find(left), find(right)
        if a in ("0", "1") and b in ("0", "1") and a != b:
            raise LeakageError(f"{left} is tied both high and low")
        if a in ("0", "1"):
            parent[b] = a
        else:
            parent[a] = b
    return find


class Deck:
    def __init__(self, design):
        self.design = design
        self.find = resolve(design.netlist)
        self.nodes = {"0": "0", "1": "vdd"}
        for direction, members in design.netlist.ports.values():
            for member in members:
                self.node(member)
        self.lines = []
        self.flops = []
        self.spares = 0
        for index, instance in enumerate(design.instances):
            self.place(f"x{index}", instance)

    def node(self, net):
        net = self.find(net)
        if net not in self.nodes:
            self.nodes[net] = f"n{len(self.nodes)}"
        return self.nodes[net]

    def place(self, label, instance):
        subcircuit = self.design.cells.get(instance.cell)
        if subcircuit is None:
            raise LeakageError(f"{instance.cell} is not in the kit's cell netlist")
        liberty = self.design.library.cells.get(instance.cell)
        unknown = set(instance.pins) - set(subcircuit.ports)
        if unknown:
            raise LeakageError(f"{instance.name} names pins {sorted(unknown)} that {instance.cell} lacks")
        nodes = []
        for port in subcircuit.ports:
            if port in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[port])
            elif instance.pins.get(port) is not None:
                nodes.append(self.node(instance.pins[port]))
            elif liberty is None or liberty.pins.get(port, ("input",))[0] != "output":
                raise LeakageError(f"input {port} of {instance.name} is left open")
            else:
                self.spares += 1
                nodes.append(f"open{self.spares}")
        self.lines.append(f"{label} {' '.join(nodes)} {instance.cell}")
        if liberty is not None and liberty.storage:
            for pin, (direction, function) in liberty.pins.items():
                if direction != "output":
                    continue
                function = (function or "").replace(" ", "").strip("()")
                if function not in ("IQ", "IQ_N"):
                    raise LeakageError(f"output {pin} of {instance.cell} is not its stored state")
                gate = output_stage_gate(subcircuit, pin)
                output = nodes[subcircuit.ports.index(pin)]
                inner = (nodes[subcircuit.ports.index(gate)] if gate in subcircuit.ports
                         else f"{label}.{gate}")
                self.flops.append((instance, pin, function, output, inner))

    def port_bits(self, name, direction):
        if name not in self.design.netlist.ports:
            raise LeakageError(f"the netlist has no port {name}")
        found, members = self.design.netlist.ports[name]
        if found != direction:
            raise LeakageError(f"port {name} is an {found}, not an {direction}")
        return members

    def driver(self, net):
        node = self.node(net)
        for instance in self.design.netlist.instances:
            liberty = self.design.library.cells.get(instance.cell)
            for pin, connected in instance.pins.items():
                if connected is None or self.node(connected) != node or liberty is None:
                    continue
                direction, function = liberty.pins.get(pin, (None, None))
                if direction == "output":
                    return instance, pin, liberty, function
        raise LeakageError(f"nothing drives {net}")

    def word_flops(self):
        """The flop output behind each WORD bit, through buffers and inverters."""
        flops = {(flop[0].name, flop[1]): flop for flop in self.flops}
        found = []
        for bit, member in enumerate(self.port_bits(WORD_PORT, "output")):
            net, inverted = member, False
            for _ in range(len(self.design.netlist.instances)):
                instance, pin, liberty, function = self.driver(net)
                if liberty.storage:
                    found.append(((instance.name, pin), inverted, bit))
                    break
                inputs = [name for name, (direction, _) in liberty.pins.items() if direction == "input"]
                expression = (function or "").replace(" ", "").strip("()")
                if len(inputs) != 1 or expression not in (inputs[0], "!" + inputs[0], inputs[0] + "'"):
                    raise LeakageError(f"{member} passes through {instance.cell}, which is no buffer")
                if expression != inputs[0]:
                    inverted = not inverted
                net = instance.pins.get(inputs[0])
                if net is None:
                    raise LeakageError(f"{instance.name} has no input net")
            else:
                raise LeakageError(f"{member} is driven in a loop")
        return [(flops[key], inverted, bit) for key, inverted, bit in found]

    def writes(self, pattern):
        """Switches that force each WORD flop's output stage to a bit of the pattern."""
        forced = {}
        for (instance, pin, function, output, inner), inverted, bit in self.word_flops():
            value = pattern(bit) ^ inverted
            forced[inner] = "0" if value else "vdd"
        return forced

    def text(self, title, writes):
        inputs = {name: members for name, (direction, members) in self.design.netlist.ports.items()
                  if direction == "input"}
        for name in (CLOCK_PORT, POWER_DOWN_PORT, RESET_PORT):
            if name not in inputs or len(inputs[name]) != 1:
                raise LeakageError(f"the netlist has no one-bit input {name}")
        outputs = [(f"q{index}", flop[3]) for index, flop in enumerate(self.flops)]
        outputs += [(f"w{bit}", self.node(member))
                    for bit, member in enumerate(self.port_bits(WORD_PORT, "output"))]
        end = WINDOWS[-1][1]
        clock = (f"pulse(0 {VDD} {CLOCK_START}n {EDGE}n {EDGE}n {CLOCK_PERIOD / 2 - EDGE}n "
                 f"{CLOCK_PERIOD}n {CLOCK_CYCLES})")
        lines = [
            title,
            f".lib {MODELS} {MODEL_SECTION}",
            f".include {CELL_NETLIST}",
            f".temp {TEMP}",
            # the default gmin of 1 pS on every junction adds about a tenth to
            # the leakage of the kit's cells, so it is made negligible
            ".option gmin=1e-15",
            # Sparse 1.3, the default, takes four times as long on this size
            ".option klu",
            "",
            "* supply ramp and reset, then the clock runs until the synchronised reset is released",
            f"vdd vdd 0 pwl(0 0 {RAMP}n {VDD})",
            f"vpd {self.node(POWER_DOWN_PORT)} 0 pwl(0 0 {RAMP}n {VDD})",
            f"vpor {self.node(RESET_PORT)} 0 pwl(0 0 {RESET_RELEASE}n 0 {RESET_RELEASE + 10}n {VDD})",
            f"vclk {self.node(CLOCK_PORT)} 0 {clock}",
        ]
        held = 0
        for name, members in sorted(inputs.items()):
            if name in (CLOCK_PORT, POWER_DOWN_PORT, RESET_PORT):
                continue
            for member in members:
                held += 1
                lines.append(f"vlow{held} {self.node(member)} 0 0")
        if writes:
            # each switch ends with its node at the rail it is tied to, so it
            # carries no current once open
            lines += [
                "",
                "* flop states written through their output stages",
                f"vwrite write 0 pwl(0 0 {WRITE_START}n 0 {WRITE_START + EDGE}n {VDD} "
                f"{WRITE_START + WRITE_LENGTH}n {VDD} {WRITE_START + WRITE_LENGTH + EDGE}n 0)",
                ".model write_switch sw vt={:g} vh=0.1 ron=100 roff=1e15".format(VDD / 2),
            ]
            for index, (node, rail) in enumerate(sorted(writes.items())):
                lines.append(f"swrite{index} {node} {rail} write 0 write_switch")
        lines += ["", "* logic"] + self.lines + [
            "",
            f".tran 1n {end}n 0 {MAX_STEP}n",
            ".control",
            "save vdd#branch " + " ".join(node for _, node in outputs),
            "run",
        ]
        for index, (start, stop) in enumerate(WINDOWS):
            lines.append(f"meas tran supply{index} avg vdd#branch from={start}n to={stop}n")
        for name, node in outputs:
            lines.append(f"meas tran {name} find v({node}) at={end}n")
        lines += [".endc", ".end", ""]
        return "\n".join(lines)


# simulation

def parse_measures(text, names):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            found[match.group(1)] = number(match.group(2), match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise LeakageError(f"ngspice gave no {', '.join(missing[:5])}")
    return found


def settled_current_ua(values):
    currents = [-values[f"supply{index}"] * 1e6 for index in range(len(WINDOWS))]
    last, before = currents[-1], currents[-2]
    if last <= 0:
        raise LeakageError(f"the supply current {last} uA is not positive")
    if abs(last - before) > SETTLED * last:
        raise LeakageError(f"the supply current has not settled: {before:.6g} uA then {last:.6g} uA")
    return last


def level(value, what):
    if value < RAIL_MARGIN * VDD:
        return 0
    if value > (1 - RAIL_MARGIN) * VDD:
        return 1
    raise LeakageError(f"{what} sits at {value:.3f} V, between the rails")


def checkerboard(bit):
    return (bit + bit // COLUMNS) % 2


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_SECONDS, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise LeakageError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise LeakageError(f"ngspice ran past {NGSPICE_SECONDS} s on {deck}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise LeakageError(f"ngspice failed on {deck}, see {log}")
    if re.search(r"transient op", output, re.I):
        raise LeakageError(f"the operating point of {deck} failed, see {log}")
    return output


def held_state(deck, values, label):
    states = {}
    for index, (instance, pin, function, _, _) in enumerate(deck.flops):
        state = level(values[f"q{index}"], f"{label}: {instance.name}/{pin}") ^ (function == "IQ_N")
        if states.setdefault(instance.name, state) != state:
            raise LeakageError(f"{label}: the outputs of {instance.name} disagree")
    return states


def check_word(deck, values, pattern, label):
    for bit in range(len(deck.port_bits(WORD_PORT, "output"))):
        if level(values[f"w{bit}"], f"{label}: {WORD_PORT}[{bit}]") != pattern(bit):
            raise LeakageError(f"{label}: {WORD_PORT}[{bit}] does not hold its bit")


def simulate(deck, folder):
    names = [f"supply{index}" for index in range(len(WINDOWS))]
    names += [f"q{index}" for index in range(len(deck.flops))]
    names += [f"w{bit}" for bit in range(len(deck.port_bits(WORD_PORT, "output")))]
    decks = {
        "zero": deck.text("logic leakage in power-down after reset", {}),
        "checkerboard": deck.text("logic leakage in power-down with WORD at a checkerboard",
                                  deck.writes(checkerboard)),
    }
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    with ThreadPoolExecutor(max_workers=CORES) as pool:
        outputs = {name: pool.submit(run_ngspice, folder, name, text) for name, text in decks.items()}
        values = {name: parse_measures(future.result(), names) for name, future in outputs.items()}

    # the written flops differ from the reset state, and every other flop holds the same value
    check_word(deck, values["zero"], lambda bit: 0, "zero")
    check_word(deck, values["checkerboard"], checkerboard, "checkerboard")
    reset = held_state(deck, values["zero"], "zero")
    written = held_state(deck, values["checkerboard"], "checkerboard")
    expected = dict(reset)
    for (instance, _, function, _, _), inverted, bit in deck.word_flops():
        expected[instance.name] = checkerboard(bit) ^ inverted ^ (function == "IQ_N")
    for name, state in expected.items():
        if written[name] != state:
            raise LeakageError(f"{name} holds {written[name]} in the checkerboard run, not {state}")
    return settled_current_ua(values["zero"]), settled_current_ua(values["checkerboard"])


# flow folder

def results_folder(flow_folder):
    folder = Path(flow_folder)
    if not folder.is_dir():
        raise LeakageError(f"no flow folder {folder}")
    found = sorted(path.parent for path in folder.glob(f"results/*/*/*/{NETLIST_NAME}"))
    if len(found) != 1:
        raise LeakageError(f"expected one routed {NETLIST_NAME} under {folder}/results, found {len(found)}")
    return found[0]


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise LeakageError(f"cannot read {path}: {error.strerror}") from None


def load_design(results, liberty=LIBERTY, cell_netlist=CELL_NETLIST):
    netlist = parse_verilog(read_text(Path(results) / NETLIST_NAME))
    physical = physical_cells(netlist, parse_def_components(read_text(Path(results) / PLACEMENT_NAME)))
    return Design(netlist, physical, read_library(read_text(liberty)), parse_spice_cells(read_text(cell_netlist)))


def spice_figures(zero, board):
    return {"leakage_spice_ua": max(zero, board), "leakage_spice_zero_ua": zero,
            "leakage_spice_checkerboard_ua": board}


def measure(flow_folder):
    """Both leakage figures of the routed logic in a flow folder, in uA."""
    started = time.monotonic()
    design = load_design(results_folder(flow_folder))
    counts = Counter(instance.cell for instance in design.instances)
    figures = {"leakage_liberty_ua": liberty_leakage_ua(counts, design.library, design.cells)}
    deck = Deck(design)
    zero, board = simulate(deck, Path(flow_folder) / "leakage")
    figures.update(spice_figures(zero, board))
    figures.update({
        "instances": len(design.instances),
        "logic_instances": len(design.netlist.instances),
        "flops": len({flop[0].name for flop in deck.flops}),
        "run_s": time.monotonic() - started,
    })
    return figures


FORMATS = {
    "leakage_spice_ua": "{:.4f}", "leakage_liberty_ua": "{:.4f}", "leakage_spice_zero_ua": "{:.4f}",
    "leakage_spice_checkerboard_ua": "{:.4f}", "instances": "{:d}", "logic_instances": "{:d}",
    "flops": "{:d}", "run_s": "{:.0f}",
}


def main():
    parser = argparse.ArgumentParser(
        description="Power-down leakage of the routed logic, from the kit's cell netlists in ngspice "
                    f"at {MODEL_SECTION}, {VDD} V, {TEMP} C and from the Liberty {LIBERTY.stem}.")
    parser.add_argument("folder", help="flow folder that make seq-flow leaves")
    arguments = parser.parse_args()
    try:
        figures = measure(arguments.folder)
    except (LeakageError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, form in FORMATS.items():
        print(f"{name} = {form.format(figures[name])}")
    print(f"note: leakage_spice_ua is simulated on {CELL_NETLIST.name} at {MODEL_SECTION}, {VDD} V, {TEMP} C, "
          f"leakage_liberty_ua is read from {LIBERTY.name}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
