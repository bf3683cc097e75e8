# Start-up analysis

import math
from dataclasses import dataclass

import numpy as np

from bamboo_tank import files
from bamboo_tank.waveforms import (AnalysisError, WaveformError, extremes, inside, nanoseconds, peak_to_peak, reach,
                                   rising_crossings, signal_arrays, supply_current, vertex, window_average)

# Width of the swing window that ends after_enable after en rises
SWING_WINDOW_S = 1e-9
# Steady window that ends just before en falls, for current, stress and the final swing
STEADY_WINDOW_S = 5e-9
# The swing may move by this share between the halves of the steady window
STEADY_TOLERANCE = 0.02
# Noise window that ends when en rises
NOISE_WINDOW_S = 1e-9
# Growth is fitted from twice the first half-cycle peak, which the settled run's small kick
# leaves, to a tenth of the final swing, above which the pair compresses and the growth slows.
# The tank starts balanced with the tail up and no noise, so the envelope is exponential from
# the second half cycle on. At a loop gain of 16 it spans that range in four half cycles.
GROWTH_FLOOR = 2.0
GROWTH_CEILING = 0.1
# Ring-down is fitted from 50 % to 5 % of the final swing, which keeps the cycles
# in which the tail turns off out of the fit
RINGDOWN_TOP = 0.5
RINGDOWN_BOTTOM = 0.05
# Half-cycle peaks that one envelope fit needs, which the noiseless kick lets be few
LEAST_FIT_PEAKS = 3
# Samples that the noise window needs
LEAST_NOISE_SAMPLES = 50
# Largest distance of an en edge from its given time
EDGE_TOLERANCE_S = 0.1e-9
# Differential offset of the balanced point above which a run is a mismatch sample. The
# spiral shorts the outputs at dc, so mismatch moves them apart by tens of uV only, while a
# nominal core reads exactly 0 V at tt.
BALANCE_OFFSET_V = 1e-9
# File of the balanced point that the deck writes before its runs
BALANCE_FILE = "startup_balance.txt"


@dataclass(frozen=True)
class Timing:
    """Times of the two runs of one start-up case, in s.

    In the en-rising run en rises at enable_at, and the swing is read after_enable later. The
    settled run starts from the operating point with en high, and en falls at disable_at.
    """
    enable_at: float
    after_enable: float
    disable_at: float


@dataclass(frozen=True)
class Run:
    """Figures of one start-up case: V, A, 1/s, 1/s, V and V."""
    name: str
    vpp: float
    idd: float
    growth_rate: float
    decay_rate: float
    stress: float
    stress_nodes: tuple
    headroom: float

    @property
    def loop_gain(self):
        return 1.0 + self.growth_rate / self.decay_rate


# Envelope

def half_cycle_peaks(time, signal, start, stop):
    """Time and size of the largest value in each whole half cycle from start to stop."""
    window = inside(time, start, stop)
    if window.size < 2:
        return np.array([]), np.array([])
    positive = signal[window] >= 0
    bounds = np.concatenate(([0], np.nonzero(positive[1:] != positive[:-1])[0] + 1, [window.size]))

    # Leave out the partial half cycles at both ends
    peaks = []
    for first, last in zip(bounds[1:-2], bounds[2:-1]):
        piece = window[first:last]
        sign = 1.0 if positive[first] else -1.0
        peaks.append(piece[np.argmax(sign * signal[piece])])
    if not peaks:
        return np.array([]), np.array([])
    return vertex(time, np.abs(signal), np.array(peaks))


def log_slope(times, peaks, where):
    """Slope of ln(peak) against time, in 1/s."""
    if times.size < LEAST_FIT_PEAKS:
        raise AnalysisError(f"{where} has too few half-cycle peaks to fit, {times.size} where "
                            f"{LEAST_FIT_PEAKS} are needed")
    return np.polyfit(times - times[0], np.log(peaks), 1)[0]


def enable_edges(time, enable, rises, falls, where):
    """Fail unless en rises at each time of rises and falls at each of falls, and at no other time."""
    threshold = 0.5 * np.max(enable)
    if threshold <= 0:
        raise AnalysisError(f"{where}: en never rises above 0 V")
    for given, signal, sense in ((rises, enable - threshold, "rises"), (falls, threshold - enable, "falls")):
        edges = rising_crossings(time, signal, time[0], time[-1])
        found = "at " + ", ".join(f"{edge * 1e9:g}" for edge in edges) + " ns" if edges.size else "never"
        wanted = " and ".join(f"{value * 1e9:g}" for value in given)
        if edges.size != len(given) or np.any(np.abs(edges - np.array(given)) > EDGE_TOLERANCE_S):
            raise AnalysisError(f"{where}: en {sense} {found}, " + (f"not once at {wanted} ns" if given else "not never"))


