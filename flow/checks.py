import json
import math
import re
import xml.etree.ElementTree as ElementTree

DESIGN = "trim_ctrl"
COPIES = 3

# Global and 800 um window density rules of the kit's DRC, which the chip's fill meets
DENSITY_RULES = frozenset(["AFil.g/g1", "AFil.g2/g3", "GFil.g",
                           "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
                           "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k"])


# READERS

def derate_pct(late, early):
    """Derate seen on one register-to-register path, from its arrivals with and without it.

    late and early are (derated, plain) arrival pairs of the slowest and fastest paths. The
    smaller of the two shares is returned, so a missing early or late derate reads 0.
    """
    shares = []
    for derated, plain in (late, early):
        if not (math.isfinite(derated) and math.isfinite(plain)) or plain <= 0 or derated <= 0:
            raise ValueError(f"arrival {derated} ns with the derate and {plain} ns without cannot be compared")
        shares.append(abs(derated / plain - 1) * 100)
    return round(min(shares), 3)


def module_bodies(netlist):
    """The body of each module of a Verilog netlist, by the module's name."""
    return dict(re.findall(r"^module\s+([^\s(]+)\s*\(.*?\);(.*?)^endmodule", netlist, re.MULTILINE | re.DOTALL))


def count_voters(netlist, top=DESIGN, voter="trim_voter"):
    """Voted bits and registers of the synthesised netlist, through its kept modules.

    A voter counts once for each output bit, and voters of one module that drive one net count once.
    """
    modules = module_bodies(netlist)
    if top not in modules:
        raise ValueError(f"no module {top} in the netlist")
    if voter not in modules:
        raise ValueError(f"no module {voter} in the netlist: the voters were flattened")

    output = re.search(r"^\s*output\s+(?:\[(\d+):(\d+)\]\s*)?y\s*;", modules[voter], re.MULTILINE)
    if output is None:
        raise ValueError(f"{voter} has no output y")
    width = abs(int(output[1]) - int(output[2])) + 1 if output[1] is not None else 1
    gates = re.findall(r"^\s*sg13g2_\w+\s+\S+\s*\(", modules[voter], re.MULTILINE)
    if len(gates) < width:
        raise ValueError(f"{voter} has {len(gates)} gates for {width} outputs")

    def count(name, depth=0):
        if depth > 8:
            raise ValueError(f"module {name} is nested too deep")
        body = modules[name]
        outputs = set()
        for connections in re.findall(rf"^\s*{re.escape(voter)}\s+\S+\s*\((.*?)\);", body,
                                      re.MULTILINE | re.DOTALL):
            net = re.search(r"\.y\s*\(\s*([^)]*?)\s*\)", connections)
            if net is None:
                raise ValueError(f"a {voter} instance has no output connected")
            outputs.add(net[1])
        bits = len(outputs) * width
        registers = len(re.findall(r"^\s*sg13g2_s?df\w*\s+\S+\s*\(", body, re.MULTILINE))
        for module, _ in re.findall(r"^\s*(\S+)\s+(\S+)\s*\(", body, re.MULTILINE):
            if module in modules and module != voter:
                sub_bits, sub_registers = count(module, depth + 1)
                bits += sub_bits
                registers += sub_registers
        return bits, registers

    return count(top)


# ROUTED NETLIST
# The routed netlist is flat, with the kept modules' instances named copy0/..., copy1/... and so on.

TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|(\\\S+)|([A-Za-z_][\w$]*)|(\d+'[bBdDhH][0-9a-fA-FxXzZ_]+|\d+)"
                   r"|([\[\]();,.:=])|(.)", re.DOTALL)
PASSING = re.compile(r"^sg13g2_(buf|inv|dlygate)")  # buffers and inverters
COPY = re.compile(r"^(copy\d+)/")
FILLER = re.compile(r"^sg13g2_(fill|decap)")
REGISTER = re.compile(r"^sg13g2_(s?df|dl[hl])")  # flip-flops and latches


