#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

SKIP_BITS = 10          # settling after the first data edge
PHASES = 200            # sampling phases scanned across one bit
MAX_LATENCY = 4         # bits from the source to the junction, scanned
MIN_CORRELATION = 0.5   # of samples with sent bits: 0.65 through a low pass of 3.3 bits, near 0 for other bits
RUN = 3                 # equal bits on both sides of a settled edge
MIN_EDGES = 2           # a PRBS7 period holds two settled edges of each sense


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


def prbs7(count):
    """Bits of benches/prbs7.spice: bit k is its output after k clock edges, from the LFSR x^7 + x^6 + 1
    with the first of its seven stages set."""
    state = [1, 0, 0, 0, 0, 0, 0]
    bits = []
    for _ in range(count):
        bits.append(state[6])
        state = [state[5] ^ state[6]] + state[:6]
    return np.array(bits, bool)


def opening_of(samples, sent):
    """Lowest sent one less highest sent zero: negative when the eye is closed."""
    return samples[sent].min() - samples[~sent].max()


def measure_eye(time, current, bitrate, start):
    """Opening at the latency that opens the eye widest, with every sample called by the bit that was sent.

    Bit k leaves the source at start + (k - 0.5) / bitrate. It is sampled at start + (k + latency) / bitrate,
    and latency is scanned over MAX_LATENCY bits in PHASES steps a bit."""
    unit = 1.0 / bitrate
    count = int(np.floor((time[-1] - start) / unit - MAX_LATENCY)) - SKIP_BITS
    if count < 30:
        raise MeasureError(f"only {max(count, 0)} bits after settling")
    sent = prbs7(SKIP_BITS + count)[SKIP_BITS:]
    index = SKIP_BITS + np.arange(count)

    best = None
    for latency in np.arange(MAX_LATENCY * PHASES) / PHASES:
        sample_times = start + (index + latency) * unit
        samples = np.interp(sample_times, time, current)
        opening = opening_of(samples, sent)
        if best is None or opening > best[0]:
            best = (opening, sample_times, samples)

    opening, sample_times, samples = best
    correlation = np.corrcoef(samples, sent)[0, 1]
    if not correlation >= MIN_CORRELATION:
        raise MeasureError(f"the waveform does not follow the sent bits (correlation {correlation:.2f})")
    high, low = long_run_levels(samples, sent)
    imod = high - low
    if imod <= 0:
        raise MeasureError("ones are not above zeros")
    return opening / imod * 100.0, high, low, sample_times, samples, sent


def long_run_levels(samples, bits):
    """Levels of ones and zeros that follow RUN equal bits and are followed by one more, which stand for
    the settled levels: at the widest opening the sample of a run's last bit may already hold the next edge."""
    steady = np.zeros(len(bits), bool)
    for index in range(RUN, len(bits) - 1):
        steady[index] = np.all(bits[index - RUN:index + 2] == bits[index])
    ones = samples[steady & bits]
    zeros = samples[steady & ~bits]
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasureError(f"pattern has no run of {RUN + 2} ones or zeros")
    return ones.mean(), zeros.mean()


def crossing(time, signal, level, index):
    """Time at which signal passes level between points index and index + 1."""
    return np.interp(level, signal[index:index + 2], time[index:index + 2])


def settled_edges(time, current, sample_times, bits, low, high):
    """20-80% times of every edge with RUN equal bits on both sides, rises and falls apart."""
    rises, falls = [], []
    for index in range(RUN, len(bits) - RUN + 1):
        before, after = bits[index - RUN:index], bits[index:index + RUN]
        if not (np.all(before == before[0]) and np.all(after == after[0]) and before[0] != after[0]):
            continue
        rising = bool(after[0])
        sign = 1.0 if rising else -1.0
        first_level = sign * (low + (0.2 if rising else 0.8) * (high - low))
        middle = sign * 0.5 * (low + high)
        last_level = sign * (low + (0.8 if rising else 0.2) * (high - low))

        # The edge is the first pass of the middle in its own sense after the sample of the first bit of
        # the run before it: at the widest opening the sample of that run's last bit may already hold the
        # edge. Its 20% and 80% points are looked for no further than the runs on either side.
        span = np.nonzero((time >= sample_times[index - RUN]) & (time <= sample_times[index + RUN - 1]))[0]
        signal = sign * current[span]
        local = time[span]
        passes = np.nonzero((signal[:-1] < middle) & (signal[1:] >= middle))[0]
        if len(passes) == 0:
            raise MeasureError(f"the edge at {sample_times[index] * 1e9:.3f} ns does not pass the middle level")
        centre = passes[0]
        start = np.nonzero(signal[:centre + 1] <= first_level)[0]
        stop = np.nonzero(signal[centre + 1:] >= last_level)[0]
        if len(start) == 0 or len(stop) == 0:
            raise MeasureError(f"the edge at {sample_times[index] * 1e9:.3f} ns does not span 20 to 80%")
        begin = crossing(local, signal, first_level, start[-1])
        end = crossing(local, signal, last_level, centre + stop[0])
        (rises if rising else falls).append(end - begin)
    return rises, falls


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, current, bitrate, start = load(folder)
        opening_pct, high, low, sample_times, samples, bits = measure_eye(time, current, bitrate, start)
        rises, falls = settled_edges(time, current, sample_times, bits, low, high)
        if len(rises) < MIN_EDGES or len(falls) < MIN_EDGES:
            raise MeasureError(f"{len(rises)} settled rises and {len(falls)} settled falls, too few")
    except MeasureError as error:
        print(f"eye_measure: {error}", file=sys.stderr)
        return 1

    print(f"opening_pct = {opening_pct:.3f}")
    print(f"rise_ps = {max(rises) * 1e12:.3f}")
    print(f"fall_ps = {max(falls) * 1e12:.3f}")
    print(f"imod_ma = {(high - low) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
