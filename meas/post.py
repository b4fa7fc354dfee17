"""Figures of each bench from the files its deck wrote.

Run as `python3 -m meas.post BENCH [FOLDER]`; FOLDER defaults to $SIGNOFF_DIR.
Every figure is printed as `name = value`. Any missing or unreadable file is an error.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from model import alone
from model.resonator import ModelError

from . import carrier, cli, clock, envelope, fine
from .spicedata import DataError, read_tran, tank_admittance

BAND_CODES = 5
COARSE_CODES = 17
FINE_CODES = 129
SUPPLIES_MV = (1710, 1750, 1800, 1850, 1890)
SWINGS_MV = (400, 300, 200, 150, 100, 75, 50, 35, 25)
STEADY_STATE = Path(__file__).resolve().parent.parent / "benches" / "steady_state.spice"


def emit(name, value):
    print(f"{name} = {value:.6g}")


def carrier_of(path):
    frequency, total, _ = tank_admittance(path)
    return carrier.carrier(frequency, total, frequency[0], frequency[-1])


def tank_ac(folder):
    frequencies = []
    for code in range(COARSE_CODES):
        f_log, y_log, _ = tank_admittance(folder / f"tank_log_{code}")
        f_nar, y_nar, y_res = tank_admittance(folder / f"tank_narrow_{code}")
        root = carrier.carrier(f_nar, y_nar, f_nar[0], f_nar[-1])
        frequencies.append(root)
        emit("modes", carrier.count_modes(f_log, y_log))
        emit("gm_ratio", carrier.conductance_ratio(f_nar, y_nar - y_res, y_res, root))
        emit(f"carrier_c{code}_hz", root)
    mid = frequencies[8]
    emit("coarse_up_ppm", carrier.ppm(frequencies[0], mid))
    emit("coarse_down_ppm", -carrier.ppm(frequencies[16], mid))
    for step in carrier.steps_ppm(frequencies, mid):
        emit("coarse_step_ppm", step)


def tank_extra(folder):
    for code in range(COARSE_CODES):
        f_log, y_log, _ = tank_admittance(folder / f"tank7_log_{code}")
        emit("modes_isel7", carrier.count_modes(f_log, y_log))
    for tank in ("light5", "light7", "heavy5", "heavy7"):
        f_log, y_log, _ = tank_admittance(folder / f"tank_{tank}_log")
        emit("modes_extreme", carrier.count_modes(f_log, y_log))
    f_nar, y_nar, y_res = tank_admittance(folder / "tank_heavy5_narrow")
    heavy = carrier.carrier(f_nar, y_nar, f_nar[0], f_nar[-1])
    emit("gm_ratio_heaviest", carrier.conductance_ratio(f_nar, y_nar - y_res, y_res, heavy))
    emit("carrier_heaviest_hz", heavy)
    bands = [carrier_of(folder / f"tank_band_{band}") for band in range(BAND_CODES)]
    for band, frequency in enumerate(bands):
        emit(f"carrier_band{band}_hz", frequency)
    for step in carrier.steps_ppm(bands, bands[2]):
        emit("band_step_ppm", step)


def fine_bank_alone(folder):
    """The extracted fine bank alone at every code, at the corner, sample and op of the deck's run."""
    return fine.bank_admittances(alone.run(folder, alone.FINE_BANK), FINE_CODES)


def fine_codes(folder, coarse, bank):
    grid, diff = fine.read_named(folder / f"fine_diff_{coarse}")
    side = fine.read_on_grid(folder / f"fine_side_{coarse}", grid)
    z0 = fine.macro_impedance(fine.tank_voltages(diff, f"fine_diff_{coarse}"),
                              fine.tank_voltages(side, f"fine_side_{coarse}"))
    return grid, fine.carriers(grid, z0, fine.code_steps(*bank, grid))


