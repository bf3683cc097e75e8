# Calibration on the benches

import json
from pathlib import Path

import numpy as np
import pytest

from bamboo_tank import calibration, sizing_file, tank
from bamboo_tank.calibration import CalibrationError
from bamboo_tank.prediction import COLUMNS, write_values
from bamboo_tank.spec import read_spec
from clirun import run

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "cdr_clock.toml"
KIT = ROOT / "tests" / "cases" / "kit"
CASES = ROOT / "tests" / "cases" / "calibration"
BENCHED = CASES / "sizing.json"
VALUES = CASES / "bands_values.csv"
FEMTO = 1e-15

# Terms that the synthetic bench carries and the fit must recover
KNOWN = tank.Calibration(capacitance=(24e-15, 41e-15), swing_factor=(1.08, 1.27))


@pytest.fixture(scope="module")
def setting():
    spec = read_spec(SPEC)
    corners = tank.read_kit(KIT, spec)
    point = sizing_file.point_of(sizing_file.read_sizing(BENCHED))
    return spec, corners, point


def synthetic_values(setting, terms):
    """Per-code bench figures that the model gives with the given terms."""
    spec, corners, point = setting
    figures = tank.TankModel(spec, corners, tank.Wiring(), terms).figures(point, exact=True)
    rows = []
    for index, corner in enumerate(corners):
        for code in range(8):
            frequency = figures.frequency[index, code, 0]
            rows.append({"corner": corner.name, "code": code, "low_ghz": frequency[0] / 1e9,
                         "high_ghz": frequency[-1] / 1e9,
                         "kvco_mhz_per_v": float(np.max(np.abs(np.diff(frequency)) / 0.1)) / 1e6,
                         "swing_v": float(figures.swing[index, code, 0, -1])})
    return rows


def test_fit_recovers_known_terms(setting):
    spec, corners, point = setting
    print(f"calibrate: synthetic bench with {KNOWN.capacitance[0] / FEMTO:g} and {KNOWN.capacitance[1] / FEMTO:g} fF, "
          f"swing x{KNOWN.swing_factor[0]:g} and x{KNOWN.swing_factor[1]:g}")
    values = synthetic_values(setting, KNOWN)
    fit = calibration.fit(spec, corners, tank.Wiring(), point, values)
    found = fit.calibration
    print(f"calibrate: fit gives {found.capacitance[0] / FEMTO:.3f} and {found.capacitance[1] / FEMTO:.3f} fF, "
          f"swing x{found.swing_factor[0]:.4f} and x{found.swing_factor[1]:.4f} after {fit.rounds} rounds")
    assert fit.rounds <= calibration.ROUNDS
    for state in range(2):
        assert found.capacitance[state] == pytest.approx(KNOWN.capacitance[state], abs=1.5 * FEMTO)
        assert found.swing_factor[state] == pytest.approx(KNOWN.swing_factor[state], rel=0.01)


def test_fit_of_an_uncalibrated_bench_stops_at_once(setting):
    spec, corners, point = setting
    print("calibrate: a bench that equals the model takes no terms and one round")
    fit = calibration.fit(spec, corners, tank.Wiring(), point, synthetic_values(setting, tank.Calibration()))
    assert fit.rounds == 1
    assert fit.calibration == tank.Calibration()


def test_fit_that_cannot_converge_within_its_count_fails(setting):
    spec, corners, point = setting
    print("calibrate: the known terms with a count of one round")
    with pytest.raises(CalibrationError, match="does not converge within 1 rounds"):
        calibration.fit(spec, corners, tank.Wiring(), point, synthetic_values(setting, KNOWN), rounds=1)


def test_swing_beyond_the_voltage_limit_fails(setting):
    spec, corners, point = setting
    print("calibrate: a bench swing of 1.05 V, beyond the model's 1.0 V limit")
    values = synthetic_values(setting, KNOWN)
    values[3]["swing_v"] = 1.05
    with pytest.raises(CalibrationError, match="no swing factor reaches"):
        calibration.fit(spec, corners, tank.Wiring(), point, values)


def test_values_that_lack_a_code_fail(setting):
    spec, corners, point = setting
    print("calibrate: values without code 5 at ss")
    values = [row for row in synthetic_values(setting, KNOWN) if (row["corner"], row["code"]) != ("ss", 5)]
    with pytest.raises(CalibrationError, match="lack code 5 at ss"):
        calibration.fit(spec, corners, tank.Wiring(), point, values)


