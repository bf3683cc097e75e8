# Bank stress measurement

import math
import re

import pytest

from bamboo_tank import stress
from bamboo_tank.stress import stress_figures
from bamboo_tank.waveforms import WaveformError, read_waveforms

NAMES = ["time", "v(goff)", "v(gon)"] + [f"v({net})" for net in stress.OFF_NETS + stress.ON_NETS]


def waveforms(levels, amplitudes, points=400, period=200e-12, stop=2e-9):
    """Columns of sines, one for each net, about the given levels."""
    columns = {name: [] for name in NAMES}
    for k in range(points):
        time = stop * k / (points - 1)
        phase = 2 * math.pi * time / period
        columns["time"].append(time)
        columns["v(goff)"].append(0.0)
        columns["v(gon)"].append(1.2)
        for net in stress.OFF_NETS + stress.ON_NETS:
            sign = 1 if net.endswith("p") else -1
            columns[f"v({net})"].append(levels.get(net, 0.8) + sign * amplitudes.get(net, 0.4) * math.sin(phase))
    return columns


def write(path, columns):
    rows = [" ".join(NAMES)]
    for k in range(len(columns["time"])):
        rows.append(" ".join(f"{columns[name][k]:.9e}" for name in NAMES))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_figures_of_known_sines():
    print("stress: off nets at 0.8 V with 0.4 V swing, on nets at 0 V with 0.05 V")
    levels = {net: 0.0 for net in stress.ON_NETS}
    amplitudes = {net: 0.05 for net in stress.ON_NETS}
    figures = stress_figures(waveforms(levels, amplitudes), settle=0.5e-9)
    assert figures["off_gate_drain_max_v"] == pytest.approx(1.2, abs=2e-3)
    assert figures["off_drain_source_max_v"] == pytest.approx(0.8, abs=4e-3)
    assert figures["on_gate_drain_max_v"] == pytest.approx(1.25, abs=2e-3)
    assert figures["off_drain_min_v"] == pytest.approx(0.4, abs=2e-3)
    assert figures["stress_max_v"] == pytest.approx(1.25, abs=2e-3)


@pytest.mark.parametrize("high, low", [("xoff.d0p", "xoff.d1n"), ("xoff.d1n", "xoff.d0p")])
def test_worst_off_net_in_both_orders(high, low):
    print(f"stress: {high} swings higher than {low}")
    columns = waveforms({high: 1.2, low: 0.8}, {high: 0.45, low: 0.3})
    figures = stress_figures(columns, settle=0.5e-9)
    assert figures["off_gate_drain_max_v"] == pytest.approx(1.65, abs=3e-3)
    assert figures["stress_max_v"] == pytest.approx(1.65, abs=3e-3)


@pytest.mark.parametrize("low, high", [("xon.d0n", "xon.d1p"), ("xon.d1p", "xon.d0n")])
def test_worst_on_net_in_both_orders(low, high):
    print(f"stress: {low} dips lower than {high}")
    columns = waveforms({low: -0.1, high: 0.0}, {low: 0.2, high: 0.05})
    figures = stress_figures(columns, settle=0.5e-9)
    assert figures["on_gate_drain_max_v"] == pytest.approx(1.5, abs=3e-3)


def test_settle_window_leaves_out_the_start():
    print("stress: a spike before the settle time is left out")
    columns = waveforms({}, {})
    columns["v(xoff.d0p)"][10] = 3.0
    assert stress_figures(columns, settle=0.5e-9)["off_gate_drain_max_v"] < 1.21
    assert stress_figures(columns, settle=0.0)["off_gate_drain_max_v"] == 3.0


def test_too_few_samples_fail():
    print("stress: a window of 99 samples fails, 100 passes")
    columns = waveforms({}, {}, points=400)
    times = columns["time"]
    assert stress_figures(columns, settle=times[-100])
    with pytest.raises(WaveformError, match="only 99 samples"):
        stress_figures(columns, settle=times[-99])


def test_file_round_trip(tmp_path):
    print("stress: written and read back")
    path = write(tmp_path / "bank_stress.txt", waveforms({}, {}))
    assert stress_figures(read_waveforms(path), 0.5e-9)["off_gate_drain_max_v"] == pytest.approx(1.2, abs=2e-3)


@pytest.mark.parametrize("damage, message", [
    (lambda text: "", "empty"),
    (lambda text: text.replace("time", "tame", 1), "no time column"),
    (lambda text: text.replace("v(gon)", "v(gon)", 1), None),
    (lambda text: text.replace("v(gon)", "v(goff)", 1), "names v(goff) more than once"),
    (lambda text: text.replace("v(gon)", "v(gone)", 1), "lack v(gon)"),
    (lambda text: text + "1.0 2.0\n", "fields"),
    (lambda text: text + " ".join(["x"] * len(NAMES)) + "\n", "not numbers"),
    (lambda text: text + " ".join(["nan"] * len(NAMES)) + "\n", "not finite"),
    (lambda text: text + "\n".join(text.splitlines()[1:]) + "\n", "time does not rise"),
])
def test_garbled_file_fails(tmp_path, damage, message):
    print(f"stress: garbled file, {message or 'an unchanged header, which reads'}")
    path = write(tmp_path / "bank_stress.txt", waveforms({}, {}))
    path.write_text(damage(path.read_text()))
    if message is None:
        stress_figures(read_waveforms(path), 0.5e-9)
        return
    with pytest.raises(WaveformError, match=re.escape(message)):
        stress_figures(read_waveforms(path), 0.5e-9)


def test_main_exit_status(tmp_path, monkeypatch, capsys):
    print("stress: command line on a good, a missing and a garbled file")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "good.txt", waveforms({}, {}))
    assert stress.main(["good.txt", "0.5e-9"]) == 0
    assert "stress_max_v = " in capsys.readouterr().out
    assert stress.main(["absent.txt", "0.5e-9"]) == 1
    (tmp_path / "bad.txt").write_text("garbage\n")
    assert stress.main(["bad.txt", "0.5e-9"]) == 1
    assert stress.main(["good.txt", "soon"]) == 2
    assert stress.main(["good.txt"]) == 2
