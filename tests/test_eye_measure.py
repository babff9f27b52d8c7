import pathlib
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "eye_measure.py"
RATE = 5e9
START = 0.2e-9
LOW, HIGH = 1e-3, 7e-3


def prbs7(count):
    # the LFSR of benches/prbs7.spice, x^7 + x^6 + 1, first stage set
    state = [1, 0, 0, 0, 0, 0, 0]
    bits = []
    for _ in range(count):
        bits.append(state[6])
        state = [state[6] ^ state[5]] + state[:6]
    return np.array(bits)


def waveform(rise_ramp, fall_ramp, isi=0.0, delay=0.0, bits=157, ramps=None, pattern=None, short_ones=0.0, short=None):
    # levels after each bit, the first bit of a run short of the settled level by isi, the first one
    # of a run of ones short by a further short_ones, and chosen bits short by the share in short;
    # ramps gives the ramp of the edge into chosen bits
    pattern = prbs7(bits) if pattern is None else np.asarray(pattern)
    ramps = ramps or {}
    levels = pattern.astype(float)
    levels[1:] -= isi * (pattern[1:] - pattern[:-1])
    levels[1:] -= short_ones * ((pattern[1:] == 1) & (pattern[:-1] == 0))
    for index, share in (short or {}).items():
        levels[index] -= share if pattern[index] else -share
    levels = LOW + (HIGH - LOW) * levels

    unit = 1 / RATE
    time = np.arange(0, START + len(pattern) * unit, 1e-12)
    current = np.full(time.shape, levels[0])
    for index in range(1, len(pattern)):
        edge = START + delay * unit + index * unit
        ramp = rise_ramp if levels[index] > levels[index - 1] else fall_ramp
        ramp = ramps.get(index, ramp)
        progress = np.clip((time - edge) / ramp, 0, 1)
        current = np.where(time >= edge, levels[index - 1] + (levels[index] - levels[index - 1]) * progress, current)
    return time, current


def settled(rising, bits=157, run=3, skip=10, latency=4):
    # bits entered by an edge with run equal bits on both sides, among the bits that the measure samples
    pattern = prbs7(bits)
    count = bits - latency - skip
    found = []
    for index in range(skip + run, skip + count - run + 1):
        before, after = pattern[index - run:index], pattern[index:index + run]
        if len(set(before)) == 1 and len(set(after)) == 1 and before[0] != after[0] and after[0] == rising:
            found.append(index)
    return found


def write_case(folder, time, current, rate=RATE, start=START):
    np.savetxt(folder / "eye_wave.txt", np.column_stack([time, current]))
    (folder / "eye_timing.txt").write_text(f"{rate} {start}\n")


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_clean_edges(tmp_path):
    write_case(tmp_path, *waveform(50e-12, 100e-12))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["opening_pct"] == pytest.approx(100, abs=1)
    assert figures["rise_ps"] == pytest.approx(30, abs=1.5)
    assert figures["fall_ps"] == pytest.approx(60, abs=3)
    assert figures["imod_ma"] == pytest.approx(6, rel=0.01)


def test_edges_not_swapped(tmp_path):
    write_case(tmp_path, *waveform(100e-12, 50e-12))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["rise_ps"] == pytest.approx(60, abs=3)
    assert figures["fall_ps"] == pytest.approx(30, abs=1.5)


@pytest.mark.parametrize("isi, opening", [(0.1, 80), (0.25, 50)])
def test_intersymbol_closure(tmp_path, isi, opening):
    write_case(tmp_path, *waveform(40e-12, 40e-12, isi=isi))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["opening_pct"] == pytest.approx(opening, abs=1.5)


def test_best_phase_either_side(tmp_path):
    results = []
    for delay in (0.25, 0.75):
        folder = tmp_path / f"delay{delay}"
        folder.mkdir()
        write_case(folder, *waveform(40e-12, 40e-12, isi=0.1, delay=delay))
        code, figures = run(folder)
        assert code == 0
        results.append(figures["opening_pct"])
    assert results[0] == pytest.approx(80, abs=1.5)
    assert results[1] == pytest.approx(results[0], abs=0.5)


def lone(value, bits=157, skip=10, latency=4):
    # bits of one value with the other value on both sides, among the bits that the measure samples
    pattern = prbs7(bits)
    return [index for index in range(skip + 1, bits - latency - 1)
            if pattern[index] == value and pattern[index - 1] != value and pattern[index + 1] != value]


def test_lone_ones_short_of_middle(tmp_path):
    # the first one of every run stops at 40% of Imod while the zeros settle: the opening is 40%,
    # where calling each bit by its own level would find 60%
    write_case(tmp_path, *waveform(40e-12, 40e-12, short_ones=0.6))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["opening_pct"] == pytest.approx(40, abs=1.5)
    assert figures["imod_ma"] == pytest.approx(6, rel=0.01)


def low_pass(ratio, bits=157):
    # the bits through a first-order low pass whose time constant is one bit over ratio, from the low level
    pattern = prbs7(bits)
    unit = 1 / RATE
    time = np.arange(0, START + bits * unit, 1e-12)
    index = np.clip(np.floor((time - START) / unit).astype(int), 0, bits - 1)
    level = np.zeros(bits)
    for bit in range(1, bits):
        level[bit] = pattern[bit - 1] + (level[bit - 1] - pattern[bit - 1]) * np.exp(-ratio)
    since = np.clip(time - START - index * unit, 0, None)
    shape = pattern[index] + (level[index] - pattern[index]) * np.exp(-ratio * since / unit)
    return time, LOW + (HIGH - LOW) * shape