def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        escaped, name, number, mark, other = match.groups()
        if other is not None:
            raise ValueError(f"unexpected '{other}' in the netlist")
        if escaped is not None:
            found.append(("name", escaped[1:]))
        elif name is not None:
            found.append(("name", name))
        elif number is not None:
            found.append(("number", number))
        elif mark is not None:
            found.append(("mark", mark))
    return found


class Netlist:
    """One flat module: its ports, its nets and its cell instances."""

    def __init__(self, text):
        self.ports = {}      # port name: (direction, bit names)
        self.nets = set()    # bit-level net names, ports included
        self.instances = []  # (cell, name, {pin: net or None})
        self.tokens = tokens(text)
        self.position = 0
        self.parse()

    def next(self):
        if self.position >= len(self.tokens):
            raise ValueError("the netlist ends early")
        self.position += 1
        return self.tokens[self.position - 1]

    def expect(self, value):
        kind, seen = self.next()
        if seen != value:
            raise ValueError(f"expected '{value}' in the netlist, found '{seen}'")

    def name(self):
        kind, value = self.next()
        if kind != "name":
            raise ValueError(f"expected a name in the netlist, found '{value}'")
        return value

    def range(self):
        if self.position >= len(self.tokens) or self.tokens[self.position] != ("mark", "["):
            return None
        self.next()
        high = self.next()
        self.expect(":")
        low = self.next()
        self.expect("]")
        if high[0] != "number" or low[0] != "number":
            raise ValueError(f"range [{high[1]}:{low[1]}] is not numeric")
        return int(high[1]), int(low[1])

    def declaration(self, kind):
        bounds = self.range()
        while True:
            name = self.name()
            if bounds is None:
                bits = [name]
            else:
                high, low = bounds
                step = 1 if high >= low else -1
                bits = [f"{name}[{index}]" for index in range(low, high + step, step)]
            if kind != "wire":
                self.ports[name] = (kind, bits)
            self.nets.update(bits)
            if self.next()[1] == ";":
                return

    def net(self):
        kind, value = self.next()
        if (kind, value) == ("mark", ")"):
            return None
        if kind == "number":
            self.expect(")")
            return None
        if kind != "name":
            raise ValueError(f"unexpected '{value}' on a pin")
        if self.position < len(self.tokens) and self.tokens[self.position] == ("mark", "["):
            self.next()
            kind, index = self.next()
            if kind != "number":
                raise ValueError(f"bit '{index}' of {value} is not a number")
            value = f"{value}[{index}]"
            self.expect("]")
        if value not in self.nets:
            raise ValueError(f"net {value} is not declared")
        self.expect(")")
        return value

    def parse(self):
        if self.name() != "module":
            raise ValueError("the netlist does not begin with a module")
        self.name()
        self.expect("(")
        while self.next()[1] != ")":
            pass
        self.expect(";")
        while True:
            word = self.name()
            if word == "endmodule":
                break
            if word in ("input", "output", "inout", "wire"):
                self.declaration(word)
                continue
            if word == "assign":
                raise ValueError("assignments in the routed netlist are not traced")
            instance = self.name()
            self.expect("(")
            pins = {}
            while True:
                kind, value = self.next()
                if value == ")":
                    break
                if value == ",":
                    continue
                if value != ".":
                    raise ValueError(f"instance {instance} has a connection by position")
                pin = self.name()
                self.expect("(")
                pins[pin] = self.net()
            self.expect(";")
            self.instances.append((word, instance, pins))
        if self.position != len(self.tokens):
            raise ValueError("text after the module")
        if not self.instances:
            raise ValueError("the netlist holds no cells")


def cell_pins(models):
    """Pin directions of every cell in the kit's Verilog models."""
    cells = {}
    for name, body in re.findall(r"^module\s+(\w+)\s*\(.*?\);(.*?)^endmodule", models, re.MULTILINE | re.DOTALL):
        pins = {}
        for direction, names in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", body, re.MULTILINE):
            for pin in names.split(","):
                pins[pin.strip()] = direction
        cells[name] = pins
    if not cells:
        raise ValueError("no cell models")
    return cells


