import io
import json
import math
import re

import numpy
import pytest

from conftest import CASES, ROOT
from kusrfcells.rf import tuning
from kusrfcells.rf.power_bench import (Bench, BenchError, Hbt, Netlist, OwnMatch, check_plan_keys, check_schedule,
                                       header_subcircuits, kit_subcircuits, per_emitter, read_hbts, read_waves, report,
                                       tuning_deck)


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


def test_first_level_starts_from_the_operating_point():
    assert Bench.predict_presets([], -25.0) is None


def test_second_level_starts_from_the_first_ones_targets():
    assert Bench.predict_presets([(-25.0, {"q": 3.0})], -10.0) == {"q": 3.0}


def test_presets_follow_a_line_through_the_last_two_levels_in_amplitude():
    # drive amplitudes of 1, 2 and 4 (0, 6.02 and 12.04 dBm)
    history = [(-20.0, {"q1": 1.0, "q2": 9.0}), (0.0, {"q1": 4.0, "q2": 6.0}), (20 * math.log10(2), {"q1": 6.0, "q2": 5.0})]
    presets = Bench.predict_presets(history, 20 * math.log10(4))
    assert presets == pytest.approx({"q1": 10.0, "q2": 3.0})
    # in dBm the same line would give 8 and 4
    assert presets["q1"] > 8.0 + 1.0
    # a falling rise is held at zero, never below
    assert Bench.predict_presets(history, 20 * math.log10(16))["q2"] == 0.0


def test_presets_at_a_repeated_drive_are_the_last_targets():
    history = [(-10.0, {"q": 4.0}), (-10.0, {"q": 5.0})]
    assert Bench.predict_presets(history, -10.0) == {"q": 5.0}
    assert Bench.predict_presets(history, -4.0) == {"q": 5.0}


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
    assert dc_bench.main(["cascode_main", "benches/cascode_sp.sp", "--collectors", "CE_P", "--header", "h", "--netlist", "n"]) == 2
    assert "no folder (SIGNOFF_DIR unset)" in capsys.readouterr().err


# collector current an emitter at the Psat level

F0 = 28e9
PERIOD = 1 / F0


def stand_in(hbts):
    """A bench with its plan and devices but no ngspice, for synthetic records."""
    bench = Bench.__new__(Bench)
    bench.plan = {"window_periods": 10, "thermal_window_periods": 10, "thermal_feedback": 0.0, "load": ["load_p", "load_n"], "supplies": {"VCC": "vcc"},
                  "current_supplies": {}, "r_load": 100, "bias_nodes": []}
    bench.instance = "xdut"
    bench.bias_nets = []
    bench.bias_presets = {}
    bench.f0 = F0
    bench.period = PERIOD
    bench.ports = {"in": "in_p", "out": "out_p", "vcb": "vcb", "vss": "0"}
    bench.hbts = hbts
    return bench


def synthetic_waves(bench, currents):
    """Record of 40 periods at 64 points a period; currents maps a device to (probe, DC, peak ripple) in A."""
    time = numpy.arange(40 * 64 + 1) * PERIOD / 64
    ripple = numpy.cos(2 * numpy.pi * F0 * time)
    waves = {name: numpy.zeros_like(time) for name in bench.vectors()}
    waves["time"] = time
    waves["v(load_p)"] = 0.5 * ripple
    waves["v(load_n)"] = -0.5 * ripple
    waves["v(vcc)"] = numpy.full_like(time, 2.5)
    waves["i(vcc)"] = numpy.full_like(time, -10e-3)
    for hbt in bench.hbts:
        for terminal, (mean, peak) in currents[hbt.name].items():
            waves[bench.probe(hbt, terminal)] = mean + peak * ripple
    return waves


def test_collector_probe_is_saved():
    bench = stand_in([Hbt("xq1", "mid", "in", "em", 1, "xdut")])
    assert "@q.xdut.xq1.qnpn13g2[ic]" in bench.vectors()
    assert "@q.xdut.xq1.qnpn13g2[ie]" in bench.vectors()


@pytest.mark.parametrize("first_nx, second_nx", [(1, 4), (4, 1)])
def test_summary_divides_each_current_by_its_emitters(first_nx, second_nx):
    bench = stand_in([Hbt("xq1", "mid", "in", "em", first_nx, "xdut"), Hbt("xq2", "out", "vcb", "mid", second_nx, "xdut")])
    currents = {"xq1": {"ic": (4e-3, 2e-3), "ie": (-4.1e-3, 2e-3)}, "xq2": {"ic": (8e-3, 6e-3), "ie": (-8.2e-3, 6e-3)}}
    level = bench.summary(0.0, synthetic_waves(bench, currents), 40 * PERIOD, 1)
    for hbt in bench.hbts:
        mean, peak = currents[hbt.name]["ic"]
        assert level["collector"][hbt.key] == pytest.approx(((mean + peak) / hbt.nx, mean / hbt.nx), rel=1e-9)
        mean, peak = currents[hbt.name]["ie"]
        assert level["emitter"][hbt.key] == pytest.approx(((abs(mean) + peak) / hbt.nx, abs(mean) / hbt.nx), rel=1e-9)


