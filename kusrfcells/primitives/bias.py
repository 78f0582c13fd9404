"""Bias networks of the cascode cells, drawn as device strips."""

from ..devices import cmim, npn13g2, rhigh, rppd

PORTS = ["VCC", "IREF", "VBB", "VCB", "VSS"]
CURRENTS = {"VCC": 2.0, "VSS": 2.0, "VF": 1.0, "B2": 1.0, "VCB": 1.0}


def reference(base_net, cascode_base):
    return [
        npn13g2("QREF", "CREF", "BREF", "EREF", "VSS"),
        rppd("RREFE", "EREF", "VSS", "VSS", 4, 0.5),
        rppd("RREFB", base_net, "BREF", "VSS", 4, 0.655),
        # the cascode keeps the reference's V_CE near the array's
        npn13g2("QREFC", "IREF", cascode_base, "CREF", "VSS"),
    ]


def follower(collector, pull_down):
    return collector + [
        npn13g2("QF", "CF", "IREF", "VF", "VSS", nx=2),
        rppd("RPULL", "VF", "VSS", "VSS", 0.5, pull_down),
        cmim("CREF", "IREF", "VSS", 10, 10),
        # the filter MIM stays on the follower side: on VBB it took common-mode K to 0.48 near 15 GHz
        cmim("CF", "VF", "VSS", 30, 30),
        rppd("RF", "VF", "VBB", "VSS", 4, 1.27),
    ]


def common_base(top_length=3.625, feed_length=1.27):
    return [
        rppd("RB2FEED", "VCC", "B2", "VSS", 2, 9.84),
        npn13g2("QB2D", "B2", "B2", "B2L", "VSS"),
        # V_BE multiplier under the diode, so V_B2 tracks two V_BE
        npn13g2("QB2", "B2L", "B2M", "VSS", "VSS"),
        rppd("RB2TOP", "B2L", "B2M", "VSS", 0.5, top_length),
        rppd("RB2BOT", "B2M", "VSS", "VSS", 0.5, 19.19),
        cmim("CB2", "B2", "VSS", 10, 10),
        rppd("RB2", "B2", "VCB", "VSS", 4, feed_length),
    ]


def main_bias():
    # the diode in the follower's collector holds its V_CE low
    diode = [npn13g2("QFD", "VCC", "VCC", "CF", "VSS", nx=2)]
    return reference("VF", "VCB") + follower(diode, 10) + common_base()


def aux_bias():
    offset = [
        # RUP lifts the reference's base through ROFF, so the array sits below it in class C
        rhigh("ROFF", "VF", "JOFF", "VSS", 0.5, 3.27),
        rhigh("RUP", "VCC", "JOFF", "VSS", 0.5, 25.6),
        # without COFF the follower loop rings near 1 GHz
        cmim("COFF", "VF", "JOFF", 10, 10),
    ]
    # class C leaves the follower 0.2 V more V_CE, taken up by RFC at its own idle current
    diode = [npn13g2("QFD", "VCC", "VCC", "CFD", "VSS", nx=2), rppd("RFC", "CFD", "CF", "VSS", 0.5, 1.675)]
    # with its base on VCB the aux cascode's collector junction opened by 0.5 V at ff, 85 C
    return reference("JOFF", "IREF") + offset + follower(diode, 4.925) + common_base(1.7, 2.81)
