"""Carrier at every fine code from the macro at fine 0 and the fine bank alone at every code.

The macro's tank terminals (res_p, res_n) are a 2-port. Its impedance Z0 comes from two
analyses: 1 A into res_p and out of res_n (diff), and 1 A into res_p alone (side). The fine bank
alone gives its own 2x2 admittance Yb(n) across the same terminals at every thermometer code n
(lines 0 to n-1 high), so

    Y(n) = inv(Z0) + Yb(n) - Yb(0)

and the tank admittance is 1 / (e' inv(Y(n)) e) with e = (1, -1).
"""

import numpy as np

from . import carrier
from .spicedata import DataError, read_columns

DIFF = np.array([1.0, -1.0])
BANK_VECTORS = ("y_1_1", "y_1_2", "y_2_1", "y_2_2")  # port 1 is res_p, port 2 res_n


def read_named(path):
    """Frequency and the complex vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise DataError(f"{path}: {error}") from error
    if len(header) < 3 or len(header) % 2 == 0 or header[0] != "frequency":
        raise DataError(f"{path}: header is not a frequency scale and pairs of names")
    names = header[1::2]
    if names != header[2::2]:
        raise DataError(f"{path}: real and imaginary columns are not paired")
    data = read_columns(path, len(header), header_lines=1)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise DataError(f"{path}: frequency does not rise")
    vectors = {}
    for index, name in enumerate(names):
        vectors[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return frequency, vectors


def read_on_grid(path, grid):
    """Vectors of a file whose frequencies must be exactly those of another sweep."""
    frequency, vectors = read_named(path)
    if not np.array_equal(frequency, grid):
        raise DataError(f"{path}: frequency grid differs from the sweep it is combined with")
    return vectors


def vector(vectors, name, path):
    if name not in vectors:
        raise DataError(f"{path}: no vector {name}")
    return vectors[name]


def resample(frequency, values, at):
    """Local cubic through the four nearest points, for smooth bank admittances."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    at = np.asarray(at, dtype=float)
    if len(frequency) < 4:
        raise DataError("a resample needs four points or more")
    if at.min() < frequency[0] or at.max() > frequency[-1]:
        raise DataError("resample outside the sweep")
    index = np.clip(np.searchsorted(frequency, at) - 2, 0, len(frequency) - 4)
    out = np.zeros(at.shape + values.shape[1:], dtype=complex)
    for k in range(4):
        basis = np.ones_like(at)
        for m in range(4):
            if m != k:
                basis *= (at - frequency[index + m]) / (frequency[index + k] - frequency[index + m])
        out += basis.reshape(at.shape + (1,) * (values.ndim - 1)) * values[index + k]
    return out


def macro_impedance(v_diff, v_side):
    """Z0 at each frequency from [Vp, Vn] under the diff and the side probe."""
    v_diff = np.asarray(v_diff)
    v_side = np.asarray(v_side)
    z = np.empty((v_diff.shape[0], 2, 2), dtype=complex)
    z[:, :, 0] = v_side
    z[:, :, 1] = v_side - v_diff
    return z


def bank_admittances(folder, codes):
    """The bank alone's 2x2 admittance at codes 0 to codes-1 from its files fine_alone_<code>.

    Returns the frequencies and an array of shape (codes, frequencies, 2, 2).
    """
    grid, first = read_named(folder / "fine_alone_0")
    runs = [first] + [read_on_grid(folder / f"fine_alone_{code}", grid) for code in range(1, codes)]
    y = np.stack([np.stack([vector(vectors, name, f"fine_alone_{code}") for name in BANK_VECTORS], axis=-1)
                  for code, vectors in enumerate(runs)])
    return grid, y.reshape(codes, len(grid), 2, 2)


def code_steps(frequency, admittances, grid):
    """Change of the bank's admittance from each code to the next, on the macro's grid."""
    on_grid = resample(frequency, np.moveaxis(admittances, 0, 1), grid)
    return np.diff(np.moveaxis(on_grid, 1, 0), axis=0)


def tank_admittances(z0, steps):
    """Tank admittance at every code, from Z0 and each code's change (codes - 1, frequencies, 2, 2)."""
    y0 = np.linalg.inv(z0)
    total = np.concatenate([np.zeros((1,) + y0.shape, dtype=complex), np.cumsum(steps, axis=0)])
    z = np.linalg.inv(y0[np.newaxis] + total)
    return 1.0 / np.einsum("i,cfij,j->cf", DIFF, z, DIFF)


def carriers(frequency, z0, steps):
    """Carrier at codes 0 to len(steps); each must lie inside the sweep."""
    return [carrier.carrier(frequency, y, frequency[0], frequency[-1])
            for y in tank_admittances(z0, steps)]


def tank_voltages(vectors, path):
    return np.stack([vector(vectors, "res_p", path), vector(vectors, "res_n", path)], axis=-1)
