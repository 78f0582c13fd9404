"""Power bench: a drive staircase on one cell, each level settled electrically and thermally.

Runs as a signoff command bench. Each drive level is one ngspice transient
whose HBT thermal nodes start from a predicted steady rise, because the
thermal time constant (about 136 periods) is far longer than a level. A level
that fails the electrical or the thermal rule is run once more from the
steady rise that its own last window predicts, up to the plan's count.
"""

import argparse
import contextlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import power, sparams, tuning
from .session import Session, SessionError, Usage, spiceinit

KIT = "ihp-sg13g2"
# below this move of a device's mean rise between two windows, its thermal feedback is not estimated
THERMAL_RESOLUTION_K = 0.05
FEEDBACK_STEP_K = 2.0
FEEDBACK_MIN = 0.0
FEEDBACK_MAX = 0.8
# the tuning sweep's points either side of f0, for the group delay
TUNING_STEP = 50e6
EMPHASIS_MAX_GAIN = 3.0
BVCEO = 1.6
BVCBO = 4.8


class BenchError(Exception):
    pass


@dataclass
class Hbt:
    name: str
    collector: str
    base: str
    emitter: str
    nx: int
    path: str = ""

    @property
    def key(self):
        return f"{self.path}.{self.name}" if self.path else self.name

    @property
    def tau(self):
        # rth * cth of the kit's npn13G2 model card: 3.26e3 (4/Nx)^0.9 ohm x 1.6e-12 (Nx/4)^0.95 F
        return 3.26e3 * 1.6e-12 * (self.nx / 4.0) ** 0.05


def _hbt(words, source, path):
    models = [word for word in words[1:] if "=" not in word]
    if not models or models[-1].lower() != "npn13g2":
        return None
    if len(models) != 5:
        raise BenchError(f"{source}: cannot read the terminals of {words[0]}")
    params = dict(word.lower().split("=", 1) for word in words if "=" in word)
    return Hbt(words[0].lower(), *[node.lower() for node in models[:3]], nx=int(float(params.get("nx", "1"))),
               path=path)


def _statements(path):
    """The netlist's lines as word lists, comments dropped and continuation lines joined."""
    statements = []
    for raw in Path(path).read_text().splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not statements:
                raise BenchError(f"{path}: a continuation line opens the file")
            statements[-1] += [word for word in [words[0][1:]] + words[1:] if word]
        else:
            statements.append(words)
    return statements


def _subcircuit_names(path):
    # the kit's libraries hold Latin-1 text (micro signs) in their comments
    text = Path(path).read_text(errors="replace")
    return {name.lower() for name in re.findall(r"^[ \t]*\.subckt[ \t]+(\S+)", text, re.I | re.M)}


def kit_subcircuits():
    """Names of every subcircuit that the kit's ngspice model libraries define (rppd, cap_cmim, npn13G2, ...)."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / "models"
    libraries = sorted(folder.glob("*.lib"))
    if not libraries:
        raise BenchError(f"no model libraries in {folder}")
    names = set()
    for library in libraries:
        names |= _subcircuit_names(library)
    return names


def header_subcircuits(header):
    """Subcircuits of the files that a header includes with .include (the project's inductor2, say)."""
    names = set()
    for words in _statements(header):
        if words[0].lower() == ".include" and len(words) > 1:
            path = Path(words[1].strip("'\""))
            if not path.is_absolute():
                path = Path(header).parent / path
            if not path.is_file():
                raise BenchError(f"{header}: missing include {path}")
            names |= _subcircuit_names(path)
    return names


# instances of other kit HBTs would heat without a thermal node that the bench presets
OTHER_HBTS = ("npn13g2l", "npn13g2v", "npn13g2_5t", "npn13g2l_5t", "npn13g2v_5t")
# bound on the nesting of subcircuit instances, which also stops a subcircuit that instances itself
MAX_DEPTH = 16
# leading nodes of each other element, enough to find a net by name
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 2, "g": 2, "f": 2, "h": 2, "b": 2, "q": 3,
                 "m": 4, "j": 3}


@dataclass
class Subcircuit:
    name: str
    ports: list
    statements: list


