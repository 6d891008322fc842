import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import size_bitcell  # noqa: E402
from elvore.snm import CurveError, read_curve  # noqa: E402
from elvore.waveform import WrdataError, read_table, read_wrdata  # noqa: E402
from elvore.wtrip import RampError, read_ramp  # noqa: E402

X = np.linspace(0, 1.8, 5)
Y = np.column_stack([1.8 - X, np.full_like(X, 1.8), X / 2])


def write_rows(path, rows):
    """Rows in wrdata's own number format, trailing space included."""
    path.write_text("".join("".join(f"{value: .8e} " for value in row) + "\n" for row in rows))
    return path


def paired(x, y):
    return np.column_stack([part for column in y.T for part in (x, column)])


# good files
def test_paired_layout(tmp_path):
    x, y = read_wrdata(write_rows(tmp_path / "paired.txt", paired(X, Y)), 3)
    assert x == pytest.approx(X)
    assert y.shape == (5, 3)
    assert y == pytest.approx(Y)


def test_singlescale_layout(tmp_path):
    x, y = read_wrdata(write_rows(tmp_path / "single.txt", np.column_stack([X, Y])), 3, singlescale=True)
    assert x == pytest.approx(X)
    assert y == pytest.approx(Y)


def test_one_vector(tmp_path):
    x, y = read_wrdata(write_rows(tmp_path / "one.txt", paired(X, Y[:, :1])), 1)
    assert y.shape == (5, 1)
    assert y[:, 0] == pytest.approx(Y[:, 0])


# files that must fail
def test_missing_file(tmp_path):
    with pytest.raises(WrdataError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", 3)


@pytest.mark.parametrize("text", ["", "\n\n  \n"])
def test_empty_file(tmp_path, text):
    empty = tmp_path / "empty.txt"
    empty.write_text(text)
    with pytest.raises(WrdataError, match="empty file"):
        read_wrdata(empty, 3)


def test_garbled_line(tmp_path):
    garbled = write_rows(tmp_path / "garbled.txt", paired(X, Y))
    garbled.write_text(garbled.read_text() + "Error: timestep too small\n")
    with pytest.raises(WrdataError, match="line 6: does not parse as numbers"):
        read_wrdata(garbled, 3)


def test_value_that_is_not_finite(tmp_path):
    rows = paired(X, Y)
    rows[2, 3] = np.nan
    with pytest.raises(WrdataError, match="line 3: values that are not finite"):
        read_wrdata(write_rows(tmp_path / "nan.txt", rows), 3)


@pytest.mark.parametrize("vectors, singlescale", [(2, False), (4, False), (3, True)])
def test_wrong_column_count(tmp_path, vectors, singlescale):
    table = write_rows(tmp_path / "paired.txt", paired(X, Y))
    with pytest.raises(WrdataError, match="line 1: 6 columns"):
        read_wrdata(table, vectors, singlescale=singlescale)


def test_short_row(tmp_path):
    rows = [list(row) for row in paired(X, Y)]
    rows[3] = rows[3][:4]
    with pytest.raises(WrdataError, match="line 4: 4 columns, expected 6"):
        read_wrdata(write_rows(tmp_path / "short.txt", rows), 3)


def test_disagreeing_x_columns(tmp_path):
    rows = paired(X, Y)
    rows[4, 4] += 1e-3
    with pytest.raises(WrdataError, match="line 5: the x column of vector 3 differs"):
        read_wrdata(write_rows(tmp_path / "skewed.txt", rows), 3)


def test_too_few_rows(tmp_path):
    with pytest.raises(WrdataError, match="5 rows, expected at least 20"):
        read_wrdata(write_rows(tmp_path / "few.txt", paired(X, Y)), 3, min_rows=20)


def test_error_is_a_value_error():
    assert issubclass(WrdataError, ValueError)


# each caller keeps its own error
def test_callers_raise_their_own_errors(tmp_path):
    skewed = paired(np.linspace(0, 1.8, 30), np.full((30, 5), 1.8))
    skewed[10, 2] += 1e-3
    path = write_rows(tmp_path / "skewed.txt", skewed)
    with pytest.raises(RampError, match="x column of vector 2"):
        read_ramp(path)
    with pytest.raises(CurveError, match="10 columns, expected 4"):
        read_curve(path)
    with pytest.raises(size_bitcell.SimulationError, match="x column of vector 2"):
        size_bitcell.read_columns(path, 5)
    with pytest.raises(SystemExit):
        read_table(path, 3)
