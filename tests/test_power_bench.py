import json

import numpy
import pytest

from conftest import CASES, ROOT
from kusrfcells.rf.power_bench import Bench, BenchError, Hbt, read_hbts, read_waves


def test_reads_hbts_of_one_cell():
    ports, hbts = read_hbts(CASES / "power_netlist.spice", "pair")
    assert ports == ["in", "out", "vcb", "vss"]
    assert [(hbt.name, hbt.collector, hbt.base, hbt.emitter, hbt.nx) for hbt in hbts] == [
        ("xq1", "mid", "in", "em", 1), ("xq2", "out", "vcb", "mid", 5)]


def test_netlist_errors():
    with pytest.raises(BenchError, match="no subcircuit nokit_cell"):
        read_hbts(CASES / "power_netlist.spice", "nokit_cell")
    with pytest.raises(FileNotFoundError):
        read_hbts(CASES / "absent.spice", "pair")


def test_thermal_time_constant_from_model_card():
    # rth 11.35 kK/W and cth 0.43 pF at Nx = 1 give 4.9 ns, 136 periods at 28 GHz
    assert Hbt("q", "c", "b", "e", 1).tau == pytest.approx(11.35e3 * 0.429e-12, rel=0.01)
    assert Hbt("q", "c", "b", "e", 1).tau * 28e9 == pytest.approx(136, abs=1)


def write_waves(path, rows, names):
    lines = [" ".join(["time"] + names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_reads_waves(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, [[0, 1, 2], [1, 3, 4], [2, 5, 6]], ["v(a)", "v(b)"])
    waves = read_waves(path, ["v(a)", "v(b)"])
    assert list(waves["v(b)"]) == [2, 4, 6]


@pytest.mark.parametrize("text,message", [
    ("", "too short"),
    ("time v(a) v(b)\n0 1 2\n1 3 4\n", "3 columns, expected 2"),
    ("time v(a)\n0 1\n1 x\n2 3\n", "unreadable line"),
    ("time v(a)\n0 1\n1 nan\n2 3\n", "non-finite"),
])
def test_bad_waves_fail(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        read_waves(path, ["v(a)"])


def test_missing_waves_fail(tmp_path):
    with pytest.raises(BenchError, match="ngspice wrote no waveforms"):
        read_waves(tmp_path / "absent.txt", ["v(a)"])


def test_secant_reaches_a_linear_fixed_point():
    # target = 2 + 0.6 preset has its fixed point at 5 K; two passes of plain substitution leave it far off
    history = []
    presets = {"q": 0.0}
    for _ in range(2):
        targets = {"q": 2.0 + 0.6 * presets["q"]}
        history.append((presets, targets))
        presets = Bench.next_presets(history, targets)
    assert presets["q"] == pytest.approx(5.0)


def test_first_presets_are_the_targets():
    history = [(None, {"q": 3.0})]
    assert Bench.next_presets(history, {"q": 1.0}) == {"q": 3.0}


def test_plan_needs_every_key(tmp_path):
    plan = json.loads((ROOT / "benches" / "plans" / "cascode_main.json").read_text())
    del plan["max_passes"]
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(plan))
    with pytest.raises(BenchError, match="no 'max_passes'"):
        Bench(path, CASES / "power_netlist.spice", CASES / "power_netlist.spice", tmp_path)


def test_command_needs_the_signoff_environment(monkeypatch, capsys):
    from kusrfcells.rf import dc_bench, power_bench

    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    assert power_bench.main([str(ROOT / "benches" / "plans" / "cascode_main.json")]) == 2
    assert "SIGNOFF_HEADER unset" in capsys.readouterr().err
    assert dc_bench.main(["cascode_main", "benches/cascode_sp.sp", "--header", "h", "--netlist", "n"]) == 2
    assert "no folder (SIGNOFF_DIR unset)" in capsys.readouterr().err
