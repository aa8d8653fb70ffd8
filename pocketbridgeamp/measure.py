"""Bench measurements: clock-period averages, gain from bridge steps, THD, loop-gain margins, settling, edges."""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, count):
    """Read an ngspice wrdata file holding `count` vectors against one time or frequency axis."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file; did the simulation run?")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise MeasureError(f"{path}:{number}: expected {2 * count} fields, found {len(fields)}")
            try:
                rows.append([float(x) for x in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 4:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    axis = data[:, 0]
    if np.any(np.diff(axis) < 0):
        raise MeasureError(f"{path}: the axis is not monotonic")
    return axis, [data[:, 2 * k + 1] for k in range(count)]


def period_averages(time, value, start, period, count):
    """Mean of `value` over each of `count` whole periods from `start` (trapezoidal, on the simulator's points)."""
    if count < 1 or period <= 0:
        raise MeasureError("need at least one positive period")
    end = start + count * period
    if start < time[0] - 1e-15 or end > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:.6g} s to {end:.6g} s lies outside the run ({time[0]:.6g} s to {time[-1]:.6g} s)")
    edges = start + period * np.arange(count + 1)
    inside = (time > edges[0]) & (time < edges[-1])
    grid = np.union1d(edges, time[inside])
    samples = np.interp(grid, time, value)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))))
    at_edges = np.interp(edges, grid, cumulative)
    return np.diff(at_edges) / period


def tone_pp(time, value, start, period, count, points=400):
    """Peak to peak of the sinusoid at 1/period in `value`, over `count` whole periods from `start`.

    The Fourier integral runs on the simulator's points joined with a uniform grid, with linear
    interpolation between them, so the narrow glitches at the chopper edges are weighed by their area.
    A triangle of peak to peak A reads 8 A / pi^2, a square wave 4 A / pi.
    """
    if count < 1 or period <= 0 or points < 8:
        raise MeasureError("need at least one positive period")
    end = start + count * period
    if start < time[0] - 1e-15 or end > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:.6g} s to {end:.6g} s lies outside the run ({time[0]:.6g} s to {time[-1]:.6g} s)")
    inside = (time > start) & (time < end)
    grid = np.union1d(start + period * np.arange(count * points + 1) / points, time[inside])
    samples = np.interp(grid, time, value)
    phasor = samples * np.exp(-2j * math.pi * (grid - start) / period)
    integral = np.sum(0.5 * (phasor[1:] + phasor[:-1]) * np.diff(grid))
    return float(4 * abs(integral) / (count * period))


def step_gain(time, differential, period, high_window, low_window, step):
    """Gain from a bridge step: mean output over each window (start, periods) divided by the input step."""
    if step == 0:
        raise MeasureError("the input step is zero")
    high = period_averages(time, differential, high_window[0], period, high_window[1]).mean()
    low = period_averages(time, differential, low_window[0], period, low_window[1]).mean()
    return (high - low) / step


def thd_db(samples, cycles, harmonics=9):
    """THD of evenly spaced samples that hold exactly `cycles` periods of the fundamental."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if cycles < 1 or (harmonics + 1) * cycles >= count / 2:
        raise MeasureError(f"{count} samples can't hold {harmonics + 1} harmonics of {cycles} cycles")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[cycles]
    if fundamental == 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(sum(spectrum[cycles * k] ** 2 for k in range(2, harmonics + 2)))
    if distortion == 0:
        return -400.0
    return 20 * math.log10(distortion / fundamental)


def phase_margin(frequency, loop_gain):
    """Crossover frequency and phase margin of a loop gain T (positive in its band for negative feedback).

    The loop gain of an AC-coupled loop is a band-pass, so the crossover is the first fall through 1 above
    the frequency of largest |T|. A phase lag beyond 180 degrees there gives a negative margin.
    """
    loop_gain = np.asarray(loop_gain)
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.angle(loop_gain))
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1:
        raise MeasureError(f"loop gain peaks at {magnitude[peak]:.3g}: no crossover")
    if abs(phase[peak]) > 90:
        raise MeasureError(f"loop gain phase is {phase[peak]:.1f} deg where |T| peaks: positive feedback or wrong sign")
    below = np.nonzero(magnitude[peak:] < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain stays above 1 up to the last frequency")
    k = peak + below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossover = math.exp(math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    step = np.degrees(np.angle(loop_gain[k] / loop_gain[k - 1]))
    angle = phase[k - 1] + fraction * step
    angle = (angle + 180.0) % 360.0 - 180.0
    return crossover, 180.0 + angle if angle <= 0 else angle - 180.0


def value_at(frequency, loop_gain, at):
    """|T| at one frequency, interpolated in log-log."""
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(np.abs(loop_gain)))))


def settle_time(starts, averages, final, band):
    """End of the last averaged period that lies outside final +- band (0 if none does)."""
    outside = np.nonzero(np.abs(np.asarray(averages) - final) > band)[0]
    if len(outside) == 0:
        return float(starts[0])
    last = outside[-1]
    if last == len(averages) - 1:
        raise MeasureError("still outside the band at the end of the window")
    return float(starts[last + 1])


def worst(values, pick):
    """The worst of several figures: pick is 'max' or 'min'."""
    if not values:
        raise MeasureError("no values to pick from")
    return max(values) if pick == "max" else min(values)


def settle_clear(time, settle, start, stop, threshold):
    """Fail when settle lies above `threshold` anywhere from `start` to `stop`, or the run misses that span.

    While settle is high the feedback chopper is open and the outputs are shorted, so a window that
    overlaps it reads a held output rather than the amplifier.
    """
    time = np.asarray(time)
    settle = np.asarray(settle)
    if start >= stop:
        raise MeasureError(f"empty settle check from {start:.6g} s to {stop:.6g} s")
    if start < time[0] - 1e-15 or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"settle check from {start:.6g} s to {stop:.6g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    values = np.concatenate((np.interp([start, stop], time, settle), settle[inside]))
    if values.max() > threshold:
        high = time[inside][settle[inside] > threshold]
        at = high[0] if len(high) else start
        raise MeasureError(f"settle is high at {1e6 * at:.2f} us, inside the window from "
                           f"{1e6 * start:.2f} us to {1e6 * stop:.2f} us")


def crossings(time, value, threshold):
    """Times of the rises and of the falls of `value` through `threshold`, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("need at least two points of time and value alike")
    above = value > threshold
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    falling = np.nonzero(above[:-1] & ~above[1:])[0]

    def at(indices):
        fraction = (threshold - value[indices]) / (value[indices + 1] - value[indices])
        return time[indices] + fraction * (time[indices + 1] - time[indices])

    return at(rising), at(falling)


def settle_fall(time, settle, threshold):
    """Time of settle's last fall through `threshold`; fails when settle never falls or ends high."""
    if settle[-1] > threshold:
        raise MeasureError("settle is still high at the end of the run")
    _, falls = crossings(time, settle, threshold)
    if len(falls) == 0:
        raise MeasureError("settle is never high: the run did not start in reset")
    return float(falls[-1])
