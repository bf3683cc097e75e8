# Predicted sub-bands

import json
from pathlib import Path

import pytest

from bamboo_tank import bands
from bamboo_tank.sizing_file import ROW_FIGURES, SPLIT_PARTS, read_sizing
from clirun import run
from test_budget import budgeted

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "design" / "sizing.json"
GARBLED = ROOT / "tests" / "cases" / "sizing" / "garbled.json"
BUDGET_FAULTS = ROOT / "tests" / "cases" / "budget" / "garbled.json"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def test_bands_prints_every_sub_band_and_margin(tmp_path, capsys):
    png = tmp_path / "bands.png"
    status, printed, _ = run(["bands", str(COMMITTED), "--png", str(png)], capsys)
    assert status == 0
    document = read_sizing(COMMITTED)
    for corner in document["corners"]:
        assert f"Corner {corner['name']} at" in printed
        for code in corner["codes"]:
            # Each code's edges, centre and Kvco as the sizing holds them
            line = (f"{code['code']:>4} {code['lower_ghz']:>10.4f} {code['upper_ghz']:>10.4f} "
                    f"{code['centre_ghz']:>10.4f} {code['kvco_mhz_per_v']:>10.1f} {min(code['swing_v']):>8.3f}")
            assert line in printed
    for row in ROW_FIGURES:
        assert printed.count(f"{row} ") >= len(document["corners"]) + 1
    assert f"least margin {100 * document['least_margin']:+.2f} %" in printed


def test_bands_writes_the_plot(tmp_path, capsys):
    png = tmp_path / "plot" / "bands.png"
    status, printed, _ = run(["bands", str(COMMITTED), "--png", str(png)], capsys)
    assert status == 0 and f"bands: wrote {png}" in printed
    data = png.read_bytes()
    print(f"bands: {png.name} holds {len(data)} bytes")
    assert data.startswith(PNG_SIGNATURE) and len(data) > 10000


def test_plot_rebuilds_byte_equal(tmp_path):
    document = read_sizing(COMMITTED)
    first = bands.plot(document, tmp_path / "first.png").read_bytes()
    second = bands.plot(document, tmp_path / "second.png").read_bytes()
    print(f"bands: two plots of {len(first)} and {len(second)} bytes")
    assert first == second


def test_misses_are_named(capsys, tmp_path):
    document = read_sizing(COMMITTED)
    text = "\n".join(bands.lines(document))
    for row in document["rows"]:
        verdict = "meets" if row["meets"] else "MISSES"
        assert f"{row['row']:<14}" in text and verdict in text
    if document["misses"]:
        assert f"missing {', '.join(document['misses'])}" in text
    else:
        assert "every row meets" in text


def test_garbled_sizing_exits_2(tmp_path, capsys):
    status, _, error = run(["bands", str(GARBLED), "--png", str(tmp_path / "b.png")], capsys)
    assert status == 2 and "is not JSON" in error
    assert not (tmp_path / "b.png").exists()


def test_missing_sizing_exits_2(tmp_path, capsys):
    status, _, error = run(["bands", str(tmp_path / "none.json"), "--png", str(tmp_path / "b.png")], capsys)
    assert status == 2 and "cannot read" in error


def test_incomplete_sizing_exits_2(tmp_path, capsys):
    document = json.loads(COMMITTED.read_text())
    del document["corners"][0]["codes"][7]["kvco_mhz_per_v"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(document))
    status, _, error = run(["bands", str(path), "--png", str(tmp_path / "b.png")], capsys)
    assert status == 2 and "code 7 lacks kvco_mhz_per_v" in error


# Range budget

@pytest.fixture(scope="module")
def budgeted_sizing(tmp_path_factory):
    path, document, *_ = budgeted(tmp_path_factory.mktemp("bands"))
    return path, document


def test_bands_prints_the_budget(budgeted_sizing, tmp_path, capsys):
    path, document = budgeted_sizing
    status, printed, _ = run(["bands", str(path), "--png", str(tmp_path / "b.png")], capsys)
    assert status == 0
    budget = document["range_budget"]
    assert f"(f_max / f_min)^2 must reach {budget['needed']:.4f}" in printed
    for corner in budget["corners"]:
        # Each corner's ratios and seam as the sizing holds them
        line = (f"{corner['name']:<6} {corner['inductance_nh']['off']:>9.4f} {corner['inductance_nh']['on']:>9.4f} "
                f"{corner['inductance_ratio']:>8.4f} {corner['capacitance_ratio']['off']:>7.4f} "
                f"{corner['capacitance_ratio']['on']:>7.4f} {corner['product']['off']:>8.4f} "
                f"{corner['product']['on']:>8.4f} {corner['range']:>7.4f} {budget['needed']:>7.4f} "
                f"{corner['seam_overlap_pct']:>7.2f}")
        assert line in printed
        # Each corner's tuning ratios, seam factor and own inductance ratios
        tuning, own, ratio = corner["tuning_ratio"], corner["state_inductance_ratio"], corner["capacitance_ratio"]
        line = (f"{corner['name']:<6} {own['off']:>9.4f} {ratio['off']:>7.4f} {tuning['off']:>8.4f} "
                f"{corner['seam_factor']:>7.4f} {own['on']:>9.4f} {ratio['on']:>7.4f} {tuning['on']:>8.4f} "
                f"{tuning['off'] * tuning['on']:>8.4f} {corner['range']:>7.4f} {budget['needed']:>7.4f}")
        print(f"bands: {line}")
        assert line in printed
        assert bands.verdict(corner, budget["needed"]) in printed
        assert f"{corner['name']}: tuning {tuning['off']:.4f} off x seam {corner['seam_factor']:.4f} x tuning " in printed
        for split in corner["split"]:
            line = (f"{corner['name']:<6} {split['code']:>4} {split['vtune_v']:>7.2f} "
                    + " ".join(f"{split['parts_ff'][name]:>8.2f}" for name in SPLIT_PARTS) + f" {split['total_ff']:>8.2f}")
            assert line in printed


def test_sizing_without_a_budget_exits_2(budgeted_sizing, tmp_path, capsys):
    _, document = budgeted_sizing
    older = {key: value for key, value in document.items() if key != "range_budget"}
    path = tmp_path / "older.json"
    path.write_text(json.dumps(older))
    status, printed, error = run(["bands", str(path), "--png", str(tmp_path / "b.png")], capsys)
    assert status == 2
    assert error.strip().splitlines() == [f"bands: {path}: the sizing lacks range_budget, which bamboo-tank size "
                                          f"writes since the range budget was added, so size it again"]
    assert "Corner" not in printed and not (tmp_path / "b.png").exists()


def planted(document, fault):
    """A copy of a sizing with one fault planted in its range budget."""
    document = json.loads(json.dumps(document))
    *route, last = ["range_budget"] + fault["path"]
    table = document
    for key in route:
        table = table[key]
    if "value" in fault:
        table[last] = fault["value"]
    else:
        del table[last]
    return document


@pytest.mark.parametrize("fault", json.loads(BUDGET_FAULTS.read_text())["faults"], ids=lambda fault: fault["name"])
def test_garbled_budget_exits_2(budgeted_sizing, tmp_path, capsys, fault):
    _, document = budgeted_sizing
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(planted(document, fault)))
    status, _, error = run(["bands", str(path), "--png", str(tmp_path / "b.png")], capsys)
    assert status == 2 and fault["message"] in error and len(error.strip().splitlines()) == 1
    assert not (tmp_path / "b.png").exists()