# COPIES
# A register belongs to the copy in its name. Every other cell is judged by the copies whose
# registers its fan-out reaches, traced through every cell that is not a register, so that a cell
# named inside one copy that drives another is still seen. A cell without outputs (an antenna
# diode) is judged by the nets that it sits on. The clock tree is left out, because a spurious
# clock edge only rewrites each copy from its own vote.

class Copies:
    def __init__(self, netlist, pins, clock="clk", copies=COPIES):
        self.cells = {}
        self.outputs, self.nets_of, self.loads = {}, {}, {}
        for cell, name, connections in netlist.instances:
            if cell not in pins:
                raise ValueError(f"no model of cell {cell} ({name})")
            self.cells[name] = cell
            for pin, net in connections.items():
                if pin not in pins[cell]:
                    raise ValueError(f"cell {cell} has no pin {pin} ({name})")
                if net is None:
                    continue
                self.nets_of.setdefault(name, []).append(net)
                if pins[cell][pin] != "input":
                    self.outputs.setdefault(name, []).append(net)
                if pins[cell][pin] != "output":
                    self.loads.setdefault(net, []).append(name)

        self.registers = {}
        for name, cell in self.cells.items():
            if REGISTER.match(cell):
                found = COPY.match(name)
                if found is None:
                    raise ValueError(f"register {name} belongs to no copy")
                self.registers[name] = found[1]
        if len(set(self.registers.values())) != copies:
            raise ValueError(f"registers of {len(set(self.registers.values()))} copies in the netlist, not {copies}")

        if clock not in netlist.nets:
            raise ValueError(f"no clock net {clock}")
        self.clock_tree, self.clock_nets = set(), {clock}
        nets = [clock]
        while nets:
            for name in self.loads.get(nets.pop(), []):
                if PASSING.match(self.cells[name]) and name not in self.clock_tree:
                    self.clock_tree.add(name)
                    self.clock_nets.update(self.outputs.get(name, []))
                    nets += self.outputs.get(name, [])

        self.reach = {}
        for name, cell in self.cells.items():
            if name in self.registers or name in self.clock_tree or name not in self.nets_of:
                continue
            if name in self.outputs:
                start = self.outputs[name]
            else:
                start = [net for net in self.nets_of[name] if net not in self.clock_nets]
            self.reach[name] = self.reached(start)

    def reached(self, nets):
        copies, seen = set(), set()
        nets = list(nets)
        while nets:
            net = nets.pop()
            if net in seen:
                continue
            seen.add(net)
            for load in self.loads.get(net, []):
                if load in self.registers:
                    copies.add(self.registers[load])
                elif load not in self.clock_tree:
                    nets += self.outputs.get(load, [])
        return frozenset(copies)

    def shared(self):
        """Cells whose fan-out reaches registers of more than one copy, as (name, cell, copies)."""
        return [(name, self.cells[name], sorted(copies)) for name, copies in self.reach.items() if len(copies) > 1]

    def members(self):
        """The copy of each register and of each cell that reaches one copy alone."""
        found = dict(self.registers)
        found.update({name: next(iter(copies)) for name, copies in self.reach.items() if len(copies) == 1})
        return found


def shared_cells(netlist, pins, clock="clk", copies=COPIES):
    return Copies(netlist, pins, clock, copies).shared()


# RESET FILTER

def hierarchy(modules, top, depth=0):
    """(instance path, module) of every module instance below top, top included as ''."""
    if depth > 8:
        raise ValueError(f"module {top} is nested too deep")
    found = [("", top)]
    for module, instance in re.findall(r"^\s*(\S+)\s+(\S+)\s*\(", modules[top], re.MULTILINE):
        if module in modules:
            found += [(f"{instance.lstrip(chr(92))}/{path}", name)
                      for path, name in hierarchy(modules, module, depth + 1)]
    return found