def test_per_emitter_refuses_bad_input():
    time = numpy.arange(40 * 64 + 1) * PERIOD / 64
    with pytest.raises(BenchError, match="emitter count"):
        per_emitter(time, numpy.ones_like(time), 0, F0, 20, 40 * PERIOD)
    with pytest.raises(ValueError, match="NaN"):
        per_emitter(time, numpy.full_like(time, numpy.nan), 1, F0, 20, 40 * PERIOD)
    with pytest.raises(ValueError, match="not inside the record"):
        per_emitter(time, numpy.ones_like(time), 1, F0, 20, 41 * PERIOD)


SWEEP = [(-20.0, -5.0, 1.0), (-10.0, 5.0, 8.0), (-4.0, 10.0, 20.0), (0.0, 12.0, 28.0), (3.0, 13.0, 30.0),
         (6.0, 13.5, 29.0)]


def levels_with(collector_at_psat):
    hbts = [Hbt("xq1", "mid", "in", "em", 1, "xdut"), Hbt("xq2", "out", "vcb", "mid", 4, "xdut")]
    levels = []
    for index, (pin, pout, pae) in enumerate(SWEEP):
        small = {hbt.key: (1e-3, 0.5e-3) for hbt in hbts}
        # the last level, past the compression, draws the most and must not be reported
        largest = {hbt.key: (9e-3, 7e-3) for hbt in hbts}
        collector = collector_at_psat if index == 4 else largest if index == 5 else small
        levels.append({"pin_dbm": pin, "pout_dbm": pout, "pae_pct": pae, "spur_dbc": -60.0, "passes": 1,
                       "pdc_check_pct": 0.1, "vce": {hbt.key: 2.0 for hbt in hbts},
                       "emitter": dict(largest if index == 5 else small), "collector": collector})
    return hbts, levels


def printed(text, name):
    return float(text.split(f"\n{name} = ")[1].split()[0])


@pytest.mark.parametrize("collector", [
    {"xdut.xq1": (3e-3, 1.2e-3), "xdut.xq2": (5e-3, 0.8e-3)},
    {"xdut.xq1": (5e-3, 0.8e-3), "xdut.xq2": (3e-3, 1.2e-3)},
])
def test_report_takes_the_collector_current_at_the_psat_level(collector):
    hbts, levels = levels_with(collector)
    tuned = tuning.Tuning(28e9, 1.2e-9, 0.9e-9, 0.15e-12, 20.0, 20 - 10j)
    out = io.StringIO()
    report(levels, hbts, 1.0, 6, tuned, 4.0, out=out)
    text = out.getvalue()
    assert printed(text, "collector_peak_ma") == pytest.approx(5.0)
    assert printed(text, "collector_dc_ma") == pytest.approx(1.2)
    # the old figures stay the largest over every level
    assert printed(text, "emitter_peak_ma") == pytest.approx(9.0)
    assert printed(text, "psat_dbm") == pytest.approx(12.5)
    assert printed(text, "pae_peak_pct") == pytest.approx(29.0)
    assert printed(text, "pae_bo6_pct") == pytest.approx(11.6)


def test_report_fails_short_of_the_compression():
    hbts, levels = levels_with({})
    tuned = tuning.Tuning(28e9, 1.2e-9, 0.9e-9, 0.15e-12, 20.0, 20 - 10j)
    with pytest.raises(ValueError, match="short of 12 dB"):
        report(levels, hbts, 1.0, 6, tuned, 12.0, out=io.StringIO())


# kit libraries of the tt corner, as signoff writes them into a header
TT_HEADER = """* tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.temp 27
.param vdd=2.5
"""


