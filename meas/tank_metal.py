"""Tank wiring of the drawn fine bank: its extraction against its schematic, both alone at fine 0.

Run as `python3 -m meas.tank_metal --tank VOLTS --vbank VOLTS` from a command bench of
signoff/fine_bank.toml. Each bank is driven on res_p and on res_n in turn through 50 ohm at 2 GHz,
every other port held through a low resistance at its DC level, and the difference of the two
2x2 admittances gives the capacitance that the extraction adds from each tank node to every other
net and across the tank.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import alone

from .spicedata import DataError, read_ac

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 2e9
SOURCE = 50.0
HOLD = 5.0
CODES = 128
BANKS = ("extracted", "schematic")


class TankMetalError(Exception):
    pass


def schematic(text, suffix="_schematic"):
    """The schematic bank and unit under names of their own, beside the extracted fine_bank."""
    renamed = re.sub(r"\b(fine_bank|fine_unit)\b", r"\1" + suffix, text)
    if f"fine_bank{suffix}" not in renamed or f"fine_unit{suffix}" not in renamed:
        raise TankMetalError("the schematic holds no fine_bank or fine_unit")
    return renamed


def bank_lines(bank, subcircuit, vdd, tank, vbank):
    codes = " ".join([f"{bank}_code"] * CODES)
    return [
        f"* {bank.upper()}",
        f"v{bank}_vdd {bank}_vdd_pad 0 dc {vdd}",
        f"r{bank}_vdd {bank}_vdd_pad {bank}_vdd 0.5",
        f"v{bank}_vbank {bank}_vbank_pad 0 dc {vbank}",
        f"r{bank}_vbank {bank}_vbank_pad {bank}_vbank {HOLD}",
        f"v{bank}_code {bank}_code_pad 0 dc 0",
        f"r{bank}_code {bank}_code_pad {bank}_code {HOLD}",
        f"v{bank}_p {bank}_p_drive 0 dc {tank} ac 1",
        f"r{bank}_p {bank}_p_drive {bank}_p {SOURCE}",
        f"v{bank}_n {bank}_n_drive 0 dc {tank} ac 0",
        f"r{bank}_n {bank}_n_drive {bank}_n {SOURCE}",
        f"x{bank} {bank}_vdd 0 {bank}_p {bank}_n {bank}_vbank {codes} {subcircuit}",
    ]


def deck(header, netlist, schematic_file, vdd, tank, vbank):
    saved = " ".join(f"v({bank}_{side})" for bank in BANKS for side in "pn")
    lines = ["tank_metal: extracted and schematic fine bank alone at fine 0",
             f".include {header}", f".include {netlist}", f".include {schematic_file}"]
    lines += bank_lines("extracted", "fine_bank", vdd, tank, vbank)
    lines += bank_lines("schematic", "fine_bank_schematic", vdd, tank, vbank)
    lines += [".control", f"save {saved}", "op", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"wrdata tank_metal_p {saved}"]
    for bank in BANKS:
        lines += [f"alter @v{bank}_p[acmag] = 0", f"alter @v{bank}_n[acmag] = 1"]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"wrdata tank_metal_n {saved}",
              'echo "tank_metal_done = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def admittances(drive_p, drive_n):
    """2x2 admittance of each bank at the first frequency of the two runs' files.

    Each file holds v(bank_p), v(bank_n) for the extracted then the schematic bank; the run named
    p had 1 V AC behind res_p's source resistance, the run named n behind res_n's.
    """
    frequency_p, run_p = read_ac(drive_p, 2 * len(BANKS))
    frequency_n, run_n = read_ac(drive_n, 2 * len(BANKS))
    if len(frequency_p) != 1 or not np.array_equal(frequency_p, frequency_n):
        raise DataError(f"{drive_p}, {drive_n}: expected one and the same frequency")
    result = {}
    for index, bank in enumerate(BANKS):
        voltage = np.array([[run_p[2 * index][0], run_n[2 * index][0]],
                            [run_p[2 * index + 1][0], run_n[2 * index + 1][0]]])
        current = (np.eye(2) - voltage) / SOURCE
        if abs(np.linalg.det(voltage)) < 1e-12:
            raise DataError(f"{drive_p}, {drive_n}: port voltages of the {bank} bank are singular")
        result[bank] = current @ np.linalg.inv(voltage)
    return frequency_p[0], result


def capacitances(y, frequency):
    """Each tank node to all other nets, and across, in F, from a 2x2 admittance."""
    c = np.imag(y) / (2 * np.pi * frequency)
    return {"p": c[0, 0] + c[0, 1], "n": c[1, 1] + c[1, 0], "pn": -(c[0, 1] + c[1, 0]) / 2}


def figures(drive_p, drive_n):
    frequency, y = admittances(drive_p, drive_n)
    extracted = capacitances(y["extracted"], frequency)
    drawn = capacitances(y["schematic"], frequency)
    extra = {key: (extracted[key] - drawn[key]) * 1e15 for key in extracted}
    return {
        "tank_metal_p_ff": extra["p"],
        "tank_metal_n_ff": extra["n"],
        "tank_metal_ff": max(extra["p"], extra["n"]),
        "tank_metal_imbalance_ff": abs(extra["p"] - extra["n"]),
        "tank_metal_across_ff": extra["pn"],
        "tank_schematic_p_ff": drawn["p"] * 1e15,
        "tank_schematic_n_ff": drawn["n"] * 1e15,
    }


def run_beside_schematic(folder, header, netlist, name, make_deck, outputs, vdd, tank, vbank):
    """Run the extracted cell beside the renamed schematic bank in the folder NAME of the run."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise TankMetalError(f"{path} is missing")
    work = Path(folder) / name
    work.mkdir(exist_ok=True)
    for output in outputs:
        (work / output).unlink(missing_ok=True)
    cells = "\n".join((ROOT / "cells" / cell).read_text() for cell in ("fine_unit.spice", "fine_bank.spice"))
    (work / "schematic.spice").write_text(schematic(cells))
    alone.ngspice(work, make_deck(header, netlist, work / "schematic.spice", vdd, tank, vbank), f"{name}_done",
                  TankMetalError)
    return [work / output for output in outputs]


def run(folder, header, netlist, vdd, tank, vbank):
    outputs = run_beside_schematic(folder, header, netlist, "tank_metal", deck, ("tank_metal_p", "tank_metal_n"),
                                   vdd, tank, vbank)
    return figures(*outputs)


def command_main(argv, program, run_bench):
    """A command bench of signoff: --tank and --vbank, then signoff's environment."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {program}")
    parser.add_argument("--tank", type=float, required=True, help="tank common mode, V")
    parser.add_argument("--vbank", type=float, required=True, help="vbank, V")
    arguments = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: signoff's environment is incomplete: {error}", file=sys.stderr)
        return 2
    try:
        values = run_bench(folder, header, netlist, vdd, arguments.tank, arguments.vbank)
    except (TankMetalError, DataError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return command_main(argv, "meas.tank_metal", run)


if __name__ == "__main__":
    sys.exit(main())