def fine_ac(folder):
    bank = fine_bank_alone(folder)
    for coarse in range(COARSE_CODES):
        grid, frequencies = fine_codes(folder, coarse, bank)
        emit("fine_span_ppm", (frequencies[0] - frequencies[128]) / frequencies[0] * 1e6)
        if coarse not in (0, 8, 16):
            continue
        for step_ppm in carrier.steps_ppm(frequencies, frequencies[64]):
            emit("fine_step_ppm", step_ppm)
        full = fine.read_on_grid(folder / f"fine_full_{coarse}", grid)
        voltage = fine.tank_voltages(full, f"fine_full_{coarse}") @ fine.DIFF
        whole = carrier.carrier(grid, 1 / voltage, grid[0], grid[-1])
        emit("fine_sum_error_ppm", (frequencies[128] - whole) / whole * 1e6)


def fine_mid(folder):
    _, frequencies = fine_codes(folder, 8, fine_bank_alone(folder))
    for step in carrier.steps_ppm(frequencies, frequencies[64]):
        emit("fine_step_ppm", step)
    emit("fine_span_ppm", (frequencies[0] - frequencies[128]) / frequencies[0] * 1e6)


def fine_span_mid(folder):
    low, high = (carrier_of(folder / f"fine_span_{code}") for code in (0, 128))
    emit("fine_span_ppm", (low - high) / low * 1e6)


def pushing(folder):
    frequencies = [carrier_of(folder / f"push_{mv}") for mv in SUPPLIES_MV]
    for mv, f in zip(SUPPLIES_MV, frequencies):
        emit(f"carrier_{mv}mv_hz", f)
    emit("pushing_ppm", carrier.spread_ppm(frequencies))


def startup(folder):
    time, (tank,) = read_tran(folder / "startup_wave", 1)
    # Fit the exponential part only, after the kick's own transient and before the limiter
    # enters, which it has not while the envelope is below a third of its swing at the end.
    start, stop = envelope.exponential_window(time, tank, 20e-9, 1 / 3, 50)
    f = envelope.frequency(time, tank, start, stop)
    if abs(f / 2e9 - 1) > 0.01:
        raise envelope.EnvelopeError(f"growing signal at {f:.4g} Hz, not within 1% of 2 GHz")
    emit("startup_frequency_hz", f)
    emit("fit_stop_ns", stop * 1e9)
    emit("tau_ns", envelope.growth_tau(time, tank, start, stop) * 1e9)


def supply_voltage():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise DataError("SIGNOFF_VDD is not set")
    return float(value)


def system(folder, settle=10e-9):
    vdd = supply_voltage()
    time, (tank, out, supply_current) = read_tran(folder / "system_wave", 3)
    stop = time[-1]
    f_carrier = envelope.frequency(time, tank, settle, stop)
    if not clock.full_swing(time, out, vdd, settle, stop):
        raise clock.ClockError("clk_out does not swing rail to rail")
    f_out, edges = clock.edge_frequency(time, out, vdd / 2, settle, stop)
    emit("fcarrier_mhz", f_carrier / 1e6)
    emit("fout_mhz", f_out / 1e6)
    emit("divide_ratio", f_carrier / f_out)
    emit("amplitude_drift_pct", envelope.drift_percent(time, tank, settle, stop))
    # Whole output periods, so the average holds every switching event once.
    emit("idd_ma", -clock.average(time, supply_current, edges[0], edges[-1]) * 1e3)


def bias_settle(time, current, ramp, name, floor=250e-6, shortest=30e-6):
    """Settling time after the ramp, or the rest of the run where the bias never started."""
    # A loop that never starts reads the rest of the run, which must be long enough to fail
    # the 20 us row.
    if time[-1] - ramp < shortest:
        raise DataError(f"{name} ramp: run ends {(time[-1] - ramp) * 1e6:.3g} us after the ramp, "
                        f"under {shortest * 1e6:.3g} us")
    final = clock.average(time, current, time[-1] - 5e-6, time[-1])
    # A loop left at zero current would settle at once to its own leakage. Below one step of
    # the DAC the bias has not started, so the time left after the ramp is reported as a lower
    # bound.
    if final < floor:
        print(f"{name} ramp: core current {final:.3g} A at the end, bias has not started",
              file=sys.stderr)
        return time[-1] - ramp
    return clock.settle_time(time, current, ramp, 0.05, 5e-6)


