import json
import math
import os
import subprocess

import numpy
import pytest

from kusrfcells.rf import loops
from kusrfcells.rf.loop_bench import deck, loop_scale
from kusrfcells.rf.power_bench import BenchError

from conftest import CASES, ROOT

CELL = (CASES / "loops_cell.spice").read_text()


def table(path=CASES / "loops_table.json", change=None):
    data = json.loads(path.read_text())
    if change:
        change(data)
    return data


def inserted(scale=1.0, change=None, text=CELL, tmp_path=None):
    data = table(change=change)
    path = tmp_path / "table.json"
    path.write_text(json.dumps(data))
    cell, found, couplings = loops.read_table(path)
    return loops.insert(text, cell, found, couplings, scale)


def elements(text):
    return {words[0]: words[1:] for words in (line.split() for line in text.splitlines()) if words
            and words[0][0] in "LRK" and not words[0].startswith("Rfloat")}


def devices(text):
    return {words[0]: words[1:] for words in (line.split() for line in text.splitlines()) if words and words[0][0] == "X"}


def test_terminals_move_to_the_far_side(tmp_path):
    text = inserted(tmp_path=tmp_path)
    found = devices(text)
    assert found["X0"][:3] == ["em0", "trunk_x0", "VSS"]
    assert found["X1"][:3] == ["trunk_x1", "em1", "VSS"]
    assert found["X5"][:4] == ["OUT", "VCB", "ce_cb", "VSS"]
    assert found["X6"][:2] == ["VCB", "bypass_x6"]
    assert found["X7"][:2] == ["VCB", "bypass_x7"]
    # base resistor, common-emitter devices and wiring capacitance stay where they were
    assert found["X2"][:3] == ["IN", "bi0", "VSS"]
    assert found["X3"][:4] == ["ce", "bi0", "em0", "VSS"]
    assert "Cw0 ce VSS 1e-15" in text


def test_series_chain_and_coupling(tmp_path):
    found = elements(inserted(tmp_path=tmp_path))
    assert found["Rvss_return"] == ["vss_bus", "vss_return_mid", "1.5"]
    assert found["Lvss_return"] == ["vss_return_mid", "vss", "1e-11"]
    assert found["Ltrunk_x0"] == ["trunk_x0", "vss_bus", "1.5e-12"]
    assert "Rtrunk_x0" not in found
    assert found["Lcollector"] == ["collector_mid", "ce", "7e-12"]
    assert found["Kcollector_vss"] == ["Lcollector", "Lvss_return", "-0.05"]


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_scale_moves_inductance_only(tmp_path, scale):
    found = elements(inserted(scale, tmp_path=tmp_path))
    assert float(found["Lbypass_x6"][2]) == pytest.approx(2.0e-12 * scale)
    assert float(found["Lcollector"][2]) == pytest.approx(7.0e-12 * scale)
    assert float(found["Rcollector"][2]) == pytest.approx(0.7)
    assert float(found["Kcollector_vss"][2]) == pytest.approx(-0.05)


@pytest.mark.parametrize("scale", [0.0, -1.0, float("nan"), float("inf")])
def test_scale_must_be_positive_and_finite(tmp_path, scale):
    with pytest.raises(loops.LoopError, match="loop scale"):
        inserted(scale, tmp_path=tmp_path)


def test_smallest_scale_is_taken(tmp_path):
    found = elements(inserted(1e-3, tmp_path=tmp_path))
    assert float(found["Lcollector"][2]) == pytest.approx(7.0e-15)


def test_net_missing_from_the_netlist(tmp_path):
    def change(data):
        data["loops"][3]["net"] = "ce_q"

    with pytest.raises(loops.LoopError, match="no net ce_q"):
        inserted(change=change, tmp_path=tmp_path)


def test_no_device_terminal_on_the_net(tmp_path):
    def change(data):
        data["loops"][3]["far"][0]["params"]["nx"] = "4"

    with pytest.raises(loops.LoopError, match="no npn13g2 named"):
        inserted(change=change, tmp_path=tmp_path)


def test_terminal_the_model_does_not_have(tmp_path):
    def change(data):
        data["loops"][3]["far"][0]["terminal"] = "s"

    with pytest.raises(loops.LoopError, match="has no terminal"):
        inserted(change=change, tmp_path=tmp_path)


def test_device_terminal_that_cannot_be_split(tmp_path):
    text = (CASES / "loops_short_hbt.spice").read_text()
    with pytest.raises(loops.LoopError, match="cannot be split"):
        inserted(text=text, tmp_path=tmp_path)


def test_new_node_already_in_the_cell(tmp_path):
    def change(data):
        data["loops"][3]["node"] = "bi0"

    with pytest.raises(loops.LoopError, match="already a net"):
        inserted(change=change, tmp_path=tmp_path)


@pytest.mark.parametrize("key, value", [("l_ph", -0.1), ("l_ph", float("nan")), ("r_ohm", float("inf")),
                                        ("r_ohm", -1e-9), ("l_ph", "7")])
def test_bad_values_fail(tmp_path, key, value):
    def change(data):
        data["loops"][3][key] = value

    with pytest.raises(loops.LoopError, match=key):
        inserted(change=change, tmp_path=tmp_path)


def test_zero_resistance_is_taken(tmp_path):
    def change(data):
        data["loops"][3]["r_ohm"] = 0

    found = elements(inserted(change=change, tmp_path=tmp_path))
    assert found["Lcollector"] == ["ce_cb", "ce", "7e-12"]


