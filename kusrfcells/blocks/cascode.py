"""Differential cascode: ballasted common-emitter quads under a common-base row."""

from dataclasses import dataclass

from ..devices import Schematic, cmim, npn13g2, rppd
from ..primitives.hbt_array import HbtArray
from ..primitives.strip import DeviceStrip

PORTS = ["IN_P", "IN_N", "OUT_P", "OUT_N", "VCB", "VSS"]
BIAS_PORTS = ["VCC", "IREF", "VBB", "VCB", "VSS"]


@dataclass
class CascodeMain:
    name: str = "cascode_main"
    emitters_per_side: int = 10
    ballast_w: float = 4.0
    ballast_l: float = 0.5
    base_nx: int = 5
    base_devices_per_side: int = 2
    base_w: float = 4.0
    base_l: float = 0.655
    # stabilisation: common-base bypass, cross-coupled neutralisation, output RC
    bypass_w: float = 27.3
    bypass_l: float = 23.4
    neutral_size: float = 2.3
    output_r_w: float = 6.0
    output_r_l: float = 11.27
    output_c_size: float = 18.25
    # optional bias strip below the array; its VCB drives the common-base bases
    bias: tuple = ()
    bias_currents: dict = None

    def __post_init__(self):
        if not isinstance(self.emitters_per_side, int) or self.emitters_per_side < 2 or self.emitters_per_side % 2:
            raise ValueError(f"emitters_per_side must be an even whole number of at least 2, got {self.emitters_per_side!r}")
        if not isinstance(self.base_nx, int) or not 1 <= self.base_nx <= 10:
            raise ValueError(f"base_nx must be a whole number from 1 to 10 (npn13G2 Nx range), got {self.base_nx!r}")
        if not isinstance(self.base_devices_per_side, int) or self.base_devices_per_side < 1:
            raise ValueError(f"base_devices_per_side must be a whole number of at least 1, got {self.base_devices_per_side!r}")
        self.array = HbtArray(name=self.name + "_ce", quads_per_row=self.emitters_per_side // 2, rows=1,
                              ballast_w=self.ballast_w, ballast_l=self.ballast_l,
                              base_w=self.base_w, base_l=self.base_l, emitter="VSS")
        self.strip = None
        if self.bias:
            self.strip = DeviceStrip(name=self.name + "_bias", devices=list(self.bias), ports=BIAS_PORTS,
                                     currents=dict(self.bias_currents or {}))

    @property
    def ports(self):
        if self.strip is None:
            return PORTS
        return ["IN_P", "IN_N", "OUT_P", "OUT_N", "VCC", "IREF", "VBB", "VSS"]

    def bias_net(self, net):
        return net if net in BIAS_PORTS else "BIAS_" + net

    # common-emitter nets in the cell: A is the P side
    NETS = {"CA": "CE_P", "CB": "CE_N", "BA": "IN_P", "BB": "IN_N", "VSS": "VSS"}

    def schematic(self):
        devices = [device.renamed("CE", self.NETS) for device in self.array.schematic().devices]
        for side, collector, emitter in (("P", "OUT_P", "CE_P"), ("N", "OUT_N", "CE_N")):
            for index in range(self.base_devices_per_side):
                devices.append(npn13g2(f"QCB{side}{index}", collector, "VCB", emitter, "VSS", nx=self.base_nx))
        for name in ("CBYPL", "CBYPR"):
            devices.append(cmim(name, "VCB", "VSS", self.bypass_w, self.bypass_l))
        devices.append(cmim("CNEUP", "CE_P", "IN_N", self.neutral_size, self.neutral_size))
        devices.append(cmim("CNEUN", "CE_N", "IN_P", self.neutral_size, self.neutral_size))
        for side in ("P", "N"):
            devices.append(rppd(f"ROUT{side}", "OUT_" + side, "ORC_" + side, "VSS", self.output_r_w, self.output_r_l))
            devices.append(cmim(f"COUT{side}", "ORC_" + side, "VSS", self.output_c_size, self.output_c_size))
        if self.strip is not None:
            nets = {net: self.bias_net(net) for net in self.strip.nets()}
            devices += [device.renamed("BIAS", nets) for device in self.strip.devices]
        return Schematic(self.name, self.ports, devices)

    def draw(self, canvas, kit):
        from .cascode_layout import draw_cascode

        return draw_cascode(self, canvas, kit)
