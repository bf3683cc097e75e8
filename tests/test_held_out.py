# Held-out calibration check

import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bamboo_tank import calibration, tank
from bamboo_tank.calibration import CalibrationError
from bamboo_tank.spec import read_spec
from listed import expect_listed

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "cdr_clock.toml"
KIT = ROOT / "tests" / "cases" / "kit"
# The third round's extracted core of the first layout, the core of commit 110d900, which make
# views fits on, and the extracted core of the committed sizing
FITTED = ROOT / "tests" / "cases" / "calibration_extracted"
PREDICTED = ROOT / "tests" / "cases" / "prediction"
COMMITTED = ROOT / "tests" / "cases" / "committed"
FEMTO = 1e-15

# Hand calculation of the bit terms
# The hand calculation holds the inductance equal in the two codes of a step. The fit holds it
# at each code's own frequency and iterates, which moves the off state's terms, whose
# inductance follows the frequency, by up to about 1 fF.
HAND_TOLERANCE_F = 1.5e-15
# Codes (bit on, bit off) of a state that differ by one bank bit alone, from the decoder table
BIT_STEPS = {0: ((0, 1), (2, 3)), 1: ((0, 2), (1, 3))}


@pytest.fixture(scope="module")
def setting():
    spec = read_spec(SPEC)
    return spec, tank.read_kit(KIT, spec)


@pytest.fixture(scope="module")
def cases():
    return {folder: calibration.read_case(folder) for folder in (FITTED, PREDICTED, COMMITTED)}


def report(result):
    for line in result.lines():
        print(line, flush=True)
    return result


# Held-out prediction

def test_held_out_prediction(setting, cases):
    spec, corners = setting
    print(f"held out: fit on {FITTED.relative_to(ROOT)}, predict {PREDICTED.relative_to(ROOT)}", flush=True)
    result = report(calibration.held_out(spec, corners, cases[FITTED], cases[PREDICTED],
                                         log=lambda line: print(line, flush=True)))
    assert result.corner_names == ("tt", "ss", "ff")
    expect_listed(result.passed(), "held_out_prediction")


def test_held_out_prediction_reverse(setting, cases):
    spec, corners = setting
    print(f"held out: fit on {PREDICTED.relative_to(ROOT)}, predict {FITTED.relative_to(ROOT)}", flush=True)
    result = report(calibration.held_out(spec, corners, cases[PREDICTED], cases[FITTED],
                                         log=lambda line: print(line, flush=True)))
    expect_listed(result.passed(), "held_out_prediction_reverse")


def test_committed_core_against_the_calibration_it_was_solved_with(setting, cases):
    spec, corners = setting
    print(f"held out: fit on {PREDICTED.relative_to(ROOT)} as make views does, predict the committed core of "
          f"{COMMITTED.relative_to(ROOT)}", flush=True)
    result = report(calibration.held_out(spec, corners, cases[PREDICTED], cases[COMMITTED],
                                         log=lambda line: print(line, flush=True)))
    expect_listed(result.passed(), "held_out_committed")


# Bit terms against a hand calculation

def test_bit_terms_against_a_hand_calculation(setting, cases):
    """At tt the frequency ratio of two codes that differ by one bit gives that bit's step.

    The bench's tank capacitance in the code with the bit off is the model's C scaled by
    (f_model / f_bench)^2 in that code, and the bench's step is that times
    ((f_off / f_on)^2 - 1) from the bench's two frequencies. The model's own step is C
    ((f_off / f_on)^2 - 1) from its frequencies. Their difference is the bit's term. The
    hand value is the mean over the bit's two code pairs and both edges.
    """
    spec, corners = setting
    typical = [corner for corner in corners if corner.name == "tt"]
    case = cases[FITTED]
    fit = calibration.fit(spec, typical, case.wiring, case.point, case.values, log=lambda line: None)
    print(f"hand: fit at tt alone: {calibration.term_text(fit.calibration)}")
    model = tank.TankModel(spec, typical, case.wiring).figures(case.point, exact=True)
    bench = {row["code"]: row for row in case.values if row["corner"] == "tt"}
    hand = {}
    for state, first in (("off", 0), ("on", 4)):
        for bit, pairs in BIT_STEPS.items():
            terms = []
            for on, off in ((first + on, first + off) for on, off in pairs):
                for key, level in (("low_ghz", 0), ("high_ghz", -1)):
                    capacitance = model.capacitance[0, off, 0, level]
                    frequency = model.frequency[0, :, 0, level]
                    bench_capacitance = capacitance * (frequency[off] / (bench[off][key] * 1e9)) ** 2
                    bench_step = bench_capacitance * ((bench[off][key] / bench[on][key]) ** 2 - 1)
                    model_step = capacitance * ((frequency[off] / frequency[on]) ** 2 - 1)
                    terms.append(bench_step - model_step)
                    print(f"hand: {state} state, bit {bit}, codes {on} and {off}, {key}: bench step "
                          f"{bench_step / FEMTO:.2f} fF, model step {model_step / FEMTO:.2f} fF, term "
                          f"{(bench_step - model_step) / FEMTO:+.2f} fF")
            hand[(state, bit)] = float(np.mean(terms))
    for state, index in (("off", 0), ("on", 1)):
        fitted = (fit.calibration.bit0[index], fit.calibration.bit1[index])
        for bit in (0, 1):
            value = hand[(state, bit)]
            print(f"hand: {state} state, bit {bit}: hand {value / FEMTO:+.3f} fF, fit {fitted[bit] / FEMTO:+.3f} fF, "
                  f"apart {(fitted[bit] - value) / FEMTO:+.3f} fF against {HAND_TOLERANCE_F / FEMTO:g} fF")
            assert fitted[bit] == pytest.approx(value, abs=HAND_TOLERANCE_F)
            # Hold the comparison tight enough to see half or twice the term, or the other bit's
            for wrong, what in ((fitted[bit] / 2, "half"), (2 * fitted[bit], "twice"), (fitted[1 - bit], "swapped")):
                print(f"hand: {state} state, bit {bit}, {what}: {wrong / FEMTO:+.3f} fF, "
                      f"{abs(wrong - value) / FEMTO:.3f} fF from the hand value")
                assert abs(wrong - value) > HAND_TOLERANCE_F