class Netlist:
    """The subcircuits of a netlist, read once, and the hierarchy below one cell.

    Nets are named relative to the cell: its own nets as they are, a net inside an instance by the instance
    path (xmain.bias_vf), and a net that reaches a subcircuit's port by the net the port connects to one
    level up, so every device terminal and bias net carries the name that ngspice gives it below the cell's
    instance.
    """

    def __init__(self, path, leaves=None):
        self.path = Path(path)
        self.leaves = kit_subcircuits() if leaves is None else {name.lower() for name in leaves}
        self.subcircuits = {}
        current = None
        for words in _statements(self.path):
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise BenchError(f"{self.path}: subcircuit {words[1]} is defined inside {current.name}")
                if len(words) < 2:
                    raise BenchError(f"{self.path}: a .subckt line without a name")
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = Subcircuit(words[1].lower(), ports, [])
                if current.name in self.subcircuits:
                    raise BenchError(f"{self.path}: subcircuit {current.name} is defined twice")
            elif keyword.startswith(".ends"):
                if current is None:
                    raise BenchError(f"{self.path}: .ends outside a subcircuit")
                self.subcircuits[current.name] = current
                current = None
            elif current is not None and not keyword.startswith("."):
                current.statements.append(words)
        if current is not None:
            raise BenchError(f"{self.path}: subcircuit {current.name} has no .ends")

    def subcircuit(self, name):
        try:
            return self.subcircuits[name.lower()]
        except KeyError:
            raise BenchError(f"{self.path}: no subcircuit {name}") from None

    def instance(self, words, parent):
        """(name, subcircuit name, nets) of an X line; a subcircuit that is neither here nor a leaf fails."""
        instance = words[0].lower()
        nets = [word.lower() for word in words[1:] if "=" not in word and word.lower() != "params:"]
        if not nets:
            raise BenchError(f"{self.path}: {instance} in {parent} names no subcircuit")
        name = nets.pop()
        if name not in self.subcircuits and name not in self.leaves:
            raise BenchError(f"{self.path}: {instance} in {parent} instances {name}, which neither the netlist "
                             f"nor the kit defines")
        if name in self.subcircuits and len(nets) != len(self.subcircuits[name].ports):
            raise BenchError(f"{self.path}: {instance} in {parent} connects {len(nets)} nets to {name}, which has "
                             f"{len(self.subcircuits[name].ports)} ports")
        return instance, name, nets

    @staticmethod
    def _net(net, prefix, ports):
        if net == "0":
            return net
        if net in ports:
            return ports[net]
        return f"{prefix}.{net}" if prefix else net

    def _walk(self, subcircuit, prefix, ports, depth):
        """(path prefix, port map, subcircuit) of the cell and every subcircuit instance below it."""
        if depth > MAX_DEPTH:
            raise BenchError(f"{self.path}: subcircuits nest deeper than {MAX_DEPTH} levels below {prefix}")
        yield prefix, ports, subcircuit
        for words in subcircuit.statements:
            if words[0][0] not in "xX":
                continue
            name, inner, nets = self.instance(words, subcircuit.name)
            if inner not in self.subcircuits:
                continue
            inner_ports = dict(zip(self.subcircuits[inner].ports, [self._net(net, prefix, ports) for net in nets]))
            path = f"{prefix}.{name}" if prefix else name
            yield from self._walk(self.subcircuits[inner], path, inner_ports, depth + 1)

    def hbts(self, cell, path="xdut"):
        """The cell's ports and every npn13G2 below it, each named by its instance path under `path`."""
        top = self.subcircuit(cell)
        found = []
        for prefix, ports, subcircuit in self._walk(top, "", {port: port for port in top.ports}, 0):
            for words in subcircuit.statements:
                if words[0][0] not in "xX":
                    continue
                instance, inner, _ = self.instance(words, subcircuit.name)
                if inner in OTHER_HBTS:
                    raise BenchError(f"{self.path}: {instance} in {subcircuit.name} is a {inner}, which the bench "
                                     f"does not handle")
                hbt = _hbt(words, self.path, ".".join(part for part in (path.lower(), prefix) if part))
                if hbt:
                    hbt.collector, hbt.base, hbt.emitter = (self._net(net, prefix, ports)
                                                            for net in (hbt.collector, hbt.base, hbt.emitter))
                    found.append(hbt)
        if not found:
            raise BenchError(f"{self.path}: no npn13G2 in {cell}")
        return list(top.ports), found

    def net(self, cell, name):
        """A net given by its path below the cell (xmain.bias_vf), named as ngspice names it there."""
        parts = name.lower().split(".")
        subcircuit = self.subcircuit(cell)
        prefix, ports = "", {port: port for port in subcircuit.ports}
        for part in parts[:-1]:
            found = [words for words in subcircuit.statements if words[0].lower() == part]
            if not found or found[0][0][0] not in "xX":
                raise BenchError(f"{self.path}: no instance {part} in {subcircuit.name} (net {name})")
            instance, inner, nets = self.instance(found[0], subcircuit.name)
            if inner not in self.subcircuits:
                raise BenchError(f"{self.path}: {part} in {subcircuit.name} is a kit device (net {name})")
            subcircuit = self.subcircuits[inner]
            ports = dict(zip(subcircuit.ports, [self._net(net, prefix, ports) for net in nets]))
            prefix = f"{prefix}.{instance}" if prefix else instance
        net = parts[-1]
        if net not in subcircuit.ports and net not in self._nets(subcircuit):
            raise BenchError(f"{self.path}: no net {net} in {subcircuit.name} (net {name})")
        return self._net(net, prefix, ports)

    def _nets(self, subcircuit):
        nets = set()
        for words in subcircuit.statements:
            letter = words[0][0].lower()
            if letter == "x":
                nets.update(self.instance(words, subcircuit.name)[2])
            else:
                nets.update(word.lower() for word in words[1:1 + ELEMENT_NODES.get(letter, 0)])
        return nets


def read_hbts(netlist, cell, path="xdut", leaves=None):
    """npn13G2 instances of a cell, down through its subcircuit instances, with their terminal nets and Nx."""
    return Netlist(netlist, leaves).hbts(cell, path)


def read_bench_hbts(circuit):
    """npn13G2 instances at the top level of a bench circuit (a reference device, say)."""
    found = []
    depth = 0
    for raw in Path(circuit).read_text().splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        depth += keyword == ".subckt"
        depth -= keyword.startswith(".ends")
        if depth == 0 and keyword[0] == "x":
            hbt = _hbt(words, circuit, "")
            if hbt:
                found.append(hbt)
    return found


def tuning_deck(text, f0, step, source="the sp deck"):
    """The sp deck's circuit with a control block of one sweep of three points, f0 - step, f0 and f0 + step.

    The deck's own control block goes: each of its sweeps and its operating point repeats the operating point,
    which at the corners needs gmin stepping. The S parameters written are those that the deck's first
    `wrdata sp.txt` line names.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BenchError(f"{source}: expected one .control block")
    names = next((line.split()[2:] for line in lines[starts[0]:ends[0]]
                  if line.split()[:2] == ["wrdata", "sp.txt"]), None)
    if not names:
        raise BenchError(f"{source}: no 'wrdata sp.txt' line names the S parameters")
    control = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
               f"sp lin 3 {f0 - step:.9g} {f0 + step:.9g}", "wrdata sp.txt " + " ".join(names), "rusage all",
               ".endc"]
    return "\n".join(lines[:starts[0]] + control + lines[ends[0] + 1:]) + "\n"


def transmission_delay(below, above):
    """Group delay in seconds from a transfer's phase at two (frequency, complex transfer) points either side."""
    (f_low, low), (f_high, high) = below, above
    if not 0 < f_low < f_high:
        raise BenchError(f"the two frequencies must rise, got {f_low} and {f_high}")
    ratio = complex(high) / complex(low)
    return -math.atan2(ratio.imag, ratio.real) / (2 * math.pi * float(f_high - f_low))


