import pytest

from model import alone
from model.resonator import ModelError

OP = """v(xdut.vbank) = 7.7649210051e-01
v(vdd) = 1.7988402881e+00
v(res_p) = 7.0308331545e-01
v(res_n) = 7.0308331545e-01
"""

RUN = """* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.include /kit/models.spice
.option seed=1 reltol=1e-4 klu noopiter
.temp 27
.param vdd=1.8
.include cells.spice
.subckt trimclock vdd vss
.ends trimclock
xdut vdd 0 trimclock
"""


def test_operating_point_is_read_by_name(tmp_path):
    (tmp_path / "model_op").write_text(OP)
    values = alone.operating_point(tmp_path / "model_op")
    assert values == pytest.approx({"alone_bank": 0.77649210051, "alone_supply": 1.7988402881,
                                    "alone_tank_p": 0.70308331545, "alone_tank_n": 0.70308331545})


@pytest.mark.parametrize("text", ["", OP.replace("v(vdd) = 1.7988402881e+00\n", ""),
                                  OP.replace("7.7649210051e-01", "nan"), OP.replace("7.7649210051e-01", "2.5")])
def test_missing_garbled_or_impossible_operating_point_fails(tmp_path, text):
    (tmp_path / "model_op").write_text(text)
    with pytest.raises(ModelError):
        alone.operating_point(tmp_path / "model_op")


def test_no_operating_point_file_fails(tmp_path):
    with pytest.raises(ModelError):
        alone.operating_point(tmp_path / "model_op")


def test_header_keeps_the_run_up_to_its_cells(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    (tmp_path / "cells.spice").write_text("* cells\n")
    lines = alone.header(tmp_path / "run.sp")
    assert lines[0] == ".param MC_MM_SWITCH=0"
    assert ".option seed=1 reltol=1e-4 klu noopiter" in lines
    assert lines[-1] == f".include {tmp_path / 'cells.spice'}"
    assert not any("trimclock" in line for line in lines)


def test_header_without_its_cells_fails(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    with pytest.raises(ModelError):
        alone.header(tmp_path / "run.sp")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "run.sp").write_text(RUN.replace(".include cells.spice\n", ""))
    with pytest.raises(ModelError):
        alone.header(tmp_path / "run.sp")


def test_deck_sets_the_operating_point_as_parameters(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "model_op").write_text(OP)
    text = alone.deck(tmp_path / "run.sp", alone.operating_point(tmp_path / "model_op"))
    assert ".param alone_bank=0.776492101 alone_supply=1.79884029 alone_tank_n=0.703083315 alone_tank_p=0.703083315" in text
    assert text.splitlines()[0].startswith("banks alone")
    assert text.rstrip().endswith(".end")


def test_fine_bank_deck_takes_its_own_title_and_files(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "fine_op").write_text(OP)
    text = alone.deck(tmp_path / "run.sp", alone.operating_point(tmp_path / "fine_op"), alone.FINE_BANK)
    lines = text.splitlines()
    assert lines[0].startswith("fine bank alone")
    assert lines[-2:] == [f".include {alone.ROOT / 'benches/fine_alone_run.spice'}", ".end"]
    includes = [line for line in lines if line.startswith(".include") and "benches" in line]
    assert includes == [f".include {alone.ROOT / 'benches/fine_alone.spice'}",
                        f".include {alone.ROOT / 'benches/fine_alone_run.spice'}"]
    assert ".option seed=1 reltol=1e-4 klu noopiter" in lines
    assert not any("banks_alone" in line for line in lines)


def test_run_needs_the_operating_point_of_its_own_circuit(tmp_path):
    # A model_op does not stand in for the fine benches' fine_op.
    (tmp_path / "run.sp").write_text(RUN)
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "model_op").write_text(OP)
    with pytest.raises(ModelError, match="fine_op"):
        alone.run(tmp_path, alone.FINE_BANK)


def test_run_that_does_not_finish_fails(tmp_path):
    # The models and cells of this header do not exist, so ngspice stops before the end marker.
    (tmp_path / "run.sp").write_text(RUN)
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "fine_op").write_text(OP)
    with pytest.raises(ModelError, match="fine_alone did not run"):
        alone.run(tmp_path, alone.FINE_BANK)
