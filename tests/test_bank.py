# Bank parameters and schematic

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bamboo_tank import bank, cli, xschem
from bamboo_tank.centroid import centroid_offset, common_centroid_row
from bamboo_tank.params import ParamsError, read_bank_params

ROOT = Path(__file__).resolve().parent.parent
CLEAN = ROOT / "tests" / "cases" / "bank_params_clean.json"


def edited(tmp_path, change):
    """A copy of the clean parameters with one change to its bank object."""
    document = json.loads(CLEAN.read_text())
    change(document["bank"])
    path = tmp_path / "params.json"
    path.write_text(json.dumps(document))
    return path


# Parameter reader

def test_clean_params_read():
    print("params: clean file")
    params = read_bank_params(CLEAN)
    assert params.bits[0].units_per_side == 2 and params.bits[1].units_per_side == 4
    assert params.bits[1].switch_fingers == 26 and params.bias_l_um == 40.0


@pytest.mark.parametrize("change, message", [
    (lambda bank: bank["bit0"].update(units_per_side=3), "even"),
    (lambda bank: bank["bit0"].update(units_per_side=0), "positive"),
    (lambda bank: bank["bias"].update(w_um=0.0), "positive"),
    (lambda bank: bank["bias"].update(w_um=-0.5), "positive"),
    (lambda bank: bank["bit0"].update(switch_fingers=13.5), "whole count"),
    (lambda bank: bank["bit0"].update(switch_fingers=7), "not a multiple of 0.005"),
    (lambda bank: bank["bit0"].update(switch_w_um=1.3), "of at least 0.15"),
    (lambda bank: bank["bit0"].update(switch_w_um="26"), "not a number"),
    (lambda bank: bank["bit0"].update(switch_w_um=True), "not a number"),
    (lambda bank: bank["array"].update(pitch_z_um=1.0), "unknown key"),
    (lambda bank: bank.update(bias_extra={"w_um": 1.0}), "unknown section"),
    (lambda bank: bank["array"].pop("pitch_y_um"), "lacks pitch_y_um"),
    (lambda bank: bank.pop("unit"), "bank lacks unit"),
])
def test_bad_params_fail(tmp_path, change, message):
    print(f"params: {message}")
    with pytest.raises(ParamsError, match=re.escape(message)):
        read_bank_params(edited(tmp_path, change))


def test_garbled_params_fail(tmp_path):
    print("params: a file that is not JSON")
    path = tmp_path / "params.json"
    path.write_text(CLEAN.read_text()[:-10])
    with pytest.raises(ParamsError, match="is not JSON"):
        read_bank_params(path)


def test_smallest_legal_values_pass(tmp_path):
    print("params: smallest even count and a tiny positive width")
    path = edited(tmp_path, lambda bank: (bank["bit1"].update(units_per_side=2), bank["bias"].update(w_um=0.001)))
    params = read_bank_params(path)
    assert params.bits[1].units_per_side == 2 and params.bias_w_um == 0.001


def test_missing_params_fail(tmp_path):
    print("params: missing file")
    with pytest.raises(ParamsError, match="cannot read"):
        read_bank_params(tmp_path / "absent.json")


# Common-centroid row

@pytest.mark.parametrize("c1, c2", [(2, 4), (4, 8), (2, 2), (6, 4)])
def test_row_centroids_at_centre(c1, c2):
    print(f"centroid: {c1} and {c2} units per side")
    row = common_centroid_row(c1, c2)
    assert row == list(reversed(row))
    for name, count in (("c1p", c1), ("c1n", c1), ("c2p", c2), ("c2n", c2)):
        assert row.count(name) == count
        assert centroid_offset(row, name) == 0


@pytest.mark.parametrize("c1, c2", [(1, 4), (2, 3), (0, 4), (2, 0), (True, 4)])
def test_row_refuses_odd_or_small(c1, c2):
    print(f"centroid: refuses {c1} and {c2}")
    with pytest.raises(ValueError):
        common_centroid_row(c1, c2)


def test_centroid_of_absent_unit_fails():
    with pytest.raises(ValueError):
        centroid_offset(["c1p", "c1n"], "c2p")


# Schematic and netlist

