import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("lvs_netlist", ROOT / "layout" / "lvs_netlist.py")
lvs_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lvs_netlist)


def run(tmp_path, cells="lvs_cells.spice", count=4):
    out = tmp_path / "core_lvs.spice"
    path = str(CASES / cells)
    lvs_netlist.main(["lvs_netlist.py", str(out)] + [path] * count)
    return [line for line in out.read_text().splitlines() if not line.startswith("*")]


def test_whole_core_keeps_devices_and_drops_wire_loads(tmp_path):
    lines = run(tmp_path)
    assert lines[0] == ".subckt core vdd vss top bottom out"
    assert [line.split()[0] for line in lines if line[0] in "xX"] == [
        "xarray", "xota", "XC1", "XM1", "XM2", "xreset", "XMswitch1"]
    assert [line.split()[1] for line in lines if line.startswith(".subckt")] == [
        "core", "mdac_array", "ota", "bootstrap_switch"]
    assert not any("cparasitic" in line for line in lines)


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(SystemExit, match="no subcircuit ota"):
        run(tmp_path, cells="lvs_cells_no_ota.spice")


def test_missing_netlist_argument_fails(tmp_path):
    with pytest.raises(SystemExit, match="usage"):
        run(tmp_path, count=3)
