# Bench analysis

import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from listed import expect_listed

from bamboo_tank import analysis, analysis_startup, waveforms
from bamboo_tank.analysis import (Band, band_figures, frequency, measure_band, overlaps, spacing_deviations,
                                  staircase)
from bamboo_tank.analysis_startup import Timing, measure_startup, startup_figures
from bamboo_tank.spec import read_spec
from bamboo_tank.waveforms import AnalysisError, WaveformError, read_waveforms
from clirun import printed

ROOT = Path(__file__).resolve().parent.parent
SPEC_PATH = ROOT / "specs" / "cdr_clock.toml"
SPEC = read_spec(SPEC_PATH)
CASES = ROOT / "tests" / "cases" / "analysis"
LEVELS = SPEC.vtune.levels_v
GIGA = 1e9
MEGA = 1e6

# Staircase of the synthetic bands
FIRST = 2e-9
HOLD = 6e-9
SETTLE = 1e-9
STEP = 4e-12
LAG = 0.1e-9

# Start-up runs
ENABLE_AT = 2e-9
ENABLE_STOP = 22.5e-9
DISABLE_AT = 20e-9
STOP = 32e-9
TIMING = Timing(ENABLE_AT, SPEC.startup.after_enable_ns * 1e-9, DISABLE_AT)
STRESS = [("outp", "tail"), ("xcore.drain", "xcore.source")]


def compare(name, measured, reference, tolerance, unit, key):
    """Print a comparison and hold it passed, or listed in signoff/pending under KEY."""
    difference = measured - reference
    passed = abs(difference) <= tolerance
    print(f"compare {name}: measured {measured:.6f}{unit}, reference {reference:.6f}{unit}, "
          f"difference {difference:+.6f}{unit}, tolerance {tolerance:g}{unit}: {'ok' if passed else 'MISS'}")
    expect_listed(passed, key)


def report(capsys, text):
    """Print progress past the capture of a test that reads the command's output."""
    with capsys.disabled():
        print(text)


def holds(row, value):
    limit = SPEC.row(row)
    return value <= limit.value if limit.sense == "max" else value >= limit.value


