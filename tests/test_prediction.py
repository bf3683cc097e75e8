# Prediction against the benches

import json
import re
from pathlib import Path

import pytest

from listed import expect_listed

from bamboo_tank import benches, prediction
from bamboo_tank.benches import BenchError
from bamboo_tank.prediction import PredictionError

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sizing.json"
DOCUMENT = json.loads(SIZING.read_text())


def bands_log(path, scale=1.0, drop=None):
    """A bands post log whose codes are the tt prediction of design/sizing.json, scaled."""
    corner = next(item for item in DOCUMENT["corners"] if item["name"] == "tt")
    lines = ["bands: code 0 from bands_code0.txt: a line the reader leaves alone", "fmin_ghz = 4.5"]
    for code in corner["codes"]:
        number = code["code"]
        figures = {"low_ghz": code["lower_ghz"] * scale, "high_ghz": code["upper_ghz"] * scale,
                   "kvco_mhz_per_v": code["kvco_mhz_per_v"], "outp_pp_v": 2 * code["swing_v"][-1],
                   "outn_pp_v": 2 * code["swing_v"][-1]}
        lines += [f"code{number}_{name} = {value:.6f}" for name, value in figures.items()
                  if f"code{number}_{name}" != drop]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def folder_of(tmp_path, scales):
    for corner, scale in scales.items():
        bands_log(tmp_path / "bands" / corner / "post.log", scale)
    return tmp_path


def test_collect_and_read_back(tmp_path):
    rows = prediction.collect(folder_of(tmp_path, {"tt": 1.0}), corners=("tt",))
    path = prediction.write_values(rows, tmp_path / "values.csv", "a test folder")
    back = prediction.read_values(path)
    print(f"prediction: {len(back)} codes read back from {path.name}")
    assert [row["code"] for row in back] == list(range(8))
    first = next(item for item in DOCUMENT["corners"] if item["name"] == "tt")["codes"][0]
    assert back[0]["swing_v"] == pytest.approx(first["swing_v"][-1], abs=1e-6)


@pytest.mark.parametrize("scale, misses", [(1.079, 0), (1.081, 8), (0.919, 8), (0.921, 0)])
def test_centre_check_just_inside_and_past_8_percent(tmp_path, scale, misses):
    rows = prediction.collect(folder_of(tmp_path, {"tt": scale}), corners=("tt",))
    found = prediction.misses(prediction.compare(DOCUMENT, rows))
    print(f"prediction: every edge {100 * (scale - 1):+.1f} % gives {len(found)} centre misses")
    assert len([line for line in found if "centre" in line]) == misses


def test_centre_check_is_for_tt_alone(tmp_path):
    rows = prediction.collect(folder_of(tmp_path, {"ss": 1.2}), corners=("ss",))
    comparisons = prediction.compare(DOCUMENT, rows)
    assert not [line for line in prediction.misses(comparisons) if "centre" in line]


@pytest.mark.parametrize("share, missed", [(0.049, False), (0.051, True), (-0.051, True)])
def test_swing_check_just_inside_and_past_5_percent(share, missed):
    predicted = {"low_ghz": 5.0, "high_ghz": 5.3, "kvco_mhz_per_v": 300.0, "swing_v": 0.6}
    simulated = dict(predicted, swing_v=0.6 * (1 + share))
    found = prediction.misses([prediction.CodeComparison("tt", 3, predicted, simulated)])
    print(f"prediction: swing {100 * share:+.1f} % gives {found}")
    assert bool(found) == missed


def test_bands_log_without_a_figure_fails(tmp_path):
    path = bands_log(tmp_path / "post.log", drop="code5_kvco_mhz_per_v")
    with pytest.raises(PredictionError, match="lacks code5_kvco_mhz_per_v"):
        prediction.read_bands_log(path)


def test_missing_bands_log_fails(tmp_path):
    with pytest.raises(PredictionError, match="cannot read"):
        prediction.collect(tmp_path, corners=("tt",))


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("corner,code", "corner,cod", 1), "does not begin with the header"),
    (lambda text: text.replace(",4.", ",x.", 1), "is not numbers"),
    (lambda text: text + "tt,3,5.0,5.3,300\n", "fields, not 6"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("tt,7,")) + "\n", "lacks a code"),
    (lambda text: text + text.splitlines()[3] + "\n", "twice"),
    (lambda text: re.sub(r"^tt,2,([\d.]+),([\d.]+)", r"tt,2,\2,\1", text, count=1, flags=re.M), "no sub-band"),
])
def test_garbled_values_fail(tmp_path, damage, message):
    rows = prediction.collect(folder_of(tmp_path, {"tt": 1.0}), corners=("tt",))
    path = prediction.write_values(rows, tmp_path / "values.csv", "a test folder")
    path.write_text(damage(path.read_text()))
    print(f"prediction: a damaged values file, {message}")
    with pytest.raises(PredictionError, match=message):
        prediction.read_values(path)


# Bank stress drive

@pytest.mark.parametrize("largest, drive", [(0.651, 0.66), (0.65, 0.65), (0.6499, 0.65)])
def test_bank_drive_rounds_the_largest_swing_up(largest, drive):
    document = {"corners": [{"codes": [{"swing_v": [0.4, largest]}, {"swing_v": [0.3, 0.5]}]}]}
    print(f"bank stress: largest predicted swing {largest} V drives {drive} V")
    assert benches.largest_swing(document) == pytest.approx(drive)


@pytest.mark.parametrize("document", [{}, {"corners": [{"codes": [{"swing_v": [0.4, "x"]}]}]},
                                      {"corners": [{"codes": [{"swing_v": []}]}]}])
def test_bank_drive_of_a_garbled_sizing_fails(document):
    with pytest.raises(BenchError):
        benches.largest_swing(document)


# The committed sizing against its bench run

def test_committed_sizing_against_its_bands_run():
    values = ROOT / "tests" / "cases" / "committed" / "bands_values.csv"
    print(f"prediction: design/sizing.json against {values.relative_to(ROOT)}")
    comparisons = prediction.compare(DOCUMENT, prediction.read_values(values))
    found = prediction.misses(comparisons)
    for line in found:
        print(f"prediction: miss: {line}")
    assert len(comparisons) == prediction.CODES * len(prediction.CORNERS)
    expect_listed(not found, "prediction_check")
