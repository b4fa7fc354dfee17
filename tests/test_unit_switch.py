import numpy as np
import pytest

from meas import unit_switch
from meas.spicedata import DataError

FREQUENCY = 2e9
OMEGA = 2 * np.pi * FREQUENCY


def port_voltage(capacitance):
    """res_p with 1 V behind 50 ohm, loaded by a capacitance to ground."""
    admittance = 1j * OMEGA * capacitance
    return 1 / (1 + unit_switch.SOURCE * admittance)


def write_run(path, extracted, schematic):
    columns = []
    for capacitance in (extracted, schematic):
        value = port_voltage(capacitance)
        columns += [FREQUENCY, value.real, value.imag]
    np.savetxt(path, np.array([columns]))
    return path


def test_off_on_and_switched(tmp_path):
    off = write_run(tmp_path / "off", 4.4e-15, 1.8e-15)
    on = write_run(tmp_path / "on", 4.8e-15, 2.3e-15)
    values = unit_switch.figures(off, on)
    assert values["unit_extracted_off_ff"] == pytest.approx(4.4, abs=1e-3)
    assert values["unit_extracted_on_ff"] == pytest.approx(4.8, abs=1e-3)
    assert values["unit_extracted_switched_ff"] == pytest.approx(0.4, abs=1e-3)
    assert values["unit_schematic_switched_ff"] == pytest.approx(0.5, abs=1e-3)


def test_swapped_runs_read_negative(tmp_path):
    off = write_run(tmp_path / "off", 4.8e-15, 2.3e-15)
    on = write_run(tmp_path / "on", 4.4e-15, 1.8e-15)
    assert unit_switch.figures(off, on)["unit_extracted_switched_ff"] == pytest.approx(-0.4, abs=1e-3)


def test_missing_run_fails(tmp_path):
    off = write_run(tmp_path / "off", 4.4e-15, 1.8e-15)
    with pytest.raises(DataError):
        unit_switch.figures(off, tmp_path / "absent")


@pytest.mark.parametrize("line", ["2e9 0.9 nan 2e9 0.9 -0.1", "1e9 0.9 -0.1 1e9 0.9 -0.1"], ids=["garbled", "other_frequency"])
def test_bad_on_run_fails(tmp_path, line):
    off = write_run(tmp_path / "off", 4.4e-15, 1.8e-15)
    on = tmp_path / "on"
    on.write_text(line + "\n")
    with pytest.raises(DataError):
        unit_switch.figures(off, on)


def test_deck_switches_both_codes():
    text = unit_switch.deck("h.spice", "n.spice", "s.spice", 1.8, 0.7, 0.78)
    assert "xextracted extracted_vdd 0 extracted_p extracted_n extracted_vbank extracted_code fine_unit" in text
    assert "fine_unit_schematic" in text
    assert text.count("alter v") == 2 and "dc = 1.8" in text
