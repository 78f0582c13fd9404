"""Doherty stage: input match, split, main and auxiliary cascodes, combiner, VCC feed and bias."""

import math
from dataclasses import dataclass, field

from ..devices import Device, Schematic, cmim, inductor2, rppd
from ..primitives.section import QuarterWave, mim_side
from ..rf import doherty, spiral

PORTS = ["RFIN_P", "RFIN_N", "RFOUT_P", "RFOUT_N", "VCC", "VDD_BIAS", "IREF", "VSS"]
SIDES = ("P", "N")

# the cells at 28 GHz and tt on their schematics, a side (signoff sim signoff/cascode.toml sp sp_aux
# sp_aux_on --schematic, less the bench's 2 nH chokes): input G and B, output C
MAIN_INPUT = (2.51e-3, 18.4e-3)
# the auxiliary's input moves from off (0.87 mS, 10.5 mS) to its mean current under drive (2.0 mS, 14.1 mS)
AUX_INPUT = (1.4e-3, 12.3e-3)
MAIN_OUTPUT_C = 35e-15
AUX_OUTPUT_C = 27e-15

# the auxiliary's base resistor holds the split's far end near its design load at every drive
AUX_TERMINATION = 900.0
# rppd at tt: 260 ohm a square and about 65 ohm um of heads (an op run of three sizes: 959, 294 and 49.9 ohm
# for 1 x 3.46, 2 x 2 and 4 x 0.5 um)
RPPD_WIDTH = 1.0
RPPD_SHEET = 260.0
RPPD_HEADS = 65.0

FEED_INDUCTANCE = 600e-12
# the PCell's diameter step leaves about this much
COIL_TOLERANCE = 0.01
OUTPUT_BLOCK = 2e-12
INPUT_BLOCK = 2e-12
VBB_BYPASS = 1e-12
VCC_BYPASS = 2e-12
BYPASS_COUNT = 4

# reference mirrors: IREF into an nmos diode, nmos sinks cascoded from VDD_BIAS, hv pmos sources on VCC
REFERENCE = 100e-6
MIRROR = {"main": 0.5e-3, "aux": 0.3e-3}
PMOS_RATIO = 5
NMOS_UNIT_W = 10.0
NMOS_L = 1.0
PMOS_UNIT_W = 20.0
PMOS_L = 1.0


def mos(name, model, drain, gate, source, bulk, width, length):
    return Device(name, model, (drain, gate, source, bulk), (("w", f"{width:g}u"), ("l", f"{length:g}u"), ("ng", "1"), ("m", "1")))


def shunt_coil(susceptance, frequency=doherty.F0, passes=30):
    """The coil whose admittance to a grounded far end has the given (negative) susceptance at the frequency.

    The coil's own capacitance to the substrate cancels part of its arm's susceptance, so its arm is
    found by bisection at the width that the arm alone would take. Returns the coil and its admittance.
    """
    if not susceptance < 0:
        raise ValueError(f"a shunt coil needs a negative susceptance, got {susceptance!r}")
    omega = 2 * math.pi * frequency
    high = -1 / (omega * susceptance)
    width = spiral.size(high).width

    def held(inductance):
        found = spiral.size(inductance, width=width)
        return found, complex(found.y_parameters(frequency)[0][0])

    low = high / 4
    for _ in range(passes):
        middle = (low + high) / 2
        found, admittance = held(middle)
        if abs(admittance.imag / susceptance - 1) < COIL_TOLERANCE:
            return found, admittance
        # too little susceptance means too much inductance
        if admittance.imag > susceptance:
            high = middle
        else:
            low = middle
    raise ValueError(f"no coil of w={width:g} um holds {susceptance * 1e3:.2f} mS within "
                     f"{100 * COIL_TOLERANCE:g} % in {passes} passes")


def matched_branch(name, conductance, susceptance, passes=4):
    """branch_match with the shunt coil's own loss counted in the input's conductance; the match and its coil."""
    loss = 0.0
    for _ in range(passes):
        match = doherty.branch_match(name, conductance + loss, susceptance)
        found, admittance = shunt_coil(-1 / (2 * math.pi * doherty.F0 * match.shunt_l))
        loss = admittance.real
    return match, found


def coil_device(name, first, second, found):
    return inductor2(name, first, second, "VSS", found.width, found.space, found.diameter, found.turns)