def filter_cells(synthesis, routed, top=DESIGN, filter_module="trim_reset_filter"):
    """Cells of every reset filter in the synthesised netlist, and how many of them, by name and
    cell, the routed netlist still holds."""
    modules = module_bodies(synthesis)
    if top not in modules:
        raise ValueError(f"no module {top} in the synthesised netlist")
    if filter_module not in modules:
        raise ValueError(f"no module {filter_module} in the synthesised netlist")
    cells = re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\(", modules[filter_module], re.MULTILINE)
    wanted = {(f"{path}{name.lstrip(chr(92))}", cell)
              for path, module in hierarchy(modules, top) if module == filter_module for cell, name in cells}
    if not wanted:
        raise ValueError("the synthesised netlist holds no reset filter cells")
    placed = {(name, cell) for cell, name, _ in routed.instances}
    return len(wanted), len(wanted & placed)


# SPACING OF THE COPIES

OUTLINE = re.compile(r"^cell (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$")
PLACED = ("PLACED", "FIXED", "FIRM", "LOCKED", "COVER")


def read_outlines(text):
    """Cell outlines, in um, as listed from the placed design: {name: (x0, y0, x1, y1)}."""
    outlines = {}
    for line in text.splitlines():
        if not line.startswith("cell "):
            continue
        found = OUTLINE.match(line)
        if found is None:
            raise ValueError(f"garbled cell outline '{line}'")
        name = re.sub(r"\\(.)", r"\1", found[1])
        if found[7] not in PLACED:
            raise ValueError(f"cell {name} is {found[7]}")
        x0, y0, x1, y1 = (float(value) for value in found.group(3, 4, 5, 6))
        if not (x1 > x0 and y1 > y0) or not all(math.isfinite(value) for value in (x0, y0, x1, y1)):
            raise ValueError(f"cell {name} has no area")
        if name in outlines:
            raise ValueError(f"cell {name} listed twice")
        outlines[name] = (x0, y0, x1, y1)
    listed = re.findall(r"^cells_listed = (\d+)$", text, re.MULTILINE)
    if len(listed) != 1 or int(listed[0]) != len(outlines):
        raise ValueError(f"{len(outlines)} cell outlines read where {listed} were listed")
    return outlines


def copy_spacing(members, outlines):
    """Least distance between the outlines of two cells of different copies, with the two cells."""
    missing = sorted(set(members) - set(outlines))
    if missing:
        raise ValueError(f"no outline of {', '.join(missing[:5])}")
    cells = sorted(members.items())
    if len({copy for _, copy in cells}) < 2:
        raise ValueError("cells of fewer than two copies")
    best = (math.inf, None, None)
    for index, (first, first_copy) in enumerate(cells):
        a = outlines[first]
        for second, second_copy in cells[index + 1:]:
            if second_copy == first_copy:
                continue
            b = outlines[second]
            distance = math.hypot(max(0.0, b[0] - a[2], a[0] - b[2]), max(0.0, b[1] - a[3], a[1] - b[3]))
            if distance < best[0]:
                best = (distance, first, second)
    return best


def route_violations(metric, report):
    """The larger of the router's own count and the markers in its report."""
    markers = sum(1 for line in report.splitlines() if line.strip().startswith("violation type:"))
    return max(int(metric), markers)


def count_klayout_drc(lyrdb):
    """Markers of the kit's DRC, split into block rules and chip-level density rules."""
    root = ElementTree.fromstring(lyrdb)
    rules = set()
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            rules.add(name.strip("'"))
    if not rules:
        raise ValueError("the DRC report lists no rules")
    block = density = 0
    for item in root.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in rules:
            raise ValueError(f"marker of unknown rule '{name}'")
        if name in DENSITY_RULES:
            density += 1
        else:
            block += 1
    return block, density


def violations(route_drc, antenna, kit_drc, drv):
    """Every violation the flow leaves, density rules apart; drv holds the counts of each corner."""
    counts = [route_drc, antenna, kit_drc, *drv.values()]
    if not drv or any(not isinstance(count, (int, float)) or isinstance(count, bool) or count < 0
                      or count != int(count) for count in counts):
        raise ValueError(f"violation counts {counts} are not all counts")
    return int(sum(counts))


def read_metrics(path, keys):
    metrics = json.loads(path.read_text())
    values = {}
    for key in keys:
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"{path.name} has no number for {key}")
        values[key] = value
    return values