def bias_start(folder):
    # Sensed currents flow into the core, so they read positive.
    for name, ramp in (("fast", 1e-6), ("slow", 1e-3)):
        time, (current,) = read_tran(folder / f"bias_start_{name}", 1)
        emit("settle_us", bias_settle(time, current, ramp, name) * 1e6)


def steady_amplitudes(folder):
    """Mean peak of the tank and of the Cm voltage over the steady bench's window."""
    time, (tank, motional) = read_tran(folder / "steady_wave", 2)
    # The kick source stays in the motional arm, so Cm carries its share of vkick as DC,
    # which can keep the wave from crossing zero.
    _, tank_peaks = envelope.envelope(time, tank - np.mean(tank))
    _, cm_peaks = envelope.envelope(time, motional - np.mean(motional))
    if len(tank_peaks) < 10 or len(cm_peaks) < 10:
        raise envelope.EnvelopeError(f"{folder}: too few cycles in the steady window")
    return float(np.mean(tank_peaks)), float(np.mean(cm_peaks))


def steady(folder):
    tank_amplitude, cm_amplitude = steady_amplitudes(folder)
    emit("tank_amplitude_v", tank_amplitude)
    emit("cm_amplitude_v", cm_amplitude)
    # A step V in the motional arm leaves V Cp/(Cm + Cp) on Cm and V Cm/(Cm + Cp) on the tank.
    emit("vkick_v", tank_amplitude + cm_amplitude)


def recorded_tank_peak(path, corner):
    """Steady differential tank peak that tools/record_steady.py wrote for the corner."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DataError(f"{path}: {error}") from error
    pattern = rf"^\.param\s+tank_peak_{re.escape(corner)}\s*=\s*(\S+)\s*$"
    match = re.search(pattern, text, re.MULTILINE)
    if match is None:
        raise DataError(f"{path}: no steady swing recorded for {corner}, so its margin cannot be judged")
    try:
        peak = float(match.group(1))
    except ValueError as error:
        raise DataError(f"{path}: tank_peak_{corner} is not a number") from error
    if not np.isfinite(peak) or peak <= 0:
        raise DataError(f"{path}: tank_peak_{corner} = {peak} is not a swing")
    return peak


def divider(folder, settle=18e-9, periods=10):
    vdd = supply_voltage()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise DataError("SIGNOFF_CORNER is not set")

    works = {}
    for mv in SWINGS_MV:
        time, (tank, out) = read_tran(folder / f"divider_{mv}", 2)
        if time[-1] <= settle:
            raise DataError(f"divider_{mv}: the run ends before {settle:g} s")
        node_mv = np.max(np.abs(tank[time >= settle])) / 2 * 1e3
        if abs(node_mv / mv - 1) > 0.05:
            raise DataError(f"divider_{mv}: {node_mv:.1f} mV on each input node, not {mv} mV")
        works[mv] = clock.divides(time, tank, out, 4, vdd, settle, periods)
        emit(f"divides_{mv}mv", int(works[mv]))
    min_swing = clock.smallest_working(works)
    emit("min_swing_mv", min_swing)

    # Each node carries half of the differential peak.
    node_peak = recorded_tank_peak(STEADY_STATE, corner) / 2
    emit("swing_margin", node_peak / (min_swing * 1e-3))


BENCHES = {
    "tank_ac": tank_ac, "tank_extra": tank_extra, "fine_ac": fine_ac, "fine_mid": fine_mid,
    "fine_span_mid": fine_span_mid,
    "pushing": pushing, "startup": startup, "system": system, "bias_start": bias_start,
    "steady": steady, "divider": divider,
}


def main(argv):
    return cli.main(argv, BENCHES,
                    (DataError, carrier.CarrierError, envelope.EnvelopeError, clock.ClockError, ModelError),
                    "meas.post")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