def steady_swing(time, differential, start, stop, where):
    """Mean half-cycle peak from start to stop, which must hold still."""
    times, peaks = half_cycle_peaks(time, differential, start, stop)
    if times.size < 2 * LEAST_FIT_PEAKS:
        raise AnalysisError(f"{where}: only {times.size} half-cycle peaks from {nanoseconds(start, stop)}, "
                            f"so the core does not oscillate")
    half = times.size // 2
    final = float(np.mean(peaks))
    drift = abs(np.mean(peaks[half:]) - np.mean(peaks[:half])) / final
    if drift > STEADY_TOLERANCE:
        raise AnalysisError(f"{where}: the swing moves by {100 * drift:.3g} % in the "
                            f"{STEADY_WINDOW_S * 1e9:g} ns before en falls, so it is not steady")
    return final


def starting_noise(time, differential, enable_at, where):
    """Amplitude of a sine with the rms of the tank noise before en rises."""
    window = inside(time, enable_at - NOISE_WINDOW_S, enable_at)
    if window.size < LEAST_NOISE_SAMPLES:
        raise AnalysisError(f"{where}: only {window.size} samples in the noise window before en rises")
    noise = math.sqrt(2.0 * np.mean(differential[window] ** 2))
    if noise == 0:
        raise AnalysisError(f"{where}: the tank holds no noise before en rises")
    return noise


def growth_rate(time, differential, timing, final, where):
    """Envelope growth rate of the settled run, with en and the tail current up from its start, in 1/s."""
    times, peaks = half_cycle_peaks(time, differential, time[0], timing.disable_at)
    if times.size == 0:
        raise AnalysisError(f"{where}: the tank does not ring before en falls")
    start = peaks[0]
    floor, ceiling = GROWTH_FLOOR * start, GROWTH_CEILING * final
    if ceiling <= 2 * floor:
        raise AnalysisError(f"{where}: the final swing of {final * 1e3:.4g} mV is too close to the start "
                            f"of {start * 1e3:.4g} mV to fit a growth")

    # Fit from the last peak under the floor to the first over the ceiling
    above = np.nonzero(peaks >= ceiling)[0]
    if above.size == 0:
        raise AnalysisError(f"{where}: the swing never grows to {100 * GROWTH_CEILING:g} % of its final value")
    below = np.nonzero(peaks[:above[0]] < floor)[0]
    first = below[-1] + 1 if below.size else 0
    rate = log_slope(times[first:above[0]], peaks[first:above[0]], f"{where}: the growth")
    if rate <= 0:
        raise AnalysisError(f"{where}: the swing does not grow after en rises")
    return rate


def decay_rate(time, differential, timing, final, where):
    """Envelope decay rate with en low, in 1/s."""
    times, peaks = half_cycle_peaks(time, differential, timing.disable_at, time[-1])

    # Fit from the last peak over the top to the first under the bottom
    under = np.nonzero(peaks < RINGDOWN_BOTTOM * final)[0]
    if under.size == 0:
        raise AnalysisError(f"{where}: the swing does not ring down to {100 * RINGDOWN_BOTTOM:g} % "
                            f"before the waveform ends")
    over = np.nonzero(peaks[:under[0]] > RINGDOWN_TOP * final)[0]
    first = over[-1] + 1 if over.size else 0
    rate = -log_slope(times[first:under[0]], peaks[first:under[0]], f"{where}: the ring-down")
    if rate <= 0:
        raise AnalysisError(f"{where}: the swing does not ring down after en falls")
    return rate


def measure_enable(name, columns, timing):
    """Swing after en rises of the en-rising run, which the starting noise alone must start, in V."""
    where = f"{name} en rising"
    try:
        time, outp, outn, enable = signal_arrays(columns, "outp", "outn", "en")
    except WaveformError as error:
        raise AnalysisError(f"{where}: {error}") from None
    differential = outp - outn
    swing_end = timing.enable_at + timing.after_enable
    if timing.enable_at - NOISE_WINDOW_S < time[0]:
        raise AnalysisError(f"{where}: en must rise at least {NOISE_WINDOW_S * 1e9:g} ns after the waveform starts")
    enable_edges(time, enable, [timing.enable_at], [], where)
    reach(time, swing_end, "the swing window ends")
    starting_noise(time, differential, timing.enable_at, where)
    return peak_to_peak(time, differential, swing_end - SWING_WINDOW_S, swing_end, f"{where} swing window")


