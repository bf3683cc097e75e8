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
KNOWN = tank.Calibration(base=(24e-15, 41e-15), bit0=(-9e-15, -13e-15), bit1=(-5e-15, -8e-15),
                         swing_factor=(1.08, 1.27))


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
    print(f"calibrate: synthetic bench with {calibration.term_text(KNOWN)}")
    values = synthetic_values(setting, KNOWN)
    fit = calibration.fit(spec, corners, tank.Wiring(), point, values)
    found = fit.calibration
    print(f"calibrate: fit gives {calibration.term_text(found)} after {fit.rounds} rounds")
    assert fit.rounds <= calibration.ROUNDS
    for state in range(2):
        assert found.base[state] == pytest.approx(KNOWN.base[state], abs=1.5 * FEMTO)
        assert found.bit0[state] == pytest.approx(KNOWN.bit0[state], abs=0.5 * FEMTO)
        assert found.bit1[state] == pytest.approx(KNOWN.bit1[state], abs=0.5 * FEMTO)
        assert found.swing_factor[state] == pytest.approx(KNOWN.swing_factor[state], rel=0.01)


def test_terms_land_on_the_codes_of_their_bits():
    terms = tank.Calibration(base=(10e-15, 20e-15), bit0=(1e-15, 2e-15), bit1=(4e-15, 8e-15))
    added = terms.capacitance() / FEMTO
    print(f"calibrate: {calibration.term_text(terms)} add {np.round(added, 6)} fF to codes 0 to 7")
    # Bank code 0 has both bits on, 1 bit 1, 2 bit 0 and 3 none
    assert added == pytest.approx([15, 14, 11, 10, 30, 28, 22, 20], abs=1e-9)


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
    (tank.Calibration(base=(199e-15, -199e-15)), None),
    (tank.Calibration(base=(201e-15, 0.0)), r"\+201 fF on each node for base in the off state"),
    (tank.Calibration(base=(0.0, -201e-15)), "-201 fF on each node for base in the on state"),
    (tank.Calibration(bit0=(99e-15, -99e-15), bit1=(-99e-15, 99e-15)), None),
    (tank.Calibration(bit0=(101e-15, 0.0)), r"\+101 fF on each node for bit 0 in the off state"),
    (tank.Calibration(bit1=(0.0, -101e-15)), "-101 fF on each node for bit 1 in the on state"),
    (tank.Calibration(bit0=(0.0, float("nan"))), "nan fF on each node for bit 0 in the on state"),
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


def test_terms_past_their_bounds_fail_in_one_message():
    terms = tank.Calibration(base=(201e-15, 0.0), bit1=(0.0, 101e-15))
    print(f"calibrate: terms {terms}")
    with pytest.raises(CalibrationError) as error:
        calibration.check_terms(terms)
    message = str(error.value)
    print(f"calibrate: {message}")
    assert "\n" not in message and "+201 fF" in message and "+101 fF on each node for bit 1 in the on state" in message