def test_klu_and_sparse_agree_on_the_extracted_cell(tmp_path):
    import os
    import subprocess

    result = subprocess.run(["signoff", "extract", "signoff/cascode.toml", "cascode_main"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = ROOT / "build" / "extracted" / "cascode_main.spice"
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    header = tmp_path / "header.spice"
    header.write_text(TT_HEADER.format(models=models))
    bench = Bench(ROOT / "benches" / "plans" / "cascode_main.json", header, netlist, tmp_path)
    bench.tune()
    amp = (8.0 * 100 * 1e-3) ** 0.5
    figures = {}
    for solver in ("sparse", "klu"):
        bench.solver = solver
        waves = bench.run(solver, amp, 60, None)
        figures[solver] = bench.figures(waves, 60 * bench.period)
    sparse, klu = figures["sparse"], figures["klu"]
    assert klu["pout"] == pytest.approx(sparse["pout"], rel=1e-3)
    assert klu["pdc:VCC"] == pytest.approx(sparse["pdc:VCC"], rel=1e-3)
    assert ".option klu" in (tmp_path / "klu" / "run.sp").read_text()
    assert ".option klu" not in (tmp_path / "sparse" / "run.sp").read_text()


def test_unknown_solver_fails(tmp_path):
    bench = stand_in([Hbt("xq1", "mid", "in", "em", 1, "xdut")])
    bench.solver = "nokit_solver"
    with pytest.raises(BenchError, match="unknown solver"):
        bench.deck(1.0, 10, None)


def test_bias_nodes_map_ports_and_inner_nets():
    bench = stand_in([Hbt("xq1", "mid", "in", "em", 1, "xdut")])
    bench.bias_nets = ["bias_b2", "in", "bias_vf", "xmain.vcb"]
    assert bench.bias_nodes() == ["xdut.bias_b2", "in_p", "xdut.bias_vf", "xdut.xmain.vcb"]
    assert bench.vectors()[-4:] == ["v(xdut.bias_b2)", "v(in_p)", "v(xdut.bias_vf)", "v(xdut.xmain.vcb)"]
    # two instances' nets that meet at one port are preset once
    bench.bias_nets = ["in", "in", "vcb"]
    assert bench.bias_nodes() == ["in_p", "vcb"]
    bench.bias_nets = ["vss"]
    with pytest.raises(BenchError, match="ground"):
        bench.bias_nodes()


def test_bias_presets_go_into_the_next_deck(tmp_path):
    plan = json.loads((ROOT / "benches" / "plans" / "cascode_main.json").read_text())
    bench = stand_in([Hbt("xq1", "mid", "in", "em", 1, "xdut")])
    bench.plan.update({key: plan[key] for key in ("cell", "points_per_period", "cblock", "tuning")})
    bench.header = bench.netlist = tmp_path / "n.spice"
    bench.circuit = tmp_path / "c.cir"
    bench.tuned = tuning.Tuning(28e9, 1e-9, 1e-10, 1e-13, 10.0, 5 - 30j)
    bench.solver = "klu"
    assert ".ic v(xdut.vcb)" not in bench.deck(1.0, 10, None)
    bench.bias_presets = {"xdut.vcb": 1.7512, "iref": 1.61}
    text = bench.deck(1.0, 10, None)
    assert ".ic v(xdut.vcb)=1.7512" in text and ".ic v(iref)=1.61" in text
    assert text.index(".ic v(xdut.vcb)") < text.index(".control")


def parametric_bench(tmp_path):
    plan = json.loads((ROOT / "benches" / "plans" / "cascode_main.json").read_text())
    bench = stand_in([Hbt("xq1", "mid", "in", "em", 1, "xdut")])
    bench.plan.update({key: plan[key] for key in ("cell", "points_per_period", "cblock", "tuning")})
    bench.bias_nets = ["vcb", "in"]
    bench.header = bench.netlist = tmp_path / "n.spice"
    bench.circuit = tmp_path / "c.cir"
    bench.tuned = tuning.Tuning(28e9, 1e-9, 1e-10, 1e-13, 10.0, 5 - 30j)
    bench.solver = "klu"
    return bench


def test_a_parametric_circuit_presets_every_node_through_a_parameter(tmp_path):
    bench = parametric_bench(tmp_path)
    bench.bias_presets = {"vcb": 1.75, "in_p": 0.87}
    lines = bench.session_deck(1.0, {"xdut.xq1": 12.5}, parametric=True).splitlines()
    assert ".param preset1=12.5" in lines and ".ic v(xdut.xq1.t)={preset1}" in lines
    assert ".param preset2=0.87" in lines and ".ic v(in_p)={preset2}" in lines
    assert ".ic v(vcb)={preset3}" in lines
    # no preset is written twice, as a number beside its parameter
    assert not [line for line in lines if line.startswith(".ic") and "{" not in line]


@pytest.mark.parametrize("presets,bias", [
    (None, {"vcb": 1.75, "in_p": 0.87}),
    ({"xdut.xq1": 12.5}, {"vcb": 1.75}),
    ({"xdut.xq1": 12.5}, {}),
])
def test_a_parametric_circuit_without_every_preset_fails(tmp_path, presets, bias):
    bench = parametric_bench(tmp_path)
    bench.bias_presets = bias
    with pytest.raises(BenchError, match="needs a preset for every"):
        bench.session_deck(1.0, presets, parametric=True)


@pytest.mark.parametrize("start,caught", [(12.5, False), (12.5009, False), (12.502, True), (12.498, True)])
def test_a_transient_that_did_not_start_from_its_presets_fails(tmp_path, start, caught):
    bench = parametric_bench(tmp_path)
    bench.bias_presets = {"vcb": 1.75, "in_p": 0.87}
    waves = {"v(xdut.xq1.t)": numpy.array([start, 13.0]), "v(vcb)": numpy.array([1.75, 1.7]),
             "v(in_p)": numpy.array([0.87, 0.9])}
    if caught:
        with pytest.raises(BenchError, match="not at its preset"):
            bench.check_presets(waves, {"xdut.xq1": 12.5})
    else:
        bench.check_presets(waves, {"xdut.xq1": 12.5})
    # the first level has no presets to hold
    bench.check_presets(waves, None)


class FakeSession:
    def __init__(self, reply):
        self.reply = reply
        self.sent = []

    def tally(self):
        self.sent.append("tally")

    def command(self, text):
        self.sent.append(text)
        return self.reply if text == "reset" else ""


def test_a_restart_alters_every_preset_and_needs_the_reset(tmp_path):
    bench = parametric_bench(tmp_path)
    bench.bias_presets = {"vcb": 1.75, "in_p": 0.87}
    session = FakeSession("Reset re-loads circuit power bench cascode_main\n")
    bench.restart(session, 0.25, {"xdut.xq1": 14.0})
    assert session.sent[:3] == ["tally", "destroy all", "alterparam amp=0.25"]
    assert "alterparam preset1=14" in session.sent and "alterparam preset3=1.75" in session.sent
    assert session.sent[-1] == "reset"
    with pytest.raises(BenchError, match="did not reset"):
        bench.restart(FakeSession("Error: no circuit loaded\n"), 0.25, {"xdut.xq1": 14.0})


# the thermal rule of a level

TAU = 136 * PERIOD


def thermal_record(bench, offsets, steady=20.0, periods=50):
    """A level whose thermal nodes start `offset` K from a steady rise and relax with the model's tau."""
    time = numpy.arange(periods * 64 + 1) * PERIOD / 64
    waves = {name: numpy.zeros_like(time) for name in bench.vectors()}
    waves["time"] = time
    for hbt in bench.hbts:
        # the dissipation's ripple at 2 f0 shows on the node, a few mK
        waves[f"v({bench.thermal_node(hbt)})"] = (steady + offsets[hbt.name] * numpy.exp(-time / hbt.tau)
                                                  + 0.003 * numpy.cos(4 * numpy.pi * F0 * time))
    return waves


@pytest.mark.parametrize("offsets,caught", [
    ({"xq1": 5.0, "xq2": 0.0}, True),
    ({"xq1": 0.0, "xq2": -5.0}, True),
    ({"xq1": 0.3, "xq2": -0.3}, False),
    ({"xq1": 0.0, "xq2": 0.0}, False),
])
def test_thermal_rule_catches_a_preset_5_k_off(offsets, caught):
    from kusrfcells.rf import power

    bench = stand_in([Hbt("xq1", "mid", "in", "em", 1, "xdut"), Hbt("xq2", "out", "vcb", "mid", 1, "xdut")])
    waves = thermal_record(bench, offsets)
    heated, present = bench.thermal(waves, 50 * PERIOD)
    # rth times the dissipation is the steady rise, whatever the start, for a device without feedback
    for name in heated:
        assert heated[name] == pytest.approx(20.0, abs=0.01)
    assert power.thermal_converged(heated, present) is not caught
    worst = max(abs(heated[name] - present[name]) for name in heated)
    if caught:
        # 5 K decays by exp(-45 / 136) to about 3.6 K at the last window
        assert worst == pytest.approx(5.0 * math.exp(-45 / 136), rel=0.02)


# on the schematic of cascode_main at tt, the kit's typical models

def _schematic_bench(folder):
    import os

    netlist = ROOT / "build" / "netlist" / "cascode_main.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run 'make netlists' first")
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    header = folder / "header.spice"
    header.write_text(TT_HEADER.format(models=models))
    return Bench(ROOT / "benches" / "plans" / "cascode_main.json", header, netlist, folder)


def test_planted_5_k_preset_is_caught_on_the_schematic(tmp_path):
    bench = _schematic_bench(tmp_path)
    bench.tune()
    settled, targets, tail = bench.level(0, -25.0, None)
    assert bench.retries == 0 and tail is None
    planted = {name: value + 5.0 for name, value in targets.items()}
    again, _, _ = bench.level(1, -25.0, planted)
    # the first transient passes the electrical rule and fails the thermal one, and a retry settles
    assert bench.retries >= 1
    first = re.search(r"level 1 pass 1: .*moves pout ([0-9.e+-]+), pdc:VCC ([0-9.e+-]+), "
                      r"thermal target off by up to ([0-9.]+) K", "\n".join(bench.log))
    assert first, bench.log
    assert float(first.group(1)) < 0.02 and float(first.group(2)) < 0.005
    assert float(first.group(3)) > 0.5
    assert again["pout_dbm"] == pytest.approx(settled["pout_dbm"], abs=0.02)
    bench.close_shared()


def test_fast_and_slow_modes_agree_on_the_schematic(tmp_path):
    from kusrfcells.rf import power

    figures = {}
    for mode in ("fast", "slow"):
        folder = tmp_path / mode
        folder.mkdir()
        bench = _schematic_bench(folder)
        bench.slow = mode == "slow"
        levels = bench.sweep()
        curve = [(level["pin_dbm"], level["pout_dbm"], level["pae_pct"]) for level in levels]
        saturated = power.saturation(curve, bench.plan["compression_db"])
        figures[mode] = (saturated.psat_dbm, saturated.pae_peak_pct, power.backoff_pae(saturated.curve))
        # the device currents swing under drive; a record that held the operating point's value would not
        assert any(peak > 1.2 * mean for peak, mean in levels[-1]["emitter"].values()), mode
    fast, slow = figures["fast"], figures["slow"]
    assert fast[0] == pytest.approx(slow[0], abs=0.05)
    assert fast[1] == pytest.approx(slow[1], abs=0.3)
    assert fast[2] == pytest.approx(slow[2], abs=0.3)


def test_steady_rise_counts_the_thermal_feedback():
    # rth P = 5 + 0.6 T settles at 12.5 K; two transients at one drive give the feedback
    bench = stand_in([Hbt("xq1", "mid", "in", "em", 1, "xdut")])
    bench.feedback = {}
    bench.plan["thermal_feedback"] = 0.0
    points = [{"q": (14.0, 5 + 0.6 * 14.0)}]
    assert bench.steady(points) == {"q": pytest.approx(5 + 0.6 * 14.0)}
    # the plan's prior takes the point half of the way further out
    bench.plan["thermal_feedback"] = 0.5
    assert bench.steady(points) == {"q": pytest.approx(14.0 + 2 * (5 + 0.6 * 14.0 - 14.0))}
    points.append({"q": (13.0, 5 + 0.6 * 13.0)})
    assert bench.steady(points)["q"] == pytest.approx(12.5)
    assert bench.feedback["q"] == pytest.approx(0.6)
    # the next level's single transient keeps the feedback found here
    assert bench.steady([{"q": (20.0, 2 + 0.6 * 20.0)}])["q"] == pytest.approx(5.0)


@pytest.mark.parametrize("first,second,kept", [
    ((14.0, 10.0), (13.0, 15.0), 0.0),
    ((14.0, 5.0), (13.0, 4.05), 0.8),
    ((14.0, 12.0), (14.01, 12.5), 0.0),
])
def test_feedback_is_bounded_and_needs_a_move(first, second, kept):
    bench = stand_in([Hbt("xq1", "mid", "in", "em", 1, "xdut")])
    bench.feedback = {}
    bench.steady([{"q": first}, {"q": second}])
    assert bench.feedback.get("q", 0.0) == pytest.approx(kept)


def test_feedback_from_a_relaxing_node():
    # a node whose dissipation rises 0.4 K of rth P a kelvin relaxes with tau / 0.6; two windows of two
    # transients, started 5 K and 2 K above, give back its steady rise of 20 K
    bench = stand_in([Hbt("xq1", "mid", "in", "em", 1, "xdut")])
    bench.feedback = {}
    hbt = bench.hbts[0]
    time = numpy.arange(50 * 64 + 1) * PERIOD / 64
    points = []
    for offset in (5.0, 2.0):
        waves = {name: numpy.zeros_like(time) for name in bench.vectors()}
        waves["time"] = time
        waves[f"v({bench.thermal_node(hbt)})"] = 20.0 + offset * numpy.exp(-time * 0.6 / hbt.tau)
        heated, present = bench.thermal(waves, 50 * PERIOD)
        remaining = offset * math.exp(-45 * 0.6 / 136)
        assert present[hbt.key] == pytest.approx(20.0 + remaining, rel=1e-3)
        assert heated[hbt.key] == pytest.approx(20.0 + 0.4 * remaining, abs=0.01)
        points.append({name: (present[name], heated[name]) for name in heated})
    assert bench.steady(points)[hbt.key] == pytest.approx(20.0, abs=0.02)
    assert bench.feedback[hbt.key] == pytest.approx(0.4, abs=0.01)


def test_thermal_window_needs_two_even_ends():
    bench = stand_in([Hbt("xq1", "mid", "in", "em", 1, "xdut")])
    waves = thermal_record(bench, {"xq1": 0.0})
    for width in (11, 2):
        with pytest.raises(BenchError, match="two even parts"):
            bench.thermal(waves, 50 * PERIOD, width=width)


# the tuning deck, the level schedule and the drive sequence

def test_tuning_deck_keeps_the_circuit_and_sweeps_three_points():
    text = (ROOT / "benches" / "cascode_sp.sp").read_text()
    deck = tuning_deck(text, 28e9, 50e6)
    control = deck[deck.index(".control"):deck.index(".endc")]
    assert [line for line in control.splitlines() if line.startswith("sp ")] == ["sp lin 3 2.795e+10 2.805e+10"]
    assert "op" not in control.split()
    names = [line for line in control.splitlines() if line.startswith("wrdata")]
    assert names == ["wrdata sp.txt " + " ".join(f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5))]
    assert control.index("sp lin 3") < control.index("rusage all")
    # the circuit before the control block is the deck's own, line for line
    assert deck[:deck.index(".control")] == text[:text.index(".control")]


