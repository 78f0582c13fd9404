import pytest

from kusrfcells.rf.dc_bench import array_emitters, deck, read_currents, spread
from kusrfcells.rf.power_bench import BenchError, Hbt

from conftest import ROOT


@pytest.mark.parametrize("currents", [[1.0, 1.0, 1.2, 1.05, 0.75], [0.75, 1.05, 1.0, 1.2, 1.0]])
def test_worst_deviation_in_either_order(currents):
    worst, (group, index) = spread({"ce_p": currents})
    assert worst == pytest.approx(25.0)
    assert currents[index] == 0.75


def test_each_group_keeps_its_own_mean():
    worst, (group, _) = spread({"ce_p": [1.0, 1.0], "ce_n": [2.0, 2.2]})
    assert group == "ce_n"
    assert worst == pytest.approx(100 * 0.1 / 2.1)


def test_spread_refuses_bad_groups():
    with pytest.raises(BenchError, match="a spread needs two"):
        spread({"ce_p": [1.0]})
    with pytest.raises(BenchError, match="mean collector current"):
        spread({"ce_p": [-1.0, 0.5]})


def test_reads_printed_currents():
    probes = ["@q.xdut.xa.qnpn13g2[ic]", "@q.xdut.xb.qnpn13g2[ic]"]
    log = "noise\n@q.xdut.xb.qnpn13g2[ic] = 2.5e-04\n@q.xdut.xa.qnpn13g2[ic] = 3.0e-04\n"
    assert read_currents(log, probes) == [3.0e-04, 2.5e-04]


def test_missing_or_garbled_current_fails():
    probes = ["@q.xdut.xa.qnpn13g2[ic]"]
    with pytest.raises(BenchError, match="no current for @q.xdut.xa"):
        read_currents("@q.xdut.xa.qnpn13g2[ic] = n/a\n", probes)


def test_deck_keeps_the_sp_circuit_and_drops_its_analyses(tmp_path):
    hbts = [Hbt("xq1", "c", "b", "e", 1, path="xdut")]
    text, probes = deck(ROOT / "benches" / "cascode_sp.sp", tmp_path / "h", tmp_path / "n", hbts)
    assert "XDUT in_p in_n" in text and "IREF vcc iref" in text
    assert " sp lin" not in text and "\nop\n" in text
    assert probes == ["@q.xdut.xq1.qnpn13g2[ic]"]
    with pytest.raises(BenchError, match="no .control block"):
        (tmp_path / "bare.sp").write_text("title\nR1 a 0 1\n.end\n")
        deck(tmp_path / "bare.sp", tmp_path / "h", tmp_path / "n", hbts)


def test_array_emitters_leave_the_bias_devices_out():
    hbts = [Hbt("xq1", "ce_p", "b", "e1", 1), Hbt("xqref", "nr", "br", "er", 1), Hbt("xq2", "ce_n", "b", "e2", 1),
            Hbt("xqcb", "out_p", "vcb", "ce_p", 5)]
    assert [hbt.name for hbt in array_emitters(hbts, ["CE_P", "CE_N"])] == ["xq1", "xq2"]
    assert [hbt.name for hbt in array_emitters(hbts, ["CE_N"])] == ["xq2"]


def test_array_emitters_fail_on_an_empty_net():
    hbts = [Hbt("xq1", "ce_p", "b", "e1", 1), Hbt("xqcb", "ce_n", "vcb", "x", 5)]
    with pytest.raises(BenchError, match="collector net ce_n"):
        array_emitters(hbts, ["CE_P", "CE_N"])
