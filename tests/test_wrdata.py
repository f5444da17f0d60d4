"""wrdata reader tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_named, read_wrdata  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_pairs_layout(tmp_path):
    path = write(tmp_path / "a.txt", " 0 1 0 2\n 1e-12 3 1e-12 4\n")
    scale, values = read_wrdata(path, 2)
    assert np.array_equal(scale, [0, 1e-12])
    assert np.array_equal(values, [[1, 3], [2, 4]])


def test_single_scale_with_names(tmp_path):
    path = write(tmp_path / "a.txt", " time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n")
    scale, values = read_wrdata(path, 2)
    assert np.array_equal(values, [[1, 3], [2, 4]])


def test_complex_vectors(tmp_path):
    path = write(tmp_path / "a.txt", " 1e9 1 2 1e9 3 4\n 2e9 5 6 2e9 7 8\n")
    scale, values = read_wrdata(path, 2, complex_values=True)
    assert np.array_equal(scale, [1e9, 2e9])
    assert np.array_equal(values, [[1 + 2j, 5 + 6j], [3 + 4j, 7 + 8j]])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " time v(a)\n",
    " 0 1 0 2\n 1e-12 3\n",
    " 0 1 0 2 5\n",
    " 0 nan 0 2\n",
    " 0 inf 0 2\n",
    " 0 1 0 2\n 1e-12 x 1e-12 4\n",
    " 0 1 1 2\n 1e-12 3 2e-12 4\n",
])
def test_garbled_files_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "a.txt", text), 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", 1)


def test_named_vectors(tmp_path):
    path = write(tmp_path / "a.txt", " time v(xdp.c0) v(gp0)\n 0 1 2\n 1e-12 3 4\n")
    scale, vectors = read_named(path)
    assert np.array_equal(scale, [0, 1e-12])
    assert list(vectors) == ["v(xdp.c0)", "v(gp0)"]
    assert np.array_equal(vectors["v(xdp.c0)"], [1, 3])
    assert np.array_equal(vectors["v(gp0)"], [2, 4])


@pytest.mark.parametrize("text", [
    " 0 1 2\n 1e-12 3 4\n",
    " time v(a)\n 0 1 2\n",
    " time v(a) time v(b)\n 0 1 0 2\n",
    " time v(a) v(a)\n 0 1 2\n",
    " time\n 0\n",
    " time v(a) v(b)\n 0 1 x\n",
])
def test_garbled_named_files_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        read_named(write(tmp_path / "a.txt", text))


def test_missing_named_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_named(tmp_path / "absent.txt")
