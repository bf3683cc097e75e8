# Tank balance check

from pathlib import Path

import pytest

from bamboo_tank import balance

CASES = Path(__file__).resolve().parent / "cases" / "balance"


def run(arguments, capsys):
    """Run the balance check, echo its output, and return status and output."""
    status = balance.main(arguments)
    output = capsys.readouterr().out
    print(output, end="")
    return status, output


def pair_line(output, first):
    """The printed line of the pair whose first net is first."""
    lines = [line for line in output.splitlines() if line.startswith(f"balance: {first} ")]
    assert len(lines) == 1, output
    return lines[0]


def test_balanced_case_passes(capsys):
    print("balance: balanced case, 70 fF on each tank node and 130 fF on each tap")
    status, output = run([str(CASES / "balanced.spice")], capsys)
    assert status == 0
    assert pair_line(output, "outp").endswith("outp 70.000 fF, outn 70.000 fF, difference 0.00 %, PASS")
    assert pair_line(output, "tapp").endswith("tapp 130.000 fF, tapn 130.000 fF, difference 0.00 %, PASS")
    assert output.splitlines()[-1] == "balance: PASS both pairs within 2 % of their mean"


def test_case_just_inside_matches_the_hand_calculation(capsys):
    print("balance: case just inside 2 %, against a hand calculation")
    status, output = run([str(CASES / "inside.spice")], capsys)
    assert status == 0
    # Sum outp over vss 49.005, tail 20, outn 25 and an inner net 5, without its own fragments
    outp = 49.005 + 20 + 25 + 5
    # Sum outn over vss 50.995, tail 20, outp 25 and vtune 5
    outn = 50.995 + 20 + 25 + 5
    # Sum each tap over vdd, 250 and 247, and the other tap, 50
    tapp, tapn = 250 + 50, 247 + 50
    assert (outp, outn) == pytest.approx((99.005, 100.995))
    tank = abs(outp - outn) / ((outp + outn) / 2) * 100
    tap = abs(tapp - tapn) / ((tapp + tapn) / 2) * 100
    assert tank == pytest.approx(1.99) and tap == pytest.approx(1.00503, abs=1e-5)
    assert pair_line(output, "outp").endswith(
        f"outp {outp:.3f} fF, outn {outn:.3f} fF, difference {tank:.2f} %, PASS")
    assert pair_line(output, "tapp").endswith(
        f"tapp {tapp:.3f} fF, tapn {tapn:.3f} fF, difference {tap:.2f} %, PASS")
    assert "outp 99.005 fF, outn 100.995 fF, difference 1.99 %, PASS" in output
    assert "tapp 300.000 fF, tapn 297.000 fF, difference 1.01 %, PASS" in output


@pytest.mark.parametrize("name, failing, passing, larger, smaller", [
    ("tank_outp_larger", "outp", "tapp", "outp 101.005", "outn 98.995"),
    ("tank_outn_larger", "outp", "tapp", "outn 101.005", "outp 98.995"),
    ("tap_tapp_larger", "tapp", "outp", "tapp 303.015", "tapn 296.985"),
    ("tap_tapn_larger", "tapp", "outp", "tapn 303.015", "tapp 296.985"),
])
def test_case_just_past_fails(capsys, name, failing, passing, larger, smaller):
    print(f"balance: {name}, 2.01 % of the mean")
    status, output = run([str(CASES / f"{name}.spice")], capsys)
    assert status == 1
    line = pair_line(output, failing)
    assert f"{larger} fF" in line and f"{smaller} fF" in line and line.endswith("difference 2.01 %, FAIL")
    assert pair_line(output, passing).endswith("difference 0.00 %, PASS")
    second = {"outp": "outn", "tapp": "tapn"}[failing]
    assert output.splitlines()[-1] == (f"balance: FAIL {failing} and {second} differ by 2.01 %, "
                                       "more than 2 % of their mean")


@pytest.mark.parametrize("name, message", [
    ("no_subcircuit", "holds no .subckt vco_core"),
    ("garbled", "line 4 has no value in farads: Cw1 outn__b1 vss 50fF"),
    ("short_line", "line 4 is not a capacitor: Cw1 outn__b1 vss"),
    ("not_a_number", "no plain capacitance"),
    ("negative", "no plain capacitance"),
    ("no_tapn_wiring", "tapn has no wiring capacitance"),
])
def test_unreadable_netlist_cannot_run(capsys, name, message):
    print(f"balance: {name}, which must not pass")
    status, output = run([str(CASES / f"{name}.spice")], capsys)
    assert status == 2
    assert output.splitlines()[-1].startswith("balance: CANNOT RUN") and message in output
    assert "PASS" not in output


def test_missing_file_cannot_run(capsys):
    path = CASES / "absent.spice"
    assert not path.exists()
    print("balance: missing netlist")
    status, output = run([str(path)], capsys)
    assert status == 2
    assert output.splitlines()[-1] == f"balance: CANNOT RUN cannot read {path}: No such file or directory"


@pytest.mark.parametrize("arguments", [[], [str(CASES / "balanced.spice"), str(CASES / "inside.spice")]])
def test_wrong_arguments_cannot_run(capsys, arguments):
    print(f"balance: {len(arguments)} arguments")
    status, output = run(arguments, capsys)
    assert status == 2 and "CANNOT RUN, run as: python -m bamboo_tank.balance NETLIST" in output
