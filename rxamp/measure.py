# ------------------------------------------------------------------------------
# measure.py  figures from ngspice output
# ------------------------------------------------------------------------------
"""Gain, bandwidth, peaking, drift and settle time from simulator data."""

import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_columns(path, count, least_rows=2):
    """Read an ngspice wrdata file as `count` columns of floats."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"missing simulator output {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < least_rows:
        raise MeasureError(f"{path}: fewer than {least_rows} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data.T


def _check_sweep(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < 2:
        raise MeasureError("sweep and values must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("sweep holds non-finite values")
    if not np.all(np.diff(x) > 0):
        raise MeasureError("sweep is not strictly increasing")
    return x, y


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def value_at(frequency, gain_db, at):
    """Gain in dB at one frequency, interpolated on a log axis."""
    frequency, gain_db = _check_sweep(frequency, gain_db)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log10(at), np.log10(frequency), gain_db))


def bandwidth(frequency, gain_db, reference=100e6):
    """Upper -3 dB frequency: first fall 3 dB below the gain at `reference`."""
    frequency, gain_db = _check_sweep(frequency, gain_db)
    level = value_at(frequency, gain_db, reference) - 3.0
    start = int(np.searchsorted(frequency, reference))
    for index in range(max(start, 1), frequency.size):
        if gain_db[index] < level:
            low, high = gain_db[index - 1], gain_db[index]
            share = (low - level) / (low - high)
            log_f = math.log10(frequency[index - 1]) + share * (
                math.log10(frequency[index]) - math.log10(frequency[index - 1]))
            return 10 ** log_f
    raise MeasureError("gain never falls 3 dB below its reference within the sweep")


def peaking(frequency, gain_db, reference=100e6):
    """Highest gain above `reference` minus the gain at `reference`, at least 0 dB."""
    frequency, gain_db = _check_sweep(frequency, gain_db)
    base = value_at(frequency, gain_db, reference)
    above = gain_db[frequency >= reference]
    return max(0.0, float(above.max()) - base)


# ------------------------------------------------------------------------------
# Over temperature
# ------------------------------------------------------------------------------

def drift_percent(bandwidths, reference_temperature=27):
    """Highest minus lowest bandwidth over the temperatures, over the reference one.

    `bandwidths` maps temperature to bandwidth. A curve that peaks or dips at the
    reference temperature counts in full, not only the difference of the ends.
    """
    if not bandwidths or reference_temperature not in bandwidths:
        raise MeasureError(f"bandwidths must include {reference_temperature} C")
    values = list(bandwidths.values())
    if len(values) < 2 or any(not math.isfinite(value) or value <= 0 for value in values):
        raise MeasureError("drift needs two or more positive bandwidths")
    return 100.0 * (max(values) - min(values)) / bandwidths[reference_temperature]


# ------------------------------------------------------------------------------
# Transient tone
# ------------------------------------------------------------------------------

def tone_amplitude(time, signal, frequency, start, stop):
    """Amplitude of one tone by a single-bin transform over whole periods."""
    time, signal = _check_sweep(time, signal)
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError("window shorter than one period")
    if start < time[0] or start + periods / frequency > time[-1] * (1 + 1e-12):
        raise MeasureError("window lies outside the transient")
    stop = start + periods / frequency
    grid = np.linspace(start, stop, 64 * periods, endpoint=False)
    samples = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * grid
    real = 2 * np.mean(samples * np.cos(phase))
    imaginary = 2 * np.mean(samples * np.sin(phase))
    return math.hypot(real, imaginary)


def tone_gain_db(time, output, frequency, start, stop, input_amplitude):
    if input_amplitude <= 0:
        raise MeasureError("input amplitude must be positive")
    amplitude = tone_amplitude(time, output, frequency, start, stop)
    if amplitude <= 0:
        raise MeasureError("no tone at the output")
    return 20 * math.log10(amplitude / input_amplitude)


def sliding_gains(time, output, frequency, starts, input_amplitude):
    """Tone gain in dB over one period from each of `starts`."""
    time, output = _check_sweep(time, output)
    if not (frequency > 0 and input_amplitude > 0):
        raise MeasureError("frequency and input amplitude must be positive")
    period = 1.0 / frequency
    starts = np.asarray(starts, dtype=float)
    if starts.size < 1 or not np.all(np.isfinite(starts)):
        raise MeasureError("no window starts")
    if starts.min() < time[0] or starts.max() + period > time[-1] * (1 + 1e-12):
        raise MeasureError("window lies outside the transient")

    # running sums on a grid of 400 points a period
    points = 400
    spacing = period / points
    first = starts.min()
    count = int(math.ceil((starts.max() + period - first) / spacing - 1e-6)) + 1
    grid = first + spacing * np.arange(count)
    grid = np.minimum(grid, time[-1])
    samples = np.interp(grid, time, output)
    phase = 2 * np.pi * frequency * grid
    real = np.concatenate(([0.0], np.cumsum(samples * np.cos(phase))))
    imaginary = np.concatenate(([0.0], np.cumsum(samples * np.sin(phase))))

    begin = np.rint((starts - first) / spacing).astype(int)
    end = begin + points
    amplitude = 2 / points * np.hypot(real[end] - real[begin], imaginary[end] - imaginary[begin])
    return 20 * np.log10(np.maximum(amplitude, 1e-30) / input_amplitude)


def settle_time(time, output, frequency, enable, input_amplitude, window=1.0, final_periods=10,
                step=0.25e-9):
    """Time from `enable` until the tone gain stays within `window` dB of its final value.

    The gain is taken over one period that slides by `step`. The final value is the
    mean gain of the last `final_periods` whole periods, and every sliding period
    that starts among them must lie within the window.

    The settle time is placed 0.15 of a period after the start of the first sliding
    period that follows the last one outside the window. When a period first reads
    within 1 dB after an amplitude step, a tenth to a quarter of it still lies before
    the step, so a step reads within 0.2 of a period (2 ns at 100 MHz) of its time
    at any phase of the tone.
    """
    time, output = _check_sweep(time, output)
    if not (frequency > 0 and input_amplitude > 0 and window > 0 and step > 0):
        raise MeasureError("frequency, input amplitude, window and step must be positive")
    period = 1.0 / frequency
    if step > period / 4:
        raise MeasureError("step longer than a quarter period")
    if not time[0] <= enable < time[-1]:
        raise MeasureError("enable lies outside the transient")
    count = math.floor((time[-1] - enable) / period + 1e-9)
    if count < final_periods + 1:
        raise MeasureError("transient too short after enable for a final value")

    whole = sliding_gains(time, output, frequency, enable + period * np.arange(count), input_amplitude)
    final = float(np.mean(whole[-final_periods:]))

    last = enable + (count - 1) * period
    starts = enable + step * np.arange(math.floor((last - enable) / step + 1e-6) + 1)
    gains = sliding_gains(time, output, frequency, starts, input_amplitude)
    outside = np.nonzero(np.abs(gains - final) > window)[0]
    if outside.size and starts[outside[-1]] >= enable + (count - final_periods) * period - 1e-15:
        raise MeasureError("gain has not settled by the end of the transient")
    if not outside.size:
        return 0.0, final
    return starts[outside[-1] + 1] - enable + 0.15 * period, final