def write(path, columns):
    """An ngspice wrdata file with its header of vector names."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(names), comments="")
    return path


# Synthetic sub-bands

def curve(vtune, low):
    """Frequency against vtune from low at 0 V, still sloped at both ends (457 and 143 MHz/V)."""
    vtune = np.asarray(vtune, dtype=float)
    return low + 300 * MEGA * vtune + 60 * MEGA * np.sin(np.pi * vtune / 1.2)


def staircase_columns(low, amplitude=0.5, hold=HOLD, stop=None, shape=curve, settling=None):
    """A staircase transient whose frequency follows shape() as vtune steps through LEVELS.

    With settling, the frequency follows vtune through a first-order lag of that time constant,
    as the varactor gates settle after a vtune step.
    """
    end = FIRST + len(LEVELS) * hold if stop is None else stop
    time = np.arange(0.0, end + STEP / 2, STEP)
    index = np.clip(np.floor((time - FIRST) / hold).astype(int), 0, len(LEVELS) - 1)
    levels = np.array(LEVELS)
    previous = levels[np.maximum(index - 1, 0)]
    since = np.maximum(time - (FIRST + index * hold), 0.0)

    # Step vtune through a first-order lag, which the settle window leaves out
    vtune = levels[index] + (previous - levels[index]) * np.exp(-since / LAG)
    tuned = vtune if settling is None else levels[index] + (previous - levels[index]) * np.exp(-since / settling)
    rate = shape(tuned, low)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))))
    return {"time": time, "v(outp)": 0.9 + amplitude * np.sin(phase),
            "v(outn)": 0.9 - amplitude * np.sin(phase), "v(vtune)": vtune,
            "v(vdd)": np.full_like(time, 1.2), "v(ibias)": 0.6 + 0.01 * np.sin(phase) ** 2}


def known_kvco(low):
    values = curve(LEVELS, low)
    return max(abs(b - a) / (v1 - v0) for a, b, v0, v1 in zip(values, values[1:], LEVELS, LEVELS[1:]))


def band(code, low_ghz, high_ghz, steepest=None):
    """A sub-band from its edges, linear in vtune, or with a first step of steepest MHz/V."""
    low, high = low_ghz * GIGA, high_ghz * GIGA
    spans = np.diff(LEVELS)
    if steepest is None:
        steps = (high - low) * spans / sum(spans)
    else:
        first = steepest * MEGA * spans[0]
        steps = np.concatenate(([first], (high - low - first) * spans[1:] / sum(spans[1:])))
    frequencies = low + np.concatenate(([0.0], np.cumsum(steps)))
    frequencies[-1] = high
    return Band(code, LEVELS, tuple(frequencies), 1.0, 1.0, 0.6)


def base_edges():
    """Eight sub-bands 250 MHz wide in steps of 200 MHz from 4.45 GHz, which meet every row."""
    return {code: [4.45 + 0.2 * code, 4.70 + 0.2 * code] for code in range(analysis.CODES)}


def bands_of(edges, steepest=None):
    steepest = steepest or {}
    return [band(code, low, high, steepest.get(code)) for code, (low, high) in sorted(edges.items())]


# Frequency counting

def test_frequency_of_a_sampled_sine_against_a_hand_calculation():
    print("frequency: 5 GHz sine delayed 50 ps, sampled every 7 ps from 0 to 5 ns")
    time = np.arange(0, 715) * 7e-12
    signal = np.sin(2 * np.pi * 5 * GIGA * (time - 50e-12))
    measured = frequency(time, signal, 0.0, 5e-9)

    # Interpolate the first crossing between 49 and 56 ps and the last between 4844 and 4851 ps
    first = 49 + 7 * 0.0314108 / (0.0314108 + 0.187381)
    last = 4844 + 7 * 0.187381 / (0.187381 + 0.0314108)
    hand = 24 / ((last - first) * 1e-12)
    compare("frequency against the hand calculation", measured / MEGA, hand / MEGA, 1e-4, " MHz",
            "analysis_frequency_hand")
    print(f"frequency: {(measured - 5 * GIGA) / 1e3:+.2f} kHz from the sine's own 5 GHz")


@pytest.mark.parametrize("crossings, fails", [(20, True), (21, False)])
def test_least_cycles(crossings, fails):
    cycles = crossings - 1
    print(f"frequency: {cycles} whole cycles {'fail' if fails else 'pass'}, {analysis.LEAST_CYCLES} needed")
    time = np.arange(0, 20000) * 1e-12
    signal = np.sin(2 * np.pi * 5 * GIGA * (time - 10e-12))
    stop = 10e-12 + (crossings - 1) * 200e-12 + 100e-12
    if fails:
        with pytest.raises(AnalysisError, match=f"only {cycles} whole cycles"):
            frequency(time, signal, 0.0, stop)
    else:
        assert frequency(time, signal, 0.0, stop) == pytest.approx(5 * GIGA, rel=1e-5)


@pytest.mark.parametrize("samples, fails", [(19, True), (21, False)])
def test_least_samples_per_cycle(samples, fails):
    print(f"frequency: {samples} samples a cycle {'fail' if fails else 'pass'}")
    period = 200e-12
    time = np.arange(0, 30 * samples) * period / samples
    signal = np.sin(2 * np.pi * time / period + 0.3)
    if fails:
        with pytest.raises(AnalysisError, match="sample step"):
            frequency(time, signal, 0.0, time[-1])
    else:
        assert frequency(time, signal, 0.0, time[-1]) == pytest.approx(1 / period, rel=1e-4)


def test_waveform_that_never_crosses_fails():
    print("frequency: a sine held above zero never crosses")
    time = np.arange(0, 5000) * 1e-12
    with pytest.raises(AnalysisError, match="never crosses zero"):
        frequency(time, 0.6 + 0.5 * np.sin(2 * np.pi * 5 * GIGA * time), 0.0, time[-1])


def test_time_running_backward_fails():
    print("waveforms: time steps back after sample 3")
    columns = {"time": [0.0, 1e-12, 2e-12, 1.5e-12, 3e-12], "v(outp)": [0.0] * 5}
    with pytest.raises(AnalysisError, match="time runs backward after sample 3"):
        waveforms.signal_arrays(columns, "outp")


def test_peak_to_peak_between_coarse_samples():
    print("peak-to-peak: a 1 V sine sampled 13 times a cycle, off its peaks")
    time = np.arange(0, 200) * 200e-12 / 13
    signal = 0.5 * np.sin(2 * np.pi * 5 * GIGA * time + 0.2)
    raw = np.max(signal) - np.min(signal)
    refined = waveforms.peak_to_peak(time, signal, 0.0, time[-1])
    print(f"peak-to-peak: samples read {raw:.5f} V, parabolas {refined:.5f} V")
    assert refined == pytest.approx(1.0, abs=2e-3)
    assert abs(refined - 1.0) < abs(raw - 1.0)


@pytest.mark.parametrize("samples, fails", [(49, True), (50, False)])
def test_least_window_samples(samples, fails):
    print(f"peak-to-peak: {samples} samples in the window {'fail' if fails else 'pass'}")
    time = np.arange(0, 200) * 10e-12
    signal = np.sin(2 * np.pi * 5 * GIGA * time)
    stop = (samples - 1) * 10e-12
    if fails:
        with pytest.raises(AnalysisError, match=f"only {samples} samples"):
            waveforms.peak_to_peak(time, signal, 0.0, stop)
    else:
        assert waveforms.peak_to_peak(time, signal, 0.0, stop) == pytest.approx(2.0, abs=1e-2)


# Staircase

def test_staircase_reads_edges_at_the_ends_of_a_sloped_curve():
    print("staircase: a curve sloped 457 MHz/V at 0 V and 143 MHz/V at 1.2 V")
    low = 5.0 * GIGA
    schedule = staircase(LEVELS, FIRST, HOLD)
    found = measure_band(3, staircase_columns(low), schedule, SETTLE)
    compare("lower edge at 0 V", found.low / MEGA, float(curve(0.0, low)) / MEGA, 1.0, " MHz",
            "analysis_staircase_edges")
    compare("upper edge at 1.2 V", found.high / MEGA, float(curve(1.2, low)) / MEGA, 1.0, " MHz",
            "analysis_staircase_edges")
    kvco = known_kvco(low)
    compare("Kvco", found.kvco / MEGA, kvco / MEGA, 0.01 * kvco / MEGA, " MHz/V", "analysis_staircase_kvco")
    assert found.outp_pp == pytest.approx(1.0, abs=1e-4)
    assert found.outn_pp == pytest.approx(1.0, abs=1e-4)

    # Show what bins of a ramp would read at 0.05 and 1.15 V
    ramp_low, ramp_high = curve(0.05, low), curve(1.15, low)
    print(f"staircase: a binned ramp would read {ramp_low / GIGA:.5f} and {ramp_high / GIGA:.5f} GHz, "
          f"{(ramp_low - found.low) / MEGA:+.1f} and {(ramp_high - found.high) / MEGA:+.1f} MHz off")


def test_schedule_that_does_not_match_the_deck_fails():
    print("staircase: a schedule half a level late meets vtune off its level")
    schedule = staircase(LEVELS, FIRST + HOLD / 2, HOLD)
    columns = staircase_columns(5.0 * GIGA, stop=FIRST + (len(LEVELS) + 1) * HOLD)
    with pytest.raises(AnalysisError, match="schedule does not match the deck"):
        measure_band(0, columns, schedule, SETTLE)


@pytest.mark.parametrize("offset, fails", [(0.9e-3, False), (1.1e-3, True)])
def test_vtune_tolerance(offset, fails):
    print(f"staircase: vtune {offset * 1e3:g} mV off its levels {'fails' if fails else 'passes'}")
    columns = staircase_columns(5.0 * GIGA)
    columns["v(vtune)"] = columns["v(vtune)"] + offset
    schedule = staircase(LEVELS, FIRST, HOLD)
    if fails:
        with pytest.raises(AnalysisError, match="mV off its level"):
            measure_band(0, columns, schedule, SETTLE)
    else:
        assert measure_band(0, columns, schedule, SETTLE).low == pytest.approx(5.0 * GIGA, abs=1e3)


def test_waveform_that_ends_early_fails():
    print("staircase: a transient that stops inside the last level")
    columns = staircase_columns(5.0 * GIGA, stop=FIRST + (len(LEVELS) - 0.5) * HOLD)
    with pytest.raises(AnalysisError, match="before vtune 1.2 V ends"):
        measure_band(0, columns, staircase(LEVELS, FIRST, HOLD), SETTLE)


def falling(vtune, low):
    return curve(1.2 - np.asarray(vtune, dtype=float), low)


def test_falling_sub_band_fails():
    print("staircase: a sub-band whose frequency falls with vtune")
    with pytest.raises(AnalysisError, match="is not above that at 0 V"):
        measure_band(0, staircase_columns(5.0 * GIGA, shape=falling), staircase(LEVELS, FIRST, HOLD), SETTLE)


def test_falling_levels_fail():
    print("staircase: a schedule whose levels fall")
    columns = staircase_columns(5.0 * GIGA)
    columns["v(vtune)"] = 1.2 - columns["v(vtune)"]
    with pytest.raises(AnalysisError, match="levels must rise"):
        measure_band(0, columns, staircase([1.2 - level for level in LEVELS], FIRST, HOLD), SETTLE)


def test_short_measurement_window_fails():
    print("staircase: a settle time that leaves windows of fewer than 5 cycles")
    with pytest.raises(AnalysisError, match="at least 5 needed"):
        measure_band(0, staircase_columns(5.0 * GIGA), staircase(LEVELS, FIRST, HOLD), 4.5e-9)


def test_staircase_extrapolates_a_slow_settle():
    print("staircase: every step settles with a 1.5 ns lag, which the windows from 1 ns leave unsettled")
    low = 5.0 * GIGA
    schedule = staircase(LEVELS, FIRST, HOLD)
    columns = staircase_columns(low, settling=1.5e-9)
    found = measure_band(3, columns, schedule, SETTLE)
    expected = curve(LEVELS, low)
    worst = max(abs(value - reference) for value, reference in zip(found.frequencies, expected))
    # Count the last window alone, as a bench without the extrapolation would
    time = columns["time"]
    differential = columns["v(outp)"] - columns["v(outn)"]
    last = [analysis.frequency(time, differential, level.stop - (HOLD - SETTLE) / 3, level.stop, least=5)
            for level in schedule]
    plain = max(abs(value - reference) for value, reference in zip(last, expected))
    print(f"staircase: extrapolated levels within {worst / MEGA:.4f} MHz, the last window alone within "
          f"{plain / MEGA:.3f} MHz")
    compare("extrapolated level", worst / MEGA, 0.0, 0.1, " MHz", "analysis_staircase_settling")
    assert plain > 1 * MEGA


# Settling and the time step

def geometric(final, first_step, ratio):
    """Three window frequencies that approach final with steps first_step, first_step ratio."""
    first = final - first_step / (1 - ratio)
    return first, first + first_step, first + first_step * (1 + ratio)


@pytest.mark.parametrize("step, ratio", [(-2e6, 0.5), (3e6, 0.3), (1e6, 0.79)])
def test_settled_value_of_a_geometric_approach(step, ratio):
    windows = geometric(5e9, step, ratio)
    print(f"settling: windows {[round(value / MEGA, 4) for value in windows]} MHz approach 5000 MHz")
    assert analysis.settled(*windows) == pytest.approx(5e9, abs=1.0)


@pytest.mark.parametrize("ratio, fails", [(0.89, False), (0.91, True), (-0.5, True), (1.2, True)])
def test_settling_ratio_just_inside_and_past_its_limit(ratio, fails):
    windows = geometric(5e9, 1e6, 0.5)
    windows = (windows[0], windows[1], windows[1] + 1e6 * ratio)
    print(f"settling: a late step {ratio:g} times the early one, which {'fails' if fails else 'passes'}")
    if fails:
        with pytest.raises(AnalysisError, match="does not settle geometrically"):
            analysis.settled(*windows)
    else:
        assert analysis.settled(*windows) == pytest.approx(windows[2] + 1e6 * ratio ** 2 / (1 - ratio))


@pytest.mark.parametrize("late", [19e3, 21e3])
def test_last_step_within_the_resolution(late):
    print(f"settling: steps of 40 and then {late / 1e3:g} kHz, geometric, which "
          f"{'stays' if late < 20e3 else 'is extrapolated'}")
    windows = (5e9, 5e9 + 40e3, 5e9 + 40e3 + late)
    value = analysis.settled(*windows)
    assert value == (windows[2] if late < 20e3 else pytest.approx(windows[2] + late * (late / 40e3) / (1 - late / 40e3)))


@pytest.mark.parametrize("late, fails", [(399e3, False), (401e3, True)])
def test_small_late_step_is_taken_as_settled(late, fails):
    print(f"settling: steps of 100 kHz and then {late / 1e3:g} kHz, which does not approach geometrically")
    windows = (5e9, 5e9 + 100e3, 5e9 + 100e3 + late)
    if fails:
        with pytest.raises(AnalysisError, match="does not settle geometrically"):
            analysis.settled(*windows)
    else:
        assert analysis.settled(*windows) == windows[2]


def test_trapezoidal_correction_against_a_hand_calculation():
    # A 6 GHz resonance read at a 3 ps step: tan(pi 6e9 3e-12) / (pi 3e-12)
    read = 6e9
    hand = np.tan(np.pi * 6e9 * 3e-12) / (np.pi * 3e-12)
    value = analysis.trapezoidal(read, 3e-12)
    print(f"step: 6 GHz read at 3 ps is {value / 1e9:.6f} GHz, hand {hand / 1e9:.6f} GHz, "
          f"{100 * (value / read - 1):.4f} % above")
    assert value == pytest.approx(hand, rel=1e-12)
    assert value / read - 1 == pytest.approx((2 * np.pi * 6e9 * 3e-12) ** 2 / 12, rel=0.01)
    assert analysis.trapezoidal(read, 0.0) == read


@pytest.mark.parametrize("step, message", [(-1e-12, "cannot be corrected"), (100e-12, "too coarse")])
def test_bad_step_fails(step, message):
    with pytest.raises(AnalysisError, match=message):
        analysis.trapezoidal(6e9, step)


def test_trapezoidal_correction_against_an_ngspice_lc_tank(tmp_path):
    print("step: ngspice run of tests/cases/analysis/lc_ring.sp at a fixed 3 ps step")
    shutil.copy(CASES / "lc_ring.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "lc_ring.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout[-1000:]
    columns = read_waveforms(tmp_path / "lc_ring.txt")
    time, signal = np.array(columns["time"]), np.array(columns["v(top)"])
    read = analysis.frequency(time, signal, 1e-9, 9e-9)
    exact = 1 / (2 * np.pi * np.sqrt(1e-9 * 0.7e-12))
    corrected = analysis.trapezoidal(read, 3e-12)
    print(f"step: exact {exact / 1e9:.6f} GHz, read {read / 1e9:.6f} GHz ({(read - exact) / MEGA:+.3f} MHz), "
          f"corrected {corrected / 1e9:.6f} GHz ({(corrected - exact) / MEGA:+.4f} MHz)")
    assert abs(read - exact) > 3 * MEGA
    assert corrected == pytest.approx(exact, abs=0.05 * MEGA)


# Rows over the eight codes

def test_figures_of_the_base_bands():
    print("bands: eight sub-bands 250 MHz wide in 200 MHz steps")
    figures = band_figures(bands_of(base_edges()))
    assert figures["fmin_ghz"] == pytest.approx(4.45)
    assert figures["fmax_ghz"] == pytest.approx(6.10)
    assert figures["overlap_min_pct"] == pytest.approx(20.0)
    assert figures["spacing_dev_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(250 / 1.2)


def fmin_case(target):
    edges = base_edges()
    edges[0][0] = target
    return bands_of(edges)


def fmax_case(target):
    edges = base_edges()
    edges[7][1] = target
    return bands_of(edges)


def overlap_case(target):
    edges = base_edges()
    edges[4][0] = edges[3][1] - target / 100 * (edges[3][1] - edges[3][0])
    return bands_of(edges)


def spacing_case(target):
    edges = base_edges()
    edges[1] = [edge + target / 100 * 0.2 for edge in edges[1]]
    return bands_of(edges)


def kvco_case(target):
    return bands_of(base_edges(), {0: target})


@pytest.mark.parametrize("row, figure, build, margin", [
    ("coverage_low", "fmin_ghz", fmin_case, 0.001),
    ("coverage_high", "fmax_ghz", fmax_case, 0.001),
    ("overlap", "overlap_min_pct", overlap_case, 0.1),
    ("spacing", "spacing_dev_pct", spacing_case, 0.1),
    ("kvco", "kvco_max_mhz_per_v", kvco_case, 1.0),
])
@pytest.mark.parametrize("side", ["inside", "past"])
def test_bands_row_just_inside_and_past_its_limit(row, figure, build, margin, side):
    limit = SPEC.row(row)
    sign = 1 if (limit.sense == "max") == (side == "past") else -1
    target = limit.value + sign * margin
    value = band_figures(build(target))[figure]
    print(f"bands: {figure} set to {target:g} against {limit}, prints {value:.6g}")
    assert value == pytest.approx(target, rel=1e-9)
    assert holds(row, value) == (side == "inside")


@pytest.mark.parametrize("first, last", [(4.40, 4.43), (4.43, 4.40)])
def test_lowest_edge_in_code_0_or_7(first, last):
    print(f"bands: lower edges {first} GHz in code 0 and {last} GHz in code 7")
    edges = base_edges()
    edges[0][0], edges[7] = first, [last, 7.2]
    assert band_figures(bands_of(edges))["fmin_ghz"] == pytest.approx(4.40)


@pytest.mark.parametrize("sixth, seventh", [(6.20, 6.15), (6.15, 6.20)])
def test_highest_edge_in_code_6_or_7(sixth, seventh):
    print(f"bands: upper edges {sixth} GHz in code 6 and {seventh} GHz in code 7")
    edges = base_edges()
    edges[6][1], edges[7][1] = sixth, seventh
    assert band_figures(bands_of(edges))["fmax_ghz"] == pytest.approx(6.20)


@pytest.mark.parametrize("low_pair, high_pair", [((3, 4), (0, 1)), ((0, 1), (3, 4))])
def test_least_overlap_between_codes_3_4_or_0_1(low_pair, high_pair):
    print(f"bands: overlap 11 % between codes {low_pair} and 12 % between codes {high_pair}")
    edges = base_edges()
    for (lower, upper), share in ((low_pair, 11.0), (high_pair, 12.0)):
        edges[upper] = [edges[lower][1] - share / 100 * 0.25, edges[lower][1] - share / 100 * 0.25 + 0.25]
    bands = bands_of(edges)
    found = {(lower, upper): share for lower, upper, share in overlaps(bands)}
    assert found[low_pair] == pytest.approx(11.0)
    assert found[high_pair] == pytest.approx(12.0)
    assert band_figures(bands)["overlap_min_pct"] == pytest.approx(11.0)


def test_overlap_follows_frequency_not_code():
    print("bands: codes 3 and 4 swapped in frequency, so neighbours are 2/4, 4/3 and 3/5")
    edges = base_edges()
    edges[3], edges[4] = edges[4], edges[3]
    bands = bands_of(edges)
    assert [(lower, upper) for lower, upper, _ in overlaps(bands)] == [
        (0, 1), (1, 2), (2, 4), (4, 3), (3, 5), (5, 6), (6, 7)]
    assert band_figures(bands)["overlap_min_pct"] == pytest.approx(20.0)


def test_overlap_of_a_sub_band_inside_another():
    print("bands: code 1 lies inside a widened code 0")
    edges = base_edges()
    edges[0] = [4.45, 5.05]
    found = {(lower, upper): share for lower, upper, share in overlaps(bands_of(edges))}
    assert found[(0, 1)] == pytest.approx(100 * 0.25 / 0.60)


@pytest.mark.parametrize("worse, better", [(1, 5), (5, 1)])
def test_worst_spacing_in_either_inductor_state(worse, better):
    print(f"bands: code {worse} moved 40 MHz and code {better} 30 MHz")
    edges = base_edges()
    for code, shift in ((worse, 0.04), (better, 0.03)):
        edges[code] = [edge + shift for edge in edges[code]]
    assert band_figures(bands_of(edges))["spacing_dev_pct"] == pytest.approx(20.0)


def test_spacing_leaves_out_the_step_between_inductor_states():
    print("bands: a 400 MHz step from code 3 to 4 in two evenly spaced states")
    edges = base_edges()
    for code in range(4, analysis.CODES):
        edges[code] = [edge + 0.2 for edge in edges[code]]
    deviations = spacing_deviations(bands_of(edges))
    assert [(a, b) for a, b, _ in deviations] == [(0, 1), (1, 2), (2, 3), (4, 5), (5, 6), (6, 7)]
    assert band_figures(bands_of(edges))["spacing_dev_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, last", [(380.0, 350.0), (350.0, 380.0)])
def test_largest_kvco_in_code_0_or_7(first, last):
    print(f"bands: Kvco {first} MHz/V in code 0 and {last} MHz/V in code 7")
    bands = bands_of(base_edges(), {0: first, 7: last})
    assert band_figures(bands)["kvco_max_mhz_per_v"] == pytest.approx(380.0)


@pytest.mark.parametrize("end", ["bottom", "top"])
def test_kvco_of_the_steepest_step_at_either_end(end):
    print(f"bands: the steepest step of code 2 at the {end} of the tuning range")
    steps = np.array([40.0] + [19.0] * 11) * MEGA
    if end == "top":
        steps = steps[::-1]
    frequencies = 5.0 * GIGA + np.concatenate(([0.0], np.cumsum(steps)))
    assert Band(2, LEVELS, tuple(frequencies), 1.0, 1.0, 0.6).kvco / MEGA == pytest.approx(400.0)


@pytest.mark.parametrize("first, last", [(0.25, 0.5), (0.5, 0.25)])
def test_least_ibias_headroom_in_code_0_or_7(first, last):
    print(f"bands: ibias headroom {first} V in code 0 and {last} V in code 7")
    bands = bands_of(base_edges())
    bands[0], bands[7] = replace(bands[0], headroom=first), replace(bands[7], headroom=last)
    assert band_figures(bands)["ibias_headroom_v"] == 0.25


def test_missing_code_fails():
    print("bands: seven codes")
    with pytest.raises(AnalysisError, match="codes 0 to 7 once each"):
        band_figures(bands_of(base_edges())[:7])


def test_centres_falling_with_the_code_fail():
    print("bands: codes 4 to 7 in reverse")
    edges = base_edges()
    for code in range(4, analysis.CODES):
        edges[code] = base_edges()[11 - code]
    with pytest.raises(AnalysisError, match="codes 4 to 7 do not rise"):
        band_figures(bands_of(edges))


# Synthetic start-up

def bent(time, start, growth, final, origin):
    """An envelope that grows at growth from start at origin and bends over into final.

    The norm of order 4 keeps it within 3e-5 of exponential up to a tenth of final.
    """
    # Let a start of zero stay at zero
    with np.errstate(divide="ignore"):
        linear = np.log(start) + growth * (time - origin)
    return np.exp(linear - 0.25 * np.logaddexp(0.0, 4 * (linear - np.log(final))))


def enable_columns(final=1.0, noise=0.14e-3, loop_gain=2.5, decay=1.6e9, stop=ENABLE_STOP, frequency_hz=5e9,
                   enable_at=ENABLE_AT):
    """An en-rising run: a small sine of amplitude noise before en rises, then growth into final."""
    time = np.arange(0.0, stop + 0.5e-12, 1e-12)
    on = time >= enable_at
    envelope = np.full_like(time, noise)
    envelope[on] = bent(time[on], noise, (loop_gain - 1) * decay, final, enable_at)
    differential = envelope * np.sin(2 * np.pi * frequency_hz * time)
    return {"time": time, "v(outp)": 1.2 + differential / 2, "v(outn)": 1.2 - differential / 2,
            "v(en)": np.where(on, 1.2, 0.0)}


def settled_columns(loop_gain=2.5, decay=1.6e9, final=1.0, kick=0.3e-3, idd=3e-3, drain=0.7, headroom=0.6,
                    stop=STOP, frequency_hz=5e9, disable_at=DISABLE_AT):
    """A settled run: en high from the start, growth at (loop_gain - 1) decay from kick, and a ring-down
    at decay after en falls."""
    time = np.arange(0.0, stop + 0.5e-12, 1e-12)
    on = time < disable_at
    envelope = np.empty_like(time)
    envelope[on] = bent(time[on], kick, (loop_gain - 1) * decay, final, 0.0)
    top = bent(np.array([disable_at]), kick, (loop_gain - 1) * decay, final, 0.0)[0]
    envelope[~on] = top * np.exp(-decay * (time[~on] - disable_at))
    differential = envelope * np.sin(2 * np.pi * frequency_hz * time)
    carrier = np.sin(2 * np.pi * frequency_hz * time)
    return {
        "time": time,
        "v(outp)": 1.2 + differential / 2,
        "v(outn)": 1.2 - differential / 2,
        "v(en)": np.where(on, 1.2, 0.0),
        "i(vdd)": np.where(on, -idd * (1 + 0.2 * np.cos(4 * np.pi * frequency_hz * time)), 0.0),
        "v(vdd)": np.full_like(time, 1.2),
        "v(ibias)": 1.2 - headroom + 0.01 * carrier ** 2,
        "v(tail)": np.full_like(time, 0.3),
        "v(xcore.drain)": 0.6 + drain * carrier * np.minimum(envelope / final, 1.0),
        "v(xcore.source)": np.zeros_like(time),
    }


def measure(settled=None, enable=None, name="run", timing=TIMING, stress=STRESS):
    return measure_startup(name, enable_columns() if enable is None else enable,
                           settled_columns() if settled is None else settled, timing, "vdd", stress)


def test_loop_gain_of_known_rates():
    print("startup: envelope growing at 2.4e9/s and ringing down at 1.6e9/s, loop gain 2.5")
    run = measure()
    compare("loop gain", run.loop_gain, 2.5, 0.02 * 2.5, "", "analysis_loop_gain_synthetic")
    assert run.vpp == pytest.approx(2.0, abs=1e-4)
    assert run.idd == pytest.approx(3e-3, rel=1e-6)
    assert run.stress == pytest.approx(1.4, abs=1e-4)
    assert run.stress_nodes == ("outp", "tail")
    assert run.headroom == pytest.approx(0.59, abs=1e-6)


@pytest.mark.parametrize("loop_gain, decay", [(1.5, 1.2e9), (4.0, 2.5e9), (7.0, 1.8e9)])
def test_loop_gain_of_other_rates(loop_gain, decay):
    print(f"startup: loop gain {loop_gain} with ring-down {decay:g}/s")
    run = measure(settled_columns(loop_gain=loop_gain, decay=decay))
    compare(f"loop gain {loop_gain}", run.loop_gain, loop_gain, 0.02 * loop_gain, "", "analysis_loop_gain_synthetic")


def test_loop_gain_with_sample_noise():
    print("startup: loop gain 2.5 with 20 uV rms of white noise on every sample, seed 7")
    columns = settled_columns()
    noise = np.random.default_rng(7).normal(0.0, 20e-6, columns["time"].size)
    columns["v(outp)"] = columns["v(outp)"] + noise / 2
    columns["v(outn)"] = columns["v(outn)"] - noise / 2
    run = measure(columns)
    compare("loop gain with noise", run.loop_gain, 2.5, 0.02 * 2.5, "", "analysis_loop_gain_synthetic")


def test_swing_comes_from_the_en_rising_run():
    print("startup: a settled run of 1 V and an en-rising run of 0.4 V, which sets vpp")
    run = measure(settled_columns(final=1.0), enable_columns(final=0.4))
    assert run.vpp == pytest.approx(0.8, abs=1e-4)


@pytest.mark.parametrize("row, figure, build, margin", [
    ("startup", "vpp_min_v", lambda value: (None, enable_columns(final=value / 2)), 0.01),
    ("core_current", "idd_max_ma", lambda value: (settled_columns(idd=value * 1e-3), None), 0.01),
    ("startup_gain", "loop_gain_min", lambda value: (settled_columns(loop_gain=value), None), 0.02),
    ("device_stress", "stress_max_v", lambda value: (settled_columns(drain=value - 0.6), None), 0.01),
])
@pytest.mark.parametrize("side", ["inside", "past"])
def test_startup_row_just_inside_and_past_its_limit(row, figure, build, margin, side):
    limit = SPEC.row(row)
    sign = 1 if (limit.sense == "max") == (side == "past") else -1
    target = limit.value + sign * margin
    value = startup_figures([measure(*build(target))])[figure]
    print(f"startup: {figure} set to {target:g} against {limit}, prints {value:.6g}")
    assert value == pytest.approx(target, rel=2e-3)
    assert holds(row, value) == (side == "inside")


@pytest.mark.parametrize("side, headroom", [("inside", 0.201), ("past", 0.199)])
def test_ibias_headroom_just_inside_and_past_its_row(side, headroom):
    # The row of the project's own in signoff/vco_core.toml holds it at 0.2 V or more
    value = startup_figures([measure(settled_columns(headroom=headroom + 0.01))])["ibias_headroom_v"]
    print(f"startup: ibias headroom set to {headroom:g} V, prints {value:.6g} V, {side} 0.2 V")
    assert value == pytest.approx(headroom, abs=1e-6)
    assert (value >= 0.2) == (side == "inside")


@pytest.mark.parametrize("figure, worse, better, read", [
    ("vpp_min_v", (None, {"final": 0.4}), (None, {"final": 0.5}), 0.8),
    ("idd_max_ma", ({"idd": 3.6e-3}, None), ({"idd": 3.2e-3}, None), 3.6),
    ("loop_gain_min", ({"loop_gain": 2.2}, None), ({"loop_gain": 2.6}, None), 2.2),
    ("stress_max_v", ({"drain": 0.95}, None), ({"drain": 0.85}, None), 1.55),
    ("ibias_headroom_v", ({"headroom": 0.3}, None), ({"headroom": 0.5}, None), 0.29),
])
@pytest.mark.parametrize("order", ["first", "last"])
def test_worst_run_first_or_last(figure, worse, better, read, order):
    print(f"startup: the worst {figure} in the {order} of two runs")

    def run(name, changes):
        settled, enable = changes
        return measure(settled_columns(**settled) if settled else None,
                       enable_columns(**enable) if enable else None, name)

    runs = [run("worse", worse), run("better", better)]
    if order == "last":
        runs.reverse()
    assert startup_figures(runs)[figure] == pytest.approx(read, rel=5e-3)


@pytest.mark.parametrize("drain, worst", [(0.7, ("outp", "tail")), (0.9, ("xcore.drain", "xcore.source"))])
@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_worst_stress_pair_in_either_order(drain, worst, order):
    print(f"startup: stress pairs {order}, drain swing {drain} V, worst {worst[0]}:{worst[1]}")
    pairs = STRESS if order == "listed" else [(second, first) for first, second in reversed(STRESS)]
    run = measure(settled_columns(drain=drain), stress=pairs)
    assert run.stress == pytest.approx(max(1.4, 0.6 + drain), abs=1e-4)
    assert set(run.stress_nodes) == set(worst)


@pytest.mark.parametrize("settled, enable, message", [
    (None, dict(noise=0.0), "holds no noise before en rises"),
    (dict(loop_gain=1.0), None, "too close to the start"),
    (dict(loop_gain=1.25, decay=0.5e9), None, "is not steady"),
    (dict(stop=DISABLE_AT + 0.5e-9), None, "does not ring down to 5 %"),
    (None, dict(enable_at=3e-9), "en rises at 2.9995 ns, not once at 2 ns"),
    (dict(disable_at=21e-9), None, "en falls at 20.9995 ns, not once at 20 ns"),
    (dict(idd=-3e-3), None, "does not flow into the core"),
    (dict(loop_gain=14.0, decay=1.2e9), None, "too few half-cycle peaks to fit"),
    (dict(loop_gain=25.0, decay=1.6e9), None, "too close to the start"),
    (dict(stop=DISABLE_AT - 1e-9), None, "en falls never, not once at 20 ns"),
    (None, dict(stop=ENABLE_AT + 19e-9), "before the swing window ends"),
])
def test_startup_that_cannot_be_measured_fails(settled, enable, message):
    print(f"startup: {message}")
    with pytest.raises(AnalysisError, match=re.escape(message)):
        measure(settled_columns(**settled) if settled else None, enable_columns(**enable) if enable else None)


def test_en_that_rises_in_the_settled_run_fails():
    print("startup: a settled run whose en starts low and rises")
    columns = settled_columns()
    columns["v(en)"] = np.where(columns["time"] < 1e-9, 0.0, columns["v(en)"])
    with pytest.raises(AnalysisError, match="settled: en rises at .* not never"):
        measure(columns)


@pytest.mark.parametrize("timing, message", [
    (replace(TIMING, disable_at=5e-9), "must stay high"),
    (replace(TIMING, enable_at=0.5e-9), "at least 1 ns after the waveform starts"),
])
def test_schedule_without_room_for_the_windows_fails(timing, message):
    print(f"startup: en at {timing.enable_at * 1e9:g} and {timing.disable_at * 1e9:g} ns, {message}")
    with pytest.raises(AnalysisError, match=message):
        measure(timing=timing)


@pytest.mark.parametrize("late, fails", [(0.09e-9, False), (0.11e-9, True)])
def test_en_edge_tolerance(late, fails):
    print(f"startup: en rises {late * 1e9:g} ns late, which {'fails' if fails else 'passes'}")
    columns = enable_columns(enable_at=ENABLE_AT + late)
    if fails:
        with pytest.raises(AnalysisError, match="not once at 2 ns"):
            measure(enable=columns)
    else:
        assert measure(enable=columns).loop_gain == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("drift, fails", [(0.018, False), (0.022, True)])
def test_steady_tolerance(drift, fails):
    print(f"startup: the swing drifts {100 * drift:g} % over the steady window, which {'fails' if fails else 'passes'}")
    time = np.arange(0, 5001) * 1e-12
    slope = drift / 2.5e-9
    signal = (1 + slope * (time - 2.5e-9)) * np.sin(2 * np.pi * 5 * GIGA * time + 0.1)
    if fails:
        with pytest.raises(AnalysisError, match="not steady"):
            analysis_startup.steady_swing(time, signal, 0.0, 5e-9, "run")
    else:
        assert analysis_startup.steady_swing(time, signal, 0.0, 5e-9, "run") == pytest.approx(1.0, abs=2e-3)


@pytest.mark.parametrize("peaks, fails", [(2, True), (3, False)])
def test_least_fit_peaks(peaks, fails):
    print(f"startup: an envelope fit over {peaks} peaks {'fails' if fails else 'passes'}")
    times = np.arange(peaks) * 100e-12
    values = 1e-3 * np.exp(2e9 * times)
    if fails:
        with pytest.raises(AnalysisError, match=f"too few half-cycle peaks to fit, {peaks} where 3"):
            analysis_startup.log_slope(times, values, "run: the growth")
    else:
        assert analysis_startup.log_slope(times, values, "run: the growth") == pytest.approx(2e9)


@pytest.mark.parametrize("samples, fails", [(49, True), (50, False)])
def test_least_noise_samples(samples, fails):
    print(f"startup: {samples} samples before en {'fail' if fails else 'pass'}")
    step = 1e-9 / (samples - 0.5)
    time = np.arange(0, 2 * samples) * step
    signal = 1e-4 * np.sin(2 * np.pi * 5 * GIGA * time)
    enable_at = time[samples + 5] + step / 4
    if fails:
        with pytest.raises(AnalysisError, match=f"only {samples} samples in the noise window"):
            analysis_startup.starting_noise(time, signal, enable_at, "run")
    else:
        assert analysis_startup.starting_noise(time, signal, enable_at, "run") > 0


def test_flat_run_fails():
    print("startup: a settled run in which the tank never moves")
    columns = settled_columns()
    columns["v(outp)"] = columns["v(outn)"] = np.full_like(columns["time"], 1.2)
    with pytest.raises(AnalysisError, match="so the core does not oscillate"):
        measure(columns)


def test_run_without_stress_pairs_fails():
    print("startup: no stress node pairs")
    with pytest.raises(AnalysisError, match="at least one node pair"):
        measure(stress=[])


@pytest.mark.parametrize("missing", ["v(en)", "i(vdd)", "v(xcore.source)", "v(ibias)", "v(vdd)"])
def test_startup_missing_column_fails(missing):
    print(f"startup: settled waveforms without {missing}")
    columns = settled_columns()
    del columns[missing]
    with pytest.raises(WaveformError, match=re.escape(f"lack {missing}")):
        measure(columns)


def test_startup_needs_a_run():
    print("startup: no runs")
    with pytest.raises(AnalysisError, match="at least one run"):
        startup_figures([])


# Command line

@pytest.fixture(scope="module")
def bands_folder(tmp_path_factory):
    """Staircase files of eight codes 200 MHz apart."""
    folder = tmp_path_factory.mktemp("bands")
    for code in range(analysis.CODES):
        write(folder / f"bands_code{code}.txt", staircase_columns(4.4 * GIGA + code * 0.2 * GIGA))
    return folder


def bands_arguments(names=None):
    names = names or [f"bands_code{code}.txt" for code in range(analysis.CODES)]
    return ["--spec", str(SPEC_PATH), "bands", "--first", str(FIRST), "--hold", str(HOLD),
            "--settle", str(SETTLE), "--step", "0", *names]


def test_bands_command(bands_folder, monkeypatch, capsys):
    report(capsys, "bands command: eight staircase files")
    monkeypatch.setenv("SIGNOFF_DIR", str(bands_folder))
    assert analysis.main(bands_arguments()) == 0
    figures = printed(capsys.readouterr().out)
    low, top = 4.4 * GIGA, 4.4 * GIGA + 1.4 * GIGA
    assert figures["fmin_ghz"] == pytest.approx(float(curve(0.0, low)) / GIGA, abs=1e-5)
    assert figures["fmax_ghz"] == pytest.approx(float(curve(1.2, top)) / GIGA, abs=1e-5)
    width = float(curve(1.2, low) - curve(0.0, low))
    # Three windows of about eight cycles each read the overlap within a few thousandths of a percent
    assert figures["overlap_min_pct"] == pytest.approx(100 * (width - 0.2 * GIGA) / width, abs=5e-3)
    assert figures["spacing_dev_pct"] == pytest.approx(0.0, abs=0.01)
    # Each level's last window of eight cycles reads it within about 5 kHz
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(known_kvco(low) / MEGA, rel=5e-4)
    assert figures["code7_outp_pp_v"] == pytest.approx(1.0, abs=1e-4)
    assert figures["ibias_headroom_v"] == pytest.approx(0.59, abs=1e-5)
    assert len(figures) == 6 + 5 * analysis.CODES


@pytest.mark.parametrize("damage, message", [
    (None, "cannot read"),
    (lambda text: "", "is empty"),
    (lambda text: text.replace("time", "tame", 1), "no time column"),
    (lambda text: text.replace("v(vtune)", "v(vtun)", 1), "lack v(vtune)"),
    (lambda text: text[:-20], "fields, not 6"),
    (lambda text: "\n".join(text.splitlines()[:-2000]) + "\n", "the waveform ends at"),
    (lambda text: text + "1 2 x 4 5 6\n", "not numbers"),
    (lambda text: text + "1 2 inf 4 5 6\n", "not finite"),
    (lambda text: text + "\n".join(text.splitlines()[1:4]) + "\n", "time does not rise"),
])
def test_bands_command_on_a_bad_file_fails(bands_folder, tmp_path, monkeypatch, capsys, damage, message):
    report(capsys, f"bands command: code 5 file, {message}")
    for code in range(analysis.CODES):
        if code != 5 or damage is not None:
            shutil.copy(bands_folder / f"bands_code{code}.txt", tmp_path)
    if damage is not None:
        path = tmp_path / "bands_code5.txt"
        path.write_text(damage(path.read_text()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert analysis.main(bands_arguments()) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err.splitlines()[-1]


def test_bands_command_on_flat_falling_and_short_waveforms(bands_folder, tmp_path, monkeypatch, capsys):
    report(capsys, "bands command: code 2 without crossings, falling with vtune, then with too few cycles")
    for code in range(analysis.CODES):
        shutil.copy(bands_folder / f"bands_code{code}.txt", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    columns = staircase_columns(4.8 * GIGA)
    columns["v(outp)"] = np.full_like(columns["time"], 1.0)
    columns["v(outn)"] = np.full_like(columns["time"], 0.9)
    write(tmp_path / "bands_code2.txt", columns)
    assert analysis.main(bands_arguments()) == 1
    assert "code 2 at vtune 0 V never crosses zero" in capsys.readouterr().err
    write(tmp_path / "bands_code2.txt", staircase_columns(4.8 * GIGA, shape=falling))
    assert analysis.main(bands_arguments()) == 1
    assert "code 2: the frequency at 1.2 V" in capsys.readouterr().err
    write(tmp_path / "bands_code2.txt", staircase_columns(4.8 * GIGA))
    arguments = bands_arguments()
    arguments[arguments.index("--settle") + 1] = "2.5e-9"
    assert analysis.main(arguments) == 1
    output = capsys.readouterr()
    assert output.out == "" and "whole cycles" in output.err


@pytest.mark.parametrize("arguments", [
    ["bands", "--first", "0", "--hold", "6e-9", "--settle", "1e-9", "a.txt"],
    ["bands", "--first", "0", "--hold", "soon", "--settle", "1e-9", *["a.txt"] * 8],
    ["bands", "--first", "0", "--hold", "nan", "--settle", "1e-9", *["a.txt"] * 8],
    ["bands", "--first", "0", "--hold", "6e-9", "--settle", "-1e-9", *["a.txt"] * 8],
    ["startup", "--enable-at", "2e-9", "--disable-at", "4e-8", "--supply", "vdd", "--stress", "outp", "a.txt"],
    ["startup", "--enable-at", "2e-9", "--disable-at", "4e-8", "--supply", "vdd", "a.txt"],
    ["noise", "a.txt"],
    [],
])
def test_command_usage_errors(arguments, capsys):
    report(capsys, f"command: usage error in {' '.join(arguments) or 'no arguments'}")
    assert analysis.main(["--spec", str(SPEC_PATH), *arguments]) == 2
    assert capsys.readouterr().out == ""


def test_command_with_a_wrong_kit_fails(tmp_path, capsys):
    report(capsys, "command: a specification of kit nokit")
    spec = tmp_path / "nokit.toml"
    spec.write_text(SPEC_PATH.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    assert analysis.main(["--spec", str(spec), *bands_arguments()[2:]]) == 2
    output = capsys.readouterr()
    assert output.out == "" and "nokit" in output.err


BALANCE = "balance.txt"


def write_balance(folder, offset=0.0, header="outp v(outp) v(outn)"):
    """The deck's op wrdata file of the balanced point, with the given differential offset."""
    path = Path(folder) / BALANCE
    path.write_text(f"{header}\n1.198 {1.198 + offset:.12e} 1.198\n")
    return path


