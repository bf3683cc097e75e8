# Tuning path analysis

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bamboo_tank import analysis
from bamboo_tank.analysis_tuning import fit_poles, lowest_pole, read_response, response_of, tuning_figures
from bamboo_tank.waveforms import AnalysisError
from clirun import printed

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "cdr_clock.toml"
CASES = ROOT / "tests" / "cases" / "tuning"
FREQUENCY = np.logspace(4, 9, 201)
MEGA = 1e6


def response(poles, residues, constant=0.0):
    """constant + sum r s / (s + p), poles in Hz."""
    s = 2j * np.pi * FREQUENCY
    return constant + sum(r * s / (s + 2 * np.pi * p) for p, r in zip(poles, residues))


def write(path, values, net="v(xdut.varactor_gate_p)"):
    table = np.column_stack([FREQUENCY, values.real, values.imag])
    np.savetxt(path, table, fmt="%.9e", header=f"frequency {net} {net}", comments="")
    return path


# Pole fits against known networks

def test_one_pole_is_found():
    print("tuning: one pole at 70 MHz with residue 0.4")
    pole, misfit = lowest_pole(FREQUENCY, response([70 * MEGA], [0.4]))
    print(f"tuning: found {pole / MEGA:.6f} MHz, misfit {100 * misfit:.2g} %")
    assert pole == pytest.approx(70 * MEGA, rel=1e-4)


@pytest.mark.parametrize("poles, residues", [([0.7 * MEGA, 20 * MEGA], [0.2, 0.15]),
                                             ([20 * MEGA, 0.7 * MEGA], [0.15, 0.2])])
def test_lower_of_two_poles_in_either_order(poles, residues):
    print(f"tuning: poles {poles} with residues {residues}, as the first core's high-impedance divider had")
    found, residue, _, misfit = fit_poles(FREQUENCY, response(poles, residues))
    print(f"tuning: found {found / MEGA} MHz, residues {residue}, misfit {100 * misfit:.2g} %")
    assert lowest_pole(FREQUENCY, response(poles, residues))[0] == pytest.approx(0.7 * MEGA, rel=1e-3)
    moving = sorted(pole for pole, value in zip(found, residue) if abs(value) > 0.01)
    assert moving == [pytest.approx(0.7 * MEGA, rel=1e-3), pytest.approx(20 * MEGA, rel=1e-3)]


@pytest.mark.parametrize("pole, side", [(49.9, "below"), (50.1, "above")])
def test_pole_just_either_side_of_50_mhz(pole, side):
    found = lowest_pole(FREQUENCY, response([pole * MEGA], [0.3]))[0] / MEGA
    print(f"tuning: a pole at {pole} MHz reads {found:.5f} MHz, {side} the row's 50 MHz")
    assert found == pytest.approx(pole, rel=1e-4)
    assert (found > 50) == (side == "above")


@pytest.mark.parametrize("residue, counted", [(0.002, False), (0.02, True)])
def test_pole_of_small_residue(residue, counted):
    print(f"tuning: a 1 MHz pole with residue {residue} beside a 100 MHz pole with residue 0.4")
    pole = lowest_pole(FREQUENCY, response([1 * MEGA, 100 * MEGA], [residue, 0.4]))[0]
    assert pole == pytest.approx(1 * MEGA if counted else 100 * MEGA, rel=1e-2)


def test_three_poles_are_found():
    print("tuning: poles at 0.7, 20 and 2000 MHz, as the first core's divider, bias resistor and tank")
    assert lowest_pole(FREQUENCY, response([0.7 * MEGA, 20 * MEGA, 2e3 * MEGA], [0.2, 0.15, 0.1]))[0] == \
        pytest.approx(0.7 * MEGA, rel=1e-3)


def test_response_that_no_fit_takes_fails():
    print("tuning: a 70 MHz pole under 5 % of white noise, seed 3, which no six poles fit within 1 %")
    noise = np.random.default_rng(3).normal(0.0, 0.02, (2, FREQUENCY.size))
    with pytest.raises(AnalysisError, match="misfit"):
        lowest_pole(FREQUENCY, response([70 * MEGA], [0.4]) + noise[0] + 1j * noise[1])


