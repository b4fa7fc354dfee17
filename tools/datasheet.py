#!/usr/bin/env python3
"""Write the datasheet's plots into doc/ from signoff run folders (make datasheet).

Usage: datasheet.py [FOLDER ...]. Each FOLDER holds BENCH/CORNER run folders, as `signoff run`
leaves them in build/signoff/trimclock/spec and `signoff sim` in
build/signoff/trimclock.sim.BENCH/spec; the first FOLDER that has a run is read. A plot with no
run at any corner is skipped with a message, and a run whose files are there but garbled is an
error. Needs matplotlib, which CI does not install.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import carrier, envelope, fine, post  # noqa: E402
from meas.spicedata import DataError, read_columns, read_tran  # noqa: E402
from model.alone import FINE_BANK  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
DEFAULT_FOLDER = ROOT / "build" / "signoff" / "trimclock" / "spec"
DOC = ROOT / "doc"
WIDTH_IN, HEIGHT_IN, DPI = 6.4, 3.8, 100
FINE_COARSE_CODES = (0, 8, 16)
BANK_ALONE = FINE_BANK.name  # the folder of the fine bank alone in a fine_ac run


class Skipped(Exception):
    pass


# RUN FOLDERS

def find_run(folders, bench, corner):
    for folder in folders:
        run = Path(folder) / bench / corner
        if run.is_dir():
            return run
    return None


def runs_of(folders, bench, needed):
    """Corner to run folder, for the corners whose run holds the needed file."""
    found = {}
    for corner in CORNERS:
        run = find_run(folders, bench, corner)
        if run is None:
            continue
        if (run / needed).exists():
            found[corner] = run
        else:
            print(f"{bench}: {run} has no {needed}, so {corner} is left out")
    if not found:
        searched = ", ".join(str(Path(folder) / bench) for folder in folders)
        raise Skipped(f"no {needed} of {bench} at any corner under {searched}")
    return found


# READERS

def read_model_check(path):
    """Coarse code, model and transistor carriers (Hz), model and transistor offsets (ppm)."""
    data = read_columns(path, 5)
    code = data[:, 0]
    if np.any(code != np.round(code)) or np.any(np.diff(code) <= 0) or code[0] < 0:
        raise DataError(f"{path}: codes are not rising whole numbers")
    if np.any(data[:, 1:3] <= 0):
        raise DataError(f"{path}: carrier that is not positive")
    return {"code": code.astype(int), "model_hz": data[:, 1], "transistor_hz": data[:, 2],
            "model_ppm": data[:, 3], "transistor_ppm": data[:, 4]}


def read_phase_noise(path):
    """Offset (Hz), total, thermal and core-current phase noise (dBc/Hz) of one corner's estimate."""
    data = read_columns(path, 4)
    offset, levels = data[:, 0], data[:, 1:]
    if len(offset) < 2 or offset[0] <= 0 or np.any(np.diff(offset) <= 0):
        raise DataError(f"{path}: offsets are not positive and rising")
    if np.any(levels >= 0):
        raise DataError(f"{path}: a level at or above 0 dBc/Hz is not phase noise")
    return offset, levels[:, 0], levels[:, 1], levels[:, 2]


def fine_steps(run):
    """Fine step in ppm at every code, for coarse 0, 8 and 16, from a fine_ac run and its bank alone."""
    bank = fine.bank_admittances(run / BANK_ALONE, post.FINE_CODES)
    steps = {}
    for coarse in FINE_COARSE_CODES:
        _, frequencies = post.fine_codes(run, coarse, bank)
        steps[coarse] = carrier.steps_ppm(frequencies, frequencies[64])
    return steps


def startup_fit(run):
    """Envelope and its fit from a startup run, as the startup bench's post takes them."""
    time, (tank,) = read_tran(run / "startup_wave", 1)
    start, stop = envelope.exponential_window(time, tank, 20e-9, 1 / 3, 50)
    tau = envelope.growth_tau(time, tank, start, stop)
    peaks_t, peaks_v = envelope.envelope(time, tank)
    return {"time": peaks_t, "peak": peaks_v, "start": start, "stop": stop, "tau": tau}


def worst_startup(fits):
    """Corner with the longest time constant, and its fit."""
    corner = max(fits, key=lambda name: fits[name]["tau"])
    return corner, fits[corner]


# PLOTS

def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    return plt, figure, axis