def test_committed_schematic_is_current():
    print("schematic: design/vco_bank.sch against its parameters")
    params = read_bank_params(ROOT / "design" / "sizing.json")
    text = bank.render_schematic(params, "design/sizing.json", "bamboo-tank emit --bank design/sizing.json")
    assert (ROOT / "design" / "vco_bank.sch").read_text() == text


def test_netlist_matches_params(tmp_path):
    print("schematic: xschem netlist device by device")
    assert shutil.which("xschem"), "xschem is not on PATH"
    schematic = bank.write_schematic(CLEAN, tmp_path / "vco_bank.sch")
    netlist = xschem.netlist_schematic(schematic, tmp_path / "vco_bank.spice").read_text()
    params = read_bank_params(CLEAN)
    lines = [line.split() for line in netlist.splitlines() if line[:1] in "X"]
    assert netlist.splitlines()[1].split() == [".subckt", "vco_bank"] + bank.PORTS

    # Count capacitor units by their nets
    capacitors = [line for line in lines if line[3] == "cap_cmim"]
    for bit, item in enumerate(params.bits):
        for side in "pn":
            units = [line for line in capacitors if line[1:3] == [f"out{side}", f"d{bit}{side}"]]
            assert len(units) == item.units_per_side
            assert all(f"w={params.unit_w_um:g}u" in line and f"l={params.unit_l_um:g}u" in line
                       for line in units)
    assert len(capacitors) == 2 * sum(item.units_per_side for item in params.bits)

    # Check the switches and resistors
    for bit, item in enumerate(params.bits):
        switch = [line for line in lines if line[0] == f"XM{bit}"][0]
        assert switch[1:6] == [f"d{bit}p", f"g{bit}", f"d{bit}n", "vss", "sg13_lv_nmos"]
        assert f"w={item.switch_w_um:g}u" in switch and f"ng={item.switch_fingers}" in switch
        for side in "pn":
            resistor = [line for line in lines if line[0] == f"XR{bit}{side}"][0]
            assert resistor[1:5] == [f"d{bit}{side}", f"gb{bit}", "vss", "rppd"]
            assert f"l={params.bias_l_um:g}u" in resistor
    print(f"schematic: {len(lines)} devices match")


def test_netlist_of_missing_schematic_fails(tmp_path):
    print("schematic: xschem on a missing file")
    with pytest.raises(xschem.BuildError):
        xschem.netlist_schematic(tmp_path / "absent.sch", tmp_path / "absent.spice")


# Command line

def test_size_refuses_missing_spec(tmp_path, capsys):
    print("cli: size on a missing specification")
    assert cli.main(["size", str(tmp_path / "absent.toml")]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_emit_refuses_garbled_params(tmp_path, capsys):
    print("cli: emit on a garbled parameter file")
    path = tmp_path / "garbled.json"
    path.write_text('{"bank": {"unit"\n')
    assert cli.main(["emit", "--bank", str(path), "--out", str(tmp_path / "x.sch")]) == 2
    assert "not JSON" in capsys.readouterr().err
    assert not (tmp_path / "x.sch").exists()


def test_module_entry_runs():
    result = subprocess.run([sys.executable, "-m", "bamboo_tank", "size"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2


# Bank from a sizing

def test_bank_from_sizing_json(tmp_path):
    print("params: the bank object of a whole sizing.json")
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"generated": "test", "spiral": {}, **json.loads(CLEAN.read_text())}))
    assert read_bank_params(path) == read_bank_params(CLEAN)


@pytest.mark.parametrize("text, message", [("{", "not JSON"), ("[]", "no bank object"),
                                           ('{"bank": 3}', "no bank object"),
                                           ('{"bank": {"unit": {"w_um": 4.7}}}', "lacks l_um")])
def test_bad_sizing_json_fails(tmp_path, text, message):
    print(f"params: sizing.json, {message}")
    path = tmp_path / "sizing.json"
    path.write_text(text)
    with pytest.raises(ParamsError, match=message):
        read_bank_params(path)


def test_emit_refuses_garbled_sizing(tmp_path, capsys):
    print("cli: emit on a garbled sizing.json")
    path = tmp_path / "sizing.json"
    path.write_text("{")
    assert cli.main(["emit", str(path), "--out", str(tmp_path / "views")]) == 2
    assert "not JSON" in capsys.readouterr().err
    assert not (tmp_path / "views" / "vco_core.sch").exists()
