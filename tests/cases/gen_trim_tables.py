#!/usr/bin/env python3
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CE = 1.0e-12
CM = 60e-15
C_CHIP_MID = 0.85e-12
CP_MID = CE + C_CHIP_MID

BANDS, COARSE_CODES, FINE_CODES = 5, 17, 129
BAND_MID, COARSE_MID, FINE_MID = 2, 8, 64
TARGET_HZ = 2.0e9

HERE = Path(__file__).resolve().parent


@dataclass(frozen=True)
class Corner:
    name: str
    carrier_mid: float  # Hz, untrimmed carrier at band 2, coarse 8, fine 64
    band_step: tuple  # ppm, at coarse 8 and fine 64
    coarse_step: tuple  # ppm, at band 2
    coarse_up: float
    coarse_down: float
    fine_step: tuple  # ppm, at band 2 over coarse 0 to 16
    fine_span: float  # ppm, smallest over the coarse codes


# MEASURED ON THE SCHEMATIC

CORNERS = (
    Corner("typical", 2000.18e6, (1083, 1104), (133.7, 138.0), 1098, 1080, (1.72, 2.27), 223),
    Corner("slow_cold", 1997.75e6, (1042, 1082), (133.8, 142.5), 1125, 1089, (1.48, 2.00), 192),
    Corner("fast_hot", 2003.18e6, (1112, 1146), (133.8, 134.8), 1074, 1075, (1.92, 2.48), 250),
)


# PULLING OF THE BVD TANK

def parallel_resonance(fs, cp):
    # Guillot et al., "A 2GHz 65nm CMOS digitally-tuned BAW oscillator", equations 6 and 7
    return fs * np.sqrt(1 + CM / np.asarray(cp, dtype=float))


def cp_for_ratio(ratio):
    """Cp at which the carrier is ratio times the carrier at CP_MID."""
    return CM / (ratio**2 * (1 + CM / CP_MID) - 1)


def ppm(frequency, reference):
    return (frequency / reference - 1) * 1e6


# UNIT CAPACITANCES

def graded_units(up_ppm, down_ppm, count):
    """Units growing linearly with their index, placing the codes 0 and count at the measured ranges.

    The drawn band and coarse units grow with their index too, which keeps their steps near even
    against the 1/Cp^2 of the pulling.
    """
    below = CP_MID - cp_for_ratio(1 + up_ppm * 1e-6)
    above = cp_for_ratio(1 - down_ppm * 1e-6) - CP_MID
    index = np.arange(count)
    half = count // 2
    system = [[half, index[:half].sum()], [half, index[half:].sum()]]
    offset, slope = np.linalg.solve(system, [below, above])
    return offset + slope * index


def fine_unit(span_ppm, cp_fine0):
    """Equal fine units giving span_ppm from fine 0 to 128 with the tank at cp_fine0 at fine 64."""
    low, high = 0.0, 1e-15
    for _ in range(100):
        unit = (low + high) / 2
        start = cp_fine0 - FINE_MID * unit
        span = -ppm(parallel_resonance(1.0, start + (FINE_CODES - 1) * unit), parallel_resonance(1.0, start))
        low, high = (unit, high) if span < span_ppm else (low, unit)
    return unit


@dataclass(frozen=True)
class Tank:
    fs: float
    fixed: float
    band_units: np.ndarray
    coarse_units: np.ndarray
    fine_unit: float
    fine_units: np.ndarray = None  # each unit's own capacitance, where the units mismatch

    def chip_capacitance(self, band, coarse, fine):
        band_sum = np.concatenate([[0.0], np.cumsum(self.band_units)])
        coarse_sum = np.concatenate([[0.0], np.cumsum(self.coarse_units)])
        if self.fine_units is None:
            return self.fixed + band_sum[band] + coarse_sum[coarse] + fine * self.fine_unit
        fine_sum = np.concatenate([[0.0], np.cumsum(self.fine_units)])
        return self.fixed + band_sum[band] + coarse_sum[coarse] + fine_sum[fine]

    def carrier(self, band, coarse, fine):
        return parallel_resonance(self.fs, CE + self.chip_capacitance(band, coarse, fine))


def fit_tank(corner):
    band_step = np.mean(corner.band_step)
    band_units = graded_units(2 * band_step, 2 * band_step, BANDS - 1)
    coarse_units = graded_units(corner.coarse_up, corner.coarse_down, COARSE_CODES - 1)

    # The span is smallest at coarse 16, where the tank is heaviest
    fine = fine_unit(corner.fine_span, CP_MID + coarse_units[COARSE_MID:].sum())

    fixed = C_CHIP_MID - band_units[:BAND_MID].sum() - coarse_units[:COARSE_MID].sum() - FINE_MID * fine
    fs = corner.carrier_mid / parallel_resonance(1.0, CP_MID)
    return Tank(fs, fixed, band_units, coarse_units, fine)


# UNIT MISMATCH

# Mean fine step at band 2 and coarse 8 of each table in counts (ppm at the target), and its
# seed. Over the bands and coarse codes that the trims of -1000 to +1000 ppm visit, the steps of
# the three tables cover 1.0 to 2.8 counts and a little beyond.
MISMATCH_TABLES = (
    ("mismatch_low", 1.0, 11),
    ("mismatch_mid", 1.9, 12),
    ("mismatch_high", 2.8, 13),
)
MISMATCH_SIGMA = 0.05  # of each fine unit, about the spread of the schematic unit's samples


