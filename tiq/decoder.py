# ----------------------------------------------------------------------------
# decoder.py  Output codes through the converter's own logic
# ----------------------------------------------------------------------------
"""Boolean model of the output path, read from the committed netlists.

The top cell is flattened from the array's t lines to the d outputs, and each
kit cell on that path takes its function from the kit's Liberty. A flop passes
its next state, so a settled thermometer gives the code that the converter
outputs two clocks later.
"""

import os
import re
from functools import lru_cache
from pathlib import Path

import numpy as np

from tiq.measure import UNITS, MeasureError

SPICE = Path(__file__).resolve().parents[1] / "spice"
TOP = "tiq_adc"
ARRAY = "tiq_array"
OUTPUTS = [f"d{bit}" for bit in range(5)]
KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_FOLDER = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE = "spice/sky130_fd_sc_hd.spice"


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def spice_lines(path):
    """Logical lines of a SPICE file, continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: a continuation line has nothing to continue")
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    return lines


def read_subcircuits(path, found=None):
    """{name: (ports, [(instance, nodes, cell)])} of a file and every file it includes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {} if found is None else found
    current = None
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_subcircuits(path.parent / words[1].strip("\"'"), found)
        elif keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            if any("=" in word for word in words[1:]):
                words = [word for word in words if "=" not in word]
            found[current][1].append((keyword, [word.lower() for word in words[1:-1]], words[-1].lower()))
    return found


def flatten(subcircuits, top):
    """Kit logic cells under top as (name, cell, nodes), and the nets of the array's outputs."""
    if top not in subcircuits:
        raise MeasureError(f"the netlist has no subcircuit {top}")
    gates, array_nets = [], None

    def walk(name, prefix, mapping):
        nonlocal array_nets
        ports, instances = subcircuits[name]
        for instance, nodes, cell in instances:
            nets = [mapping.get(node, f"{prefix}{node}") for node in nodes]
            if cell.startswith(KIT_PREFIX):
                gates.append((f"{prefix}{instance}", cell, nets))
            elif cell == ARRAY:
                if array_nets is not None:
                    raise MeasureError(f"{top} holds more than one {ARRAY}")
                array_nets = dict(zip(subcircuits[ARRAY][0], nets))
            elif cell in subcircuits:
                inner_ports = subcircuits[cell][0]
                if len(inner_ports) != len(nets):
                    raise MeasureError(f"{prefix}{instance} gives {len(nets)} nodes to {cell}, "
                                       f"which has {len(inner_ports)} ports")
                walk(cell, f"{prefix}{instance}.", dict(zip(inner_ports, nets)))

    walk(top, "", {})
    if array_nets is None:
        raise MeasureError(f"{top} holds no {ARRAY}")
    return gates, [array_nets[f"t{k}"] for k in range(1, UNITS + 1)]


# ---------------------------------------------------------------------------
# Liberty functions
# ---------------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


def compile_function(text):
    """A Liberty function as f(values) over a dict of numpy bool arrays."""
    tokens = []
    for name, constant, symbol in TOKEN.findall(text):
        if name or constant:
            tokens.append(("name", name) if name else ("constant", constant == "1"))
        elif symbol.strip():
            tokens.append(("symbol", symbol))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end", None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1] if position <= len(tokens) else ("end", None)

    def primary():
        kind, value = take()
        if kind == "name":
            node = lambda values, value=value: values[value]
        elif kind == "constant":
            node = lambda values, value=value: value
        elif (kind, value) == ("symbol", "("):
            node = either()
            if take() != ("symbol", ")"):
                raise MeasureError(f"unbalanced parentheses in the function {text!r}")
        elif (kind, value) == ("symbol", "!"):
            inner = primary()
            return lambda values: np.logical_not(inner(values))
        else:
            raise MeasureError(f"cannot read the function {text!r}")
        while peek() == ("symbol", "'"):
            take()
            node = lambda values, inner=node: np.logical_not(inner(values))
        return node

    def exclusive():
        node = primary()
        while peek() == ("symbol", "^"):
            take()
            node = lambda values, left=node, right=primary(): np.logical_xor(left(values), right(values))
        return node

    def both():
        node = exclusive()
        while peek() in (("symbol", "&"), ("symbol", "*")) or peek()[0] in ("name", "constant") \
                or peek() in (("symbol", "("), ("symbol", "!")):
            if peek()[0] == "symbol" and peek()[1] in "&*":
                take()
            node = lambda values, left=node, right=exclusive(): np.logical_and(left(values), right(values))
        return node

    def either():
        node = both()
        while peek() in (("symbol", "|"), ("symbol", "+")):
            take()
            node = lambda values, left=node, right=both(): np.logical_or(left(values), right(values))
        return node

    result = either()
    if position != len(tokens):
        raise MeasureError(f"cannot read the function {text!r}")
    return result


