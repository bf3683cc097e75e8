# Predicted sub-bands

import json
from pathlib import Path

from bamboo_tank import bands
from bamboo_tank.sizing_file import ROW_FIGURES, read_sizing
from clirun import run

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "design" / "sizing.json"
GARBLED = ROOT / "tests" / "cases" / "sizing" / "garbled.json"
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
