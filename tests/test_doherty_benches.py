import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

DECK = ROOT / "benches" / "doherty_aux_on_sp.sp"


def run_deck(folder, cell, *parameters):
    # as signoff writes a run: the header under the title, the deck, and the parameters again before .end
    title, *body = DECK.read_text().rstrip().splitlines()
    if body[-1].lower() != ".end":
        raise ValueError(f"{DECK} does not end with .end")
    settings = [".param vdd=2.5", ".param vdd_bias=1.2", *(f".param {parameter}" for parameter in parameters)]
    lines = [title, *settings, f".include {CASES / cell}", *body[:-1], *settings, ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", result.stdout, flags=re.MULTILINE))
    return result, figures


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("gain, target", [(20, "2m"), (20, "1.5m"), (8, "2m")])
def test_sizing_finds_the_current(tmp_path, gain, target):
    result, figures = run_deck(tmp_path, "doherty_linear.spice", f"aux_gain={gain}", f"ie_aux_on={target}")
    assert result.returncode == 0, result.stdout + result.stderr
    wanted = float(target.rstrip("m")) * 1e-3
    assert float(figures["iaux_a"]) == pytest.approx(wanted * 20 / gain, rel=1e-6)
    assert float(figures["ie_aux_ma"]) == pytest.approx(wanted * 1e3, rel=1e-6)
    assert (tmp_path / "sp.txt").is_file()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("gain, reached", [(2.02, True), (1.98, False)])
def test_sizing_at_the_end_of_the_sweep(tmp_path, gain, reached):
    # 2 mA on 20 emitters is 40 mA, which a gain of 2 reaches exactly at the sweep's 20 mA
    result, figures = run_deck(tmp_path, "doherty_linear.spice", f"aux_gain={gain}")
    if reached:
        assert result.returncode == 0, result.stdout + result.stderr
        assert float(figures["iaux_a"]) == pytest.approx(40e-3 / gain, rel=1e-6)
    else:
        assert result.returncode != 0
        assert "does not reach" in result.stdout
        assert "ie_aux_ma" not in figures
        assert not (tmp_path / "sp.txt").exists()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_missing_iref_aux_fails(tmp_path):
    result, figures = run_deck(tmp_path, "doherty_no_iref_aux.spice")
    assert result.returncode != 0
    assert "ie_aux_ma" not in figures
    assert not (tmp_path / "sp.txt").exists()
