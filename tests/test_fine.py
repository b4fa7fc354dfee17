import numpy as np
import pytest

from bvd import chip, parallel_frequency, resonator
from meas import carrier, fine, post
from meas.spicedata import DataError
from printed import figures

CHIP = 0.75e-12
SHUNT = 40e-15  # each tank node to ground, 20 fF differential
UNIT = 0.4e-15  # single-ended change of one unit, 0.2 fF differential


def write_named(path, frequency, vectors):
    header = ["frequency"]
    columns = [frequency]
    for name, values in vectors.items():
        header += [name, name]
        columns += [np.real(values), np.imag(values)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(header), comments="")


def macro(frequency, chip_capacitance=CHIP):
    """Nodal admittance of a tank with its chip side across the terminals and a shunt on each."""
    omega = 2 * np.pi * frequency
    across = resonator(frequency) + chip(frequency, chip_capacitance)
    shunt = 1j * omega * SHUNT
    y = np.empty((len(frequency), 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = across + shunt
    y[:, 0, 1] = y[:, 1, 0] = -across
    return y


def probes(frequency, y):
    z = np.linalg.inv(y)
    diff = z @ np.array([1.0, -1.0])
    side = z @ np.array([1.0, 0.0])
    return diff, side


def root(capacitance):
    """Carrier of the tank with this chip capacitance, on a dense sweep of its own."""
    centre = parallel_frequency(capacitance)
    frequency = np.linspace(centre - 2e6, centre + 2e6, 4001)
    return carrier.carrier(frequency, resonator(frequency) + chip(frequency, capacitance), frequency[0], frequency[-1])


def expected(codes, unit=UNIT):
    # Two equal shunts C from each node to ground add C/2 across the terminals.
    return np.array([root(CHIP + (SHUNT + n * unit) / 2) for n in codes])


def bank_folder(folder, unit_capacitance, codes=129, across=0.0):
    """Files of the bank alone: each unit on adds its capacitance from each node to ground, and
    across adds a fixed capacitance from res_p to res_n at every code."""
    frequency = np.linspace(1.96e9, 2.04e9, 9)
    omega = 2 * np.pi * frequency
    for code in range(codes):
        shunt = 1j * omega * (1e-12 + sum(unit_capacitance(unit) for unit in range(code)))
        bridge = 1j * omega * across
        write_named(folder / f"fine_alone_{code}", frequency,
                    {"y_1_1": shunt + bridge, "y_1_2": -bridge, "y_2_1": -bridge, "y_2_2": shunt + bridge})
    return folder


@pytest.fixture
def bank_run(tmp_path, monkeypatch):
    """Stands in for the ngspice run of the bank alone, which returns the folder of its files."""
    bank = tmp_path / "fine_alone"
    bank.mkdir()
    runs = []

    def run(folder, circuit):
        runs.append(circuit)
        return bank

    monkeypatch.setattr(post.alone, "run", run)
    return bank, runs


def test_carriers_of_equal_units_match_the_bvd_root():
    centre = expected([0])[0]
    frequency = np.linspace(centre - 0.9e6, centre + 0.1e6, 101)
    diff, side = probes(frequency, macro(frequency))
    z0 = fine.macro_impedance(diff, side)
    step = np.zeros((128, len(frequency), 2, 2), dtype=complex)
    step[:, :, 0, 0] = step[:, :, 1, 1] = 1j * 2 * np.pi * frequency * UNIT
    got = fine.carriers(frequency, z0, step)
    want = expected(range(129))
    assert np.max(np.abs(np.array(got) / want - 1)) < 1e-9
    # Each unit adds 0.2 fF across the tank and lowers the carrier by about 1.9 ppm.
    assert carrier_steps(got)[0] == pytest.approx(carrier_steps(want)[0], rel=1e-4)
    assert 1.5 < carrier_steps(got)[0] < 2.5


def carrier_steps(frequencies):
    frequencies = np.asarray(frequencies)
    return (frequencies[:-1] - frequencies[1:]) / frequencies[64] * 1e6


def test_an_unbalanced_unit_counts_both_of_its_halves():
    centre = expected([0])[0]
    frequency = np.linspace(centre - 0.9e6, centre + 0.1e6, 101)
    diff, side = probes(frequency, macro(frequency))
    step = np.zeros((1, len(frequency), 2, 2), dtype=complex)
    step[0, :, 0, 0] = 1j * 2 * np.pi * frequency * 2 * UNIT
    got = fine.carriers(frequency, fine.macro_impedance(diff, side), step)
    y = macro(frequency)
    y[:, 0, 0] += step[0, :, 0, 0]
    direct = 1 / np.einsum("i,fij,j->f", fine.DIFF, np.linalg.inv(y), fine.DIFF)
    assert got[1] == pytest.approx(carrier.carrier(frequency, direct, frequency[0], frequency[-1]), rel=1e-12)


def test_resample_is_exact_on_a_cubic_and_refuses_to_extrapolate():
    frequency = np.linspace(1.9e9, 2.1e9, 201)
    x = (frequency - 2e9) / 1e8
    values = (1 + 2j) * x ** 3 - x + 0.5j
    at = np.linspace(1.95e9, 2.05e9, 37)
    xa = (at - 2e9) / 1e8
    assert fine.resample(frequency, values, at) == pytest.approx((1 + 2j) * xa ** 3 - xa + 0.5j, abs=1e-12)
    with pytest.raises(DataError):
        fine.resample(frequency, values, np.array([2.2e9]))


def test_bank_admittances_keep_the_port_order(tmp_path):
    frequency = np.linspace(1.96e9, 2.04e9, 9)
    for code in range(3):
        write_named(tmp_path / f"fine_alone_{code}", frequency,
                    {"y_1_1": 1 + code + 0 * frequency, "y_1_2": 2j + 0 * frequency,
                     "y_2_1": 3 + 0 * frequency, "y_2_2": 4j + 0 * frequency})
    grid, y = fine.bank_admittances(tmp_path, 3)
    assert np.array_equal(grid, frequency)
    assert y.shape == (3, 9, 2, 2)
    assert y[2, 4] == pytest.approx(np.array([[3, 2j], [3, 4j]]))


def test_code_steps_are_the_change_from_each_code_to_the_next():
    frequency = np.linspace(1.96e9, 2.04e9, 9)
    omega = 2 * np.pi * frequency
    capacitance = np.array([1e-12, 1.5e-12, 1.6e-12])
    y = np.zeros((3, 9, 2, 2), dtype=complex)
    y[:, :, 0, 0] = 1e-5 + 1j * omega[np.newaxis] * capacitance[:, np.newaxis]
    grid = np.linspace(1.999e9, 2.0e9, 11)
    steps = fine.code_steps(frequency, y, grid)
    assert steps.shape == (2, 11, 2, 2)
    assert steps[:, :, 0, 0] == pytest.approx(1j * 2 * np.pi * grid[np.newaxis] * np.diff(capacitance)[:, np.newaxis],
                                              rel=1e-9)
    assert np.all(steps[:, :, 1, 0] == 0)
    with pytest.raises(DataError):
        fine.code_steps(frequency, y, np.array([2.05e9]))


def mid_folder(folder):
    centre = expected([0])[0]
    frequency = np.linspace(centre - 0.9e6, centre + 0.1e6, 101)
    diff, side = probes(frequency, macro(frequency))
    write_named(folder / "fine_diff_8", frequency, {"res_p": diff[:, 0], "res_n": diff[:, 1]})
    write_named(folder / "fine_side_8", frequency, {"res_p": side[:, 0], "res_n": side[:, 1]})


def test_fine_mid_steps_follow_each_code_of_the_bank_alone(tmp_path, bank_run, capsys):
    # Unit 100 is twice the others, so step 100 is twice the rest, wherever it falls.
    bank, runs = bank_run
    mid_folder(tmp_path)
    bank_folder(bank, lambda unit: 2 * UNIT if unit == 100 else UNIT)
    assert post.main(["post", "fine_mid", str(tmp_path)]) == 0
    assert runs == [post.alone.FINE_BANK]
    got = figures(capsys)
    steps = got["fine_step_ppm"]
    assert len(steps) == 128
    assert steps[100] == pytest.approx(2 * steps[99], rel=0.01)
    assert steps[3] == pytest.approx(carrier_steps(expected(range(129)))[3], rel=1e-3)
    # Unit 100 counts twice, so code 128 holds 129 units.
    f0, f128 = expected([0, 129])
    assert got["fine_span_ppm"][0] == pytest.approx((f0 - f128) / f0 * 1e6, rel=1e-3)


def test_fine_mid_with_the_large_unit_first(tmp_path, bank_run, capsys):
    bank, _ = bank_run
    mid_folder(tmp_path)
    bank_folder(bank, lambda unit: 2 * UNIT if unit == 0 else UNIT)
    assert post.main(["post", "fine_mid", str(tmp_path)]) == 0
    steps = figures(capsys)["fine_step_ppm"]
    assert steps[0] == pytest.approx(2 * steps[1], rel=0.01)


def test_fixed_coupling_across_the_bank_moves_no_step(tmp_path, bank_run, capsys):
    bank, _ = bank_run
    mid_folder(tmp_path)
    bank_folder(bank, lambda unit: UNIT)
    assert post.main(["post", "fine_mid", str(tmp_path)]) == 0
    plain = figures(capsys)["fine_step_ppm"]
    bank_folder(bank, lambda unit: UNIT, across=50e-15)
    assert post.main(["post", "fine_mid", str(tmp_path)]) == 0
    assert figures(capsys)["fine_step_ppm"] == pytest.approx(plain, abs=1e-9)


def test_fine_mid_missing_or_garbled_files_fail(tmp_path, bank_run):
    bank, _ = bank_run
    mid_folder(tmp_path)
    bank_folder(bank, lambda unit: UNIT)
    (bank / "fine_alone_128").unlink()
    assert post.main(["post", "fine_mid", str(tmp_path)]) == 1
    bank_folder(bank, lambda unit: UNIT)
    text = (bank / "fine_alone_7").read_text().splitlines()
    (bank / "fine_alone_7").write_text("\n".join(text[:1] + ["1 2 x"] + text[2:]))
    assert post.main(["post", "fine_mid", str(tmp_path)]) == 1
    bank_folder(bank, lambda unit: UNIT)
    (tmp_path / "fine_side_8").unlink()
    assert post.main(["post", "fine_mid", str(tmp_path)]) == 1


def test_fine_mid_refuses_a_bank_file_off_the_grid_or_without_a_port(tmp_path, bank_run):
    bank, _ = bank_run
    mid_folder(tmp_path)
    bank_folder(bank, lambda unit: UNIT)
    frequency = np.linspace(1.96e9, 2.04e9, 10)
    write_named(bank / "fine_alone_5", frequency, {name: 0 * frequency for name in fine.BANK_VECTORS})
    assert post.main(["post", "fine_mid", str(tmp_path)]) == 1
    bank_folder(bank, lambda unit: UNIT)
    frequency = np.linspace(1.96e9, 2.04e9, 9)
    write_named(bank / "fine_alone_5", frequency, {name: 0 * frequency for name in fine.BANK_VECTORS[:3]})
    assert post.main(["post", "fine_mid", str(tmp_path)]) == 1


def test_fine_mid_without_the_macro_op_fails(tmp_path):
    # The real run of the bank alone: it needs the op that the deck prints into fine_op.
    mid_folder(tmp_path)
    assert post.main(["post", "fine_mid", str(tmp_path)]) == 1


def ac_folder(folder, coarse_capacitance=15e-15):
    tank = lambda v: {"res_p": v[:, 0], "res_n": v[:, 1]}
    for code in range(17):
        c = CHIP + code * coarse_capacitance
        centre = parallel_frequency(c + SHUNT / 2)
        frequency = np.linspace(centre - 0.9e6, centre + 0.1e6, 101)
        diff, side = probes(frequency, macro(frequency, c))
        write_named(folder / f"fine_diff_{code}", frequency, tank(diff))
        write_named(folder / f"fine_side_{code}", frequency, tank(side))
        if code in (0, 8, 16):
            y = macro(frequency, c)
            y[:, 0, 0] += 1j * 2 * np.pi * frequency * 128 * UNIT
            y[:, 1, 1] += 1j * 2 * np.pi * frequency * 128 * UNIT
            full, _ = probes(frequency, y)
            write_named(folder / f"fine_full_{code}", frequency, tank(full))


def test_fine_ac_steps_spans_and_the_check_against_the_whole_bank(tmp_path, bank_run, capsys):
    bank, runs = bank_run
    ac_folder(tmp_path)
    bank_folder(bank, lambda unit: UNIT)
    assert post.main(["post", "fine_ac", str(tmp_path)]) == 0
    assert runs == [post.alone.FINE_BANK]
    got = figures(capsys)
    assert len(got["fine_step_ppm"]) == 3 * 128
    assert len(got["fine_span_ppm"]) == 17
    assert max(abs(e) for e in got["fine_sum_error_ppm"]) < 1e-3
    f0, f128 = expected([0, 128])
    assert got["fine_span_ppm"][0] == pytest.approx((f0 - f128) / f0 * 1e6, rel=1e-4)
    # A heavier tank pulls less, so the span falls along the coarse code.
    assert got["fine_span_ppm"][16] < got["fine_span_ppm"][0]


@pytest.mark.parametrize("scale, sign", [(1.1, -1), (0.9, 1)])
def test_fine_ac_check_sees_a_bank_alone_that_differs_from_the_macro(tmp_path, bank_run, capsys, scale, sign):
    bank, _ = bank_run
    ac_folder(tmp_path)
    bank_folder(bank, lambda unit: scale * UNIT)
    assert post.main(["post", "fine_ac", str(tmp_path)]) == 0
    errors = figures(capsys)["fine_sum_error_ppm"]
    assert min(sign * e for e in errors) > 10


def test_fine_ac_missing_macro_run_fails(tmp_path, bank_run):
    bank, _ = bank_run
    ac_folder(tmp_path)
    bank_folder(bank, lambda unit: UNIT)
    (tmp_path / "fine_full_16").unlink()
    assert post.main(["post", "fine_ac", str(tmp_path)]) == 1
