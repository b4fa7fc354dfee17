"""Tests of layout/drc_classify.py, run in KLayout's batch mode on a GDS and a marker log made here."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3"

# A top cell with the kit cell placed twice: at (10, 10) upright, and at (30, 10) mirrored about
# the y axis, whose finger square then runs from x = 28.23 to 30.
MAKE_GDS = f"""
import pya
layout = pya.Layout()
layout.dbu = 0.001
kit = layout.create_cell("{KIT}")
kit.shapes(layout.layer(68, 20)).insert(pya.Box(0, 0, 1770, 1770))
top = layout.create_cell("bank")
top.insert(pya.CellInstArray(kit.cell_index(), pya.Trans(pya.Trans.R0, 10000, 10000)))
top.insert(pya.CellInstArray(kit.cell_index(), pya.Trans(pya.Trans.M90, 30000, 10000)))
layout.write(out)
"""


def klayout(tmp_path, script, **defines):
    args = ["klayout", "-b"]
    for name, value in defines.items():
        args += ["-rd", f"{name}={value}"]
    return subprocess.run(args + ["-r", str(script)], capture_output=True, text=True, cwd=tmp_path)


@pytest.fixture
def gds(tmp_path):
    assert shutil.which("klayout"), "KLayout is needed for this test"
    maker = tmp_path / "make_gds.py"
    maker.write_text(MAKE_GDS)
    result = klayout(tmp_path, maker, out=tmp_path / "bank.gds")
    assert result.returncode == 0, result.stderr
    return tmp_path / "bank.gds"


def classify(tmp_path, gds, marks, cell="bank"):
    log = tmp_path / "marks.log"
    log.write_text(marks)
    return klayout(tmp_path, ROOT / "layout" / "drc_classify.py", gds=gds, cell=cell, marks=log, cap=KIT)


def figures(out):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


VIA = "Via1 spacing < 0.06um (via.2 - 2 * via.4a)"


def test_markers_inside_the_kit_squares_are_the_kits_and_the_rest_are_counted(tmp_path, gds):
    marks = "\n".join([
        f"MARK 10.500 10.500 10.600 10.600 {VIA}",        # upright cell: the kit's
        f"MARK 28.300 11.000 28.400 11.100 {VIA}",        # mirrored cell: the kit's
        f"MARK 26.000 11.000 26.100 11.100 {VIA}",        # beside the mirrored cell, outside it
        f"MARK 11.700 11.700 11.900 11.900 {VIA}",        # crosses the upright square's edge
        "MARK 10.500 10.500 10.600 10.600 Metal3 minimum area < 0.24um^2 (met3.6)",
        "DRC_DONE",
    ])
    result = classify(tmp_path, gds, marks)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got == {"kit_capacitor_cells": 2, "kit_cell_markers": 2, "magic_drc_own_errors": 3}


def test_no_markers_gives_zero(tmp_path, gds):
    result = classify(tmp_path, gds, "DRC_DONE\n")
    assert figures(result.stdout)["magic_drc_own_errors"] == 0


def test_a_garbled_marker_line_fails(tmp_path, gds):
    result = classify(tmp_path, gds, f"MARK 10.5 ten 10.6 10.6 {VIA}\nDRC_DONE\n")
    assert result.returncode != 0 and "unreadable marker" in (result.stdout + result.stderr)


def test_an_unfinished_run_or_a_missing_cell_fails(tmp_path, gds):
    result = classify(tmp_path, gds, f"MARK 10.5 10.5 10.6 10.6 {VIA}\n")
    assert result.returncode != 0 and "did not finish" in (result.stdout + result.stderr)
    result = classify(tmp_path, gds, "DRC_DONE\n", cell="nokit_bank")
    assert result.returncode != 0 and "not in" in (result.stdout + result.stderr)