def test_closed_eye(tmp_path):
    # a lone one after long zeros reaches 1 - exp(-0.5) = 39% of the step and a zero after seven ones
    # stays near exp(-0.5) = 61%, while the levels inside runs of five or more equal bits lie about 83%
    # of the step apart: the eye is closed by about a fifth of Imod
    write_case(tmp_path, *low_pass(0.5))
    code, figures = run(tmp_path)
    assert code == 0
    assert -24 < figures["opening_pct"] < -16


def test_open_low_pass(tmp_path):
    # one bit is two time constants: ones reach at least 1 - exp(-2) = 86% and zeros fall to at most 14%
    write_case(tmp_path, *low_pass(2.0))
    code, figures = run(tmp_path)
    assert code == 0
    assert 70 < figures["opening_pct"] < 76


@pytest.mark.parametrize("value", [0, 1])
@pytest.mark.parametrize("shares", [(0.7, 0.5), (0.5, 0.7)])
def test_worst_bit_either_order(tmp_path, value, shares):
    # two lone bits short by 70% and 50% of Imod, in either order: the worse sets the opening at 30%
    chosen = lone(value)[3:5]
    write_case(tmp_path, *waveform(40e-12, 40e-12, short=dict(zip(chosen, shares))))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["opening_pct"] == pytest.approx(30, abs=1.5)


def test_latency_of_several_bits(tmp_path):
    # the waveform 2.3 bits late reads as the one on time
    write_case(tmp_path, *waveform(40e-12, 40e-12, isi=0.1, delay=2.3))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["opening_pct"] == pytest.approx(80, abs=1.5)


def test_sequence_of_the_bench(tmp_path):
    # the measure's bits against the output of benches/prbs7.spice in ngspice, read at each bit's middle
    deck = tmp_path / "prbs.sp"
    deck.write_text(f"""prbs7 sequence
.include {SCRIPT.parent / 'prbs7.spice'}
xprbs d prbs7 rate={RATE} start={START} edge=50p
rload d 0 1k
.tran 1p {START + 40 / RATE}
.control
run
wrdata {tmp_path / 'd.txt'} v(d)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, timeout=120, cwd=tmp_path, check=True)
    data = np.loadtxt(tmp_path / "d.txt")
    middles = START + np.arange(1, 40) / RATE
    read = np.interp(middles, data[:, 0], data[:, 1]) > 0.5
    sys.path.insert(0, str(SCRIPT.parent))
    import eye_measure
    assert np.array_equal(read, eye_measure.prbs7(40)[1:])
    assert np.array_equal(read, prbs7(40)[1:].astype(bool))


def test_missing_wave(tmp_path):
    (tmp_path / "eye_timing.txt").write_text(f"{RATE} {START}\n")
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_missing_timing(tmp_path):
    time, current = waveform(40e-12, 40e-12)
    np.savetxt(tmp_path / "eye_wave.txt", np.column_stack([time, current]))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_garbled_wave(tmp_path):
    write_case(tmp_path, *waveform(40e-12, 40e-12))
    with open(tmp_path / "eye_wave.txt", "a") as handle:
        handle.write("1.0e-9 nonsense\n")
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_garbled_timing(tmp_path):
    write_case(tmp_path, *waveform(40e-12, 40e-12))
    (tmp_path / "eye_timing.txt").write_text("fast\n")
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_too_short(tmp_path):
    time, current = waveform(40e-12, 40e-12, bits=30)
    write_case(tmp_path, time, current)
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_flat_current(tmp_path):
    time = np.arange(0, 30e-9, 1e-12)
    write_case(tmp_path, time, np.full(time.shape, 5e-3))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("rising", [0, 1])
@pytest.mark.parametrize("slow", [(150e-12, 120e-12), (120e-12, 150e-12)])
def test_worst_settled_edge_either_order(tmp_path, rising, slow):
    edges = settled(rising)
    assert len(edges) == 2
    write_case(tmp_path, *waveform(50e-12, 100e-12, ramps=dict(zip(edges, slow))))
    code, figures = run(tmp_path)
    assert code == 0
    worst, other, other_ps = ("rise_ps", "fall_ps", 60) if rising else ("fall_ps", "rise_ps", 30)
    assert figures[worst] == pytest.approx(90, abs=3)
    assert figures[other] == pytest.approx(other_ps, abs=3)


def test_unsettled_edges_left_out(tmp_path):
    pattern = prbs7(157)
    keep = set(settled(0)) | set(settled(1))
    ramps = {index: 150e-12 for index in range(1, 157) if pattern[index] != pattern[index - 1] and index not in keep}
    write_case(tmp_path, *waveform(50e-12, 100e-12, ramps=ramps))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["rise_ps"] == pytest.approx(30, abs=1.5)
    assert figures["fall_ps"] == pytest.approx(60, abs=3)


def test_edges_against_long_run_levels(tmp_path):
    # a settled edge stops 10% short of the level for one bit, so its 20-80% time is 0.6/0.9 of its ramp
    write_case(tmp_path, *waveform(60e-12, 60e-12, isi=0.1))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["rise_ps"] == pytest.approx(40, abs=1.5)
    assert figures["fall_ps"] == pytest.approx(40, abs=1.5)


def test_pattern_not_sent(tmp_path):
    write_case(tmp_path, *waveform(40e-12, 40e-12, pattern=[1, 1, 0] * 52))
    code, figures = run(tmp_path)
    assert code != 0 and not figures