@pytest.mark.parametrize("change,message", [
    (lambda text: text.replace(".control", "* no control"), "one .control block"),
    (lambda text: text.replace(".endc", ".endc\n.control\n.endc"), "one .control block"),
    (lambda text: text.replace("wrdata sp.txt", "wrdata other.txt"), "no 'wrdata sp.txt'"),
])
def test_garbled_sp_deck_fails(change, message):
    text = (ROOT / "benches" / "cascode_sp.sp").read_text()
    with pytest.raises(BenchError, match=message):
        tuning_deck(change(text), 28e9, 50e6)


def _plan():
    return json.loads((ROOT / "benches" / "plans" / "cascode_main.json").read_text())


def test_the_plan_passes_its_schedule_check():
    check_schedule(_plan(), "plan")


@pytest.mark.parametrize("change,message", [
    ({"emphasis_periods": 10}, "must rise"),
    ({"min_warm_periods": 41}, "must rise"),
    ({"warm_periods": 409}, "must rise"),
    ({"tail_periods": 7}, "tail must hold"),
    ({"thermal_window_periods": 23}, "thermal window must fit"),
    ({"thermal_window_periods": 9.0}, "whole number"),
    ({"check_periods": 0}, "at least 1"),
    ({"max_passes": 0}, "at least 1"),
    ({"window_periods": 10.5}, "whole number"),
    ({"tail_periods": True}, "whole number"),
    ({"emphasis_periods": -1}, "whole number"),
    ({"sources": {}}, "sources"),
    ({"sources": {"VSP": 0}}, "sources"),
    ({"sources": {"VSP": True}}, "sources"),
    ({"sources": ["VSP"]}, "sources"),
])
def test_bad_schedules_fail(change, message):
    plan = {**_plan(), **change}
    with pytest.raises(BenchError, match=message):
        check_schedule(plan, "plan")