def check_schedule(plan, source):
    """Periods of the plan's level schedule: whole numbers, in an order that leaves every part its room."""
    names = ("window_periods", "thermal_window_periods", "min_warm_periods", "warm_periods", "slow_warm_periods", "check_periods",
             "emphasis_periods", "tail_periods", "probe_periods", "probe_window_periods", "max_passes")
    for name in names:
        value = plan[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise BenchError(f"{source}: {name} must be a whole number, got {value!r}")
    if plan["check_periods"] < 1 or plan["max_passes"] < 1 or plan["window_periods"] < 1:
        raise BenchError(f"{source}: check_periods, max_passes and window_periods must be at least 1")
    if not plan["emphasis_periods"] < plan["min_warm_periods"] <= plan["warm_periods"] <= plan["slow_warm_periods"]:
        raise BenchError(f"{source}: the periods must rise as emphasis < min_warm <= warm <= slow_warm")
    if not plan["thermal_window_periods"] <= plan["min_warm_periods"] + 2 * plan["window_periods"]:
        raise BenchError(f"{source}: the thermal window must fit in the first checkpoint's record")
    if not plan["emphasis_periods"] + plan["probe_window_periods"] <= plan["tail_periods"]:
        raise BenchError(f"{source}: the tail must hold the emphasis and a probe window")
    sources = plan["sources"]
    if not isinstance(sources, dict) or not sources or not all(
            isinstance(share, (int, float)) and not isinstance(share, bool) and share != 0
            for share in sources.values()):
        raise BenchError(f"{source}: sources must map each drive source to its non-zero share of amp")


PLAN_KEYS = ("cell", "circuit", "tuning", "sp_deck", "instance", "nodes", "f0", "r_source", "r_load", "load",
             "supplies", "current_supplies", "levels_dbm", "step_db", "max_levels", "compression_db",
             "points_per_period", "warm_periods", "slow_warm_periods", "window_periods", "probe_periods",
             "probe_window_periods", "thermal_window_periods", "thermal_feedback", "max_passes", "bias_nodes",
             "min_warm_periods", "check_periods", "emphasis_periods", "tail_periods", "sources")
# bench puts an ideal tank and input match around a bare cell, none leaves a block on its own match
TUNINGS = ("bench", "none")


def check_plan_keys(plan, source):
    """Every key that the plan needs, and the tuning's own: cblock with bench tuning, never without it."""
    for key in PLAN_KEYS:
        if key not in plan:
            raise BenchError(f"{source}: no '{key}'")
    if plan["tuning"] not in TUNINGS:
        raise BenchError(f"{source}: tuning must be one of {', '.join(TUNINGS)}, got {plan['tuning']!r}")
    if plan["tuning"] == "bench" and "cblock" not in plan:
        raise BenchError(f"{source}: no 'cblock' (the series block of the bench tuning)")
    if plan["tuning"] == "none" and "cblock" in plan:
        raise BenchError(f"{source}: 'cblock' belongs to bench tuning, and this plan's tuning is none")


@dataclass
class OwnMatch:
    """A block matched by its own networks: its small-signal S21dd at f0 and its group delay."""
    frequency: float
    gain_db: float
    delay: float


class Bench:
    def __init__(self, plan_path, header, netlist, folder):
        self.plan = json.loads(Path(plan_path).read_text())
        check_plan_keys(self.plan, plan_path)
        check_schedule(self.plan, plan_path)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.circuit = Path(self.plan["circuit"]).resolve()
        self.sp_deck = Path(self.plan["sp_deck"]).resolve()
        for path in (self.header, self.netlist, self.circuit, self.sp_deck):
            if not path.is_file():
                raise BenchError(f"missing file {path}")
        self.instance = self.plan["instance"].lower()
        hierarchy = Netlist(self.netlist, kit_subcircuits() | header_subcircuits(self.header))
        ports, self.hbts = hierarchy.hbts(self.plan["cell"], self.instance)
        self.bias_nets = [hierarchy.net(self.plan["cell"], net) for net in self.plan["bias_nodes"]]
        # bench devices self-heat too, and a reference that drifts moves the whole bias
        self.hbts += read_bench_hbts(self.circuit)
        if len(ports) != len(self.plan["nodes"]):
            raise BenchError(f"{self.plan['cell']} has {len(ports)} ports, the plan connects {len(self.plan['nodes'])}")
        self.ports = dict(zip(ports, self.plan["nodes"]))
        self.f0 = float(self.plan["f0"])
        self.period = 1.0 / self.f0
        self.cpu = 0.0
        self.analysis = 0.0
        self.iterations = 0
        self.runs = 0
        self.retries = 0
        self.feedback = {}
        # slow mode waits three thermal time constants a level and is the reference of the fast one
        self.slow = False
        self.log = []
        self.tuned = None
        self.delay = 0.0
        # Sparse 1.3 fills in three to four times on the extracted cells' coupling capacitors
        self.solver = "klu"
        self.bias_presets = {}
        # the session that every transient with presets shares, and how many it has run
        self.shared = None
        self.runs_shared = 0

    def node(self, hbt, net):
        """Bench node of a device's net: the cell's ports by their bench names, inner nets under the instance."""
        if not hbt.path or net == "0":
            return net
        if net in self.ports:
            return self.ports[net]
        return f"{self.instance}.{net}"

    def thermal_node(self, hbt):
        return f"{hbt.key}.t"

    def probe(self, hbt, terminal="ie"):
        return f"@q.{hbt.key}.qnpn13g2[{terminal}]"

    def vectors(self):
        names = [f"v({node})" for node in self.plan["load"]]
        for supply, node in self.plan["supplies"].items():
            names += [f"v({node})", f"i({supply.lower()})"]
        for node, _ in self.plan["current_supplies"].values():
            names.append(f"v({node})")
        nodes = sorted({self.node(hbt, net) for hbt in self.hbts for net in (hbt.collector, hbt.emitter)} - {"0"})
        names += [f"v({node})" for node in nodes]
        names += [f"v({self.thermal_node(hbt)})" for hbt in self.hbts]
        names += [self.probe(hbt) for hbt in self.hbts]
        names += [self.probe(hbt, "ic") for hbt in self.hbts]
        names += [f"v({node})" for node in self.bias_nodes()]
        return names

    def bias_nodes(self):
        """Bench nodes of the plan's slow bias nets, each once: the cell's ports by their bench names, inner nets
        by path. A net given below an instance (xmain.iref) that reaches a port is named as the port's net."""
        nodes = []
        for net in self.bias_nets:
            node = self.ports[net] if net in self.ports else f"{self.instance}.{net}"
            if node == "0":
                raise BenchError(f"bias node {net} is ground")
            if node not in nodes:
                nodes.append(node)
        return nodes

    def includes(self):
        return [f".include {self.header.resolve()}", f".include {self.netlist.resolve()}"]

    def deck(self, amp, periods, presets):
        """A batch deck: one transient of `periods` periods, written out whole."""
        lines = self.circuit_lines(amp, presets)
        step = self.period / self.plan["points_per_period"]
        vectors = " ".join(self.vectors())
        lines += [
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save {vectors}",
            f"tran {step:.6g} {periods * self.period:.9g} 0 {step:.6g}",
            f"wrdata waves.txt {vectors}",
            "rusage all",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def session_deck(self, amp, presets, parametric=False):
        """The circuit with its presets and no control block, for a session that the bench drives."""
        return "\n".join(self.circuit_lines(amp, presets, parametric) + [".end"]) + "\n"

    def preset_values(self, presets):
        """Every preset node and its value: each device's thermal node, then the bias nodes that have one."""
        values = [(self.thermal_node(hbt), presets[hbt.key]) for hbt in self.hbts]
        return values + sorted(self.bias_presets.items())

    def circuit_lines(self, amp, presets, parametric=False):
        """The bench circuit at `amp`, its nodes preset from `presets` and the bias presets.

        With `parametric`, each preset is a parameter (preset1, preset2, ...) that `restart` alters, so
        one loaded circuit serves every level; it needs a preset for every device and every bias node.
        """
        if self.solver not in ("klu", "sparse"):
            raise BenchError(f"unknown solver {self.solver!r}, expected klu or sparse")
        tuned = self.tuned
        lines = [f"power bench {self.plan['cell']}"] + self.includes()
        if self.plan["tuning"] == "bench":
            lines += [f".param f0={self.f0:.9g} amp={amp:.9g} cblock={self.plan['cblock']:.6g}",
                      f".param ltank={tuned.ltank_side:.6g} lmatch={tuned.lmatch_side:.6g} "
                      f"cmatch={tuned.cmatch_side:.6g}"]
        else:
            lines.append(f".param f0={self.f0:.9g} amp={amp:.9g}")
        lines.append(f".include {self.circuit}")
        if parametric:
            if presets is None or sorted(self.bias_presets) != sorted(self.bias_nodes()):
                raise BenchError("a circuit with preset parameters needs a preset for every device and bias node")
            for number, (node, value) in enumerate(self.preset_values(presets), 1):
                lines += [f".param preset{number}={value:.6g}", f".ic v({node})={{preset{number}}}"]
        # no presets: the operating point finds each device's own DC temperature
        for hbt in self.hbts if presets is not None and not parametric else []:
            lines.append(f".ic v({self.thermal_node(hbt)})={presets[hbt.key]:.6g}")
        # the bias networks settle over tens of periods, so a pass starts them where the last one ended
        for node, value in sorted(self.bias_presets.items()) if not parametric else []:
            lines.append(f".ic v({node})={value:.6g}")
        if self.solver == "klu":
            lines.append(".option klu")
        return lines

    def ngspice(self, tag, text):
        folder = self.folder / tag
        _, usage = ngspice_run(folder, text)
        self.count(usage)
        self.runs += 1
        return folder

    def run(self, tag, amp, periods, presets):
        folder = self.ngspice(tag, self.deck(amp, periods, presets))
        return read_waves(folder / "waves.txt", self.vectors())

    def tune(self):
        """Bench tank and input match from the sp deck at the quiescent point, and the chain's group delay.

        The deck's control block gives way to one sweep of three points, at f0 and TUNING_STEP either side.
        A plan without bench tuning takes the group delay from the phase of the block's own S21dd.
        """
        lines = tuning_deck(self.sp_deck.read_text(), self.f0, TUNING_STEP, self.sp_deck).splitlines()
        folder = self.ngspice("tuning", "\n".join(lines[:1] + self.includes() + lines[1:]) + "\n")
        differential, _ = sparams.mixed_mode(sparams.read_sweep(folder / "sp.txt"))
        index = int(numpy.argmin(numpy.abs(differential.f - self.f0)))
        if abs(differential.f[index] - self.f0) > 1.0 or not 0 < index < len(differential.f) - 1:
            raise BenchError(f"the tuning sweep has no point at {self.f0 / 1e9:g} GHz between two others")
        if self.plan["tuning"] == "none":
            s21 = differential.s[index - 1:index + 2, 1, 0]
            if not numpy.all(numpy.abs(s21) > 0):
                raise BenchError(f"the block's S21dd is zero near {self.f0 / 1e9:g} GHz")
            self.delay = transmission_delay((differential.f[index - 1], s21[0]), (differential.f[index + 1], s21[2]))
            self.tuned = OwnMatch(float(differential.f[index]), 20 * math.log10(abs(s21[1])), self.delay)
            self.log.append(f"no bench tuning: group delay {self.delay / self.period:.3f} periods from the phase "
                            f"of S21dd, drive {self.emphasis_gain:.3f} times the level's over the first "
                            f"{self.plan['emphasis_periods']} periods of a transient")
            return self.tuned
        block = self.plan["cblock"]
        self.tuned = tuning.tune(differential.s[index], self.f0, series_block=block)
        self.delay = tuning.group_delay((differential.f[index - 1], differential.s[index - 1]),
                                        (differential.f[index + 1], differential.s[index + 1]),
                                        self.tuned, series_block=block)
        self.log.append(f"tuning: group delay {self.delay / self.period:.3f} periods, "
                        f"drive {self.emphasis_gain:.3f} times the level's over the first "
                        f"{self.plan['emphasis_periods']} periods of a transient")
        return self.tuned

    @property
    def emphasis_gain(self):
        """Drive multiple over the first emphasis_periods that brings a one-pole envelope of the chain's group
        delay to its final value at their end, 1 / (1 - exp(-t / delay)), at most EMPHASIS_MAX_GAIN."""
        periods = self.plan["emphasis_periods"]
        if not periods or self.delay <= 0:
            return 1.0
        return min(1.0 / -math.expm1(-periods * self.period / self.delay), EMPHASIS_MAX_GAIN)

    def figures(self, waves, end):
        periods = self.plan["window_periods"]
        time = waves["time"]
        p, n = (waves[f"v({node})"] for node in self.plan["load"])
        result = {"pout": power.fundamental_power(time, p, n, self.f0, periods, end, self.plan["r_load"])}
        for supply, node in self.plan["supplies"].items():
            current = -waves[f"i({supply.lower()})"]
            result["pdc:" + supply] = power.dc_power_fft(time, waves[f"v({node})"], current, self.f0, periods, end)
        return result

    def amplitude(self, pin_dbm):
        """Open-circuit peak of the differential source for an available power in dBm."""
        return math.sqrt(8.0 * self.plan["r_source"] * 1e-3 * 10 ** (pin_dbm / 10.0))

    def electrical_vectors(self):
        """What the electrical rule reads: the load and every voltage-fed supply."""
        names = [f"v({node})" for node in self.plan["load"]]
        for supply, node in self.plan["supplies"].items():
            names += [f"v({node})", f"i({supply.lower()})"]
        return names

    def thermal_vectors(self):
        return [f"v({self.thermal_node(hbt)})" for hbt in self.hbts] + [f"v({node})" for node in self.bias_nodes()]

    def drive(self, session, amp):
        """Set the sources' sine amplitude for the rest of the transient; the phase runs on unbroken."""
        for name, share in sorted(self.plan["sources"].items()):
            session.command(f"alter @{name.lower()}[sin] = [ 0 {amp * share:.9g} {self.f0:.9g} ]")

    def check_drive(self, session, amp):
        """The plan's sources are the circuit's, each at its share of the deck's amplitude."""
        for name, share in sorted(self.plan["sources"].items()):
            output = session.command(f"print @{name.lower()}[sin]")
            words = re.findall(r"[-+]?[0-9.]+(?:e[-+]?[0-9]+)?", output.split("=", 1)[-1], re.I)
            if len(words) < 3 or not math.isclose(float(words[1]), amp * share, rel_tol=1e-5, abs_tol=1e-12):
                raise BenchError(f"source {name} of {self.circuit.name} is not a sine of {share:g} times amp "
                                 f"(ngspice printed {output.strip()!r})")

    def write(self, session, name, vectors):
        path = session.folder / name
        if path.exists():
            path.unlink()
        session.command(f"wrdata {name} {' '.join(vectors)}")
        return read_waves(path, vectors)

    def begin(self, tag, amp, presets):
        """A session ready for one transient at `amp` from `presets`.

        Without presets (the first level, whose operating point finds each device's rise) the session is
        the transient's own. With them, one session serves every later transient of the sweep: its circuit
        is loaded once with the presets as parameters, and each transient alters them and resets the
        circuit, which spares the 0.2 to 0.5 s of CPU that loading the kit's models and the extracted
        netlist takes.
        """
        self.runs += 1
        if presets is None:
            session = Session(self.folder / tag, self.session_deck(amp, presets))
        elif self.shared is None:
            session = self.shared = Session(self.folder / "sweep", self.session_deck(amp, presets, True))
        else:
            session = self.shared
        try:
            session.command(f"echo transient {tag}")
            if session is self.shared and self.runs_shared:
                self.restart(session, amp, presets)
            if session is self.shared:
                self.runs_shared += 1
            for command in ("set num_threads=1", "set wr_singlescale", "set wr_vecnames"):
                session.command(command)
            session.save(self.vectors())
            self.check_drive(session, amp)
        except (SessionError, BenchError):
            self.end(session, failed=True)
            raise
        return session

    def restart(self, session, amp, presets):
        """The shared circuit at a new amplitude and new presets: parameters altered, circuit reset."""
        session.tally()
        session.command("destroy all")
        session.command(f"alterparam amp={amp:.9g}")
        for number, (_, value) in enumerate(self.preset_values(presets), 1):
            session.command(f"alterparam preset{number}={value:.6g}")
        output = session.command("reset")
        if "re-loads circuit" not in output.lower():
            raise BenchError(f"the shared circuit did not reset (ngspice printed {output.strip()!r})")

    def check_presets(self, waves, presets):
        """The transient started from its presets: each preset node's first point is its preset."""
        if presets is None:
            return
        for node, value in self.preset_values(presets):
            first = float(waves[f"v({node})"][0])
            if not math.isclose(first, value, rel_tol=1e-4, abs_tol=1e-4):
                raise BenchError(f"node {node} started at {first:.6g}, not at its preset {value:.6g}")

    def count(self, usage):
        self.cpu += usage.cpu
        self.analysis += usage.analysis
        self.iterations += usage.iterations

    def end(self, session, failed=False):
        """After a transient: its own session closes; the shared one stays open unless it failed."""
        if session is self.shared:
            if failed:
                self.close_shared(failed=True)
            return
        self.count(session.abort() if failed else session.close())

    @contextlib.contextmanager
    def transient(self, session):
        """Ends `session` after the body; a body that fails ends it as failed, its error as a BenchError."""
        try:
            yield session
        except SessionError as error:
            self.end(session, failed=True)
            raise BenchError(str(error)) from None
        except BenchError:
            self.end(session, failed=True)
            raise
        self.end(session)

    def close_shared(self, failed=False):
        if self.shared is not None:
            session = self.shared
            self.shared = None
            self.count(session.abort() if failed else session.close())

    def settle(self, session, amp, first, last, emphasis):
        """Run a level's transient to its first checkpoint whose two windows pass the electrical rule.

        The sources start at emphasis_gain times the amplitude for `emphasis` periods, which fills the input
        match that a plain start leaves ringing up for tens of periods. The checkpoints lie check_periods
        apart from `first` to `last` periods; the end of the last one is returned if none passes, and the
        caller's rules then judge it.
        """
        period = self.period
        width = self.plan["window_periods"]
        step = period / self.plan["points_per_period"]
        stop = (last + self.plan["tail_periods"] + 2) * period
        # every point is kept: ngspice tests a stop condition only on points that it keeps
        start = f"tran {step:.6g} {stop:.9g} 0 {step:.6g}"
        if emphasis:
            session.run_until(start, emphasis * period, 2 * step)
            start = None
            self.drive(session, amp)
        end = first
        session.run_until(start, end * period, 2 * step)
        while True:
            waves = self.write(session, "check.txt", self.electrical_vectors())
            if power.settled(self.figures(waves, (end - width) * period), self.figures(waves, end * period)):
                return end
            if end >= last:
                return end
            end = min(end + self.plan["check_periods"], last)
            session.run_until(None, end * period, 2 * step)

    def tail(self, session, amp, following_amp, end):
        """Each device's (mean rise, rth P) and the bias nodes' means after the drive steps to the next level.

        The transient that has settled at this level runs on for tail_periods at the next level's amplitude
        (with the same emphasis on the step), so the next level's presets come from its own dissipation at
        this level's temperatures, with the electrical start-up that remains a fraction of the step.
        """
        period = self.period
        emphasis = self.plan["emphasis_periods"]
        length = self.plan["tail_periods"]
        window = self.plan["probe_window_periods"]
        slack = 2 * period / self.plan["points_per_period"]
        if emphasis:
            self.drive(session, amp + self.emphasis_gain * (following_amp - amp))
            session.run_until(None, (end + emphasis) * period, slack)
        self.drive(session, following_amp)
        session.run_until(None, (end + length) * period, slack)
        waves = self.write(session, "tail.txt", self.thermal_vectors())
        tail_end = (end + length) * period
        heated, present = self.thermal(waves, tail_end, window)
        bias = {node: power.dc(waves["time"], waves[f"v({node})"], self.f0, window, tail_end)
                for node in self.bias_nodes()}
        return {name: (present[name], heated[name]) for name in heated}, bias

    def level(self, index, pin_dbm, presets, following=None):
        """One level: a transient from the presets, judged on its last two windows; retried from the steady rise.

        `following(result)` gives the next level's drive, or None; when it gives one, the settled transient
        runs on at that drive (tail) and its (mean rise, rth P) points and bias means are returned with the
        level, else None.
        """
        amp = self.amplitude(pin_dbm)
        width = self.plan["window_periods"]
        if self.slow:
            first = last = self.plan["slow_warm_periods"] + 2 * width
            emphasis = 0
        else:
            first = self.plan["min_warm_periods"] + 2 * width
            last = self.plan["warm_periods"] + 2 * width
            emphasis = self.plan["emphasis_periods"]
        start_amp = amp * self.emphasis_gain if emphasis else amp
        points = []
        for attempt in range(1, self.plan["max_passes"] + 1):
            session = self.begin(f"level{index}_pass{attempt}", start_amp, presets)
            with self.transient(session):
                end = self.settle(session, amp, first, last, emphasis)
                waves = self.write(session, "waves.txt", self.vectors())
                self.check_presets(waves, presets)
                time = waves["time"]
                early_end = (end - width) * self.period
                late_end = end * self.period
                early = self.figures(waves, early_end)
                late = self.figures(waves, late_end)
                heated, present = self.thermal(waves, late_end)
                points.append({name: (present[name], heated[name]) for name in heated})
                grown = self.moved_away(points)
                steady = self.steady(points, untrusted=grown)
                if grown:
                    self.log.append(f"level {index} pass {attempt}: {len(grown)} devices moved away from their "
                                    f"steady rise, their presets from rth P alone")
                self.last_point = points[-1]
                self.bias_presets = {node: power.dc(time, waves[f"v({node})"], self.f0, width, late_end)
                                     for node in self.bias_nodes()}
                electrical = power.settled(early, late)
                thermal = power.thermal_converged(heated, present)
                moves = power.settle_moves(early, late)
                worst = max(abs(heated[name] - present[name]) for name in heated)
                self.log.append(f"level {index} pass {attempt}: pin {pin_dbm:g} dBm, {end} periods, moves "
                                + ", ".join(f"{key} {value:.4g}" for key, value in moves.items())
                                + f", thermal target off by up to {worst:.3f} K")
                tail = None
                if electrical and thermal:
                    result = self.summary(pin_dbm, waves, late_end, attempt)
                    result["periods"] = end
                    following_pin = following(result) if following is not None else None
                    if following_pin is not None and not self.slow:
                        tail = self.tail(session, amp, self.amplitude(following_pin), end)
                        self.log.append(f"level {index} tail: {self.plan['tail_periods']} periods at "
                                        f"{following_pin:g} dBm")
            if electrical and thermal:
                return result, steady, tail
            self.retries += 1
            presets = steady
        raise BenchError(f"level {index} ({pin_dbm:g} dBm) did not settle in {self.plan['max_passes']} transients")

    def thermal(self, waves, end, width=None):
        """Per device: rth times the dissipation over the window that ends at `end`, and its mean rise.

        The model's thermal network is one rth in parallel with cth, so rth times a window's dissipation is
        the window's mean rise plus tau times its slope, taken from the means of a few periods at its ends.
        """
        time = waves["time"]
        width = width or self.plan["thermal_window_periods"]
        if width % 2 or width < 4:
            raise BenchError(f"a thermal window of {width} periods has no two even parts at its ends")
        part = 2 * (width // 4)
        heated, present = {}, {}
        for hbt in self.hbts:
            trace = waves[f"v({self.thermal_node(hbt)})"]
            first = power.dc(time, trace, self.f0, part, end - (width - part) * self.period)
            second = power.dc(time, trace, self.f0, part, end)
            mean = power.dc(time, trace, self.f0, width, end)
            heated[hbt.key] = mean + hbt.tau * (second - first) / ((width - part) * self.period)
            present[hbt.key] = mean
        return heated, present

    @staticmethod
    def moved_away(points):
        """Devices whose rise lies further from rth P in the last transient than in the one before.

        A retry that moved a device away from its steady rise discredits the feedback that set its preset.
        """
        if len(points) < 2:
            return []
        return [name for name, (mean, heated) in points[-1].items()
                if abs(heated - mean) > abs(points[-2][name][1] - points[-2][name][0])]

    def steady(self, points, untrusted=()):
        """Each device's steady rise from its (mean rise, rth times dissipation) points at one drive.

        The dissipation moves with the temperature, by k kelvin of rth P for each kelvin of rise, so the
        steady rise lies 1 / (1 - k) further out than rth P. Two transients at one drive give k, which is
        kept for the levels that follow; until then k is the plan's thermal_feedback. A device named in
        `untrusted` drops its k and takes the plan's again.
        """
        result = {}
        for name, (mean, heated) in points[-1].items():
            if name in untrusted:
                self.feedback.pop(name, None)
            elif len(points) > 1:
                before_mean, before_heated = points[-2][name]
                if abs(mean - before_mean) > THERMAL_RESOLUTION_K:
                    slope = (heated - before_heated) / (mean - before_mean)
                    self.feedback[name] = min(max(slope, FEEDBACK_MIN), FEEDBACK_MAX)
            feedback = self.feedback.get(name, self.plan["thermal_feedback"])
            result[name] = mean + (heated - mean) / (1.0 - feedback)
        return result

    @staticmethod
    def predict_presets(history, pin_dbm):
        """Thermal presets of the next level from the settled targets of the levels before it.

        None at the first level, where the operating point finds each device's own rise, and the last
        level's targets after one. After two, a straight line through the last two in drive amplitude,
        never below zero, because the dissipation of a class-AB stage moves with its current swing.
        """
        if not history:
            return None
        last_pin, last = history[-1]
        if len(history) < 2:
            return dict(last)
        before_pin, before = history[-2]
        last_amp, before_amp = (10 ** (pin / 20.0) for pin in (last_pin, before_pin))
        if last_amp == before_amp:
            return dict(last)
        share = (10 ** (pin_dbm / 20.0) - last_amp) / (last_amp - before_amp)
        return {name: max(0.0, value + (value - before[name]) * share) for name, value in last.items()}

    def short_transient(self, tag, pin_dbm, presets):
        """(mean rise, rth times dissipation) of every device over the last window of a short transient."""
        periods = self.plan["probe_periods"]
        step = self.period / self.plan["points_per_period"]
        session = self.begin(tag, self.amplitude(pin_dbm), presets)
        with self.transient(session):
            session.run_until(f"tran {step:.6g} {(periods + 2) * self.period:.9g} 0 {step:.6g}",
                              periods * self.period, 2 * step)
            waves = self.write(session, "waves.txt", self.vectors())
            self.check_presets(waves, presets)
        heated, present = self.thermal(waves, periods * self.period, self.plan["probe_window_periods"])
        return {name: (present[name], heated[name]) for name in heated}

    def measure_feedback(self, pin_dbm, steady):
        """Each device's thermal feedback at the first level, from a short transient started 2 K above it.

        The first level is small-signal and starts from the operating point, so a short transient at its
        drive settles electrically at once, and its rth P against the level's own gives k.
        """
        presets = {name: value + FEEDBACK_STEP_K for name, value in steady.items()}
        self.steady([self.last_point, self.short_transient("level0_feedback", pin_dbm, presets)])
        found = [self.feedback.get(name, self.plan["thermal_feedback"]) for name in steady]
        self.log.append(f"level 0 feedback: {self.plan['probe_periods']} periods from {FEEDBACK_STEP_K:g} K above, "
                        f"k from {min(found):.3f} to {max(found):.3f}")

    def summary(self, pin_dbm, waves, end, passes):
        width = self.plan["window_periods"]
        time = waves["time"]
        late = self.figures(waves, end)
        pdc_fft = 0.0
        pdc_trapz = 0.0
        supplies = [(waves[f"v({node})"], numpy.full_like(time, value))
                    for node, value in self.plan["current_supplies"].values()]
        supplies += [(waves[f"v({node})"], -waves[f"i({supply.lower()})"])
                     for supply, node in self.plan["supplies"].items()]
        for voltage, current in supplies:
            # every supply counts at its magnitude, so a bias source that sinks current never flatters PAE
            pdc_fft += abs(power.dc_power_fft(time, voltage, current, self.f0, width, end))
            pdc_trapz += abs(power.dc_power_trapz(time, voltage, current, self.f0, width, end))
        p, n = (waves[f"v({node})"] for node in self.plan["load"])
        vce = {}
        emitter = {}
        collector = {}
        inside = _inside(time, self.f0, width, end)
        for hbt in self.hbts:
            collector_voltage = _node_wave(waves, self.node(hbt, hbt.collector), time)
            emitter_voltage = _node_wave(waves, self.node(hbt, hbt.emitter), time)
            vce[hbt.key] = float(numpy.max((collector_voltage - emitter_voltage)[inside]))
            emitter[hbt.key] = per_emitter(time, waves[self.probe(hbt)], hbt.nx, self.f0, width, end)
            collector[hbt.key] = per_emitter(time, waves[self.probe(hbt, "ic")], hbt.nx, self.f0, width, end)
        pin = 10 ** (pin_dbm / 10.0) * 1e-3
        return {
            "pin_dbm": pin_dbm,
            "pout_dbm": 10 * math.log10(late["pout"] / 1e-3),
            "pae_pct": power.pae_pct(late["pout"], pin, pdc_fft),
            "pdc_w": pdc_fft,
            "pdc_check_pct": power.dc_check_pct(pdc_fft, pdc_trapz),
            "spur_dbc": power.spur_dbc(time, p - n, self.f0, width, end, v_common=(p + n) / 2),
            "vce": vce,
            "emitter": emitter,
            "collector": collector,
            "passes": passes,
        }

    def next_pin(self, levels, done):
        """The drive after the last of `done`, or None when the sweep has its compression or its level count."""
        if len(done) < len(levels):
            return levels[len(done)]
        first, last = done[0], done[-1]
        compression = (first["pout_dbm"] - first["pin_dbm"]) - (last["pout_dbm"] - last["pin_dbm"])
        if compression >= self.plan["compression_db"] or len(levels) >= self.plan["max_levels"]:
            return None
        return levels[-1] + self.plan["step_db"]

    def sweep(self):
        """Every level of the drive plan, from the first to the one past compression; the shared session
        closes at the end, or is stopped if the sweep fails."""
        try:
            done = self._sweep()
        except BaseException:
            self.close_shared(failed=True)
            raise
        self.close_shared()
        return done

    def _sweep(self):
        levels = list(self.plan["levels_dbm"])
        if not levels or levels != sorted(levels):
            raise BenchError("the drive plan must rise")
        if self.tuned is None:
            self.tune()
        done = []
        history = []
        presets = None
        while True:
            index = len(done)
            result, targets, tail = self.level(index, levels[index], presets,
                                               lambda result: self.next_pin(levels, done + [result]))
            history.append((levels[index], targets))
            if index == 0 and not self.slow:
                self.measure_feedback(levels[0], targets)
            done.append(result)
            following = self.next_pin(levels, done)
            if following is None:
                first, last = done[0], done[-1]
                compression = (first["pout_dbm"] - first["pin_dbm"]) - (last["pout_dbm"] - last["pin_dbm"])
                if compression >= self.plan["compression_db"]:
                    return done
                raise BenchError(f"Psat not bracketed: {compression:.2f} dB of compression after {len(levels)} levels")
            if following > levels[-1]:
                levels.append(following)
            if tail is not None:
                point, self.bias_presets = tail
                presets = self.steady([point])
                worst = max(abs(presets[name] - targets[name]) for name in presets)
                self.log.append(f"level {index + 1} presets from the tail of level {index}: steady rise off "
                                f"level {index}'s by up to {worst:.3f} K")
            else:
                presets = self.predict_presets(history, following)


def ngspice_run(folder, text):
    """Run one deck in its own folder with the kit's .spiceinit; the log and its Usage.

    The CPU seconds are the child's user and system time. ngspice's own total analysis time follows
    elapsed time, so on a busy machine it overstates the cost, and it is kept apart as analysis.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copy(spiceinit(), folder / ".spiceinit")
    except SessionError as error:
        raise BenchError(str(error)) from None
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise BenchError(f"ngspice failed in {folder} (see run.log)")
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", result.stdout)
    iterations = re.search(r"^Total iterations = ([0-9]+)\s*$", result.stdout, re.M)
    if not match or not iterations:
        raise BenchError(f"{folder}: no analysis time or iteration count in the ngspice output")
    return log, Usage(cpu, float(match.group(1)), int(iterations.group(1)))


def _inside(time, f0, periods, end):
    # peaks come from the record's own points in the window, means from the resampled window
    return (time >= end - periods / f0 * (1 + 1e-9)) & (time <= end * (1 + 1e-12))


def per_emitter(time, current, nx, f0, periods, end):
    """Peak magnitude and magnitude of the mean of a device's current over the window, divided by its Nx."""
    if isinstance(nx, bool) or not isinstance(nx, int) or nx < 1:
        raise BenchError(f"emitter count must be a whole number of 1 or more, got {nx!r}")
    current = numpy.asarray(current, dtype=float) / nx
    mean = abs(power.dc(time, current, f0, periods, end))
    inside = _inside(numpy.asarray(time, dtype=float), f0, periods, end)
    if not numpy.any(inside):
        raise BenchError("no record point inside the window")
    return float(numpy.max(numpy.abs(current[inside]))), mean


def _node_wave(waves, node, time):
    if node == "0":
        return numpy.zeros_like(time)
    return waves[f"v({node})"]


def read_waves(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no waveforms")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path}: too short")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise BenchError(f"{path}: {len(header)} columns, expected {len(names) + 1}")
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: unreadable line ({error})") from None
    if data.shape[1] != len(names) + 1 or not numpy.all(numpy.isfinite(data)):
        raise BenchError(f"{path}: ragged or non-finite data")
    waves = {"time": data[:, 0]}
    for column, name in enumerate(names, start=1):
        waves[name] = data[:, column]
    return waves


def report(levels, hbts, cpu, runs, tuned, compression_db, out=sys.stdout, retries=0, analysis=None,
           iterations=None):
    saturated = power.saturation([(level["pin_dbm"], level["pout_dbm"], level["pae_pct"]) for level in levels],
                                 compression_db)
    if isinstance(tuned, OwnMatch):
        print(f"no bench tuning, the block's own match: at {tuned.frequency / 1e9:g} GHz S21dd "
              f"{tuned.gain_db:.2f} dB and a group delay of {tuned.delay * tuned.frequency:.3f} periods", file=out)
    else:
        print(f"bench tuning at {tuned.frequency / 1e9:g} GHz: tank {tuned.ltank_side * 1e12:.1f} pH a side, "
              f"input {tuned.zin_side.real:.2f}{tuned.zin_side.imag:+.2f}j ohm a side matched by "
              f"{tuned.cmatch_side * 1e15:.1f} fF and {tuned.lmatch_side * 1e12:.1f} pH, "
              f"small-signal gain {tuned.gain_db:.2f} dB", file=out)
    print("level  pin dBm  pout dBm  gain dB   PAE %  spur dBc  passes", file=out)
    for index, level in enumerate(levels):
        print(f"{index:5d}  {level['pin_dbm']:7.2f}  {level['pout_dbm']:8.3f}  "
              f"{level['pout_dbm'] - level['pin_dbm']:7.3f}  {level['pae_pct']:6.2f}  "
              f"{level['spur_dbc']:8.1f}  {level['passes']:6d}", file=out)
    last = levels[-1]
    print(f"HBT peak V_CE at the largest drive, against BVceo {BVCEO} V and BVcbo {BVCBO} V", file=out)
    for hbt in hbts:
        peak, dc = last["emitter"][hbt.key]
        print(f"  {hbt.key:16s} Nx {hbt.nx:2d}  V_CE peak {last['vce'][hbt.key]:6.3f} V  "
              f"emitter peak {peak * 1e3:6.3f} mA  DC {dc * 1e3:6.3f} mA", file=out)
    # the largest output up to the compression is drawn on the segment that ends at this level
    at_psat = levels[saturated.level]["collector"]
    print(f"collector current an emitter at level {saturated.level}, the first with {compression_db:g} dB "
          f"of compression (reached at {saturated.pin_dbm:.2f} dBm available)", file=out)
    for hbt in hbts:
        peak, dc = at_psat[hbt.key]
        print(f"  {hbt.key:16s} Nx {hbt.nx:2d}  collector peak {peak * 1e3:6.3f} mA  DC {dc * 1e3:6.3f} mA", file=out)
    vce_name, vce_peak = power.peak_abs({hbt.key: max(level["vce"][hbt.key] for level in levels) for hbt in hbts})
    print(f"psat_dbm = {saturated.psat_dbm:.4f}", file=out)
    print(f"pae_peak_pct = {saturated.pae_peak_pct:.4f}", file=out)
    # the curve's largest output is Psat, so the back-off point is taken from it
    print(f"pae_bo6_pct = {power.backoff_pae(saturated.curve):.4f}", file=out)
    print(f"gain_ss_db = {levels[0]['pout_dbm'] - levels[0]['pin_dbm']:.4f}", file=out)
    print(f"vce_peak_v = {vce_peak:.4f}", file=out)
    print(f"emitter_peak_ma = {max(value[0] for level in levels for value in level['emitter'].values()) * 1e3:.4f}",
          file=out)
    print(f"emitter_dc_ma = {max(value[1] for level in levels for value in level['emitter'].values()) * 1e3:.4f}",
          file=out)
    print(f"collector_peak_ma = {max(peak for peak, _ in at_psat.values()) * 1e3:.4f}", file=out)
    print(f"collector_dc_ma = {max(dc for _, dc in at_psat.values()) * 1e3:.4f}", file=out)
    print(f"spur_dbc = {max(level['spur_dbc'] for level in levels):.4f}", file=out)
    print(f"pdc_check_pct = {max(level['pdc_check_pct'] for level in levels):.4f}", file=out)
    print(f"bench_cpu_s = {cpu:.3f}", file=out)
    if analysis is not None:
        print(f"bench_analysis_s = {analysis:.3f}", file=out)
    if iterations is not None:
        # the machine's speed moves CPU seconds by a third from one run to the next; this count does not
        print(f"bench_iterations = {iterations}", file=out)
    print(f"bench_runs = {runs}", file=out)
    print(f"bench_retries = {retries}", file=out)
    return vce_name


SIGNOFF_ENVIRONMENT = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}


def add_signoff_options(parser):
    """--header, --netlist and --folder, defaulting to what signoff sets for a command bench."""
    for key, variable in SIGNOFF_ENVIRONMENT.items():
        parser.add_argument(f"--{key}", default=os.environ.get(variable))


def missing_signoff_option(args, label):
    for key, variable in SIGNOFF_ENVIRONMENT.items():
        if not getattr(args, key):
            print(f"{label}: no {key} ({variable} unset)", file=sys.stderr)
            return True
    return False


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("plan")
    parser.add_argument("--slow", action="store_true", help="wait three thermal time constants a level (the reference)")
    add_signoff_options(parser)
    args = parser.parse_args(argv)
    if missing_signoff_option(args, "power bench"):
        return 2
    try:
        bench = Bench(args.plan, args.header, args.netlist, args.folder)
        bench.slow = args.slow
        levels = bench.sweep()
        for level in levels:
            if level["pdc_check_pct"] > 1.0:
                raise BenchError(f"DC power by FFT and by integration differ by {level['pdc_check_pct']:.2f} %")
        report(levels, bench.hbts, bench.cpu, bench.runs, bench.tuned, bench.plan["compression_db"],
               retries=bench.retries, analysis=bench.analysis, iterations=bench.iterations)
    except (BenchError, ValueError, OSError) as error:
        print(f"power bench: {error}", file=sys.stderr)
        return 1
    finally:
        if "bench" in locals():
            Path(args.folder, "passes.log").write_text("\n".join(bench.log) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
