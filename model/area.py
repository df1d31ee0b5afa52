"""Area estimate from the schematic"""

import ast
import math
import operator
import re

# Assumptions of the estimate, since nothing analog is drawn on ASAP7
# - transistor: nfin fin pitches (27 nm, FIN.S.1) by one gate pitch (54 nm, GATE.S.1) for every 20 nm of length,
#   times 4 for contacts, diffusion breaks, wells and local routing
# - capacitor: a MOM stack of 2 fF/um2, leaving out the wire-load capacitors ({cwire})
# - resistor: a strip 0.2 um wide at 500 Ohm a square, times 2 for its heads and spacing
# - kit cell: its fins only, because its resistors and capacitors are extracted parasitics
# - values at the typical corner (rscale and cscale of 1)
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
GATE_LENGTH_UM = 0.020
TRANSISTOR_OVERHEAD = 4.0
CAPACITOR_DENSITY_F_PER_UM2 = 2e-15
SHEET_OHM = 500.0
RESISTOR_WIDTH_UM = 0.2
RESISTOR_OVERHEAD = 2.0
NOMINAL = {"rscale": 1.0, "cscale": 1.0}
KIT_CELL = re.compile(r"_ASAP7_|^PM_", re.I)

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def spice_value(text, params=NOMINAL):
    """A SPICE value: a number with an optional scale suffix, or an expression in braces."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    elif not NUMBER.fullmatch(text):
        raise ValueError(f"'{text}' is not a SPICE value")

    # Turn each number with its suffix into a plain float
    def plain(match):
        scale = SUFFIX[match[3].lower()] if match[3] else 1.0
        return repr(float(match[1] + (match[2] or "")) * scale)

    expression = re.sub(r"(?<![\w.])" + NUMBER.pattern, plain, text, flags=re.I)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise ValueError(f"'{text}' is not a SPICE value") from error

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise ValueError(f"'{text}' uses {node.id}, which has no typical value")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.operand))
        raise ValueError(f"'{text}' is not a SPICE value")

    value = evaluate(tree)
    if not math.isfinite(value):
        raise ValueError(f"'{text}' has no finite value")
    return value


def _lines(text):
    """Logical lines: continuations joined, comments and inline $ comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def _parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def parse(text):
    """The subcircuits of a netlist as {name: {"devices", "capacitors", "resistors", "instances"}}."""
    cells, current = {}, None
    for line in _lines(text):
        # Keep expressions in braces as single words
        words = re.findall(r"\{[^}]*\}|\S+", re.sub(r"\s*=\s*", "=", line))
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            cells[current] = {"devices": [], "capacitors": [], "resistors": [], "instances": []}
        elif head == ".ends":
            if current is None:
                raise ValueError(".ends without a subcircuit")
            current = None
        elif current is None or head.startswith("."):
            continue
        elif head[0] in "nm":
            parameters = _parameters(words)
            if "nfin" not in parameters or "l" not in parameters:
                raise ValueError(f"device {words[0]} in {current} gives no nfin or l")
            cells[current]["devices"].append((spice_value(parameters["nfin"]), spice_value(parameters["l"])))
        elif head[0] in "cr":
            if len(words) < 4:
                raise ValueError(f"{words[0]} in {current} has no value")
            kind = "capacitors" if head[0] == "c" else "resistors"
            if "cwire" not in words[3].lower():
                cells[current][kind].append(spice_value(words[3]))
        elif head[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            cells[current]["instances"].append(positional[-1])
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return cells


def _own_area(cell, name):
    """Transistor, capacitor and resistor area of one cell without its instances, in um2."""
    transistors = sum(nfin * FIN_PITCH_UM * GATE_PITCH_UM * (length * 1e6 / GATE_LENGTH_UM)
                      for nfin, length in cell["devices"]) * TRANSISTOR_OVERHEAD
    if KIT_CELL.search(name):
        return {"transistors": transistors, "capacitors": 0.0, "resistors": 0.0}
    for value in cell["capacitors"] + cell["resistors"]:
        if not value > 0:
            raise ValueError(f"{name} holds a capacitor or resistor of {value}")
    capacitors = sum(cell["capacitors"]) / CAPACITOR_DENSITY_F_PER_UM2
    resistors = sum(cell["resistors"]) / SHEET_OHM * RESISTOR_WIDTH_UM ** 2 * RESISTOR_OVERHEAD
    return {"transistors": transistors, "capacitors": capacitors, "resistors": resistors}


def breakdown(netlist_text, top):
    """Estimated area of top and everything it instantiates, in um2, split by kind."""
    cells = parse(netlist_text)
    if top not in cells:
        raise ValueError(f"the netlist defines no subcircuit {top}")
    totals = {"transistors": 0.0, "capacitors": 0.0, "resistors": 0.0}

    def add(name, depth):
        if depth > 32:
            raise ValueError(f"the hierarchy under {top} loops through {name}")
        if name not in cells:
            raise ValueError(f"{name} is instantiated but not defined in the netlist")
        for kind, value in _own_area(cells[name], name).items():
            totals[kind] += value
        for child in cells[name]["instances"]:
            add(child, depth + 1)

    add(top, 0)
    return totals


def area_um2(netlist_text, top="instra_core"):
    """Estimated area of top in um2 (an estimate, see the assumptions above)."""
    return sum(breakdown(netlist_text, top).values())
