"""Trim residual of the controller's bench driven by the model's running-carrier table.

Run as `python3 -m model.trim [FOLDER]` after benches/trim.spice; FOLDER defaults to $SIGNOFF_DIR.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import carrier, envelope
from meas.spicedata import DataError, read_tran, tank_admittance

from . import alone, blocks, tank
from .resonator import ModelError
from .tank import REFERENCE

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 2.0e9
ERRORS_PPM = "-1000:1000:100"
SETTLE = 10e-9  # the kick's own transient
BANDS, COARSE_CODES, FINE_CODES = 5, 17, 129
COARSE_BANDS = ROOT / "benches" / "coarse_bands.spice"

NUMBER = r"([-+]?\d+(?:\.\d+)?)"
CASE = re.compile(rf"^case (\S+) error_ppm={NUMBER} band=(\d+) coarse=(\d+) fine=(\d+) count_error_ppm={NUMBER} "
                  rf"step={NUMBER} busy=(\d) done=(\d) fail=(\d) result=(pass|fail)(?: reason=\"[^\"]*\")?$")


class TrimError(Exception):
    pass


def emit(name, value):
    print(f"{name} = {value:.6g}")


# RUNNING CARRIER

def running_carrier(path):
    """Mean frequency and mean peak swing of the tank after the kick's transient."""
    time, (tank,) = read_tran(path, 1)
    if time[-1] < SETTLE + 9e-9:
        raise DataError(f"{path}: run ends at {time[-1]:g} s, too short to measure")
    frequency = envelope.frequency(time, tank, SETTLE, time[-1])
    peaks_t, peaks_v = envelope.envelope(time, tank)
    swing = peaks_v[peaks_t >= SETTLE]
    if len(swing) < 20:
        raise DataError(f"{path}: {len(swing)} half cycles after {SETTLE:g} s")
    return frequency, float(np.mean(swing))


# TABLE FOR THE CONTROLLER'S BENCH

def write_table(path, table, title):
    table = np.asarray(table, dtype=float)
    if table.shape != (BANDS, COARSE_CODES, FINE_CODES) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise TrimError(f"table of shape {table.shape} is not a carrier at every code")
    lines = [f"# {title}", "# band coarse fine hz"]
    lines += [f"{band} {coarse} {fine} {hz:.3f}" for (band, coarse, fine), hz in np.ndenumerate(table)]
    Path(path).write_text("\n".join(lines) + "\n")


def reach_ppm(table):
    """Resonator errors that bring the lightest and the heaviest code to the target."""
    table = np.asarray(table, dtype=float)
    return (TARGET_HZ / table.max() - 1) * 1e6, (TARGET_HZ / table.min() - 1) * 1e6


# CONTROLLER'S BENCH OUTPUT

def parse_cases(text, label):
    """Each trim of the sweep as a dict; the summary line must agree with the cases."""
    cases = []
    summary = None
    for line in text.splitlines():
        if line.startswith(f"case {label}/thermometer_outputs "):
            if "result=pass" not in line:
                raise TrimError(f"outputs not thermometer codes: {line}")
            continue
        if line.startswith("case "):
            match = CASE.match(line)
            if not match:
                raise TrimError(f"unreadable line: {line}")
            name, error, band, coarse, fine, residual, step, busy, done, fail, result = match.groups()
            cases.append({"name": name, "error_ppm": float(error), "codes": (int(band), int(coarse), int(fine)),
                          "residual_ppm": float(residual), "step": float(step), "done": done == "1",
                          "fail": fail == "1", "pass": result == "pass"})
        elif line.startswith(f"summary {label} "):
            summary = line
    if summary is None:
        raise TrimError("the controller's bench printed no summary")
    if summary != f"summary {label} cases={len(cases) + 1} failures={sum(not case['pass'] for case in cases)}":
        raise TrimError(f"summary '{summary}' disagrees with {len(cases)} cases read")
    if not cases:
        raise TrimError("no trims in the controller's bench output")
    return cases


def trimmed_window(cases, limit=3.0):
    """Resonator errors about zero over which every trim ends done, without fail and within limit,
    or None where the error nearest zero does not."""
    ordered = sorted(cases, key=lambda case: case["error_ppm"])
    good = [case["done"] and not case["fail"] and abs(case["residual_ppm"]) <= limit for case in ordered]
    centre = min(range(len(ordered)), key=lambda index: abs(ordered[index]["error_ppm"]))
    if not good[centre]:
        return None
    low = high = centre
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(ordered) - 1 and good[high + 1]:
        high += 1
    return ordered[low]["error_ppm"], ordered[high]["error_ppm"]


