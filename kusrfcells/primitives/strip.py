"""A row of kit devices wired through a channel of one Metal3 track per net.

The strip is described by its devices (npn13G2, rppd, rhigh and cap_cmim, as
kusrfcells.devices builds them) and its port nets. The netlist is the device
list itself, and the layout draws every net of that list, so any topology
within the limits below is drawn without new code.
"""

import math
import re
from dataclasses import dataclass, field

from .. import tech
from ..devices import Schematic

NX_MIN, NX_MAX = 1, 10
RPPD_MIN = 0.5
RPPD_MAX_W = 20.0
RPPD_MAX_L = 50.0
# MIM.a, MIM.f and MIM.g of the kit's rule deck
MIM_MIN_SIDE = 1.14
MIM_MIN_AREA = 1.3
MIM_MAX_AREA = 5625.0

# half of the 2 mA/um average DC density that the kit's tech LEF gives Metal3 and Metal4
CURRENT_DENSITY = 1.0
TRACK_MIN = 0.4
CURRENT_MAX = 8.0
DEFAULT_CURRENT = 0.25

NET_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")
NODES = {"npn13G2": 4, "rppd": 3, "rhigh": 3, "cap_cmim": 2}


def microns(device, key):
    params = dict(device.params)
    if key not in params:
        raise ValueError(f"{device.name}: {device.model} has no {key}")
    text = params[key]
    match = re.fullmatch(r"([0-9]*\.?[0-9]+)u", text) if isinstance(text, str) else None
    if not match:
        raise ValueError(f"{device.name}: {key}={text!r} is not a size in um such as '4u'")
    return float(match.group(1))


@dataclass
class DeviceStrip:
    name: str
    devices: list
    ports: list
    currents: dict = field(default_factory=dict)
    default_current: float = DEFAULT_CURRENT

    def __post_init__(self):
        self.validate()

    def validate(self):
        if not self.devices:
            raise ValueError(f"{self.name}: a strip needs at least one device")
        names = set()
        for device in self.devices:
            self._check_device(device)
            if device.name in names:
                raise ValueError(f"{self.name}: device {device.name} appears twice")
            names.add(device.name)
        if not any(device.model == "npn13G2" for device in self.devices):
            raise ValueError(f"{self.name}: a strip needs an npn13G2, because only its ring ties the substrate to VSS")

        used = self.nets()
        for port in self.ports:
            if not isinstance(port, str) or not NET_NAME.match(port):
                raise ValueError(f"{self.name}: port {port!r} is not a net name")
            if port not in used:
                raise ValueError(f"{self.name}: port {port} is not a net of any device")
        if len(set(self.ports)) != len(self.ports):
            raise ValueError(f"{self.name}: ports repeat a net: {self.ports}")
        if "VSS" not in self.ports:
            raise ValueError(f"{self.name}: VSS must be a port, because every substrate ring is tied to it")

        for net, current in list(self.currents.items()) + [("default", self.default_current)]:
            if net != "default" and net not in used:
                raise ValueError(f"{self.name}: current given for unknown net {net!r}")
            if isinstance(current, bool) or not isinstance(current, (int, float)) or not 0 < current <= CURRENT_MAX:
                raise ValueError(f"{self.name}: current of {net} must be above 0 and at most {CURRENT_MAX} mA, got {current!r}")

    def _check_device(self, device):
        model = getattr(device, "model", None)
        if model not in NODES:
            raise ValueError(f"{self.name}: unknown device {getattr(device, 'name', device)!r} "
                             f"of model {model!r}; a strip holds {', '.join(NODES)}")
        if not NET_NAME.match(device.name):
            raise ValueError(f"{self.name}: device name {device.name!r} is not an instance name")
        if len(device.nodes) != NODES[model]:
            raise ValueError(f"{self.name}: {device.name} has {len(device.nodes)} nodes, {model} has {NODES[model]}")
        for node in device.nodes:
            if not isinstance(node, str) or not NET_NAME.match(node):
                raise ValueError(f"{self.name}: {device.name} has a garbled net {node!r}")
        params = dict(device.params)
        if model == "npn13G2":
            nx = params.get("Nx")
            if not (isinstance(nx, str) and nx.isdigit() and NX_MIN <= int(nx) <= NX_MAX):
                raise ValueError(f"{self.name}: {device.name} Nx must be a whole number from {NX_MIN} to {NX_MAX}, got {nx!r}")
            if params.get("le") != "0.9u" or params.get("we") != "0.07u":
                raise ValueError(f"{self.name}: {device.name} must keep the PCell's emitter, le=0.9u we=0.07u")
            if device.nodes[3] != "VSS":
                raise ValueError(f"{self.name}: {device.name} substrate must be VSS, got {device.nodes[3]}")
        elif model in ("rppd", "rhigh"):
            width, length = microns(device, "w"), microns(device, "l")
            for key, value, most in (("w", width, RPPD_MAX_W), ("l", length, RPPD_MAX_L)):
                if not RPPD_MIN <= value <= most:
                    raise ValueError(f"{self.name}: {device.name} {key} must be from {RPPD_MIN} to {most} um, got {value:g}")
                if not tech.on_grid(value):
                    raise ValueError(f"{self.name}: {device.name} {key} must lie on the {tech.GRID} um grid, got {value:g}")
            if params.get("m") != "1" or params.get("b") != "0":
                raise ValueError(f"{self.name}: {device.name} must be one straight body, m=1 b=0")
            if device.nodes[2] != "VSS":
                raise ValueError(f"{self.name}: {device.name} substrate must be VSS, got {device.nodes[2]}")
        else:
            width, length = microns(device, "w"), microns(device, "l")
            for key, value in (("w", width), ("l", length)):
                if value < MIM_MIN_SIDE:
                    raise ValueError(f"{self.name}: {device.name} {key} must be at least {MIM_MIN_SIDE} um, got {value:g}")
                if not tech.on_grid(value):
                    raise ValueError(f"{self.name}: {device.name} {key} must lie on the {tech.GRID} um grid, got {value:g}")
            if not MIM_MIN_AREA <= width * length <= MIM_MAX_AREA:
                raise ValueError(f"{self.name}: {device.name} area must be from {MIM_MIN_AREA} to {MIM_MAX_AREA} um2, "
                                 f"got {width * length:g}")
            if params.get("m") != "1":
                raise ValueError(f"{self.name}: {device.name} must be one capacitor, m=1")
            if device.nodes[0] == device.nodes[1]:
                raise ValueError(f"{self.name}: {device.name} has both plates on {device.nodes[0]}")

    def nets(self):
        found = []
        for device in self.devices:
            for node in device.nodes:
                if node not in found:
                    found.append(node)
        return found

    def current(self, net):
        return self.currents.get(net, self.default_current)

    def track_width(self, net):
        width = max(TRACK_MIN, self.current(net) / CURRENT_DENSITY)
        return math.ceil(round(width / tech.GRID, 6)) * tech.GRID

    def row(self):
        return [device for device in self.devices if device.model != "cap_cmim"]

    def capacitors(self):
        return [device for device in self.devices if device.model == "cap_cmim"]

    def schematic(self):
        return Schematic(self.name, list(self.ports), list(self.devices))

    def draw(self, canvas, kit):
        from .strip_layout import draw_strip

        return draw_strip(self, canvas, kit)