def startup_arguments(names, stress=STRESS):
    arguments = ["--spec", str(SPEC_PATH), "startup", "--enable-at", str(ENABLE_AT), "--disable-at", str(DISABLE_AT),
                 "--supply", "vdd", "--balance", BALANCE]
    for first, second in stress:
        arguments += ["--stress", f"{first}:{second}"]
    return arguments + names


RUN_FILES = ["run0_enable.txt", "run0_settled.txt", "run1_enable.txt", "run1_settled.txt"]


def test_startup_command(tmp_path, monkeypatch, capsys):
    report(capsys, "startup command: two cases, the second the worse")
    write_balance(tmp_path)
    write(tmp_path / "run0_enable.txt", enable_columns(final=0.5))
    write(tmp_path / "run0_settled.txt", settled_columns(idd=3.2e-3, loop_gain=2.6, headroom=0.5))
    write(tmp_path / "run1_enable.txt", enable_columns(final=0.45))
    write(tmp_path / "run1_settled.txt", settled_columns(idd=3.4e-3, loop_gain=2.3, drain=0.9, headroom=0.4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert analysis.main(startup_arguments(RUN_FILES)) == 0
    figures = printed(capsys.readouterr().out)
    assert list(figures) == ["vpp_min_v", "idd_max_ma", "loop_gain_min", "stress_max_v", "ibias_headroom_v"]
    assert figures["vpp_min_v"] == pytest.approx(0.9, abs=1e-4)
    assert figures["idd_max_ma"] == pytest.approx(3.4, rel=1e-5)
    assert figures["loop_gain_min"] == pytest.approx(2.3, rel=2e-3)
    assert figures["stress_max_v"] == pytest.approx(1.5, abs=1e-4)
    assert figures["ibias_headroom_v"] == pytest.approx(0.39, abs=1e-5)


@pytest.mark.parametrize("offset, sample", [(0.9e-9, False), (1.1e-9, True), (-1.1e-9, True), (-0.9e-9, False)])
def test_balance_offset_just_inside_and_past_its_limit(offset, sample):
    print(f"startup: balance offset {offset:g} V is {'a mismatch sample' if sample else 'a nominal run'}")
    assert analysis_startup.is_mismatch_sample(offset) is sample


@pytest.mark.parametrize("finals", [(0.5, 0.45), (0.45, 0.5)])
def test_mismatch_sample_reads_the_swing_alone(tmp_path, monkeypatch, capsys, finals):
    report(capsys, f"startup command: a mismatch sample without settled runs, swings {finals}")
    write_balance(tmp_path, 2e-5)
    for index, final in enumerate(finals):
        write(tmp_path / f"run{index}_enable.txt", enable_columns(final=final))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert analysis.main(startup_arguments(RUN_FILES)) == 0
    output = capsys.readouterr()
    figures = printed(output.out)
    assert list(figures) == ["vpp_min_v"]
    assert figures["vpp_min_v"] == pytest.approx(0.9, abs=1e-4)
    assert "a mismatch sample" in output.err


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("outp v(outp) v(outn)\n1.198 1.198 nan-ish\n", "not a number"),
    ("outp v(outp) v(outm)\n1.198 1.198 1.198\n", "lacks v(outp) or v(outn)"),
    ("outp v(outp) v(outn)\n", "one row"),
    ("outp v(outp) v(outn)\n1.198 inf 1.198\n", "not finite"),
])
def test_bad_balance_file_fails(tmp_path, monkeypatch, capsys, text, message):
    report(capsys, f"startup command: balance file that {message}")
    if text is not None:
        (tmp_path / BALANCE).write_text(text)
    for index in range(2):
        write(tmp_path / f"run{index}_enable.txt", enable_columns())
        write(tmp_path / f"run{index}_settled.txt", settled_columns())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert analysis.main(startup_arguments(RUN_FILES)) == 1
    output = capsys.readouterr()
    assert output.out == "" and message in output.err


