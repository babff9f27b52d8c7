import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "ties.py"
sys.path.insert(0, str(SCRIPT.parent))
import ties  # noqa: E402


def draw(path, tie=None, n_active=(), p_active=(), nwell=()):
    # boxes in um; a tie is P+ active, drawn as Activ under pSD
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for layer, boxes in ((ties.ACTIV, list(n_active) + list(p_active) + ([tie] if tie else [])),
                         (ties.PSD, list(p_active) + ([tie] if tie else [])),
                         (ties.NWELL, list(nwell))):
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def measure(path):
    _, dbu, n_active, tie_region = ties.regions(path)
    distance, beyond = ties.farthest(n_active, tie_region, dbu)
    return distance, beyond, dbu


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


# KNOWN ANSWERS
def test_finger_partly_beyond(tmp_path):
    # a finger from 4 to 29 um above the top of a tie is 29 um away at its far end
    gds = draw(tmp_path / "far.gds", tie=(0, 0, 1, 1), n_active=[(0, 5, 0.8, 30)])
    distance, beyond, dbu = measure(gds)
    assert 28.5 <= distance <= 29.5
    box = beyond.bbox()
    assert 20.5 <= box.bottom * dbu <= 21.5
    assert box.top * dbu == pytest.approx(30.0)
    result = run(gds)
    assert result.returncode == 1
    assert "FAIL probe" in result.stdout and "beyond 20 um" in result.stdout


def test_finger_within(tmp_path):
    gds = draw(tmp_path / "near.gds", tie=(0, 0, 1, 1), n_active=[(0, 5, 0.8, 19)])
    distance, beyond, _ = measure(gds)
    assert 17.5 <= distance <= 18.5
    assert beyond.is_empty()
    result = run(gds)
    assert result.returncode == 0
    assert result.stdout.startswith("pass probe")


def test_diagonal_distance_is_not_square(tmp_path):
    # the far corner is 21.2 um from the tie along the diagonal, and 15 um on either axis
    gds = draw(tmp_path / "diagonal.gds", tie=(0, 0, 1, 1), n_active=[(15, 15, 16, 16)])
    distance, beyond, _ = measure(gds)
    assert 21.0 <= distance <= 22.0
    assert not beyond.is_empty()


def test_worst_in_both_orders(tmp_path):
    near, far = (0, 5, 0.8, 12), (3, 5, 3.8, 26)
    for order, name in (([near, far], "a.gds"), ([far, near], "b.gds")):
        distance, beyond, _ = measure(draw(tmp_path / name, tie=(0, 0, 4, 1), n_active=order))
        assert 24.5 <= distance <= 25.5
        assert len(list(beyond.each())) == 1


# WELLS
def test_n_active_in_nwell_is_a_well_tie(tmp_path):
    gds = draw(tmp_path / "ntap.gds", tie=(0, 0, 1, 1), n_active=[(0, 5, 0.8, 10), (0, 40, 1, 41)],
               nwell=[(-1, 39, 2, 42)])
    distance, beyond, _ = measure(gds)
    assert distance <= 10.0
    assert beyond.is_empty()


def test_p_active_in_nwell_is_no_substrate_tie(tmp_path):
    gds = draw(tmp_path / "pfet.gds", n_active=[(0, 5, 0.8, 10)], p_active=[(0, 0, 1, 1)], nwell=[(-1, -1, 2, 2)])
    result = run(gds)
    assert result.returncode == 1
    assert "no substrate tie" in result.stdout


# BAD INPUT
def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "missing" in result.stdout


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 10)
    result = run(path)
    assert result.returncode == 1
    assert "FAIL" in result.stdout


def test_no_n_active(tmp_path):
    result = run(draw(tmp_path / "empty.gds", tie=(0, 0, 1, 1)))
    assert result.returncode == 1
    assert "no N+ active" in result.stdout


def test_one_bad_file_fails_the_run(tmp_path):
    good = draw(tmp_path / "near.gds", tie=(0, 0, 1, 1), n_active=[(0, 5, 0.8, 19)])
    result = run(good, tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "pass probe" in result.stdout


def test_no_arguments():
    assert run().returncode == 2
