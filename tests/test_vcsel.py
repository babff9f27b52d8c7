import pathlib
import subprocess

import numpy as np

MODEL = pathlib.Path(__file__).resolve().parents[1] / "benches" / "vcsel.spice"

DECK = """vcsel model dc sweep
.include {model}
vsupply anode 0 3.3
xv anode cathode vcsel
idrive cathode 0 0
.control
dc idrive 0 10m 50u
wrdata {out} v(xv.photon) v(xv.jn,cathode) v(anode,cathode)
.endc
.end
"""


def sweep(tmp_path):
    out = tmp_path / "sweep.txt"
    deck = tmp_path / "sweep.sp"
    deck.write_text(DECK.format(model=MODEL, out=out))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    data = np.loadtxt(out)
    current = data[:, 0]
    return current, data[:, 1], data[:, 3], data[:, 5]


def test_threshold_and_junction(tmp_path):
    current, photon, junction, terminal = sweep(tmp_path)

    # threshold from the straight L-I line well above the knee
    lasing = (current > 2e-3) & (current < 8e-3)
    slope, offset = np.polyfit(current[lasing], photon[lasing], 1)
    threshold = -offset / slope
    assert abs(threshold - 0.5e-3) < 0.025e-3

    assert abs(np.interp(threshold, current, junction) - 1.5) < 0.03

    # 60 Ohm in series with the junction
    series = (terminal - junction)[current > 1e-3] / current[current > 1e-3]
    assert np.allclose(series, 60, rtol=0.01)


def test_no_light_below_threshold(tmp_path):
    current, photon, _, _ = sweep(tmp_path)
    assert photon[np.argmin(abs(current - 0.25e-3))] < 1e-3 * photon[-1]
