"""Loop inductances that the extraction does not see, inserted into an extracted netlist.

Each loop of the table splits one net: the device terminals that the table
selects move to a new node, and a series L and R join that node back to the
net. These are ideal bench stand-ins for wiring whose inductance the
extraction leaves out, not devices of the cell.
"""

import fnmatch
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

# terminal order of the kit's subcircuits (models/*.lib)
TERMINALS = {
    "npn13g2": ["c", "b", "e", "bn"],
    "rppd": ["1", "2", "bn"],
    "cap_cmim": ["plus", "minus"],
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class LoopError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise LoopError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _value(loop, key):
    value = loop.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise LoopError(f"loop {loop.get('name')!r}: {key} must be a finite number of 0 or more, got {value!r}")
    return float(value)


@dataclass
class Selector:
    model: str
    terminals: list
    name: str = "*"
    params: dict = field(default_factory=dict)

    @classmethod
    def read(cls, loop_name, entry):
        model = str(entry.get("model", "")).lower()
        if model not in TERMINALS:
            raise LoopError(f"loop {loop_name!r}: no terminal list for model {entry.get('model')!r}")
        terminals = entry.get("terminal")
        terminals = [terminals] if isinstance(terminals, str) else list(terminals or [])
        terminals = [str(terminal).lower() for terminal in terminals]
        bad = [terminal for terminal in terminals if terminal not in TERMINALS[model]]
        if not terminals or bad:
            raise LoopError(f"loop {loop_name!r}: {model} has no terminal {bad or terminals!r} to split "
                            f"(it has {', '.join(TERMINALS[model])})")
        params = {str(key).lower(): spice_number(str(value)) for key, value in entry.get("params", {}).items()}
        return cls(model, terminals, str(entry.get("name", "*")), params)

    def picks(self, device):
        if device.model != self.model or not fnmatch.fnmatchcase(device.name.lower(), self.name.lower()):
            return False
        for key, wanted in self.params.items():
            if key not in device.params:
                return False
            if not math.isclose(spice_number(device.params[key]), wanted, rel_tol=1e-6):
                return False
        return True


@dataclass
class Loop:
    name: str
    net: str
    far: list
    l_ph: float
    r_ohm: float
    each: bool
    node: str
    source: str

    @classmethod
    def read(cls, entry):
        name = entry.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise LoopError(f"loop name must be lower-case letters, digits and underscores, got {name!r}")
        for key in ("net", "far", "l_ph", "r_ohm", "source"):
            if key not in entry:
                raise LoopError(f"loop {name!r}: no '{key}'")
        far = [Selector.read(name, selector) for selector in entry["far"]]
        if not far:
            raise LoopError(f"loop {name!r}: no device terminal on the far side")
        return cls(name, str(entry["net"]), far, _value(entry, "l_ph"), _value(entry, "r_ohm"),
                   bool(entry.get("each", False)), str(entry.get("node", f"{name}_far")), str(entry["source"]))


@dataclass
class Coupling:
    name: str
    first: str
    second: str
    k: float

    @classmethod
    def read(cls, entry, loops):
        name = entry.get("name")
        first, second, k = entry.get("first"), entry.get("second"), entry.get("k")
        for loop_name in (first, second):
            if loop_name not in loops:
                raise LoopError(f"coupling {name!r}: no loop {loop_name!r}")
            if loops[loop_name].each:
                raise LoopError(f"coupling {name!r}: loop {loop_name!r} has one inductor a device, so it cannot couple")
        if isinstance(k, bool) or not isinstance(k, (int, float)) or not math.isfinite(k) or not -1 < k < 1:
            raise LoopError(f"coupling {name!r}: k must lie between -1 and 1, got {k!r}")
        return cls(str(name), first, second, float(k))


def read_table(path):
    try:
        table = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise LoopError(f"{path}: not JSON ({error})") from None
    for key in ("cell", "loops"):
        if key not in table:
            raise LoopError(f"{path}: no '{key}'")
    loops = {}
    for entry in table["loops"]:
        loop = Loop.read(entry)
        if loop.name in loops:
            raise LoopError(f"{path}: loop {loop.name!r} is listed twice")
        loops[loop.name] = loop
    couplings = [Coupling.read(entry, loops) for entry in table.get("couplings", [])]
    return table["cell"], list(loops.values()), couplings


@dataclass
class Device:
    index: int
    name: str
    model: str
    nodes: list
    params: dict


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def _parse(lines, cell):
    """Ports, nets and subcircuit devices of one cell, by line index."""
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if start is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            start = index
        elif start is not None and words[0].lower().startswith(".ends"):
            end = index
            break
    if start is None or end is None:
        raise LoopError(f"no subcircuit {cell} in the netlist")
    nets = {word.lower() for word in lines[start].split()[2:] if "=" not in word}
    devices = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or words[0][0] in "*.":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "xX":
            if not plain:
                raise LoopError(f"cannot read {words[0]}")
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            devices.append(Device(index, words[0], plain[-1].lower(), plain[:-1], params))
            nets.update(node.lower() for node in plain[:-1])
        else:
            nets.update(node.lower() for node in plain[:2])
    return start, end, nets, devices


def _terminal_nodes(device, selector, loop):
    terminals = TERMINALS[selector.model]
    if len(device.nodes) != len(terminals):
        raise LoopError(f"loop {loop.name!r}: {device.name} has {len(device.nodes)} nodes, {selector.model} has "
                        f"{len(terminals)} terminals, so its {'/'.join(selector.terminals)} cannot be split")
    return [terminals.index(terminal) for terminal in selector.terminals]


def _element_lines(loop, far, near, label, scale):
    henry = loop.l_ph * scale * 1e-12
    if loop.r_ohm > 0:
        return [f"R{label} {far} {label}_mid {loop.r_ohm:.6g}", f"L{label} {label}_mid {near} {henry:.6g}"]
    return [f"L{label} {far} {near} {henry:.6g}"]


def insert(text, cell, loops, couplings, scale):
    """The netlist text with each loop's series L (times scale) and R between the net and its far side."""
    if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not math.isfinite(scale) or scale <= 0:
        raise LoopError(f"loop scale must be a finite number above 0, got {scale!r}")
    lines = _logical_lines(text)
    start, end, nets, devices = _parse(lines, cell)
    added = [f"* loop stand-ins at {scale:g} x the estimate: ideal L and R for wiring the extraction does not see"]

    for loop in loops:
        net = loop.net.lower()
        if net not in nets:
            raise LoopError(f"loop {loop.name!r}: no net {loop.net} in {cell}")
        node = loop.node.lower()
        if not loop.each and node in nets:
            raise LoopError(f"loop {loop.name!r}: node {loop.node} is already a net of {cell}")
        for selector in loop.far:
            found = 0
            for device in devices:
                if not selector.picks(device):
                    continue
                hits = [i for i in _terminal_nodes(device, selector, loop) if device.nodes[i].lower() == net]
                if not hits:
                    continue
                far = f"{loop.name}_{device.name.lower()}" if loop.each else node
                if loop.each and far in nets:
                    raise LoopError(f"loop {loop.name!r}: node {far} is already a net of {cell}")
                for i in hits:
                    device.nodes[i] = far
                if loop.each:
                    added += _element_lines(loop, far, net, far, scale)
                    nets.add(far)
                found += 1
            if not found:
                raise LoopError(f"loop {loop.name!r}: no {selector.model} named {selector.name} with "
                                f"{'/'.join(selector.terminals)} on {loop.net} in {cell}")
        if not loop.each:
            added += _element_lines(loop, node, net, loop.name, scale)
            nets.add(node)

    for coupling in couplings:
        added.append(f"K{coupling.name} L{coupling.first} L{coupling.second} {coupling.k:.6g}")

    for device in devices:
        words = lines[device.index].split()
        plain = [i for i, word in enumerate(words) if i and "=" not in word][:-1]
        for position, node in zip(plain, device.nodes):
            words[position] = node
        lines[device.index] = " ".join(words)
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def write(netlist, table, scale, out):
    """A copy of the extracted netlist with the table's loops at the given scale."""
    cell, loops, couplings = read_table(table)
    text = insert(Path(netlist).read_text(), cell, loops, couplings, scale)
    Path(out).write_text(text)
    return Path(out)
