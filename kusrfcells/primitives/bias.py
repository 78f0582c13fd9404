"""The bias network of the cascode cells as a device strip; values are placeholders until the bias study."""

from ..devices import cmim, npn13g2, rppd

PORTS = ["VCC", "IREF", "VBB", "VCB", "VSS"]
CURRENTS = {"VCC": 2.0, "VSS": 2.0, "VB": 1.0}


def bias_devices():
    return [
        # reference
        npn13g2("QREF", "NR", "BR", "ER", "VSS"),
        rppd("RREF", "ER", "VSS", "VSS", 4, 0.5),
        rppd("RBREF", "VB", "BR", "VSS", 4, 0.655),
        npn13g2("QCAS", "IREF", "VCB", "NR", "VSS"),

        # follower and its filtered feed
        npn13g2("QFOL", "VCC", "IREF", "VB", "VSS", nx=2),
        rppd("RPD", "VB", "VSS", "VSS", 1, 10),
        rppd("RFIL", "VB", "VBB", "VSS", 4, 1),
        cmim("CFIL", "VBB", "VSS", 30, 30),

        # common-base bias: diode stack from VCC
        rppd("RTOP", "VCC", "NT", "VSS", 1, 8),
        npn13g2("QD1", "NT", "NT", "ND", "VSS", nx=2),
        npn13g2("QD2", "ND", "ND", "NM", "VSS", nx=2),
        rppd("RM", "NM", "VSS", "VSS", 2, 2),
        rppd("RVCB", "NT", "VCB", "VSS", 2, 2),
        cmim("CVCB", "VCB", "VSS", 10, 10),
    ]