def measure_settled(name, columns, timing, supply, stress_pairs):
    """Current, stress, ibias headroom and envelope rates of the settled run."""
    where = f"{name} settled"
    if not stress_pairs:
        raise AnalysisError(f"{where}: the stress figure needs at least one node pair")
    nodes = sorted({node for pair in stress_pairs for node in pair})
    try:
        time, outp, outn, enable, vdd, ibias, *others = signal_arrays(columns, "outp", "outn", "en", "vdd", "ibias",
                                                                     *nodes)
        current = supply_current(columns, supply)
    except WaveformError as error:
        raise AnalysisError(f"{where}: {error}") from None
    voltages = dict(zip(nodes, others))
    differential = outp - outn

    # Check the schedule
    steady_stop = timing.disable_at - EDGE_TOLERANCE_S
    steady_start = steady_stop - STEADY_WINDOW_S
    if steady_start <= time[0]:
        raise AnalysisError(f"{where}: en must stay high {STEADY_WINDOW_S * 1e9:g} ns, so it cannot fall "
                            f"at {timing.disable_at * 1e9:g} ns")
    enable_edges(time, enable, [], [timing.disable_at], where)
    reach(time, timing.disable_at, "en falls")
    final = steady_swing(time, differential, steady_start, steady_stop, where)

    # Average the supply current over whole cycles
    crossings = rising_crossings(time, differential, steady_start, steady_stop)
    idd = -window_average(time, current, crossings[0], crossings[-1])
    if idd <= 0:
        raise AnalysisError(f"{where}: i({supply}) does not flow into the core in steady oscillation")

    # Stress of the node pairs
    stress, stress_nodes = -math.inf, ()
    for first, second in stress_pairs:
        high, low = extremes(time, voltages[first] - voltages[second], steady_start, steady_stop,
                             f"{where} v({first}) - v({second})")
        if max(high, -low) > stress:
            stress, stress_nodes = max(high, -low), (first, second)

    # Headroom of the ibias pin below the supply
    window = inside(time, steady_start, steady_stop)
    headroom = float(np.min(vdd[window] - ibias[window]))

    # Envelope rates
    growth = growth_rate(time, differential, timing, final, where)
    decay = decay_rate(time, differential, timing, final, where)
    return idd, stress, stress_nodes, headroom, growth, decay


def measure_startup(name, enable_columns, settled_columns, timing, supply, stress_pairs):
    """Start-up figures of one case from its en-rising and its settled run."""
    vpp = measure_enable(name, enable_columns, timing)
    idd, stress, stress_nodes, headroom, growth, decay = measure_settled(
        name, settled_columns, timing, supply, stress_pairs)
    return Run(name, vpp, idd, growth, decay, stress, stress_nodes, headroom)


def read_balance(path):
    """Differential offset of the balanced point, v(outp) - v(outn), from the deck's op wrdata file."""
    lines = [line.split() for line in files.read_text(path, AnalysisError).splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise AnalysisError(f"{path} must hold a header and one row of equal length")
    names = [name.lower() for name in lines[0]]
    try:
        values = dict(zip(names, (float(field) for field in lines[1])))
    except ValueError:
        raise AnalysisError(f"{path} holds a value that is not a number: {' '.join(lines[1])}") from None
    if "v(outp)" not in values or "v(outn)" not in values:
        raise AnalysisError(f"{path} lacks v(outp) or v(outn)")
    offset = values["v(outp)"] - values["v(outn)"]
    if not math.isfinite(offset):
        raise AnalysisError(f"{path} holds a value that is not finite")
    return offset


def is_mismatch_sample(offset):
    """Whether the balanced point's offset shows a mismatch sample, as the deck decides it."""
    return abs(offset) > BALANCE_OFFSET_V


def enable_figures(vpps):
    """The row of a mismatch sample, the least swing after en rises, in V."""
    if not vpps:
        raise AnalysisError("the start-up bench needs at least one run")
    return {"vpp_min_v": min(vpps)}


def startup_figures(runs):
    """The rows of the start-up bench, worst over the runs, in V, mA, a ratio and V."""
    if not runs:
        raise AnalysisError("the start-up bench needs at least one run")
    return {
        "vpp_min_v": min(run.vpp for run in runs),
        "idd_max_ma": max(run.idd for run in runs) * 1e3,
        "loop_gain_min": min(run.loop_gain for run in runs),
        "stress_max_v": max(run.stress for run in runs),
        "ibias_headroom_v": min(run.headroom for run in runs),
    }