def square_mim(name, top, bottom, capacitance):
    side = mim_side(capacitance)
    return cmim(name, top, bottom, side, side)


def rppd_length(resistance, width=RPPD_WIDTH):
    length = (resistance - RPPD_HEADS / width) * width / RPPD_SHEET
    if length < 0.5:
        raise ValueError(f"{resistance:g} ohm needs an rppd of {length:.2f} um at w={width:g} um, under 0.5 um")
    return round(length, 2)


@dataclass
class DohertyPA:
    name: str = "doherty_pa"
    main: object = None
    aux: object = None
    aux_termination: float = AUX_TERMINATION
    # "section": one quarter-wave section to the auxiliary, whose base resistor terminates it;
    # "branchline": a lumped branch-line hybrid with its isolated port in 50 ohm
    split: str = "branchline"
    sections: dict = field(init=False)

    ports = PORTS

    def __post_init__(self):
        if self.main is None or self.aux is None:
            raise ValueError(f"{self.name}: needs its main and auxiliary cascode cells")
        # T1 takes the main's output capacitance at its input and the auxiliary's at the combining node
        t1 = doherty.quarter_wave("t1", doherty.Z_T1, absorbed_in=MAIN_OUTPUT_C, absorbed_out=AUX_OUTPUT_C)
        t2 = doherty.quarter_wave("t2", doherty.Z_T2)
        self.sections = {
            "t1": QuarterWave(name=self.name + "_t1", section=t1, width=14.0),
            "t2": QuarterWave(name=self.name + "_t2", section=t2, width=16.0),
        }
        omega = 2 * math.pi * doherty.F0
        aux_g, aux_b = AUX_INPUT
        if self.split == "section":
            split = doherty.quarter_wave("split", doherty.Z_SPLIT)
            self.sections["split"] = QuarterWave(name=self.name + "_split", section=split, width=14.0)
            self.input = doherty.input_match()
            aux_g += 1 / self.aux_termination
        elif self.split == "branchline":
            through = doherty.quarter_wave("through", doherty.Z_SPLIT / math.sqrt(2))
            branch = doherty.quarter_wave("branch", doherty.Z_SPLIT)
            self.sections["through"] = QuarterWave(name=self.name + "_through", section=through, width=16.0)
            self.sections["branch"] = QuarterWave(name=self.name + "_branch", section=branch, width=14.0)
            # the hybrid is a 50 ohm network, so the input needs only its DC block
            self.input = []
        else:
            raise ValueError(f"{self.name}: split must be 'section' or 'branchline', got {self.split!r}")
        self.input_coils = [shunt_coil(-1 / (omega * section.shunt_l))[0] for section in self.input]
        self.main_match, self.main_coil = matched_branch("main", *MAIN_INPUT)
        self.aux_match, self.aux_coil = matched_branch("aux", aux_g, aux_b)
        self.feed_coil = spiral.size(FEED_INDUCTANCE)
        self.feed_admittance = complex(self.feed_coil.y_parameters(doherty.F0)[0][0])

    def subcells(self):
        return [self.main, self.aux] + list(self.sections.values())

    def schematic(self):
        devices = []
        omega = 2 * math.pi * doherty.F0

        # input match; its series MIMs block DC from RFIN
        for side in SIDES:
            node = "RFIN_" + side
            for index, section in enumerate(self.input, 1):
                after = f"JIN{index}_{side}" if index < len(self.input) else "J_" + side
                devices.append(coil_device(f"LIN{index}{side}", node, "VSS", self.input_coils[index - 1]))
                devices.append(square_mim(f"CIN{index}{side}", node, after, section.series_c))
                node = after
            if not self.input:
                devices.append(square_mim(f"CIN{side}", node, "J_" + side, INPUT_BLOCK))

        # main branch: series MIM from the junction (or the hybrid's through port), shunt coil to the base bias
        main_in = "J_" if self.split == "section" else "M_"
        for side in SIDES:
            devices.append(square_mim(f"CMB{side}", main_in + side, "BM_" + side, self.main_match.series_c))
            devices.append(coil_device(f"LMB{side}", "BM_" + side, "VBBM", self.main_coil))
        devices.append(Device("MAIN", self.main.name, ("BM_P", "BM_N", "OM_P", "OM_N", "VCC", "IREF_MAIN", "VBBM", "VSS")))

        # split, then the auxiliary's branch
        if self.split == "section":
            split = self.sections["split"]
            devices.append(Device("SPLIT", split.name, ("J_P", "J_N", "A_P", "A_N", "VSS")))
        else:
            # the main takes the through port at -90 degrees, the auxiliary the coupled one at -180
            through, branch = self.sections["through"].name, self.sections["branch"].name
            devices.append(Device("HYBJM", through, ("J_P", "J_N", "M_P", "M_N", "VSS")))
            devices.append(Device("HYBMA", branch, ("M_P", "M_N", "A_P", "A_N", "VSS")))
            devices.append(Device("HYBIA", through, ("ISO_P", "ISO_N", "A_P", "A_N", "VSS")))
            devices.append(Device("HYBJI", branch, ("J_P", "J_N", "ISO_P", "ISO_N", "VSS")))
            for side in SIDES:
                devices.append(rppd(f"RISO{side}", "ISO_" + side, "VSS", "VSS", 4.0, rppd_length(doherty.Z_SPLIT, 4.0)))
        for side in SIDES:
            devices.append(square_mim(f"CAB{side}", "A_" + side, "BA_" + side, self.aux_match.series_c))
            devices.append(coil_device(f"LAB{side}", "BA_" + side, "VBBA", self.aux_coil))
            if self.split == "section":
                devices.append(rppd(f"RAT{side}", "BA_" + side, "VBBA", "VSS", RPPD_WIDTH,
                                    rppd_length(self.aux_termination)))
        devices.append(Device("AUX", self.aux.name, ("BA_P", "BA_N", "C_P", "C_N", "VCC", "IREF_AUX", "VBBA", "VSS")))
        devices.append(square_mim("CVBBM", "VBBM", "VSS", VBB_BYPASS))
        devices.append(square_mim("CVBBA", "VBBA", "VSS", VBB_BYPASS))

        # combiner; the feed coils' susceptance at the combining node is tuned out by CFC
        devices.append(Device("T1", self.sections["t1"].name, ("OM_P", "OM_N", "C_P", "C_N", "VSS")))
        devices.append(Device("T2", self.sections["t2"].name, ("C_P", "C_N", "T_P", "T_N", "VSS")))
        for side in SIDES:
            devices.append(coil_device(f"LFEED{side}", "C_" + side, "VCC", self.feed_coil))
            devices.append(square_mim(f"CFC{side}", "C_" + side, "VSS", -self.feed_admittance.imag / omega))
            devices.append(square_mim(f"COUT{side}", "T_" + side, "RFOUT_" + side, OUTPUT_BLOCK))
        for index in range(BYPASS_COUNT):
            devices.append(square_mim(f"CVCC{index}", "VCC", "VSS", VCC_BYPASS))

        # reference mirrors
        devices.append(mos("MNREF", "sg13_lv_nmos", "IREF", "IREF", "VSS", "VSS", NMOS_UNIT_W, NMOS_L))
        for branch, current in MIRROR.items():
            tag = branch.upper()[0]
            sink = current / PMOS_RATIO
            width = NMOS_UNIT_W * sink / REFERENCE
            devices.append(mos(f"MN{tag}", "sg13_lv_nmos", f"NS_{tag}", "IREF", "VSS", "VSS", width, NMOS_L))
            # the cascode holds the sink's drain near the diode's V_GS at every VCC
            devices.append(mos(f"MN{tag}C", "sg13_lv_nmos", f"PG_{tag}", "VDD_BIAS", f"NS_{tag}", "VSS", width, NMOS_L))
            pmos_width = PMOS_UNIT_W * sink / REFERENCE
            devices.append(mos(f"MP{tag}D", "sg13_hv_pmos", f"PG_{tag}", f"PG_{tag}", "VCC", "VCC", pmos_width, PMOS_L))
            devices.append(mos(f"MP{tag}", "sg13_hv_pmos", f"IREF_{branch.upper()}", f"PG_{tag}", "VCC", "VCC",
                               pmos_width * PMOS_RATIO, PMOS_L))
            devices.append(square_mim(f"CPG{tag}", f"PG_{tag}", "VCC", VBB_BYPASS))
        return Schematic(self.name, list(self.ports), devices)
