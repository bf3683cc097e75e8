# Bank capacitance against equations (3) and (4)

import shutil
import subprocess
from pathlib import Path

import pytest

from listed import expect_listed

from bamboo_tank import bank_ac
from bamboo_tank.params import read_bank_params

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "bank_ac" / "wiring.spice"
GDS = ROOT / "build" / "gds" / "vco_bank.gds"
EXTRACTED = ROOT / "build" / "extracted" / "vco_bank.spice"
# A factor of 2 in any part moves a code by more than 10 %, so 4 % still catches it
TOLERANCE = 0.04


def test_wiring_of_small_case():
    print("bank ac: wiring of the small case")
    wiring = bank_ac.read_wiring(CASE)
    # outp to vss 1 + 2, to outn 0.5 counted twice
    assert wiring.tank == pytest.approx(4e-15)
    assert wiring.c1_parallel == pytest.approx(3e-15)
    assert wiring.c2_parallel == pytest.approx(4e-15)
    # d0p to vss 5, to d0n 0.25 counted twice; d1p to g1 6 and an inner net 0.1
    assert wiring.node == pytest.approx((5.5e-15, 6.1e-15))


@pytest.mark.parametrize("old, new, message", [
    ("Cw5 d0p__c1 vss 5e-15", "Cw5 d0p__c1 vss five", "no value"),
    ("Cw5 d0p__c1 vss 5e-15", "Cw5 d0p__c1", "not a capacitor"),
    ("Cw5 d0p__c1 vss 5e-15", "Cw5 d0p__c1 stranger 5e-15", "outside the cell"),
    (".subckt vco_bank", ".subckt other_bank", "no .subckt vco_bank"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    print(f"bank ac: garbled netlist, {message}")
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace(old, new))
    with pytest.raises(bank_ac.BankAcError, match=message):
        bank_ac.read_wiring(path)


def test_netlist_without_wiring_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt vco_bank outp outn g0 gb0 g1 gb1 vss\n.ends\n")
    with pytest.raises(bank_ac.BankAcError, match="no wiring"):
        bank_ac.read_wiring(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bank_ac.BankAcError, match="cannot read"):
        bank_ac.read_wiring(tmp_path / "absent.spice")


@pytest.fixture(scope="module")
def extracted():
    """The extracted bank, from signoff extract on the built layout."""
    assert GDS.is_file(), f"{GDS} is missing; run make build first"
    assert shutil.which("signoff"), "signoff is not on PATH"
    result = subprocess.run(["signoff", "extract", "signoff/vco_core.toml", "vco_bank"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    print(f"bank ac: extracted {EXTRACTED}")
    return EXTRACTED


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_equations_against_extracted_bank(extracted, corner, tmp_path):
    print(f"bank ac: equations (3) and (4) against the extracted bank at {corner}")
    params = read_bank_params(ROOT / "design" / "sizing.json")
    wiring = bank_ac.read_wiring(extracted)
    measured = bank_ac.measure(extracted, corner, params, tmp_path / corner)
    predicted = bank_ac.predict(measured, params, wiring)
    worst = 0.0
    for code, (simulated, equation) in enumerate(zip(measured["codes"], predicted)):
        difference = equation / simulated - 1
        worst = max(worst, abs(difference))
        print(f"bank ac: {corner} code {code}, ac {simulated * 1e15:.2f} fF, equations {equation * 1e15:.2f} fF, "
              f"difference {100 * difference:+.2f} %")
    print(f"bank ac: {corner} worst difference {100 * worst:.2f} %, tolerance {100 * TOLERANCE:g} %")
    expect_listed(worst <= TOLERANCE, f"bank_equations_{corner}")
    # Expect frequency to rise with the code
    assert measured["codes"] == sorted(measured["codes"], reverse=True)