def scaled_tank(tank, scale, factors):
    """Every bank unit scaled alike, each fine unit by its own factor, mid-code carrier unchanged."""
    band_units = scale * tank.band_units
    coarse_units = scale * tank.coarse_units
    fine_units = scale * tank.fine_unit * factors
    fixed = (C_CHIP_MID - band_units[:BAND_MID].sum() - coarse_units[:COARSE_MID].sum()
             - fine_units[:FINE_MID].sum())
    return Tank(tank.fs, fixed, band_units, coarse_units, scale * tank.fine_unit, fine_units)


def fine_steps(table):
    return -np.diff(table, axis=2) / TARGET_HZ * 1e6


def mismatch_tank(step, seed):
    """The typical tank with its bank units scaled until the mean fine step at mid code is step."""
    factors = 1 + MISMATCH_SIGMA * np.random.default_rng(seed).standard_normal(FINE_CODES - 1)
    base = fit_tank(CORNERS[0])
    low, high = 0.1, 3.0
    for _ in range(60):
        scale = (low + high) / 2
        got = fine_steps(corner_table(scaled_tank(base, scale, factors)))[BAND_MID, COARSE_MID].mean()
        low, high = (scale, high) if got < step else (low, scale)
    return scaled_tank(base, (low + high) / 2, factors)


# TABLES

def code_grid():
    return np.meshgrid(np.arange(BANDS), np.arange(COARSE_CODES), np.arange(FINE_CODES), indexing="ij")


def corner_table(tank):
    band, coarse, fine = code_grid()
    return tank.carrier(band, coarse, fine)


def synthetic_table():
    """Equal bands, 128 ppm coarse steps and 2 ppm fine steps about 2 GHz, for the forced end codes."""
    _, coarse, fine = code_grid()
    return TARGET_HZ * (1 - 128e-6 * (coarse - COARSE_MID) - 2e-6 * (fine - FINE_MID))


def write_table(path, title, table):
    lines = [f"# Generated by tests/cases/gen_trim_tables.py: {title}",
             "# band coarse fine hz"]
    for (band, coarse, fine), hz in np.ndenumerate(table):
        lines.append(f"{band} {coarse} {fine} {hz:.3f}")
    path.write_text("\n".join(lines) + "\n")


# COMPARISON WITH THE MEASURED FIGURES

def steps(frequencies, reference):
    return -np.diff(frequencies) / reference * 1e6


def figures(table):
    mid = table[BAND_MID, COARSE_MID, FINE_MID]
    coarse_row = table[BAND_MID, :, FINE_MID]
    fine_steps = np.concatenate([steps(table[BAND_MID, code], table[BAND_MID, code, FINE_MID])
                                 for code in range(COARSE_CODES)])
    fine_spans = -ppm(table[BAND_MID, :, -1], table[BAND_MID, :, 0])
    return {
        "band_step": steps(table[:, COARSE_MID, FINE_MID], mid),
        "coarse_step": steps(coarse_row, mid),
        "coarse_up": ppm(coarse_row[0], mid),
        "coarse_down": -ppm(coarse_row[-1], mid),
        "fine_step": fine_steps,
        "fine_span": fine_spans.min(),
    }


def report(corner, tank, table):
    got = figures(table)
    print(f"{corner.name}: fs {tank.fs / 1e6:.3f} MHz, fixed {tank.fixed * 1e15:.1f} fF, "
          f"band units {tank.band_units[0] * 1e15:.1f} to {tank.band_units[-1] * 1e15:.1f} fF, "
          f"coarse units {tank.coarse_units[0] * 1e15:.2f} to {tank.coarse_units[-1] * 1e15:.2f} fF, "
          f"fine unit {tank.fine_unit * 1e18:.1f} aF")
    print(f"  {'figure':12} {'table':>16} {'measured':>16}")
    for name in ("band_step", "coarse_step", "fine_step"):
        low, high = getattr(corner, name)
        print(f"  {name:12} {got[name].min():7.2f} to {got[name].max():7.2f} {low:7.2f} to {high:7.2f}")
    for name in ("coarse_up", "coarse_down", "fine_span"):
        print(f"  {name:12} {got[name]:16.1f} {getattr(corner, name):16.1f}")
    lowest, highest = table.min(), table.max()
    print(f"  errors reaching 2 GHz somewhere in the table: {ppm(TARGET_HZ, highest):+.0f} to "
          f"{ppm(TARGET_HZ, lowest):+.0f} ppm")


def main(folder=HERE):
    for corner in CORNERS:
        tank = fit_tank(corner)
        table = corner_table(tank)
        report(corner, tank, table)
        write_table(folder / f"trim_table_{corner.name}.txt",
                    f"carrier of the {corner.name} corner at zero resonator error", table)
    write_table(folder / "trim_table_synthetic.txt",
                "synthetic, equal bands, 128 ppm coarse steps, 2 ppm fine steps", synthetic_table())
    for name, step, seed in MISMATCH_TABLES:
        tank = mismatch_tank(step, seed)
        table = corner_table(tank)
        steps_ppm = fine_steps(table)
        print(f"{name}: fixed {tank.fixed * 1e15:.1f} fF, fine steps {steps_ppm[1:4].min():.2f} to "
              f"{steps_ppm[1:4].max():.2f} ppm at bands 1 to 3, errors reaching 2 GHz "
              f"{ppm(TARGET_HZ, table.max()):+.0f} to {ppm(TARGET_HZ, table.min()):+.0f} ppm")
        write_table(folder / f"trim_table_{name}.txt",
                    f"typical tank, bank units scaled to a mean fine step of {step} ppm at mid code, "
                    f"fine units with {MISMATCH_SIGMA:.0%} random mismatch (seed {seed})", table)

if __name__ == "__main__":
    sys.exit(main())
