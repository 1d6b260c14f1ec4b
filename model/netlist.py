"""Subcircuits and values read from SPICE netlists"""

import ast
import fnmatch
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![A-Za-z_])(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[tgkmunpf])?(?![A-Za-z_0-9])", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)

    def instances(self, cell=None):
        """Subcircuit calls as (name, nets, cell), optionally of one cell"""
        found = []
        for fields in self.elements:
            if fields[0][0].lower() != "x":
                continue
            nets = [word for word in fields[1:] if "=" not in word]
            if cell is None or nets[-1] == cell:
                found.append((fields[0], nets[:-1], nets[-1]))
        return found


def _logical_lines(text, source):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"{source}: continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckts(path, seen=None):
    """Every .subckt of a netlist and the files it includes, by name"""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return {}
    seen.add(path.resolve())
    if not path.is_file():
        raise ValueError(f"netlist {path} does not exist")

    subckts = {}
    current = None
    for line in _logical_lines(path.read_text(), path):
        fields = line.split()
        word = fields[0].lower()
        if word == ".include":
            included = Path(line.split(None, 1)[1].strip().strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            subckts.update(read_subckts(included, seen))
        elif word == ".subckt":
            if current is not None:
                raise ValueError(f"{path}: .subckt {fields[1]} inside .subckt {current.name}")
            ports = [word for word in fields[2:] if "=" not in word]
            current = Subckt(fields[1], ports)
        elif word.startswith(".ends"):
            if current is None:
                raise ValueError(f"{path}: .ends with no .subckt")
            subckts[current.name] = current
            current = None
        elif current is not None and not word.startswith("."):
            current.elements.append(fields)
    if current is not None:
        raise ValueError(f"{path}: .subckt {current.name} has no .ends")
    return subckts


def value(text, params):
    """A SPICE value or quoted expression, with engineering suffixes and parameters"""
    expression = text.strip().strip("'{}\"")
    if not expression:
        raise ValueError("empty value")

    def number(match):
        scale = SUFFIXES[match.group(3).lower()] if match.group(3) else 1.0
        return repr(float(match.group(1) + (match.group(2) or "")) * scale)

    try:
        tree = ast.parse(NUMBER.sub(number, expression), mode="eval")
    except SyntaxError:
        raise ValueError(f"cannot read the value {text!r}") from None

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise ValueError(f"unknown parameter {node.id!r} in {text!r}")
            return float(params[node.id.lower()])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.operand))
        raise ValueError(f"cannot read the value {text!r}")

    return evaluate(tree)


def two_terminal(subckt, kind, params):
    """Resistors or capacitors of a subcircuit as (node, node, value)"""
    found = []
    for fields in subckt.elements:
        if fields[0][0].lower() != kind:
            continue
        if len(fields) < 4:
            raise ValueError(f"{subckt.name}: element {fields[0]} has no value")
        found.append((fields[1], fields[2], value(fields[3], params)))
    return found


def loop_filter(subckt, params, control="vctrl", zero="vc1", ground="vss"):
    """R, C1 and C2 of the series-RC filter with its ripple capacitor, by its ports"""
    for port in (control, zero, ground):
        if port not in subckt.ports:
            raise ValueError(f"{subckt.name} has no port {port} (ports {' '.join(subckt.ports)})")

    def between(elements, a, b):
        return [item for item in elements if {item[0], item[1]} == {a, b}]

    resistors = two_terminal(subckt, "r", params)
    capacitors = two_terminal(subckt, "c", params)
    series = between(resistors, control, zero)
    if not series:
        raise ValueError(f"{subckt.name}: no resistor from {control} to {zero}")
    if between(capacitors, control, zero):
        raise ValueError(f"{subckt.name}: a capacitor across the filter resistor is not modelled")

    # resistors in parallel, capacitors to ground summed
    r = 1 / sum(1 / item[2] for item in series)
    c1 = sum(item[2] for item in between(capacitors, zero, ground))
    c2 = sum(item[2] for item in between(capacitors, control, ground))
    if c1 <= 0 or c2 <= 0:
        raise ValueError(f"{subckt.name}: C1 {c1} F or C2 {c2} F missing")
    return r, c1, c2