# The check's own parts

def held_out_of(lower, upper, names=("tt", "ss")):
    terms = tank.Calibration()
    fit = calibration.Fit(terms, 1, (0.0, 0.0), ((0.0, 0.0), (0.0, 0.0)), (1.0, 1.0))
    return calibration.HeldOut("fitted", "predicted", fit, names, np.array(lower, dtype=float),
                               np.array(upper, dtype=float))


@pytest.mark.parametrize("error, passed", [(0.0099999, True), (0.0100001, False), (-0.0099999, True),
                                           (-0.0100001, False)])
def test_edge_error_just_inside_and_past_one_percent(error, passed):
    lower = np.zeros((2, 8))
    upper = np.full((2, 8), 0.005)
    upper[1, 6] = error
    result = held_out_of(lower, upper)
    print(f"held out: upper edge of code 6 at ss {100 * error:+.5f} %, passes {passed}")
    assert result.passed() is passed
    assert result.largest("ss") == (pytest.approx(error), "ss", 6, "upper")
    assert result.largest("tt") == (pytest.approx(0.005), "tt", 0, "upper")


@pytest.mark.parametrize("swap", [False, True])
def test_largest_error_in_both_orders(swap):
    lower = np.zeros((2, 8))
    upper = np.zeros((2, 8))
    # A larger negative error and a smaller positive one, each in both places
    first, second = (-0.03, 0.02) if not swap else (0.02, -0.03)
    lower[0, 2] = first
    upper[1, 5] = second
    result = held_out_of(lower, upper)
    expected = (-0.03, "tt", 2, "lower") if not swap else (-0.03, "ss", 5, "upper")
    print(f"held out: lower edge of code 2 at tt {first}, upper edge of code 5 at ss {second}: largest {result.largest()}")
    assert result.largest() == (pytest.approx(expected[0]),) + expected[1:]
    assert not result.passed()
    lines = result.lines()
    assert lines[-1].startswith("largest of all: -3.000 %") and "BEYOND" in lines[-1]


def test_not_a_number_edge_fails():
    lower = np.zeros((2, 8))
    lower[1, 3] = np.nan
    print("held out: an edge error that is not a number")
    with pytest.raises(CalibrationError, match="not a number"):
        held_out_of(lower, np.zeros((2, 8))).largest()


def test_unknown_corner_fails():
    with pytest.raises(CalibrationError, match="no corner ff"):
        held_out_of(np.zeros((2, 8)), np.zeros((2, 8))).largest("ff")


def test_edge_errors_against_hand_values():
    # Every code predicts 5.05 and 5.30 GHz where the bench reads 5.0 and 5.4 GHz
    frequency = np.zeros((1, 8, 1, 13))
    frequency[..., 0], frequency[..., -1] = 5.05e9, 5.30e9
    values = [{"corner": "tt", "code": code, "low_ghz": 5.0, "high_ghz": 5.4, "swing_v": 0.6} for code in range(8)]
    lower, upper = calibration.edge_errors(SimpleNamespace(frequency=frequency), values, ("tt",))
    print(f"held out: lower {100 * lower[0, 0]:+.4f} %, upper {100 * upper[0, 0]:+.4f} %")
    # Hand values: 5.05 / 5.0 - 1 = +1 % and 5.30 / 5.4 - 1 = -1.852 %
    assert lower == pytest.approx(np.full((1, 8), 0.01))
    assert upper == pytest.approx(np.full((1, 8), 5.30 / 5.4 - 1))


# Case folders

@pytest.mark.parametrize("name", calibration.CASE_FILES)
def test_case_folder_lacking_a_file_fails(tmp_path, name):
    folder = shutil.copytree(FITTED, tmp_path / "case")
    (folder / name).unlink()
    print(f"held out: a case folder without {name}")
    with pytest.raises(CalibrationError, match=f"lacks {name}"):
        calibration.read_case(folder)


@pytest.mark.parametrize("name, text, message", [
    ("wiring.json", "{\"tank_ff\": 90.0}\n", "wiring.json"),
    ("sizing.json", "{\"format\": \"bamboo-tank sizing 1\"}\n", "lacks"),
    ("bands_values.csv", "corner,code\ntt,0\n", "does not begin with the header"),
])
def test_garbled_case_file_fails(tmp_path, name, text, message):
    folder = shutil.copytree(FITTED, tmp_path / "case")
    (folder / name).write_text(text)
    print(f"held out: a case folder whose {name} reads {text.strip()!r}")
    with pytest.raises(CalibrationError, match=message):
        calibration.read_case(folder)


def test_predicted_case_lacking_a_code_fails(setting, cases, tmp_path):
    spec, corners = setting
    case = cases[PREDICTED]
    values = [row for row in case.values if (row["corner"], row["code"]) != ("ff", 7)]
    print("held out: predicting a case whose values lack code 7 at ff")
    with pytest.raises(CalibrationError, match="lack code 7 at ff"):
        calibration.held_out(spec, corners, cases[FITTED], calibration.Case(case.folder, case.point, case.wiring, values),
                             log=lambda line: None)
