import numpy as np
import pytest

from meas import tank_metal
from meas.spicedata import DataError

FREQUENCY = 2e9
OMEGA = 2 * np.pi * FREQUENCY


def nodal(to_ground_p, to_ground_n, across):
    """2x2 admittance of capacitors from each node to ground and across."""
    c = np.array([[to_ground_p + across, -across], [-across, to_ground_n + across]])
    return 1j * OMEGA * c


def port_voltages(y):
    """Port voltages of the two runs: 1 V behind 50 ohm on p, then on n."""
    g = np.eye(2) / tank_metal.SOURCE
    return np.linalg.solve(y + g, g)


def write_runs(folder, extracted, schematic):
    volts = {bank: port_voltages(y) for bank, y in (("extracted", extracted), ("schematic", schematic))}
    paths = []
    for run, name in enumerate(("run_p", "run_n")):
        columns = []
        for bank in tank_metal.BANKS:
            for node in range(2):
                value = volts[bank][node, run]
                columns += [FREQUENCY, value.real, value.imag]
        path = folder / name
        np.savetxt(path, np.array([columns]))
        paths.append(path)
    return paths


def test_extra_capacitance_per_node(tmp_path):
    drive_p, drive_n = write_runs(tmp_path, nodal(500e-15, 480e-15, 30e-15), nodal(240e-15, 240e-15, 20e-15))
    values = tank_metal.figures(drive_p, drive_n)
    assert values["tank_metal_p_ff"] == pytest.approx(260, abs=0.01)
    assert values["tank_metal_n_ff"] == pytest.approx(240, abs=0.01)
    assert values["tank_metal_across_ff"] == pytest.approx(10, abs=0.01)
    assert values["tank_metal_imbalance_ff"] == pytest.approx(20, abs=0.01)
    assert values["tank_schematic_p_ff"] == pytest.approx(240, abs=0.01)


@pytest.mark.parametrize("p, n", [(300e-15, 250e-15), (250e-15, 300e-15)])
def test_worse_node_either_way(tmp_path, p, n):
    drive_p, drive_n = write_runs(tmp_path, nodal(p, n, 0), nodal(100e-15, 100e-15, 0))
    assert tank_metal.figures(drive_p, drive_n)["tank_metal_ff"] == pytest.approx(200, abs=0.01)


def test_less_metal_reads_negative(tmp_path):
    drive_p, drive_n = write_runs(tmp_path, nodal(100e-15, 100e-15, 0), nodal(150e-15, 150e-15, 0))
    assert tank_metal.figures(drive_p, drive_n)["tank_metal_p_ff"] == pytest.approx(-50, abs=0.01)


def test_missing_run_fails(tmp_path):
    drive_p, _ = write_runs(tmp_path, nodal(1e-13, 1e-13, 0), nodal(1e-13, 1e-13, 0))
    with pytest.raises(DataError):
        tank_metal.figures(drive_p, tmp_path / "absent")


def test_garbled_run_fails(tmp_path):
    drive_p, drive_n = write_runs(tmp_path, nodal(1e-13, 1e-13, 0), nodal(1e-13, 1e-13, 0))
    drive_n.write_text("2e9 0.5 nan\n")
    with pytest.raises(DataError):
        tank_metal.figures(drive_p, drive_n)


def test_short_row_fails(tmp_path):
    drive_p, drive_n = write_runs(tmp_path, nodal(1e-13, 1e-13, 0), nodal(1e-13, 1e-13, 0))
    drive_n.write_text("2e9 0.5 0.1 2e9 0.4 0.1\n")
    with pytest.raises(DataError):
        tank_metal.figures(drive_p, drive_n)


def test_schematic_renamed():
    text = ".subckt fine_bank a b\nxunit0 a b fine_unit\n.ends fine_bank\n.subckt fine_unit a b\n.ends fine_unit\n"
    renamed = tank_metal.schematic(text)
    assert ".subckt fine_bank_schematic a b" in renamed and "a b fine_unit_schematic" in renamed
    with pytest.raises(tank_metal.TankMetalError):
        tank_metal.schematic(".subckt other a\n.ends\n")


def test_run_without_netlist_fails(tmp_path):
    with pytest.raises(tank_metal.TankMetalError):
        tank_metal.run(tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice", 1.8, 0.7, 0.78)
