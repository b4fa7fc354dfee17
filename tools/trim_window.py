#!/usr/bin/env python3
"""Trimmable resonator window at each corner, from the trim bench's tables (make window).

Usage: trim_window.py TRIM_FOLDER. TRIM_FOLDER holds one folder a corner, each with the
trim_table.txt that the trim bench wrote. The controller's Verilator bench trims every resonator
error from 200 ppm beyond the table's reach on either side in 100 ppm steps, and the window is the
run of errors about zero that end done, without fail and within 3 ppm.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import trim  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
STEP_PPM = 100


def read_table(path):
    rows = np.loadtxt(path, comments="#", ndmin=2)
    if rows.shape != (trim.BANDS * trim.COARSE_CODES * trim.FINE_CODES, 4):
        raise trim.TrimError(f"{path}: {rows.shape[0]} rows, not a carrier at every code")
    return rows[:, 3].reshape(trim.BANDS, trim.COARSE_CODES, trim.FINE_CODES)


def sweep(low, high):
    first = STEP_PPM * np.floor(low / STEP_PPM - 2)
    last = STEP_PPM * np.ceil(high / STEP_PPM + 2)
    return f"{first:.0f}:{last:.0f}:{STEP_PPM}"


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1])
    build = ROOT / "build" / "window"
    found = [corner for corner in CORNERS if (folder / corner / "trim_table.txt").exists()]
    if not found:
        print(f"no trim_table.txt under {folder}", file=sys.stderr)
        return 1

    binary = subprocess.run(["bash", str(ROOT / "benches/rtl/build_bench.sh"), str(build)], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()[-1]
    processes = {}
    for corner in found:
        table_path = folder / corner / "trim_table.txt"
        low, high = trim.reach_ppm(read_table(table_path))
        processes[corner] = subprocess.Popen(
            [binary, "--table", str(table_path), "--label", corner, "--cases", "sweep", "--errors", sweep(low, high)],
            stdout=subprocess.PIPE, text=True)

    print("| Corner | Lowest resonator error | Highest resonator error | Trims | Largest residual in the window (ppm) |")
    print("|---|---|---|---|---|")
    for corner, process in processes.items():
        output, _ = process.communicate()
        if process.returncode != 0:
            raise trim.TrimError(f"{corner}: the controller's bench exited with {process.returncode}")
        cases = trim.parse_cases(output, corner)
        window = trim.trimmed_window(cases)
        if window is None:
            print(f"| {corner} | no trim at zero error | | {len(cases)} | |")
            continue
        inside = [abs(case["residual_ppm"]) for case in cases if window[0] <= case["error_ppm"] <= window[1]]
        print(f"| {corner} | {window[0]:+.0f} ppm | {window[1]:+.0f} ppm | {len(cases)} | {max(inside):.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
