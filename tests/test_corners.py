"""Tests of meas/corners.py on small values.csv files written here."""
import pytest

from meas import corners

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_known_ratio(tmp_path):
    path = write(tmp_path, ["coarse_step,slow_cold,150,ppm,schematic", "coarse_step,slow_cold,130,ppm,schematic",
                            "coarse_step,fast_hot,125,ppm,schematic", "coarse_step,fast_hot,115,ppm,schematic",
                            "coarse_step,typical,1000,ppm,schematic", "gm_ratio,fast_hot,2,,schematic"])
    mean_ratio, worst = corners.slow_fast_ratio(corners.read_values(path), "coarse_step")
    assert mean_ratio == pytest.approx(140 / 120)
    assert worst == pytest.approx(150 / 115)


def test_ratio_below_one_keeps_its_sense(tmp_path):
    path = write(tmp_path, ["coarse_step,slow_cold,100,ppm,schematic", "coarse_step,fast_hot,200,ppm,schematic"])
    mean_ratio, worst = corners.slow_fast_ratio(corners.read_values(path), "coarse_step")
    assert mean_ratio == pytest.approx(0.5) and worst == pytest.approx(0.5)


@pytest.mark.parametrize("lines,message", [
    (["coarse_step,slow_cold,140,ppm,schematic"], "no values"),
    (["coarse_step,slow_cold,x,ppm,schematic", "coarse_step,fast_hot,120,ppm,schematic"], "could not convert"),
    (["coarse_step,slow_cold,0,ppm,schematic", "coarse_step,fast_hot,120,ppm,schematic"], "not positive"),
])
def test_bad_values_fail(tmp_path, lines, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.slow_fast_ratio(corners.read_values(write(tmp_path, lines)), "coarse_step")


def test_missing_and_headless_files_fail(tmp_path):
    with pytest.raises(corners.CornerError):
        corners.read_values(tmp_path / "none.csv")
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(corners.CornerError, match="columns"):
        corners.read_values(path)
    assert corners.main(["corners", str(tmp_path / "none.csv")]) == 1