@pytest.mark.parametrize("k", [1.0, -1.0, 1.0001])
def test_coupling_past_its_limit(tmp_path, k):
    def change(data):
        data["couplings"][0]["k"] = k

    with pytest.raises(loops.LoopError, match="k must lie"):
        inserted(change=change, tmp_path=tmp_path)


def test_coupling_just_inside_its_limit(tmp_path):
    def change(data):
        data["couplings"][0]["k"] = -0.9999

    assert elements(inserted(change=change, tmp_path=tmp_path))["Kcollector_vss"][2] == "-0.9999"


def test_coupling_to_a_loop_of_many_inductors(tmp_path):
    def change(data):
        data["couplings"][0]["second"] = "trunk"

    with pytest.raises(loops.LoopError, match="cannot couple"):
        inserted(change=change, tmp_path=tmp_path)


def test_garbled_table(tmp_path):
    path = tmp_path / "table.json"
    path.write_text('{"cell": "loopcell", "loops": [')
    with pytest.raises(loops.LoopError, match="not JSON"):
        loops.read_table(path)


@pytest.mark.parametrize("table, emitters, nx", [("cascode_main", 14, 7), ("cascode_aux", 10, 5)])
def test_committed_tables_fit_the_built_cells(table, emitters, nx):
    # the built schematic stands in for the extraction, whose devices carry the same models and sizes
    netlist = ROOT / "build" / "netlist" / f"{table}.spice"
    cell, found, couplings = loops.read_table(ROOT / "benches" / "loops" / f"{table}.json")
    assert cell == table
    text = loops.insert(netlist.read_text(), cell, found, couplings, 1.0)
    names = elements(text)
    # every ballast of the array and the reference's own ballast, which shares the return
    assert sum(name.startswith("Ltrunk_") for name in names) == 2 * emitters + 1
    assert sum(name.startswith("Lbypass_") for name in names) == 2
    hbts = [line for line in text.splitlines() if "npn13g2" in line.lower() and f"nx={nx}" in line.lower()]
    assert sum(" ce_p_cb " in f" {line.lower()} " for line in hbts) == 2
    assert sum(" ce_n_cb " in f" {line.lower()} " for line in hbts) == 2


@pytest.mark.parametrize("text, value", [(None, 1.0), ("2", 2.0), ("0.5", 0.5), ("1e-3", 1e-3)])
def test_loop_scale_from_the_environment(text, value):
    environment = {} if text is None else {"SIGNOFF_LOOP_SCALE": text}
    assert loop_scale(environment) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "two", "0", "-1", "nan", "1..5"])
def test_garbled_loop_scale_fails(text):
    with pytest.raises(BenchError, match="SIGNOFF_LOOP_SCALE"):
        loop_scale({"SIGNOFF_LOOP_SCALE": text})


def test_deck_takes_signoff_parameters_last(tmp_path):
    text = deck(ROOT / "benches" / "cascode_sp.sp", tmp_path / "header.spice", tmp_path / "cells.spice",
                {"SIGNOFF_IREF_CE": "2m", "SIGNOFF_LOOP_SCALE": "2"})
    lines = text.splitlines()
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[-2] == ".param iref_ce=2m"
    assert lines[-1] == ".end"
    assert "loop_scale" not in text
    assert "rusage all" in text


def test_deck_without_end_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\nV1 a 0 1\n")
    with pytest.raises(BenchError, match="no .end"):
        deck(path, tmp_path / "h", tmp_path / "n")


def _impedance(folder, cells):
    (folder / "cells.spice").write_text(cells)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerCAP.lib")
    (folder / "run.sp").write_text("\n".join([
        "series loop check", f".lib {kit} cap_typ", ".include cells.spice", "X1 top 0 rescell",
        "V1 top 0 dc 0 ac 1", ".control", "set wr_singlescale", "ac lin 4001 1e9 101e9",
        "let z = -1 / i(V1)", "wrdata z.txt real(z) imag(z)", ".endc", ".end"]) + "\n")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, check=True, timeout=120)
    data = numpy.loadtxt(folder / "z.txt")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_series_resonance_against_hand_calculation(tmp_path, scale):
    bare = tmp_path / "bare"
    bare.mkdir()
    f, bare_z = _impedance(bare, (CASES / "loops_resonance.spice").read_text())
    capacitance = -1 / (2 * math.pi * f[0] * bare_z[0].imag)

    cell, found, couplings = loops.read_table(CASES / "loops_resonance.json")
    text = loops.insert((CASES / "loops_resonance.spice").read_text(), cell, found, couplings, scale)
    looped = tmp_path / "looped"
    looped.mkdir()
    f, z = _impedance(looped, text)
    crossing = numpy.flatnonzero(numpy.diff(numpy.sign(z.imag)) > 0)[0]
    resonance = f[crossing] - z[crossing].imag * (f[crossing + 1] - f[crossing]) / (z[crossing + 1].imag - z[crossing].imag)
    expected = 1 / (2 * math.pi * math.sqrt(100e-12 * scale * capacitance))
    assert resonance == pytest.approx(expected, rel=0.01)
    # the kit capacitor has a series resistance of its own
    assert z[crossing].real - bare_z[crossing].real == pytest.approx(2.0, rel=0.01)
