import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import damping_fit  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "damping_fit.py"
FREQUENCY = np.logspace(7, 10.7, 200)


def second_order(damping, natural_hz, gain=4.0, extra_pole_hz=None):
    s = 2j * np.pi * FREQUENCY
    omega = 2 * np.pi * natural_hz
    response = gain * omega ** 2 / (s * s + 2 * damping * omega * s + omega ** 2)
    if extra_pole_hz:
        response /= 1 + s / (2 * np.pi * extra_pole_hz)
    return response


def write(folder, response):
    np.savetxt(folder / "buffer_response.txt", np.column_stack([FREQUENCY, response.real, response.imag]))


# KNOWN RESPONSES
@pytest.mark.parametrize("damping, natural_hz", [(0.707, 7e9), (0.4, 5e9), (1.5, 3e9)])
def test_fit_returns_the_poles_of_a_second_order_response(damping, natural_hz):
    fitted, natural, gain = damping_fit.fit_two_pole(FREQUENCY, second_order(damping, natural_hz))
    assert fitted == pytest.approx(damping, rel=1e-3)
    assert natural == pytest.approx(natural_hz, rel=1e-3)
    assert gain == pytest.approx(4.0, rel=1e-3)


def test_a_far_third_pole_moves_the_fit_only_a_little():
    fitted, natural, _ = damping_fit.fit_two_pole(FREQUENCY, second_order(0.707, 5e9, extra_pole_hz=50e9))
    assert 0.66 < fitted < 0.71 and 4.6e9 < natural < 5.0e9


def test_output_tells_a_damped_from_a_ringing_response(tmp_path):
    results = []
    for damping in (0.9, 0.45):
        write(tmp_path, second_order(damping, 5e9))
        done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
        assert done.returncode == 0
        results.append(float(done.stdout.split("damping = ")[1].split()[0]))
    assert results[0] == pytest.approx(0.9, rel=1e-3) and results[1] == pytest.approx(0.45, rel=1e-3)


# BAD INPUT
def test_missing_response_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0 and "damping" not in done.stdout


@pytest.mark.parametrize("text", ["", "1e7 5 0\n1e8 5 0\n", "1e7 5\n" * 20, "a b c\n" * 20])
def test_garbled_response_fails(tmp_path, text):
    (tmp_path / "buffer_response.txt").write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0 and "damping" not in done.stdout


def test_a_flat_response_fails():
    with pytest.raises(damping_fit.FitError):
        damping_fit.fit_two_pole(FREQUENCY, np.full(FREQUENCY.shape, 4.0 + 0j))