@pytest.mark.parametrize("terms, message", [
    (tank.Calibration(capacitance=(199e-15, 0.0)), None),
    (tank.Calibration(capacitance=(201e-15, 0.0)), "201 fF more"),
    (tank.Calibration(capacitance=(0.0, -201e-15)), "-201 fF more"),
    (tank.Calibration(swing_factor=(0.49, 1.0)), "swing factor of 0.49"),
    (tank.Calibration(swing_factor=(1.0, 2.01)), "swing factor of 2.01"),
    (tank.Calibration(swing_factor=(0.51, 1.99)), None),
])
def test_terms_just_inside_and_past_their_bounds(terms, message):
    print(f"calibrate: terms {terms}")
    if message is None:
        calibration.check_terms(terms)
    else:
        with pytest.raises(CalibrationError, match=message):
            calibration.check_terms(terms)


def test_unbent_swing_inverts_the_bend():
    swing = np.array([0.3, 0.6, 0.9])
    limit = np.full(3, 1.0)
    current_limited = calibration.unbent_swing(swing, limit)
    print(f"calibrate: swings {swing} come from current-limited swings {np.round(current_limited, 5)}")
    assert tank.bent_swing(current_limited, limit) == pytest.approx(swing, rel=1e-12)
    # A hand value: 0.6 / (1 - 0.6^4)^(1/4)
    assert current_limited[1] == pytest.approx(0.6 / (1 - 0.6 ** 4) ** 0.25, rel=1e-12)


@pytest.mark.parametrize("first, second", [((0.0, 1.0), (2.0, 3.0)), ((2.0, 3.0), (0.0, 1.0))])
def test_state_means_keep_the_states_apart(first, second):
    print(f"calibrate: codes 0 to 3 at {first}, codes 4 to 7 at {second}")
    values = np.array([[first[0]] * 4 + [second[0]] * 4, [first[1]] * 4 + [second[1]] * 4])
    assert calibration.state_means(values) == (pytest.approx(sum(first) / 2), pytest.approx(sum(second) / 2))


# Command line

def test_size_calibrates_on_the_committed_bench(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    print(f"calibrate: bamboo-tank size --calibrate {VALUES.relative_to(ROOT)} on the kit tables of tests/cases/kit")
    status, output, error = run(["size", str(SPEC), "--kit", str(KIT), "--calibrate", str(VALUES),
                                 "--benched", str(BENCHED), "--out", str(out), "--best", str(out)], capsys)
    assert status in (0, 1), error
    document = sizing_file.read_sizing(out)
    assert status == (1 if document["misses"] else 0)
    record = document["calibration"]
    assert record["values"] == str(VALUES) and record["benched"] == str(BENCHED)
    assert 1 <= record["rounds"] <= calibration.ROUNDS
    assert "calibration after" in output
    assert f"--calibrate {VALUES}" in document["generated"]


@pytest.mark.parametrize("text, message", [
    ("corner,code\ntt,0\n", "does not begin with the header"),
    (",".join(COLUMNS) + "\ntt,0,4.4,4.3,100,0.6\n", "no sub-band"),
    (",".join(COLUMNS) + "\ntt,0,4.4,4.5,abc,0.6\n", "not numbers"),
])
def test_garbled_values_fail(tmp_path, capsys, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    print(f"calibrate: a values file that {message}")
    status, _, error = run(["size", str(SPEC), "--kit", str(KIT), "--calibrate", str(path), "--benched", str(BENCHED),
                            "--out", str(tmp_path / "out.json")], capsys)
    assert status == 2 and message in error
    assert not (tmp_path / "out.json").exists()


def test_calibrate_needs_the_benched_sizing(tmp_path, capsys):
    print("calibrate: --calibrate without --benched")
    status, _, error = run(["size", str(SPEC), "--kit", str(KIT), "--calibrate", str(VALUES),
                            "--out", str(tmp_path / "out.json")], capsys)
    assert status == 2 and "needs --benched" in error


def test_benched_sizing_that_is_no_point_fails(tmp_path, capsys):
    document = json.loads(BENCHED.read_text())
    del document["tail"]["mirror_ratio"]
    broken = tmp_path / "benched.json"
    broken.write_text(json.dumps(document))
    print("calibrate: a benched sizing without its mirror ratio")
    status, _, error = run(["size", str(SPEC), "--kit", str(KIT), "--calibrate", str(VALUES), "--benched", str(broken),
                            "--out", str(tmp_path / "out.json")], capsys)
    assert status == 2 and "lacks mirror_ratio" in error


def test_collected_values_read_back_for_the_fit(setting, tmp_path):
    print("calibrate: synthetic values written and read back as prediction collect writes them")
    rows = synthetic_values(setting, KNOWN)
    path = write_values(rows, tmp_path / "values.csv", "a synthetic bench")
    assert calibration.read_bench_values(path) == [
        {**row, **{key: pytest.approx(row[key], abs=1e-6) for key in COLUMNS[2:]}} for row in rows]
