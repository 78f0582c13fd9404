import os
import subprocess

from conftest import ROOT

RUNNER = ROOT / "benches" / "cost" / "run_cost.sh"


def run(*args):
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    return subprocess.run(["bash", str(RUNNER), *map(str, args)], capture_output=True, text=True, env=environment)


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "out")
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_wrong_port_order_fails(tmp_path):
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(".subckt cascode_main IN_N IN_P OUT_P OUT_N VCB VSS\n.ends\n")
    result = run(netlist, tmp_path / "out")
    assert result.returncode != 0
    assert "expected 'IN_P IN_N OUT_P OUT_N VCB VSS'" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_bytes(b"\x00\x01 not a netlist\n")
    result = run(netlist, tmp_path / "out")
    assert result.returncode != 0
