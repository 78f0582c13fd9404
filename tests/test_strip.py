import json

import pytest
from conftest import CASES

from kusrfcells.blocks.cascode import CascodeMain
from kusrfcells.cells import catalogue
from kusrfcells.devices import Device, cmim, npn13g2, rppd
from kusrfcells.netlist import render
from kusrfcells.primitives.bias import CURRENTS, PORTS, aux_bias, main_bias
from kusrfcells.primitives.strip import DeviceStrip


def strip(devices, ports=("A", "VSS"), **options):
    return DeviceStrip(name="strip", devices=list(devices), ports=list(ports), **options)


def follower(**sizes):
    return [npn13g2("Q", "A", "A", "E", "VSS", nx=sizes.get("nx", 1)),
            rppd("R", "E", "VSS", "VSS", sizes.get("w", 1), sizes.get("l", 2))]


def test_netlist_is_the_device_list():
    text = render(catalogue()["bias_main"])
    assert ".subckt bias_main VCC IREF VBB VCB VSS" in text
    assert "XQF CF IREF VF VSS npn13G2 Nx=2 le=0.9u we=0.07u" in text
    assert "XCF VF VSS cap_cmim w=30u l=30u m=1" in text
    assert sum(line.startswith("X") for line in text.splitlines()) == len(main_bias())


def test_npn_finger_limits():
    strip(follower(nx=1))
    strip(follower(nx=10))
    for nx in (0, 11):
        with pytest.raises(ValueError, match="Nx must be a whole number from 1 to 10"):
            strip(follower(nx=nx))


@pytest.mark.parametrize("key,value,message", [
    ("w", 0.495, "w must be from 0.5 to 20.0 um"), ("w", 20.005, "w must be from 0.5 to 20.0 um"),
    ("l", 0.495, "l must be from 0.5 to 50.0 um"), ("l", 50.005, "l must be from 0.5 to 50.0 um"),
    ("w", 1.002, "w must lie on the 0.005 um grid"),
])
def test_rppd_limits(key, value, message):
    strip(follower(**{key: 0.5 if value < 1 else {"w": 20, "l": 50}[key]}))
    with pytest.raises(ValueError, match=message):
        strip(follower(**{key: value}))


def test_mim_limits():
    def cap(width, length):
        return follower() + [cmim("C", "A", "VSS", width, length)]

    strip(cap(1.14, 1.145))
    strip(cap(75, 75))
    with pytest.raises(ValueError, match="w must be at least 1.14 um"):
        strip(cap(1.135, 2))
    with pytest.raises(ValueError, match="area must be from 1.3 to 5625.0 um2"):
        strip(cap(1.14, 1.14))
    with pytest.raises(ValueError, match="area must be from 1.3 to 5625.0 um2"):
        strip(cap(75, 75.005))


def test_current_limits():
    strip(follower(), currents={"A": 8.0})
    for current in (0, 8.001, "1"):
        with pytest.raises(ValueError, match="current of A must be above 0 and at most 8.0 mA"):
            strip(follower(), currents={"A": current})
    with pytest.raises(ValueError, match="current given for unknown net 'VDD'"):
        strip(follower(), currents={"VDD": 1.0})


def test_track_widths_follow_current():
    cell = DeviceStrip(name="bias_main", devices=main_bias(), ports=PORTS, currents=CURRENTS)
    assert cell.track_width("VCC") == pytest.approx(2.0)
    assert cell.track_width("VF") == pytest.approx(1.0)
    assert cell.track_width("CREF") == pytest.approx(0.4)


def test_unknown_device_fails():
    nmos = Device("M1", "sg13_lv_nmos", ("A", "A", "VSS", "VSS"), (("w", "1u"), ("l", "0.13u")))
    with pytest.raises(ValueError, match="unknown device 'M1' of model 'sg13_lv_nmos'"):
        strip(follower() + [nmos])


def test_garbled_net_from_file_fails():
    case = json.loads((CASES / "strip_garbled.json").read_text())
    devices = [Device(item["name"], item["model"], tuple(item["nodes"]), tuple(map(tuple, item["params"])))
               for item in case["devices"]]
    with pytest.raises(ValueError, match="Q1 has a garbled net 'B 1'"):
        strip(devices, case["ports"])


def test_unknown_port_fails():
    with pytest.raises(ValueError, match="port VDD is not a net of any device"):
        strip(follower(), ("A", "VDD", "VSS"))
    with pytest.raises(ValueError, match="VSS must be a port"):
        strip(follower(), ("A",))


def test_substrate_must_be_vss():
    with pytest.raises(ValueError, match="Q substrate must be VSS"):
        strip([npn13g2("Q", "A", "A", "E", "GND"), rppd("R", "E", "VSS", "VSS", 1, 2)])


def test_repeated_device_fails():
    with pytest.raises(ValueError, match="device R appears twice"):
        strip(follower() + [rppd("R", "A", "VSS", "VSS", 1, 2)])


def test_bias_switch_keeps_cascode_main():
    plain = CascodeMain()
    assert plain.ports == ["IN_P", "IN_N", "OUT_P", "OUT_N", "VCB", "VSS"]
    biased = CascodeMain(name="biased", bias=tuple(main_bias()), bias_currents=CURRENTS)
    assert biased.ports == ["IN_P", "IN_N", "OUT_P", "OUT_N", "VCC", "IREF", "VBB", "VSS"]
    nodes = {node for device in biased.schematic().devices for node in device.nodes}
    assert {"VCB", "BIAS_B2", "VBB"} <= nodes and "B2" not in nodes
    assert len(biased.schematic().devices) == len(plain.schematic().devices) + len(main_bias())
    with pytest.raises(ValueError, match="port VCC is not a net of any device"):
        CascodeMain(bias=tuple(follower()))


def test_strip_without_ring_fails():
    with pytest.raises(ValueError, match="a strip needs an npn13G2"):
        strip([rppd("R", "A", "VSS", "VSS", 1, 2)])


def test_rhigh_takes_the_resistor_limits():
    from kusrfcells.devices import rhigh
    base = [npn13g2("Q", "A", "A", "E", "VSS")]
    strip(base + [rhigh("R", "E", "VSS", "VSS", 0.5, 3.27)])
    with pytest.raises(ValueError, match="w must be from 0.5 to 20.0 um"):
        strip(base + [rhigh("R", "E", "VSS", "VSS", 0.495, 3.27)])
    with pytest.raises(ValueError, match="substrate must be VSS"):
        strip(base + [rhigh("R", "E", "VSS", "A", 0.5, 3.27)])