def run_controller(folder, table_path, label, errors=ERRORS_PPM):
    build = subprocess.run(["bash", str(ROOT / "benches/rtl/build_bench.sh"), str(folder / "rtl")],
                           cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise TrimError(f"controller bench build failed: {build.stderr.strip()}")
    binary = build.stdout.strip().splitlines()[-1]
    run = subprocess.run([binary, "--table", str(table_path), "--label", label, "--cases", "sweep",
                          "--errors", errors], capture_output=True, text=True)
    (folder / "controller.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise TrimError(f"controller bench exited with {run.returncode}: {run.stderr.strip()}")
    return parse_cases(run.stdout, label)


# COARSE STEPS AT THE KEPT BANDS

def kept_bands(cases):
    """Bands that the band search kept over the sweep, each once, lightest first."""
    bands = sorted({case["codes"][0] for case in cases})
    if not bands or not all(0 <= band < BANDS for band in bands):
        raise TrimError(f"kept bands {bands} are not band codes")
    return bands


def circuit_lines(run_deck):
    """A deck's run without its title, control blocks and .end: the circuit as simulated."""
    try:
        lines = Path(run_deck).read_text().splitlines()[1:]
    except OSError as error:
        raise TrimError(f"{run_deck}: {error}") from error
    kept, inside = [], False
    for line in lines:
        word = line.strip().lower()
        if word == ".control":
            if inside:
                raise TrimError(f"{run_deck}: .control inside a control block")
            inside = True
        elif word == ".endc":
            if not inside:
                raise TrimError(f"{run_deck}: .endc outside a control block")
            inside = False
        elif not inside and word != ".end":
            # The run's own files are included from its folder, not the one this deck runs in
            parts = line.split(maxsplit=1)
            if len(parts) == 2 and parts[0].lower() == ".include" and not Path(parts[1]).is_absolute():
                line = f".include {Path(run_deck).resolve().parent / parts[1]}"
            kept.append(line)
    if inside or not any(line.lower().startswith("xres ") for line in kept):
        raise TrimError(f"{run_deck}: no whole circuit with its resonator xres")
    return kept


def coarse_bands_deck(run_deck, bands, starts):
    """The run's circuit with the control block of benches/coarse_bands.spice at the given bands,
    each code's window placed on its carrier estimate in `starts` (17 a band, in band order)."""
    if len(starts) != COARSE_CODES * len(bands):
        raise TrimError(f"{len(starts)} carrier estimates for {len(bands)} bands")
    return "\n".join(["coarse steps at the kept bands"] + circuit_lines(run_deck)
                     + [".control", "compose kept values " + " ".join(str(band) for band in bands),
                        "compose start values " + " ".join(f"{hz:.6e}" for hz in starts), ".endc",
                        f".include {COARSE_BANDS}", ".end", ""])


def band_carriers(folder, band):
    """AC carrier at every coarse code of one band from the files of benches/coarse_bands.spice."""
    found = []
    for code in range(COARSE_CODES):
        frequency, total, _ = tank_admittance(Path(folder) / f"band_coarse_{100 * band + code}")
        found.append(carrier.carrier(frequency, total, frequency[0], frequency[-1]))
    return np.array(found)


def coarse_steps_at(folder, model, bands):
    """Run the macro at every coarse code of each band and return each band's steps in ppm."""
    work = Path(folder) / "coarse_bands"
    work.mkdir(exist_ok=True)
    starts = [model.carrier(band, code, REFERENCE[2]) for band in bands for code in range(COARSE_CODES)]
    alone.ngspice(work, coarse_bands_deck(Path(folder) / "run.sp", bands, starts), "coarse_bands_done",
                  error=TrimError)
    steps = {}
    for band in bands:
        frequencies = band_carriers(work, band)
        steps[band] = carrier.steps_ppm(frequencies, frequencies[8])
    return steps


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    if not folder.is_dir():
        raise TrimError(f"no run folder '{folder}'")

    model = blocks.from_folder(folder, banks=alone.run(folder))
    f_ac_mid = model.carrier(*REFERENCE)
    f_run_mid, swing_mid = running_carrier(folder / "trim_wave")
    k = tank.shift_coefficient(f_ac_mid, f_run_mid, swing_mid)
    table = model.running_table(f_run_mid, swing_mid, k)
    table_path = folder / "trim_table.txt"
    write_table(table_path, table, f"running carrier of the {corner} corner from the model, zero resonator error")

    emit("running_carrier_mhz", f_run_mid / 1e6)
    emit("swing_v", swing_mid)
    emit("shift_ppm", (f_run_mid / f_ac_mid - 1) * 1e6)
    emit("shift_coefficient_ppm_per_v2", k)
    low, high = reach_ppm(table)
    emit("table_reach_low_ppm", low)
    emit("table_reach_high_ppm", high)

    cases = run_controller(folder, table_path, corner)
    for case in cases:
        emit("residual_ppm", case["residual_ppm"])
    emit("trims_failed", sum(1 for case in cases if case["fail"]))
    window = trimmed_window(cases)
    if window:
        emit("window_low_ppm", window[0])
        emit("window_high_ppm", window[1])

    # Every step that the coarse search can walk at each band that a trim kept
    for band, steps in coarse_steps_at(folder, model, kept_bands(cases)).items():
        emit("kept_band", band)
        emit(f"coarse_step_band{band}_max_ppm", steps.max())
        for step in steps:
            emit("coarse_step_kept_ppm", step)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (DataError, ModelError, TrimError, envelope.EnvelopeError, OSError) as error:
        print(f"model.trim: {error}", file=sys.stderr)
        sys.exit(1)