def test_the_thermal_window_may_just_fill_the_first_checkpoint():
    plan = _plan()
    check_schedule({**plan, "thermal_window_periods": plan["min_warm_periods"] + 2 * plan["window_periods"]}, "plan")


def test_the_tail_may_just_hold_its_parts():
    plan = _plan()
    check_schedule({**plan, "tail_periods": plan["emphasis_periods"] + plan["probe_window_periods"]}, "plan")


def _sweep_bench():
    bench = stand_in([Hbt("xq1", "mid", "in", "em", 1, "xdut")])
    bench.plan.update({"compression_db": 4, "max_levels": 6, "step_db": 3})
    return bench


def _done(*gains):
    return [{"pin_dbm": -25.0 + 5 * index, "pout_dbm": -25.0 + 5 * index + gain} for index, gain in enumerate(gains)]


@pytest.mark.parametrize("done,expected", [
    (_done(20.0), -10.0),
    (_done(20.0, 19.0, 18.0, 17.0), 3.0),
    (_done(20.0, 19.0, 18.0, 16.0), None),
    (_done(20.0, 19.0, 18.0, 16.01), 3.0),
    (_done(20.0, 19.0, 18.0, 15.99), None),
])
def test_next_pin_follows_the_plan_then_steps_to_compression(done, expected):
    bench = _sweep_bench()
    assert bench.next_pin([-25.0, -10.0, -4.0, 0.0], done) == expected