def ring_nets(level, cell):
    """Output nets of the delay cells in a level, and the bias nets they share"""
    instances = level.instances(cell.name)
    if len(instances) < 2:
        raise ValueError(f"{level.name} holds {len(instances)} {cell.name} instances, not a ring")
    for port in ("inp", "inn", "outp", "outn", "vdd", "vss"):
        if port not in cell.ports:
            raise ValueError(f"{cell.name} has no port {port}")
    nodes, bias = [], None
    for name, nets, _ in instances:
        if len(nets) != len(cell.ports):
            raise ValueError(f"{name} has {len(nets)} nets for {len(cell.ports)} ports of {cell.name}")
        pins = dict(zip(cell.ports, nets))
        nodes += [pins["outp"], pins["outn"]]
        # band selects are static logic levels, not bias
        shared = {port: net for port, net in pins.items()
                  if port not in ("inp", "inn", "outp", "outn", "vdd", "vss") and not port.startswith("band")}
        if bias is not None and shared != bias:
            raise ValueError(f"{name} does not share the bias nets of the other stages")
        bias = shared
    if len(set(nodes)) != len(nodes):
        raise ValueError(f"two delay cells drive one net in {level.name}")
    return nodes, bias


def first_stage(cell, port):
    """Nets driven by the devices whose gate is the port, or sits behind a series capacitor on it"""
    gates = {port}
    for fields in cell.elements:
        if fields[0][0].lower() == "c" and port in fields[1:3]:
            gates.add(fields[2] if fields[1] == port else fields[1])
    driven = []
    for fields in cell.elements:
        if fields[0][0].lower() in "nm" and len(fields) > 4 and fields[2] in gates:
            drain = fields[1]
            if drain not in driven and drain not in ("vdd", "vss"):
                driven.append(drain)
    if not driven:
        raise ValueError(f"no device of {cell.name} has its gate on {port}")
    return driven


def locate(subckts, top, name):
    """Cell and card of a flattened element name such as n.xvco.xvi.nq1

    top maps each instance of the deck's top level to its cell. Returns None
    for an element of the top level itself.
    """
    parts = name.lower().split(".")
    if len(parts) == 1:
        return None
    if len(parts) < 3:
        raise ValueError(f"cannot read the element name {name!r}")
    kind, path, element = parts[0], parts[1:-1], parts[-1]
    cells = {key.lower(): value for key, value in top.items()}
    if path[0] not in cells:
        raise ValueError(f"{name}: no top-level instance {path[0]}")
    cell = cells[path[0]]
    for instance in path[1:]:
        if cell not in subckts:
            raise ValueError(f"{name}: no subcircuit {cell}")
        found = [child for child_name, _, child in subckts[cell].instances() if child_name.lower() == instance]
        if len(found) != 1:
            raise ValueError(f"{name}: {cell} holds no instance {instance}")
        cell = found[0]
    if cell not in subckts:
        raise ValueError(f"{name}: no subcircuit {cell}")
    cards = [fields for fields in subckts[cell].elements
             if fields[0].lower() == element and fields[0][0].lower() == kind]
    if len(cards) != 1:
        raise ValueError(f"{name}: {cell} holds {len(cards)} elements {element}")
    return cell, cards[0]


def terminals(fields):
    """Drain, gate and source of a transistor card, or both ends of a two-terminal one"""
    kind = fields[0][0].lower()
    if kind in "nm":
        if len(fields) < 5:
            raise ValueError(f"short device card {' '.join(fields)}")
        return {"d": fields[1], "g": fields[2], "s": fields[3]}
    if len(fields) < 3:
        raise ValueError(f"short card {' '.join(fields)}")
    return {"a": fields[1], "b": fields[2]}


def classify(rules, cell, fields):
    """First rule that matches an element by its cell and local nets

    A rule is (cell, label, kinds, terminal, nets): kinds holds the element
    letters it takes (empty for any), terminal names the pin to look at
    (None for any pin), and nets the local nets that pin must be on, as
    shell patterns (None for any net).
    """
    kind = fields[0][0].lower()
    pins = terminals(fields)
    for rule_cell, label, kinds, terminal, nets in rules:
        if rule_cell != cell or (kinds and kind not in kinds):
            continue
        if nets is None:
            return label
        if terminal is not None and terminal not in pins:
            continue
        candidates = [pins[terminal]] if terminal else list(pins.values())
        if any(fnmatch.fnmatchcase(net, pattern) for net in candidates for pattern in nets):
            return label
    raise ValueError(f"no noise group for {fields[0]} of {cell} on nets {' '.join(pins.values())}")
