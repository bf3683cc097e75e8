# Extracted wiring reader

import re
from pathlib import Path

import pytest

from bamboo_tank import extracted
from bamboo_tank.extracted import ExtractedError, node_total, read_node_capacitance

CASE = Path(__file__).resolve().parent / "cases" / "extracted" / "small.spice"


def test_small_case_per_side():
    print("extracted: node capacitance of the small case")
    figures = read_node_capacitance(CASE)
    # outp: vss 4, outn 1 twice, tune0 0.6; outn: vss 4.4, outp 1 twice, inner net 0.2
    assert figures["tank"] == pytest.approx((6.6e-15 + 6.6e-15) / 2)
    # tapp: vdd 2, tapn 0.5 twice; tapn: vdd 2.2, tapp 0.5 twice
    assert figures["tap"] == pytest.approx((3e-15 + 3.2e-15) / 2)
    # tune0: vss 3, outp 0.6; tune1: vss 1; tune0 to tune1 moves together
    assert figures["tune"] == pytest.approx(4.6e-15 / 2)
    # varactor_gate_p: vss 2, the minus gate 0.3 twice; varactor_gate_n: vss 2.4, the plus gate 0.3 twice
    assert figures["gate"] == pytest.approx((2.6e-15 + 3e-15) / 2)


def test_wiring_file_reads_back(tmp_path):
    print("extracted: wiring file written and read back")
    out = tmp_path / "wiring.json"
    assert extracted.main([str(CASE), "--out", str(out)]) == 0
    figures = extracted.read_wiring(out)
    direct = read_node_capacitance(CASE)
    for kind in extracted.KINDS:
        assert figures[kind] == pytest.approx(direct[kind], abs=1e-18)


@pytest.mark.parametrize("content, message", [("{ not json", "is not JSON"), ('{"tank_ff": 1.0}', "no tap_ff"),
                                              ('{"tank_ff": 1, "tap_ff": 1, "tune_ff": 1, "gate_ff": -2}',
                                               "no gate_ff")])
def test_garbled_wiring_file_fails(tmp_path, content, message):
    print(f"extracted: wiring file {content!r}")
    path = tmp_path / "wiring.json"
    path.write_text(content)
    with pytest.raises(ExtractedError, match=message):
        extracted.read_wiring(path)


@pytest.mark.parametrize("net, partner, expected", [("outp", "outn", 6.6e-15), ("outn", "outp", 6.6e-15),
                                                     ("tapp", None, 2.5e-15), ("tapn", None, 2.7e-15)])
def test_node_total_in_both_orders(net, partner, expected):
    print(f"extracted: {net} against {partner}")
    pairs = extracted.wiring_pairs(CASE, "vco_core")
    assert node_total(pairs, net, partner) == pytest.approx(expected)


@pytest.mark.parametrize("old, new, message", [
    ("Cw0 outp__a1 vss 4e-15", "Cw0 outp__a1 vss four", "no value"),
    ("Cw0 outp__a1 vss 4e-15", "Cw0 outp__a1", "not a capacitor"),
    ("Cw0 outp__a1 vss 4e-15", "Cw0 outp__a1 vss 4e-15 fF", "no plain capacitance"),
    ("Cw0 outp__a1 vss 4e-15", "Cw0 outp__a1 vss -4e-15", "no plain capacitance"),
    (".subckt vco_core", ".subckt vco_other", "no .subckt vco_core"),
    ("Cw3 tapp__c1 vdd 2e-15\nCw4 tapn__d1 vdd 2.2e-15\nCw5 tapp tapn 0.5e-15\n",
     "Cw4 tapn__d1 vdd 2.2e-15\n", "no wiring on tapp"),
    ("Cw5 tapp tapn 0.5e-15\nCw6 tune0__e1 vss 3e-15\nCw7 tune1 vss 1e-15\nCw8 tune0 tune1 0.7e-15\n"
     "Cw9 tune0__e2 outp 0.6e-15\n", "Cw5 tapp tapn 0.5e-15\n", "no wiring on a tuning net"),
    ("Cw12 varactor_gate_p vss 2e-15\nCw13 varactor_gate_n__f1 vss 2.4e-15\n"
     "Cw14 varactor_gate_p varactor_gate_n 0.3e-15\n", "", "no wiring on varactor_gate_p"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    print(f"extracted: garbled netlist, {message}")
    path = tmp_path / "garbled.spice"
    text = CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(ExtractedError, match=re.escape(message)):
        read_node_capacitance(path)


def test_missing_and_binary_files_fail(tmp_path):
    print("extracted: missing and binary files")
    with pytest.raises(ExtractedError, match="cannot read"):
        read_node_capacitance(tmp_path / "absent.spice")
    binary = tmp_path / "binary.spice"
    binary.write_bytes(bytes(range(256)))
    with pytest.raises(ExtractedError, match="not text"):
        read_node_capacitance(binary)


def test_command_line(capsys):
    assert extracted.main([str(CASE)]) == 0
    assert "tank_ff = 6.600" in capsys.readouterr().out
    assert extracted.main(["/nonexistent.spice"]) == 2
    assert extracted.main([]) == 2


def test_capacitors_of_another_subcircuit_are_left_out(tmp_path):
    print("extracted: a capacitor on outp in another subcircuit before and after the cell")
    text = CASE.read_text()
    other = ".subckt other outp vss\nc99 outp vss 1e-13\n.ends\n"
    path = tmp_path / "two.spice"
    path.write_text(other + text + other)
    assert extracted.wiring_pairs(path, "vco_core") == extracted.wiring_pairs(CASE, "vco_core")