def test_next_pin_stops_at_the_level_count():
    bench = _sweep_bench()
    levels = [-25.0, -10.0, -4.0, 0.0, 3.0, 6.0]
    assert bench.next_pin(levels, _done(20.0, 19.9, 19.8, 19.7, 19.6, 19.5)) is None
    assert bench.next_pin(levels[:5], _done(20.0, 19.9, 19.8, 19.7, 19.6)) == 6.0


@pytest.mark.parametrize("delay_periods,periods,expected", [
    (4.0, 4, 1 / (1 - math.exp(-1))),
    (1.0, 4, 1 / (1 - math.exp(-4))),
    (40.0, 4, 3.0),
    (0.0, 4, 1.0),
    (4.0, 0, 1.0),
])
def test_emphasis_gain_from_the_group_delay(delay_periods, periods, expected):
    bench = _sweep_bench()
    bench.plan["emphasis_periods"] = periods
    bench.delay = delay_periods * PERIOD
    assert bench.emphasis_gain == pytest.approx(expected, rel=1e-12)


# the hierarchical reader

def test_reads_hbts_down_the_hierarchy():
    ports, hbts = read_hbts(CASES / "power_hierarchy.spice", "stage")
    assert ports == ["in_p", "in_n", "out", "vcc", "vss"]
    found = {hbt.key: (hbt.collector, hbt.base, hbt.emitter, hbt.nx) for hbt in hbts}
    assert found == {
        "xdut.xmain.xq3": ("out", "vcc", "xmain.tap", 2),
        "xdut.xmain.xcore.xq1": ("xmain.xcore.mid", "in_p", "xmain.xcore.em", 1),
        "xdut.xmain.xcore.xq2": ("xmain.tap", "vcc", "xmain.xcore.mid", 4),
        "xdut.xaux.xq3": ("out", "vcc", "xaux.tap", 2),
        "xdut.xaux.xcore.xq1": ("xaux.xcore.mid", "in_n", "xaux.xcore.em", 1),
        "xdut.xaux.xcore.xq2": ("xaux.tap", "vcc", "xaux.xcore.mid", 4),
    }


@pytest.mark.parametrize("net,expected", [
    ("xmain.tap", "xmain.tap"),
    ("XAUX.XCORE.EM", "xaux.xcore.em"),
    ("xmain.xcore.b", "in_p"),
    ("xaux.xcore.c", "xaux.tap"),
    ("xaux.xcore.vcc", "vcc"),
    ("xmain.drive", "in_p"),
    ("out", "out"),
])
def test_a_net_below_an_instance_takes_the_name_of_what_its_port_connects(net, expected):
    assert Netlist(CASES / "power_hierarchy.spice").net("stage", net) == expected


@pytest.mark.parametrize("net,message", [
    ("xnone.tap", "no instance xnone in stage"),
    ("xmain.nothere", "no net nothere in half"),
    ("xmain.xq3.t", "xq3 in half is a kit device"),
    ("nothere", "no net nothere in stage"),
])
def test_a_net_that_is_not_there_fails(net, message):
    with pytest.raises(BenchError, match=message):
        Netlist(CASES / "power_hierarchy.spice").net("stage", net)