def test_nominal_run_without_settled_runs_fails(tmp_path, monkeypatch, capsys):
    report(capsys, "startup command: a nominal balance, but no settled runs")
    write_balance(tmp_path, 0.0)
    for index in range(2):
        write(tmp_path / f"run{index}_enable.txt", enable_columns())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert analysis.main(startup_arguments(RUN_FILES)) == 1
    output = capsys.readouterr()
    assert output.out == "" and "cannot read" in output.err


def test_startup_command_with_an_odd_file_count_fails(tmp_path, monkeypatch, capsys):
    report(capsys, "startup command: three files, which are no pairs")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert analysis.main(startup_arguments(RUN_FILES[:3])) == 1
    output = capsys.readouterr()
    assert output.out == "" and "come in pairs" in output.err


@pytest.fixture(scope="module")
def startup_texts(tmp_path_factory):
    """The texts of one clean case, its en-rising run and its settled run."""
    folder = tmp_path_factory.mktemp("startup")
    return (write(folder / "enable.txt", enable_columns()).read_text(),
            write(folder / "settled.txt", settled_columns()).read_text())


@pytest.mark.parametrize("damage, message", [
    (None, "cannot read"),
    (lambda text: text.replace("i(vdd)", "i(vcc)", 1), "lack i(vdd)"),
    (lambda text: text.replace("v(en)", "v(enable)", 1), "lack v(en)"),
    (lambda text: text[:-30], "fields, not 10"),
    (lambda text: "\n".join(text.splitlines()[:-11000]) + "\n", "does not ring down"),
])
def test_startup_command_on_a_bad_file_fails(startup_texts, tmp_path, monkeypatch, capsys, damage, message):
    report(capsys, f"startup command: second settled run, {message}")
    write_balance(tmp_path)
    enable, settled = startup_texts
    for name in RUN_FILES[:3]:
        (tmp_path / name).write_text(enable if "enable" in name else settled)
    if damage is not None:
        (tmp_path / RUN_FILES[3]).write_text(damage(settled))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert analysis.main(startup_arguments(RUN_FILES)) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err.splitlines()[-1]