def test_pole_outside_the_sweep_fails():
    print("tuning: a pole at 3 kHz, below the sweep")
    with pytest.raises(AnalysisError, match="outside the swept"):
        lowest_pole(FREQUENCY, response([3e3, 100 * MEGA], [0.3, 0.3]))


def test_flat_response_fails():
    print("tuning: a response that is zero everywhere, as a gate tied to a source gives")
    with pytest.raises(AnalysisError, match="zero at every frequency"):
        lowest_pole(FREQUENCY, np.zeros(FREQUENCY.size, dtype=complex))


@pytest.mark.parametrize("order", ["low first", "low last"])
def test_lowest_run_in_either_order(order):
    runs = {"fast": (FREQUENCY, response([90 * MEGA], [0.3])), "slow": (FREQUENCY, response([60 * MEGA], [0.3]))}
    if order == "low last":
        runs = dict(reversed(list(runs.items())))
    print(f"tuning: two runs, {order}")
    pole, name = tuning_figures(runs)
    assert (name, round(pole, 3)) == ("slow", 60.0)


def test_no_runs_fail():
    with pytest.raises(AnalysisError, match="at least one run"):
        tuning_figures({})


# Against a second simulation

def test_ngspice_rc_network_against_a_hand_calculation(tmp_path):
    print("tuning: ngspice ac run of tests/cases/tuning/gate_rc.sp")
    shutil.copy(CASES / "gate_rc.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "gate_rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-1000:]
    frequency, responses = read_response(tmp_path / "gate_rc.txt")
    pole, misfit = lowest_pole(frequency, response_of(responses, "gate", "gate_rc"))
    hand = 1 / (2 * np.pi * 5e3 * 400e-15)
    print(f"tuning: fitted {pole / MEGA:.5f} MHz, hand calculation {hand / MEGA:.5f} MHz, misfit {100 * misfit:.2g} %")
    assert pole == pytest.approx(hand, rel=1e-3)


# Files and the command

@pytest.mark.parametrize("damage, message", [
    (None, "cannot read"),
    (lambda text: "", "is empty"),
    (lambda text: text.replace("frequency", "time", 1), "does not begin with frequency"),
    (lambda text: text.replace("v(xdut.varactor_gate_p) v(xdut.varactor_gate_p)", "v(a) v(b)", 1),
     "does not begin with frequency"),
    (lambda text: text[:-20], "fields, not 3"),
    (lambda text: text + "1e9 x 1\n", "not numbers"),
    (lambda text: text + "1e9 nan 1\n", "not finite"),
    (lambda text: "\n".join(text.splitlines()[:10]) + "\n", "at least 20 needed"),
    (lambda text: text + "\n".join(text.splitlines()[1:3]) + "\n", "frequency does not rise"),
])
def test_bad_file_fails(tmp_path, damage, message):
    print(f"tuning: a damaged file, {message}")
    path = tmp_path / "run.txt"
    if damage is not None:
        text = write(path, response([70 * MEGA], [0.4])).read_text()
        path.write_text(damage(text))
    with pytest.raises(AnalysisError, match=re.escape(message)):
        read_response(path)


def test_command_prints_the_lowest_pole(tmp_path, monkeypatch, capsys):
    write(tmp_path / "a.txt", response([80 * MEGA], [0.4]))
    write(tmp_path / "b.txt", response([65 * MEGA], [0.4]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert analysis.main(["--spec", str(SPEC), "tuning", "a.txt", "b.txt"]) == 0
    output = capsys.readouterr()
    print(output.err)
    assert printed(output.out)["tuning_pole_mhz"] == pytest.approx(65.0, rel=1e-4)


def test_command_without_the_gate_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "a.txt", response([80 * MEGA], [0.4]), net="v(outp)")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert analysis.main(["--spec", str(SPEC), "tuning", "a.txt"]) == 1
    output = capsys.readouterr()
    print(output.err)
    assert output.out == "" and "lacks v(xdut.varactor_gate_p)" in output.err
