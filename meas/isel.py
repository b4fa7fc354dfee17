"""Core current, conductance ratio and growing modes at each isel setting.

Run as `python3 -m meas.isel [FOLDER]`; FOLDER defaults to $SIGNOFF_DIR. Figures are printed as
`name = value`, and a missing or unreadable file is an error.
"""

import sys
from pathlib import Path

import numpy as np

from . import carrier, cli
from .spicedata import DataError, tank_admittance

ISEL_CODES = 8


def emit(name, value):
    print(f"{name} = {value:.6g}")


def core_current(path):
    """Sum of the two branch currents that the deck wrote, in A."""
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise DataError(f"{path}: {error}") from error
    if len(fields) != 2:
        raise DataError(f"{path}: {len(fields)} fields, expected the two branch currents")
    try:
        branches = [float(field) for field in fields]
    except ValueError as error:
        raise DataError(f"{path}: {error}") from error
    if not all(np.isfinite(branches)) or min(branches) <= 0:
        raise DataError(f"{path}: branch currents {branches} are not both positive")
    return sum(branches)


def ratio_at_carrier(frequency, total, resonator):
    """Carrier and conductance ratio, taken at the rising zero of Im(Y) whatever the sign of Re(Y).

    A setting whose ratio is below 1 has no carrier in the oscillator's sense, but the zero
    still marks where the core would have to make up the resonator's loss.
    """
    rising = [c.frequency for c in carrier.crossings(frequency, total) if c.rising]
    if len(rising) != 1:
        raise carrier.CarrierError(f"{len(rising)} rising zeros of Im(Y) in the narrow sweep")
    root = rising[0]
    return root, carrier.conductance_ratio(frequency, total - resonator, resonator, root)


def merged_modes(log, narrow):
    """Nyquist count over the log sweep with the narrow sweep's points added.

    Near the carrier the log sweep's points lie 2.3 MHz apart, wider than the resonance, so a
    ratio a little above 1 can cross the negative real axis between two of them unseen.
    """
    frequency = np.concatenate([log[0], narrow[0]])
    admittance = np.concatenate([log[1], narrow[1]])
    frequency, first = np.unique(frequency, return_index=True)
    return carrier.count_modes(frequency, admittance[first])


def isel(folder):
    folder = Path(folder)
    for code in range(ISEL_CODES):
        current = core_current(folder / f"isel_core_{code}")
        f_nar, y_nar, y_res = tank_admittance(folder / f"isel_narrow_{code}")
        root, ratio = ratio_at_carrier(f_nar, y_nar, y_res)
        f_log, y_log, _ = tank_admittance(folder / f"isel_log_{code}")
        emit(f"core_current_ua_isel{code}", current * 1e6)
        emit(f"gm_ratio_isel{code}", ratio)
        emit(f"modes_isel{code}", carrier.count_modes(f_log, y_log))
        emit(f"modes_merged_isel{code}", merged_modes((f_log, y_log), (f_nar, y_nar)))
        emit(f"carrier_isel{code}_hz", root)


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m meas.isel [FOLDER]", file=sys.stderr)
        return 2
    return cli.run_folder(isel, argv[1] if len(argv) == 2 else None, (DataError, carrier.CarrierError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
