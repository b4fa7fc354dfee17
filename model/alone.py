"""The banks alone, run as a circuit of their own at the corner and operating point of a deck's run.

Each analysis of the macro repeats a set-up that grows as its transistors times its nodes, and
the fine bank beside the macro made every AC about eight times slower, so the banks get their own
ngspice run. It takes the models, corner, seed and cells of the deck's own run (run.sp up to its
cells include), so a mismatch sample or a planted fault reaches the banks as it reaches the macro.

Under mismatch the banks alone draw from the run's own seed, but ngspice deals its random values
to the devices in netlist order, so they draw other values than the same devices in the macro.
A bank alone is then another sample of the same statistics, not a copy of the macro's bank.
"""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .resonator import ModelError

ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Circuit:
    name: str  # its folder in the run folder, and its end marker
    title: str
    operating_point: str  # the file into which the deck printed the macro's op
    benches: tuple  # files under benches/, included in this order


BANKS = Circuit("banks_alone", "banks alone: coarse and fine banks at the macro's operating point", "model_op",
                ("banks_alone.spice", "banks_alone_run.spice"))
FINE_BANK = Circuit("fine_alone", "fine bank alone: every fine code at the macro's operating point", "fine_op",
                    ("fine_alone.spice", "fine_alone_run.spice"))

OPERATING_POINT = {"v(xdut.vbank)": "alone_bank", "v(vdd)": "alone_supply",
                   "v(res_p)": "alone_tank_p", "v(res_n)": "alone_tank_n"}
# The lines of signoff's own ngspice start-up that the kit's models and one thread need
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def operating_point(path):
    """Parameters of the banks alone from the macro's op printed into a file by the deck."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error}") from error
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower() in OPERATING_POINT:
            values[OPERATING_POINT[match.group(1).lower()]] = float(match.group(2))
    missing = sorted(set(OPERATING_POINT.values()) - set(values))
    if missing:
        raise ModelError(f"{path}: no value for {', '.join(missing)}")
    if not 0 < values["alone_bank"] < values["alone_supply"] or not 0 < values["alone_tank_p"] < values["alone_supply"]:
        raise ModelError(f"{path}: operating point out of range: {values}")
    return values


def header(run_deck):
    """The models, corner, options and cells of a deck's run: its lines up to the cells include."""
    try:
        lines = Path(run_deck).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{run_deck}: {error}") from error
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(ends) != 1:
        raise ModelError(f"{run_deck}: expected one '.include cells.spice' line, found {len(ends)}")
    cells = Path(run_deck).parent / "cells.spice"
    if not cells.is_file():
        raise ModelError(f"{cells} is missing")
    return lines[1:ends[0]] + [f".include {cells}"]


def deck(run_deck, values, circuit=BANKS):
    parameters = " ".join(f"{name}={value:.9g}" for name, value in sorted(values.items()))
    return "\n".join([circuit.title]
                     + header(run_deck)
                     + [f".param {parameters}"]
                     + [f".include {ROOT / 'benches' / name}" for name in circuit.benches]
                     + [".end", ""])


def ngspice(work, deck_text, marker, error=ModelError):
    """Run deck_text as alone.sp in work under signoff's start-up lines; raise error unless it ends."""
    work = Path(work)
    (work / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (work / "alone.sp").write_text(deck_text)
    with open(work / "alone.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "alone.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    text = (work / "alone.log").read_text()
    if result.returncode != 0 or f"{marker} = 1" not in text or re.search(r"^Error", text, re.M):
        raise error(f"{marker.removesuffix('_done')} did not run, see {work / 'alone.log'}")


def run(folder, circuit=BANKS):
    """Run a circuit alone for the deck's run in folder; returns the folder of its files."""
    folder = Path(folder)
    work = folder / circuit.name
    work.mkdir(exist_ok=True)
    values = operating_point(folder / circuit.operating_point)
    ngspice(work, deck(folder / "run.sp", values, circuit), f"{circuit.name}_done")
    return work
