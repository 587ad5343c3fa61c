import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("lvs_netlist", ROOT / "layout" / "lvs_netlist.py")
lvs_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lvs_netlist)


def run(tmp_path, *extra, cells="lvs_cells.spice"):
    out = tmp_path / "core_lvs.spice"
    path = str(CASES / cells)
    lvs_netlist.main(["lvs_netlist.py", str(out), path, path, path, *extra])
    return [line for line in out.read_text().splitlines() if not line.startswith("*")]


def test_whole_core_keeps_devices_and_drops_wire_loads(tmp_path):
    lines = run(tmp_path)
    assert lines[0] == ".subckt core vdd vss top bottom out"
    assert [line.split()[0] for line in lines if line[0] in "xX"] == ["xarray", "xota", "XC1", "XM1", "XM2"]
    assert not any("cparasitic" in line for line in lines)


def test_array_part_is_renamed_core(tmp_path):
    lines = run(tmp_path, "--part", "array")
    assert lines == [
        ".subckt core vdd vss top bottom",
        "XC1 top bottom cap_cmim w=9.2e-6 l=9.2e-6 m=1",
        "XM1 bottom vdd vss vss sg13_lv_nmos w=3u l=0.3u ng=1 m=1",
        ".ends",
    ]


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(SystemExit, match="no subcircuit ota"):
        run(tmp_path, cells="lvs_cells_no_ota.spice")


def test_unknown_part_fails(tmp_path):
    with pytest.raises(SystemExit):
        run(tmp_path, "--part", "ota")


def test_extra_part_adds_its_ports_and_devices(tmp_path):
    lines = run(tmp_path, "--part", "array", "--extra", str(CASES / "ota_drawn.spice"))
    assert lines[0] == ".subckt core vdd vss top bottom ota_inp ota_inn ota_outp ota_outn iota sensep sensen vcm"
    assert lines[-1] == ".ends"
    assert lines[-2].startswith("XSref2np ")
    assert sum(line.startswith("XMinp ") for line in lines) == 1


def test_extra_file_with_two_subcircuits_fails(tmp_path):
    with pytest.raises(SystemExit, match="exactly one subcircuit"):
        run(tmp_path, "--part", "array", "--extra", str(CASES / "lvs_cells.spice"))
