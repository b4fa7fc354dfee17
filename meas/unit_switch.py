"""Off and on capacitance of one fine unit from res_p, its extraction against its schematic.

Run as `python3 -m meas.unit_switch --tank VOLTS --vbank VOLTS` from a command bench of
signoff/fine_bank.toml whose cell is fine_unit. Both units are driven on res_p through 50 ohm at
2 GHz with res_n held through 50 ohm at the same level, once with the code low and once high.
"""

import sys

import numpy as np

from .spicedata import DataError, read_ac
from .tank_metal import FREQUENCY, HOLD, SOURCE, command_main, run_beside_schematic

UNITS = ("extracted", "schematic")
STATES = ("off", "on")


def unit_lines(unit, subcircuit, vdd, tank, vbank):
    return [
        f"* {unit.upper()}",
        f"v{unit}_vdd {unit}_vdd_pad 0 dc {vdd}",
        f"r{unit}_vdd {unit}_vdd_pad {unit}_vdd 0.5",
        f"v{unit}_vbank {unit}_vbank_pad 0 dc {vbank}",
        f"r{unit}_vbank {unit}_vbank_pad {unit}_vbank {HOLD}",
        f"v{unit}_code {unit}_code_pad 0 dc 0",
        f"r{unit}_code {unit}_code_pad {unit}_code {HOLD}",
        f"v{unit}_p {unit}_p_drive 0 dc {tank} ac 1",
        f"r{unit}_p {unit}_p_drive {unit}_p {SOURCE}",
        f"v{unit}_n {unit}_n_drive 0 dc {tank} ac 0",
        f"r{unit}_n {unit}_n_drive {unit}_n {SOURCE}",
        f"x{unit} {unit}_vdd 0 {unit}_p {unit}_n {unit}_vbank {unit}_code {subcircuit}",
    ]


def deck(header, netlist, schematic_file, vdd, tank, vbank):
    saved = " ".join(f"v({unit}_p)" for unit in UNITS)
    lines = ["unit_switch: extracted and schematic fine unit alone, code low and high",
             f".include {header}", f".include {netlist}", f".include {schematic_file}"]
    lines += unit_lines("extracted", "fine_unit", vdd, tank, vbank)
    lines += unit_lines("schematic", "fine_unit_schematic", vdd, tank, vbank)
    lines += [".control", f"save {saved}", "op", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"wrdata unit_switch_off {saved}"]
    lines += [f"alter v{unit}_code dc = {vdd}" for unit in UNITS]
    lines += ["op", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"wrdata unit_switch_on {saved}",
              'echo "unit_switch_done = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def capacitance(voltage, frequency):
    """Capacitance to every other net of a port at voltage, with 1 V behind SOURCE, in F."""
    if abs(voltage) < 1e-12:
        raise DataError("a port voltage is zero")
    admittance = (1 - voltage) / (SOURCE * voltage)
    return np.imag(admittance) / (2 * np.pi * frequency)


def figures(run_off, run_on):
    frequency_off, off = read_ac(run_off, len(UNITS))
    frequency_on, on = read_ac(run_on, len(UNITS))
    if len(frequency_off) != 1 or not np.array_equal(frequency_off, frequency_on):
        raise DataError(f"{run_off}, {run_on}: expected one and the same frequency")
    values = {}
    for index, unit in enumerate(UNITS):
        c_off = capacitance(off[index][0], frequency_off[0]) * 1e15
        c_on = capacitance(on[index][0], frequency_on[0]) * 1e15
        values[f"unit_{unit}_off_ff"] = c_off
        values[f"unit_{unit}_on_ff"] = c_on
        values[f"unit_{unit}_switched_ff"] = c_on - c_off
    return values


def run(folder, header, netlist, vdd, tank, vbank):
    outputs = run_beside_schematic(folder, header, netlist, "unit_switch", deck,
                                   tuple(f"unit_switch_{state}" for state in STATES), vdd, tank, vbank)
    return figures(*outputs)


def main(argv=None):
    return command_main(argv, "meas.unit_switch", run)


if __name__ == "__main__":
    sys.exit(main())
