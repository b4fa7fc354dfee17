#!/usr/bin/env python3
"""Plot the loaded tank admittance from tank_ac log sweeps into doc/tank_admittance.png.

Usage: plot_tank.py LABEL=FILE [LABEL=FILE ...], each FILE a tank_log_<code> of tank_ac.
Needs matplotlib, which CI does not install.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import carrier  # noqa: E402
from meas.spicedata import tank_admittance  # noqa: E402


def main(argv):
    if len(argv) < 2 or any("=" not in a for a in argv[1:]):
        print(__doc__, file=sys.stderr)
        return 2
    figure, (real_axis, imag_axis) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for item in argv[1:]:
        label, path = item.split("=", 1)
        frequency, total, _ = tank_admittance(path)
        modes = carrier.count_modes(frequency, total)
        name = f"{label}, {modes} growing mode{'s' if modes != 1 else ''}"
        real_axis.semilogx(frequency, total.real * 1e3, label=name)
        imag_axis.semilogx(frequency, np.sign(total.imag) * np.log10(1 + abs(total.imag) * 1e3), label=name)
    real_axis.axhline(0, color="grey", linewidth=0.5)
    imag_axis.axhline(0, color="grey", linewidth=0.5)
    real_axis.set_ylabel("Re(Y) (mS)")
    imag_axis.set_ylabel("sign(Im Y) log10(1 + |Im Y|/mS)")
    imag_axis.set_xlabel("frequency (Hz)")
    real_axis.legend(fontsize=8)
    real_axis.set_title("Tank admittance across res_p and res_n, resonator included (AC, schematic)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tank_admittance.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