# ngspice ideal tank

def test_startup_of_an_ngspice_ideal_tank(tmp_path):
    print("startup: ngspice runs of tests/cases/analysis/ideal_tank_startup.sp, loop gain 2.5 and 3 mA")
    deck = shutil.copy(CASES / "ideal_tank_startup.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    write_balance(tmp_path)

    # Run the command as a bench's post script does
    def command(enable_at):
        arguments = startup_arguments(["ideal_tank_enable.txt", "ideal_tank_settled.txt"], [("outp", "tail")])
        arguments[arguments.index("--enable-at") + 1] = str(enable_at)
        return subprocess.run([sys.executable, "-m", "bamboo_tank.analysis", *arguments], cwd=ROOT,
                              capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                              timeout=300)

    result = command(ENABLE_AT)
    print(result.stderr.strip())
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    compare("ngspice loop gain", figures["loop_gain_min"], 2.5, 0.02 * 2.5, "", "analysis_loop_gain_ngspice")
    assert figures["idd_max_ma"] == pytest.approx(3.0, rel=1e-4)
    assert figures["ibias_headroom_v"] == pytest.approx(0.6, abs=1e-9)

    # Read the stress from the samples of the steady window
    columns = read_waveforms(tmp_path / "ideal_tank_settled.txt")
    stop = DISABLE_AT - analysis_startup.EDGE_TOLERANCE_S
    steady = [value for time, value in zip(columns["time"], columns["v(outp)"])
              if stop - analysis_startup.STEADY_WINDOW_S <= time <= stop]
    assert figures["stress_max_v"] == pytest.approx(max(steady) - 0.3, abs=1e-3)

    # Expect one message and no figures from a schedule that misses en
    result = command(3e-9)
    print(result.stderr.strip())
    assert (result.returncode, result.stdout) == (1, "")
    assert result.stderr.strip().splitlines()[-1] == (
        "startup: ideal_tank en rising: en rises at 2.005 ns, not once at 3 ns")