def function_inputs(text):
    return sorted({name for name, _, _ in TOKEN.findall(text) if name})


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's cell functions cannot be read")
    path = Path(root) / KIT_FOLDER / relative
    if not path.is_file():
        raise MeasureError(f"the kit file {path} is missing")
    return path


@lru_cache(maxsize=None)
def kit_texts():
    return kit_file(LIBERTY).read_text(), kit_file(KIT_SPICE).read_text()


def kit_cell(cell):
    """(ports in SPICE order, {output pin: function text}) of one kit cell."""
    liberty, spice = kit_texts()
    subckt = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", spice)
    if not subckt:
        raise MeasureError(f"the kit's SPICE library has no cell {cell}")
    ports = subckt.group(1).split()
    start = liberty.find(f'cell ("{cell}")')
    if start < 0:
        raise MeasureError(f"the kit's Liberty has no cell {cell}")
    end = liberty.find("\n    cell (", start + 1)
    block = liberty[start:end if end > 0 else len(liberty)]

    # A plain flop passes its next state. Any other storage cell gets no
    # function, and fails only if the output path reaches it.
    states, storage = {}, False
    for match in re.finditer(r'\b(ff|latch)\s*\(\s*"?(\w+)"?\s*,\s*"?(\w+)"?\s*\)\s*\{([^}]*)\}', block):
        kind, state, inverse, body = match.groups()
        next_state = re.search(r'next_state\s*:\s*"([^"]*)"', body)
        if kind != "ff" or re.search(r"\b(clear|preset)\s*:", body) or not next_state:
            storage = True
            continue
        states[state] = f"({next_state.group(1)})"
        states[inverse] = f"!({next_state.group(1)})"

    outputs = {}
    pins = list(re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', block))
    for index, pin in enumerate(pins):
        body = block[pin.end():pins[index + 1].start() if index + 1 < len(pins) else len(block)]
        direction = re.search(r'\n\s*direction\s*:\s*"?(\w+)"?', body)
        function = re.search(r'\n\s*function\s*:\s*"([^"]*)"', body)
        if direction and direction.group(1) == "output":
            if not function:
                raise MeasureError(f"output {pin.group(1)} of {cell} has no function")
            text = None if storage else function.group(1)
            for state, replacement in states.items():
                text = text and re.sub(rf"\b{state}\b", replacement, text)
            outputs[pin.group(1)] = text
    if not outputs:
        raise MeasureError(f"{cell} has no output with a function")
    return ports, outputs


# ---------------------------------------------------------------------------
# Decoder
# ---------------------------------------------------------------------------

class Decoder:
    """Codes d[4:0] of the top cell for thermometer states of t[31:1]."""

    def __init__(self, netlist=SPICE / f"{TOP}.spice"):
        gates, self.inputs = flatten(read_subcircuits(netlist), TOP)
        self.drivers = {}
        for name, cell, nets in gates:
            ports, outputs = kit_cell(cell)
            if len(ports) != len(nets):
                raise MeasureError(f"{name} gives {len(nets)} nodes to {cell}, which has {len(ports)} ports")
            pins = dict(zip(ports, nets))
            for pin, text in outputs.items():
                net = pins[pin]
                if net in self.drivers:
                    raise MeasureError(f"net {net} has two drivers")
                if text is None:
                    self.drivers[net] = (name, None, {})
                    continue
                inputs = {symbol: pins[symbol] for symbol in function_inputs(text)}
                self.drivers[net] = (name, compile_function(text), inputs)
        self.outputs = OUTPUTS

    def codes(self, states):
        """Code for each row of states, a (samples, 31) array of t_1 to t_31."""
        states = np.asarray(states, dtype=bool)
        if states.ndim != 2 or states.shape[1] != UNITS:
            raise MeasureError(f"expected rows of {UNITS} thermometer bits, got shape {states.shape}")
        values = {net: states[:, k] for k, net in enumerate(self.inputs)}
        busy = set()

        def value(net):
            if net in values:
                return values[net]
            if net not in self.drivers:
                raise MeasureError(f"net {net} on the output path has no logic driver")
            if net in busy:
                raise MeasureError(f"the output path loops through net {net}")
            busy.add(net)
            name, function, inputs = self.drivers[net]
            if function is None:
                raise MeasureError(f"net {net} on the output path comes from {name}, a storage cell with a "
                                   "set or reset, which has no combinational function")
            result = np.broadcast_to(function({symbol: value(wire) for symbol, wire in inputs.items()}),
                                     (states.shape[0],))
            busy.discard(net)
            values[net] = result
            return result

        return sum(value(net).astype(int) << bit for bit, net in enumerate(self.outputs))


@lru_cache(maxsize=None)
def converter_decoder():
    return Decoder()
