"""Running carrier and swing of the whole macro at coarse 0, 8 and 16.

Run as `python3 -m meas.running {codes,step} [FOLDER]`; FOLDER defaults to $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import carrier, envelope
from .spicedata import DataError, read_tran

CODES = (0, 8, 16)
MID = 8
WINDOW = 40e-9


def emit(name, value):
    print(f"{name} = {value:.9g}")


def running_figures(time, tank, window=WINDOW):
    """Carrier, mean peak swing and envelope drift over the last `window` seconds."""
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    stop = time[-1]
    # ngspice keeps its first point at or just after tstart.
    if stop - time[0] < 0.99 * window:
        raise DataError(f"the run holds {(stop - time[0]) * 1e9:.3g} ns, "
                        f"under the {window * 1e9:.3g} ns window")
    start = max(stop - window, time[0])
    keep = time >= start
    # The kick source stays in the motional arm, so the tank may carry a small DC part.
    centred = tank - np.mean(tank[keep])
    frequency = envelope.frequency(time, centred, start, stop)
    _, peaks = envelope.envelope(time[keep], centred[keep])
    if len(peaks) < 20:
        raise envelope.EnvelopeError(f"{len(peaks)} half cycles in the window")
    drift = envelope.drift_percent(time, tank, start, stop)
    return frequency, float(np.mean(peaks)), drift


def read_wave(path):
    time, (tank,) = read_tran(path, 1)
    return time, tank


def codes(folder):
    results = {code: running_figures(*read_wave(folder / f"running_{code}")) for code in CODES}
    for code, (frequency, swing, drift) in results.items():
        emit(f"running_carrier_c{code}_mhz", frequency / 1e6)
        emit(f"running_swing_c{code}_v", swing)
        emit(f"running_drift_c{code}_pct", drift)
    mid = results[MID][0]
    for code in CODES:
        if code != MID:
            emit(f"running_offset_c{code}_ppm", carrier.ppm(results[code][0], mid))


def step(folder, window=20e-9):
    fine_f, fine_swing, fine_drift = running_figures(*read_wave(folder / "running_step_2p"), window)
    coarse_f, coarse_swing, coarse_drift = running_figures(*read_wave(folder / "running_step_4p"), window)
    emit("step_carrier_2ps_mhz", fine_f / 1e6)
    emit("step_carrier_4ps_mhz", coarse_f / 1e6)
    emit("step_shift_ppm", carrier.ppm(coarse_f, fine_f))
    emit("step_swing_2ps_v", fine_swing)
    emit("step_swing_4ps_v", coarse_swing)
    emit("step_swing_change_pct", (coarse_swing / fine_swing - 1) * 100)
    emit("step_drift_2ps_pct", fine_drift)
    emit("step_drift_4ps_pct", coarse_drift)


BENCHES = {"codes": codes, "step": step}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print("usage: python3 -m meas.running {codes,step} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no folder and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](Path(folder))
    except (DataError, envelope.EnvelopeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