@pytest.mark.parametrize("case,cell,message", [
    ("power_hierarchy_missing.spice", "stage", "xcore in half instances nokit_pair, which neither"),
    ("power_hierarchy_ports.spice", "wide", "xmain in wide connects 5 nets to half, which has 4 ports"),
    ("power_hierarchy_ports.spice", "narrow", "xaux in narrow connects 3 nets to half, which has 4 ports"),
    ("power_hierarchy_loop.spice", "stage", "nest deeper than 16 levels"),
    ("power_hierarchy_loop.spice", "tall", "npn13g2v, which the bench does not handle"),
    ("power_hierarchy.spice", "nokit_cell", "no subcircuit nokit_cell"),
])
def test_a_broken_hierarchy_fails(case, cell, message):
    with pytest.raises(BenchError, match=message):
        read_hbts(CASES / case, cell)


def test_a_subcircuit_of_the_headers_include_is_a_leaf(tmp_path):
    library = tmp_path / "coil.lib"
    library.write_text(".subckt nokit_coil A B\nL1 A B 1n\n.ends nokit_coil\n")
    header = tmp_path / "header.spice"
    # signoff writes the project's includes quoted
    header.write_text(f"* tt\n.include \"{library}\"\n.param vdd=2.5\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell A B VSS\nXL1 A B nokit_coil\nXQ1 B A VSS VSS npn13G2 Nx=1\n.ends cell\n")
    assert header_subcircuits(header) == {"nokit_coil"}
    with pytest.raises(BenchError, match="nokit_coil, which neither"):
        read_hbts(netlist, "cell")
    _, hbts = read_hbts(netlist, "cell", leaves=kit_subcircuits() | header_subcircuits(header))
    assert [hbt.key for hbt in hbts] == ["xdut.xq1"]
    header.write_text(f"* tt\n.include {tmp_path / 'absent.lib'}\n")
    with pytest.raises(BenchError, match="missing include"):
        header_subcircuits(header)


def test_hierarchical_vectors_resolve_in_ngspice(tmp_path):
    import os

    from kusrfcells.rf.power_bench import ngspice_run

    ports, hbts = read_hbts(CASES / "power_hierarchy.spice", "stage")
    bench = stand_in(hbts)
    bench.ports = dict(zip(ports, ["in_p", "in_n", "out", "vcc", "0"]))
    names = []
    for hbt in hbts:
        names += [bench.probe(hbt), bench.probe(hbt, "ic"), f"v({bench.thermal_node(hbt)})"]
        names += [f"v({bench.node(hbt, net)})" for net in (hbt.collector, hbt.emitter) if bench.node(hbt, net) != "0"]
    names = list(dict.fromkeys(names))
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    deck = [f"hierarchy of {len(hbts)} devices", TT_HEADER.format(models=models),
            f".include {CASES / 'power_hierarchy.spice'}", "XDUT in_p in_n out vcc 0 stage",
            "VCC vcc 0 2.5", "VP in_p 0 0.85", "VN in_n 0 0.85",
            ".control", "set num_threads=1", "op"] + [f"print {name}" for name in names] + ["rusage all", ".endc", ".end"]
    log, _ = ngspice_run(tmp_path, "\n".join(deck) + "\n")
    number = r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)"
    values = {}
    for name in names:
        found = re.search(rf"^{re.escape(name)} = {number}$", log, re.M | re.I)
        assert found, f"ngspice printed no {name}"
        values[name] = float(found.group(1))
    # inside each pair, xq1's collector current is all that leaves xq2's emitter
    for half in ("xmain", "xaux"):
        collector = values[f"@q.xdut.{half}.xcore.xq1.qnpn13g2[ic]"]
        emitter = values[f"@q.xdut.{half}.xcore.xq2.qnpn13g2[ie]"]
        assert collector > 1e-5 and emitter == pytest.approx(-collector, rel=1e-4)


# a block matched by its own networks

@pytest.mark.parametrize("name", ["cascode_main", "doherty_pa"])
def test_the_plans_pass_the_key_check(name):
    check_plan_keys(json.loads((ROOT / "benches" / "plans" / f"{name}.json").read_text()), name)


@pytest.mark.parametrize("name,change,message", [
    ("cascode_main", {"tuning": None}, "no 'tuning'"),
    ("cascode_main", {"tuning": "nokit"}, "tuning must be one of bench, none"),
    ("cascode_main", {"tuning": "Bench"}, "tuning must be one of"),
    ("cascode_main", {"tuning": ["bench"]}, "tuning must be one of"),
    ("cascode_main", {"cblock": None}, "no 'cblock'"),
    ("doherty_pa", {"cblock": 3e-13}, "'cblock' belongs to bench tuning"),
    ("doherty_pa", {"tuning": None}, "no 'tuning'"),
    ("doherty_pa", {"sp_deck": None}, "no 'sp_deck'"),
])
def test_a_missing_or_garbled_tuning_fails(name, change, message):
    plan = json.loads((ROOT / "benches" / "plans" / f"{name}.json").read_text())
    for key, value in change.items():
        if value is None:
            del plan[key]
        else:
            plan[key] = value
    with pytest.raises(BenchError, match=message):
        check_plan_keys(plan, name)


def own_match_bench(tmp_path):
    plan = json.loads((ROOT / "benches" / "plans" / "doherty_pa.json").read_text())
    bench = stand_in([Hbt("xq1", "mid", "in", "em", 1, "xdut.xmain")])
    bench.plan.update({key: plan[key] for key in ("cell", "points_per_period", "tuning", "emphasis_periods")})
    bench.header = bench.netlist = CASES / "power_no_cells.spice"
    bench.circuit = tmp_path / "c.cir"
    bench.solver = "klu"
    bench.folder = tmp_path
    bench.cpu = bench.analysis = 0.0
    bench.iterations = bench.runs = 0
    bench.log = []
    return bench


