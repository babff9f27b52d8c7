#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

SKIP_BITS = 10          # settling after the first data edge
PHASES = 200            # sampling phases scanned across one bit
MIN_EDGES = 5


class MeasureError(Exception):
    pass


def load(folder):
    wave_file = folder / "eye_wave.txt"
    timing_file = folder / "eye_timing.txt"
    for path in (wave_file, timing_file):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")

    try:
        fields = timing_file.read_text().split()
        bitrate, start = float(fields[0]), float(fields[1])
        data = np.loadtxt(wave_file, ndmin=2)
    except (ValueError, IndexError) as error:
        raise MeasureError(f"unreadable input: {error}") from error

    if data.shape[1] < 2 or data.shape[0] < 100:
        raise MeasureError("waveform has too few columns or rows")
    if not (np.isfinite(bitrate) and bitrate > 0 and np.isfinite(start)):
        raise MeasureError("bad bit rate or start time")
    time, current = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data[:, :2])) or np.any(np.diff(time) < 0):
        raise MeasureError("waveform is not finite or not in time order")
    return time, current, bitrate, start


def classify(samples, threshold):
    return samples > threshold


def settled_levels(samples, bits):
    # bits preceded by two equal bits stand for the settled levels
    steady = np.zeros(len(bits), bool)
    steady[2:] = (bits[2:] == bits[1:-1]) & (bits[1:-1] == bits[:-2])
    ones = samples[steady & bits]
    zeros = samples[steady & ~bits]
    if len(ones) == 0 or len(zeros) == 0:
        return None
    return ones.mean(), zeros.mean()


def measure_eye(time, current, bitrate, start):
    unit = 1.0 / bitrate
    first = start + SKIP_BITS * unit
    count = int(np.floor((time[-1] - first) / unit)) - 1
    if count < 30:
        raise MeasureError(f"only {max(count, 0)} bits after settling")

    window = (time >= first) & (time <= first + (count + 1) * unit)
    level_mean = current[window].mean()
    upper = np.median(current[window][current[window] > level_mean])
    lower = np.median(current[window][current[window] <= level_mean])
    threshold = 0.5 * (upper + lower)

    best = None
    for phase in np.arange(PHASES) / PHASES:
        sample_times = first + (phase + np.arange(count)) * unit
        samples = np.interp(sample_times, time, current)
        bits = classify(samples, threshold)
        if bits.all() or not bits.any():
            continue
        opening = samples[bits].min() - samples[~bits].max()
        if best is None or opening > best[0]:
            best = (opening, samples, bits)
    if best is None:
        raise MeasureError("no sampling phase separates ones from zeros")

    opening, samples, bits = best
    levels = settled_levels(samples, bits)
    if levels is None:
        raise MeasureError("pattern has no settled ones or zeros")
    high, low = levels
    imod = high - low
    if imod <= 0:
        raise MeasureError("ones are not above zeros")
    return opening / imod * 100.0, high, low


def edge_times(time, current, low, high, start_time):
    step = high - low
    level20 = low + 0.2 * step
    level80 = low + 0.8 * step
    middle = low + 0.5 * step
    rises, falls = [], []

    above = current > middle
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    for index in crossings:
        if time[index] < start_time:
            continue
        rising = bool(above[index + 1])
        sign = 1.0 if rising else -1.0
        signal = sign * current
        first_level = sign * (level20 if rising else level80)
        last_level = sign * (level80 if rising else level20)

        before = np.nonzero(signal[:index + 1] <= first_level)[0]
        after = np.nonzero(signal[index + 1:] >= last_level)[0]
        # An edge that stops short of 20% or 80% is left out here, since the opening counts it.
        if len(before) == 0 or len(after) == 0:
            continue
        lo_index = before[-1]
        hi_index = index + 1 + after[0]
        t_first = np.interp(first_level, signal[lo_index:lo_index + 2], time[lo_index:lo_index + 2])
        t_last = np.interp(last_level, signal[hi_index - 1:hi_index + 1], time[hi_index - 1:hi_index + 1])
        (rises if rising else falls).append(t_last - t_first)
    return rises, falls


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, current, bitrate, start = load(folder)
        opening_pct, high, low = measure_eye(time, current, bitrate, start)
        rises, falls = edge_times(time, current, low, high, start + SKIP_BITS / bitrate)
        if len(rises) < MIN_EDGES or len(falls) < MIN_EDGES:
            raise MeasureError("too few complete edges")
    except MeasureError as error:
        print(f"eye_measure: {error}", file=sys.stderr)
        return 1

    print(f"opening_pct = {opening_pct:.3f}")
    print(f"rise_ps = {np.mean(rises) * 1e12:.3f}")
    print(f"fall_ps = {np.mean(falls) * 1e12:.3f}")
    print(f"imod_ma = {(high - low) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