@pytest.mark.parametrize("bit0, bit1", [((-9.0, -13.0), (-5.0, -8.0)), ((-5.0, -8.0), (-9.0, -13.0))])
def test_state_terms_split_the_steps_by_bit(bit0, bit1):
    base = (40.0, 60.0)
    # Each code needs its state's base and the terms of its bits that are on
    bits = {0: (1, 1), 1: (0, 1), 2: (1, 0), 3: (0, 0)}
    needed = np.array([base[code // 4] + bits[code % 4][0] * bit0[code // 4] + bits[code % 4][1] * bit1[code // 4]
                       for code in range(8)])
    print(f"calibrate: codes 0 to 7 need {needed} fF, from base {base}, bit 0 {bit0} and bit 1 {bit1}")
    bases, terms = calibration.state_terms(needed)
    print(f"calibrate: state_terms gives base {bases}, bit 0 {terms[0]} and bit 1 {terms[1]}")
    assert bases == pytest.approx(base, abs=1e-12)
    assert terms[0] == pytest.approx(bit0, abs=1e-12) and terms[1] == pytest.approx(bit1, abs=1e-12)


def test_state_terms_of_a_step_one_code_alone():
    # Code 1 alone needs 4 more, which the least-squares split spreads over base and bits
    needed = np.zeros(8)
    needed[1] = 4.0
    bases, terms = calibration.state_terms(needed)
    print(f"calibrate: code 1 alone needs 4; base {bases}, bit 0 {terms[0]}, bit 1 {terms[1]}")
    # Hand values: base 1 - (-2 + 2) / 2 = 1, bit 0 (0 + 0) / 2 - (4 + 0) / 2 = -2, bit 1 (0 + 4) / 2 - 0 = 2
    assert bases == pytest.approx((1.0, 0.0)) and terms == (pytest.approx((-2.0, 0.0)), pytest.approx((2.0, 0.0)))


@pytest.mark.parametrize("centre, steps, ratio, expected", [
    ((0.001, -0.001), ((0.5e-15, -0.5e-15), (0.0, 0.0)), (1.0049, 0.9951), True),
    ((0.0011, 0.0), ((0.0, 0.0), (0.0, 0.0)), (1.0, 1.0), False),
    ((0.0, -0.0011), ((0.0, 0.0), (0.0, 0.0)), (1.0, 1.0), False),
    ((0.0, 0.0), ((0.0, 0.51e-15), (0.0, 0.0)), (1.0, 1.0), False),
    ((0.0, 0.0), ((0.0, 0.0), (-0.51e-15, 0.0)), (1.0, 1.0), False),
    ((0.0, 0.0), ((0.0, 0.0), (0.0, 0.0)), (1.0051, 1.0), False),
    ((0.0, 0.0), ((0.0, 0.0), (0.0, 0.0)), (1.0, 0.9949), False),
])
def test_residuals_just_inside_and_past_their_bounds(centre, steps, ratio, expected):
    print(f"calibrate: centre {centre}, steps {steps} F, swing {ratio}: converged {expected}")
    assert calibration.converged(centre, steps, ratio) is expected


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
    assert set(record) == set(sizing_file.CALIBRATION_KEYS)
    assert "calibration after" in output and "bit 0" in output and "bit 1" in output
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


# Calibration record

def test_record_of_a_fit_holds_every_term():
    terms = tank.Calibration(base=(41.5e-15, 55.25e-15), bit0=(-9.5e-15, -13e-15), bit1=(-5e-15, -8.5e-15),
                             swing_factor=(1.1, 1.4))
    fit = calibration.Fit(terms, 3, (0.0001, -0.0002), ((0.1e-15, -0.2e-15), (0.3e-15, 0.0)), (1.001, 0.999))
    record = fit.record("values.csv", "sizing.json")
    print(f"calibrate: record {record}")
    assert tuple(record) == sizing_file.CALIBRATION_KEYS
    assert record["base_ff"] == {"off": 41.5, "on": 55.25}
    assert record["bit0_ff"] == {"off": -9.5, "on": -13.0} and record["bit1_ff"] == {"off": -5.0, "on": -8.5}
    assert record["bit1_step_error_ff"] == {"off": 0.3, "on": 0.0} and record["centre_error_pct"]["on"] == -0.02
    sizing_file.check_calibration(record)
    sizing_file.check_calibration(sizing_file.uncalibrated_record())


def test_earlier_record_is_read():
    record = json.loads(BENCHED.read_text())["calibration"]
    print(f"calibrate: the record of {BENCHED.relative_to(ROOT)}, one capacitance for each state: {record}")
    assert "capacitance_ff" in record
    sizing_file.check_calibration(record)


def broken_records():
    record = sizing_file.uncalibrated_record()
    yield {key: value for key, value in record.items() if key != "bit1_ff"}, "calibration lacks bit1_ff"
    yield {**record, "bit0_ff": {"off": 0.0}}, "calibration.bit0_ff lacks on"
    yield {**record, "base_ff": {"off": 0.0, "on": "1"}}, "calibration.base_ff.on is not a finite number"
    yield {**record, "capacitance_ff": {"off": 0.0, "on": 0.0}}, "calibration has unknown key base_ff"
    yield {**record, "rounds": None}, "calibration.rounds is not a finite number"
    earlier = json.loads(BENCHED.read_text())["calibration"]
    yield {key: value for key, value in earlier.items() if key != "swing_ratio"}, "calibration lacks swing_ratio"
    yield {**earlier, "bit0_ff": {"off": 0.0, "on": 0.0}}, "calibration has unknown key bit0_ff"
    yield [], "calibration is not an object"


@pytest.mark.parametrize("record, message", list(broken_records()))
def test_broken_record_fails(record, message):
    print(f"calibrate: a record where {message}")
    with pytest.raises(sizing_file.SizingError, match=message):
        sizing_file.check_calibration(record)


def test_collected_values_read_back_for_the_fit(setting, tmp_path):
    print("calibrate: synthetic values written and read back as prediction collect writes them")
    rows = synthetic_values(setting, KNOWN)
    path = write_values(rows, tmp_path / "values.csv", "a synthetic bench")
    assert calibration.read_bench_values(path) == [
        {**row, **{key: pytest.approx(row[key], abs=1e-6) for key in COLUMNS[2:]}} for row in rows]