def test_a_block_without_bench_tuning_gets_no_tank_or_match(tmp_path):
    bench = own_match_bench(tmp_path)
    bench.tuned = OwnMatch(28e9, 12.0, 3 * PERIOD)
    text = bench.deck(0.5, 10, None)
    assert ".param f0=2.8e+10 amp=0.5" in text.splitlines()
    for name in ("ltank", "lmatch", "cmatch", "cblock"):
        assert name not in text
    assert text.index(f".include {bench.circuit}") < text.index(".control")


def test_the_delay_of_a_block_without_bench_tuning_is_its_s21_phase_slope(tmp_path):
    # matched 100 ps lines with 0.2 pF at the far end: S21dd = exp(-j w td) / (1 + j w C Z0 / 2)
    bench = own_match_bench(tmp_path)
    bench.sp_deck = CASES / "power_delay_sp.sp"
    tuned = bench.tune()
    tau = 0.2e-12 * 50 / 2
    low, high = (2 * math.pi * (F0 + step) for step in (-50e6, 50e6))
    expected = 100e-12 + (math.atan(high * tau) - math.atan(low * tau)) / (high - low)
    assert bench.delay == pytest.approx(expected, rel=1e-6)
    assert tuned.delay == bench.delay
    assert tuned.gain_db == pytest.approx(-10 * math.log10(1 + (2 * math.pi * F0 * tau) ** 2), abs=1e-6)
    assert bench.emphasis_gain == pytest.approx(1 / -math.expm1(-4 * PERIOD / expected), rel=1e-6)
    out = io.StringIO()
    hbts, levels = levels_with({"xdut.xq1": (3e-3, 1.2e-3), "xdut.xq2": (5e-3, 0.8e-3)})
    report(levels, hbts, 1.0, 6, tuned, 4.0, out=out)
    assert out.getvalue().splitlines()[0] == ("no bench tuning, the block's own match: at 28 GHz S21dd -2.49 dB and a "
                                              "group delay of 2.879 periods")


@pytest.mark.parametrize("below,above", [((28.05e9, 1), (27.95e9, 1j)), ((0.0, 1), (28e9, 1j))])
def test_a_phase_slope_needs_rising_frequencies(below, above):
    from kusrfcells.rf.power_bench import transmission_delay

    with pytest.raises(BenchError, match="must rise"):
        transmission_delay(below, above)


def test_the_doherty_plan_reads_the_committed_schematic(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {ROOT / 'models' / 'inductor2.lib'}\n.param vdd=2.5\n.param vdd_bias=1.2\n")
    bench = Bench(ROOT / "benches" / "plans" / "doherty_pa.json", header, ROOT / "netlist" / "doherty_pa.spice", tmp_path)
    paths = {hbt.path for hbt in bench.hbts}
    assert paths == {"xdut.xmain", "xdut.xaux"}
    assert len(bench.hbts) == 68
    # the cells' reference and base feeds are the Doherty's own nets
    nodes = bench.bias_nodes()
    assert {"xdut.iref_main", "xdut.iref_aux", "xdut.vbbm", "xdut.vbba", "xdut.xmain.vcb", "xdut.pg_m"} <= set(nodes)
    assert len(nodes) == len(set(nodes)) == len(bench.plan["bias_nodes"])
    bench.tuned = OwnMatch(28e9, 19.0, 3.5 * PERIOD)
    text = bench.deck(0.5, 10, None)
    for name in ("ltank", "lmatch", "cmatch", "cblock"):
        assert name not in text
    assert "v(xdut.xmain.xceqa0.t)" in text and "@q.xdut.xaux.xqcbn1.qnpn13g2[ic]" in text


@pytest.mark.parametrize("before, after, moved", [
    ((10.0, 10.4), (10.0, 10.6), True),
    ((10.0, 10.6), (10.0, 10.4), False),
    ((10.0, 9.6), (10.0, 10.5), True),
    ((10.0, 10.5), (10.0, 9.6), False),
])
def test_a_device_that_moved_away_from_its_steady_rise_is_named(before, after, moved):
    points = [{"q": before, "r": (5.0, 5.1)}, {"q": after, "r": (5.0, 5.05)}]
    assert Bench.moved_away(points) == (["q"] if moved else [])
    assert Bench.moved_away(points[:1]) == []


def test_an_untrusted_device_drops_its_feedback():
    # rth P = 5 + 0.6 T: k = 0.6 from two transients, unless the device is named untrusted
    bench = stand_in([Hbt("xq1", "mid", "in", "em", 1, "xdut")])
    bench.feedback = {"q": 0.6}
    points = [{"q": (14.0, 5 + 0.6 * 14.0)}, {"q": (13.0, 5 + 0.6 * 13.0)}]
    assert bench.steady(points, untrusted=["q"])["q"] == pytest.approx(5 + 0.6 * 13.0)
    assert "q" not in bench.feedback
    assert bench.steady(points)["q"] == pytest.approx(12.5)
