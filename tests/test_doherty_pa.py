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
    assert {"doherty_pa", "cascode_main", "cascode_aux", "doherty_pa_t1", "doherty_pa_t2", "doherty_pa_split"} <= defined


def test_sections_follow_the_sizing_module():
    pa = catalogue()["doherty_pa"]
    assert pa.sections["t1"].section.impedance == doherty.Z_T1
    assert pa.sections["t2"].section.impedance == doherty.Z_T2
    assert pa.sections["split"].section.impedance == doherty.Z_SPLIT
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