def save(plt, figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Description": "Written by tools/datasheet.py (make datasheet)"})
    plt.close(figure)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB")


def plot_carrier(folders):
    runs = runs_of(folders, "model_check", "model_check_table.txt")
    tables = {corner: read_model_check(run / "model_check_table.txt") for corner, run in runs.items()}
    plt, figure, axis = new_figure()
    for corner, table in tables.items():
        line, = axis.plot(table["code"], table["transistor_hz"] / 1e6, label=f"{corner}, transistors")
        axis.plot(table["code"], table["model_hz"] / 1e6, "o", color=line.get_color(), markersize=3,
                  label=f"{corner}, model")
    axis.set_xlabel("coarse code (band 2, fine 64)")
    axis.set_ylabel("carrier (MHz)")
    axis.set_title("Carrier against coarse code, AC (model and schematic)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(plt, figure, "datasheet_carrier.png")
    return runs


def plot_fine_step(folders):
    runs = runs_of(folders, "fine_ac", f"{BANK_ALONE}/fine_alone_0")
    steps_of = {corner: fine_steps(run) for corner, run in runs.items()}
    plt, figure, axis = new_figure()
    for corner, by_coarse in steps_of.items():
        for coarse, steps in by_coarse.items():
            axis.plot(np.arange(1, len(steps) + 1), steps, linewidth=1, label=f"{corner}, coarse {coarse}")
    for limit, label in ((1.4, "specification's limits"), (2.8, None)):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8, label=label)
    axis.set_xlabel("fine code")
    axis.set_ylabel("step (ppm)")
    axis.set_title("Fine step against code, band 2, AC (extracted fine bank)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(plt, figure, "datasheet_fine_step.png")
    return runs


def plot_startup(folders):
    runs = runs_of(folders, "startup", "startup_wave")
    fits = {corner: startup_fit(run) for corner, run in runs.items()}
    corner, fit = worst_startup(fits)
    plt, figure, axis = new_figure()
    time_ns = fit["time"] * 1e9
    axis.semilogy(time_ns, fit["peak"] * 1e3, linewidth=0.8, label="half-cycle peaks")
    window = (fit["time"] >= fit["start"]) & (fit["time"] <= fit["stop"])
    anchor = np.exp(np.mean(np.log(fit["peak"][window]) - fit["time"][window] / fit["tau"]))
    span = np.linspace(fit["start"], fit["stop"], 50)
    axis.semilogy(span * 1e9, anchor * np.exp(span / fit["tau"]) * 1e3, "--",
                  label=f"fit, tau = {fit['tau'] * 1e9:.1f} ns")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential tank peak (mV)")
    compared = ", ".join(runs)
    axis.set_title(f"Start-up from a 10 mV kick at {corner}, coarse 16, fine 128 (schematic)\n"
                   f"longest tau of the runs read ({compared})", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    save(plt, figure, "datasheet_startup.png")
    return runs


def plot_phase_noise(folders):
    runs = runs_of(folders, "phase_noise", "phase_noise_curve.txt")
    curves = {corner: read_phase_noise(run / "phase_noise_curve.txt") for corner, run in runs.items()}
    plt, figure, axis = new_figure()
    for corner, (offset, total, thermal, _) in curves.items():
        line, = axis.semilogx(offset, total, label=f"{corner}, total")
        axis.semilogx(offset, thermal, "--", color=line.get_color(), linewidth=0.8, label=f"{corner}, thermal only")
    axis.plot([100e3], [-118], "kv", label="limit at 100 kHz")
    axis.set_xlabel("offset from the 2 GHz carrier (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title("Phase noise, estimate from .noise at the operating point (model)", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    save(plt, figure, "datasheet_phase_noise.png")
    return runs


PLOTS = (("carrier against coarse code", plot_carrier), ("fine step", plot_fine_step),
         ("start-up envelope", plot_startup), ("phase noise", plot_phase_noise))


def main(argv):
    if any(arg.startswith("-") for arg in argv[1:]):
        print(__doc__, file=sys.stderr)
        return 2
    folders = [Path(arg) for arg in argv[1:]] or [DEFAULT_FOLDER]
    status = 0
    for title, plot in PLOTS:
        try:
            runs = plot(folders)
        except Skipped as reason:
            print(f"{title}: skipped, {reason}")
            continue
        except (DataError, carrier.CarrierError, envelope.EnvelopeError) as error:
            print(f"{title}: error: {error}", file=sys.stderr)
            status = 1
            continue
        for corner, run in runs.items():
            print(f"  {corner}: {run}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
