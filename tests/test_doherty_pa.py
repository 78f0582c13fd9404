import math

import pytest

from kusrfcells.blocks import doherty_pa
from kusrfcells.cells import catalogue
from kusrfcells.netlist import render
from kusrfcells.rf import doherty

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


def test_committed_netlist_is_the_rendered_one():
    assert (ROOT / "netlist" / "doherty_pa.spice").read_text() == render(catalogue()["doherty_pa"])


def test_netlist_carries_every_subcircuit_it_instantiates():
    text = render(catalogue()["doherty_pa"])
    defined = {line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")}
    kit = {"npn13G2", "rppd", "rhigh", "cap_cmim", "inductor2", "sg13_lv_nmos", "sg13_hv_pmos"}
    used = {[word for word in line.split() if "=" not in word][-1] for line in text.splitlines() if line.startswith("X")}
    assert used - kit <= defined
    assert {"doherty_pa", "cascode_main", "cascode_aux", "doherty_pa_t1", "doherty_pa_t2",
            "doherty_pa_through", "doherty_pa_branch"} <= defined


def test_sections_follow_the_sizing_module():
    pa = catalogue()["doherty_pa"]
    assert pa.sections["t1"].section.impedance == doherty.Z_T1
    assert pa.sections["t2"].section.impedance == doherty.Z_T2
    assert pa.sections["branch"].section.impedance == doherty.Z_SPLIT
    assert pa.sections["through"].section.impedance == pytest.approx(doherty.Z_SPLIT / math.sqrt(2))
    # T1 takes the main's output capacitance at its input and the auxiliary's at the combining node
    assert pa.sections["t1"].section.absorbed_in == doherty_pa.MAIN_OUTPUT_C
    assert pa.sections["t1"].section.absorbed_out == doherty_pa.AUX_OUTPUT_C


@pytest.mark.parametrize("susceptance", [-25e-3, -12.9e-3])
def test_shunt_coil_holds_its_susceptance_with_its_own_capacitance(susceptance):
    found, admittance = doherty_pa.shunt_coil(susceptance)
    assert admittance.imag == pytest.approx(susceptance, rel=doherty_pa.COIL_TOLERANCE)
    # the coil's own capacitance cancels part of its arm, so the arm is smaller than the ideal inductor
    omega = 2 * math.pi * doherty.F0
    assert found.effective_inductance(doherty.F0) < -1 / (omega * susceptance)


@pytest.mark.parametrize("susceptance", [0.0, 5e-3])
def test_shunt_coil_needs_a_negative_susceptance(susceptance):
    with pytest.raises(ValueError, match="negative susceptance"):
        doherty_pa.shunt_coil(susceptance)


def test_block_needs_its_cascodes():
    with pytest.raises(ValueError, match="main and auxiliary"):
        doherty_pa.DohertyPA()


def test_one_section_split_terminates_the_auxiliary_at_its_base():
    cells = catalogue()
    pa = doherty_pa.DohertyPA(main=cells["cascode_main"], aux=cells["cascode_aux"], split="section")
    devices = {device.name: device for device in pa.schematic().devices}
    assert devices["SPLIT"].model == "doherty_pa_split"
    assert devices["RATP"].nodes[:2] == ("BA_P", "VBBA")
    # the junction sits at half the branch resistance, reached by the two-section match
    assert len(pa.input) == 2 and "LIN1P" in devices


def test_branch_line_hybrid_has_its_isolated_port_in_its_impedance():
    pa = catalogue()["doherty_pa"]
    devices = {device.name: device for device in pa.schematic().devices}
    assert [devices[name].nodes[:4] for name in ("HYBJM", "HYBMA", "HYBIA", "HYBJI")] == [
        ("J_P", "J_N", "M_P", "M_N"), ("M_P", "M_N", "A_P", "A_N"),
        ("ISO_P", "ISO_N", "A_P", "A_N"), ("J_P", "J_N", "ISO_P", "ISO_N")]
    assert devices["RISOP"].nodes[:2] == ("ISO_P", "VSS")
    assert devices["CMBP"].nodes[0] == "M_P" and "RATP" not in devices


def test_unknown_split_fails():
    cells = catalogue()
    with pytest.raises(ValueError, match="split must be"):
        doherty_pa.DohertyPA(main=cells["cascode_main"], aux=cells["cascode_aux"], split="nokit")


@pytest.mark.parametrize("resistance, width, fits", [(50.0, 4.0, True), (200.0, 1.0, True), (180.0, 1.0, False)])
def test_rppd_length_against_its_heads(resistance, width, fits):
    # 260 ohm a square and 65 ohm um of heads: 50 ohm at 4 um is 0.52 um, 200 ohm at 1 um is 0.52 um
    if fits:
        assert doherty_pa.rppd_length(resistance, width) == pytest.approx(0.52, abs=0.01)
    else:
        with pytest.raises(ValueError, match="under 0.5 um"):
            doherty_pa.rppd_length(resistance, width)
