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


def unit_currents(frequency, units, state_capacitance, drive):
    omega = 2 * np.pi * frequency
    currents = {}
    for unit in range(units):
        c = state_capacitance(unit)
        currents[f"vsense_p{unit}#branch"] = 1j * omega * c if drive == "p" else 0 * frequency
        currents[f"vsense_n{unit}#branch"] = 1j * omega * c if drive == "n" else 0 * frequency
    return currents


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


def mid_folder(folder, unit_capacitance):
    centre = expected([0])[0]
    frequency = np.linspace(centre - 0.9e6, centre + 0.1e6, 101)
    diff, side = probes(frequency, macro(frequency))
    tank = lambda v: {"res_p": v[:, 0], "res_n": v[:, 1]}
    off = lambda unit: 1e-15
    on = lambda unit: 1e-15 + unit_capacitance(unit)
    write_named(folder / "fine_diff_off_p", frequency, {**tank(diff), **unit_currents(frequency, 128, off, "p")})
    write_named(folder / "fine_side_off_n", frequency, {**tank(side), **unit_currents(frequency, 128, off, "n")})
    write_named(folder / "fine_side_on_n", frequency, {**tank(side), **unit_currents(frequency, 128, on, "n")})
    write_named(folder / "fine_side_on_p", frequency, {**tank(side), **unit_currents(frequency, 128, on, "p")})


def test_fine_mid_steps_follow_each_unit_in_code_order(tmp_path, capsys):
    # Unit 100 is twice the others, so step 100 is twice the rest, wherever it falls.
    mid_folder(tmp_path, lambda unit: 2 * UNIT if unit == 100 else UNIT)
    assert post.main(["post", "fine_mid", str(tmp_path)]) == 0
    steps = figures(capsys)["fine_step_ppm"]
    assert len(steps) == 128
    assert steps[100] == pytest.approx(2 * steps[99], rel=0.01)
    assert steps[3] == pytest.approx(carrier_steps(expected(range(129)))[3], rel=1e-3)


def test_fine_mid_with_the_large_unit_first(tmp_path, capsys):
    mid_folder(tmp_path, lambda unit: 2 * UNIT if unit == 0 else UNIT)
    assert post.main(["post", "fine_mid", str(tmp_path)]) == 0
    steps = figures(capsys)["fine_step_ppm"]
    assert steps[0] == pytest.approx(2 * steps[1], rel=0.01)


def test_fine_mid_missing_or_garbled_files_fail(tmp_path):
    mid_folder(tmp_path, lambda unit: UNIT)
    (tmp_path / "fine_side_on_p").unlink()
    assert post.main(["post", "fine_mid", str(tmp_path)]) == 1
    mid_folder(tmp_path, lambda unit: UNIT)
    text = (tmp_path / "fine_side_on_n").read_text().splitlines()
    (tmp_path / "fine_side_on_n").write_text("\n".join(text[:1] + ["1 2 x"] + text[2:]))
    assert post.main(["post", "fine_mid", str(tmp_path)]) == 1
    mid_folder(tmp_path, lambda unit: UNIT)
    text = (tmp_path / "fine_diff_off_p").read_text().splitlines()
    (tmp_path / "fine_diff_off_p").write_text("\n".join(text[1:]))
    assert post.main(["post", "fine_mid", str(tmp_path)]) == 1


def test_fine_mid_refuses_a_unit_copy_that_is_not_there(tmp_path):
    mid_folder(tmp_path, lambda unit: UNIT)
    path = tmp_path / "fine_side_on_n"
    text = path.read_text().splitlines()
    header = text[0].split()
    keep = [i for i in range(len(header)) if header[i] != "vsense_n127#branch"]
    rows = [" ".join(line.split()[i] for i in keep) for line in text[1:]]
    path.write_text("\n".join([" ".join(header[i] for i in keep)] + rows))
    assert post.main(["post", "fine_mid", str(tmp_path)]) == 1


def ac_folder(folder, unit=UNIT, coarse_capacitance=15e-15):
    wide = np.linspace(1.9e9, 2.1e9, 201)
    tank = lambda v: {"res_p": v[:, 0], "res_n": v[:, 1]}
    states = (("p", 0), ("n", 0), ("p", unit), ("n", unit))
    for code, (drive, extra) in enumerate(states):
        diff, _ = probes(wide, macro(wide))
        write_named(folder / f"fine_wide_{code}", wide,
                    {**tank(diff), **unit_currents(wide, 1, lambda u: 1e-15 + extra, drive)})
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


def test_fine_ac_steps_spans_and_the_check_against_the_whole_bank(tmp_path, capsys):
    ac_folder(tmp_path)
    assert post.main(["post", "fine_ac", str(tmp_path)]) == 0
    got = figures(capsys)
    assert len(got["fine_step_ppm"]) == 3 * 128
    assert len(got["fine_span_ppm"]) == 17
    assert max(abs(e) for e in got["fine_sum_error_ppm"]) < 1e-3
    f0, f128 = expected([0, 128])
    assert got["fine_span_ppm"][0] == pytest.approx((f0 - f128) / f0 * 1e6, rel=1e-4)
    # A heavier tank pulls less, so the span falls along the coarse code.
    assert got["fine_span_ppm"][16] < got["fine_span_ppm"][0]


def test_fine_ac_check_sees_a_bank_that_differs_from_its_copy(tmp_path, capsys):
    ac_folder(tmp_path, unit=1.1 * UNIT)
    assert post.main(["post", "fine_ac", str(tmp_path)]) == 0
    errors = figures(capsys)["fine_sum_error_ppm"]
    assert min(errors) < -10


def test_fine_ac_missing_copy_run_fails(tmp_path):
    ac_folder(tmp_path)
    (tmp_path / "fine_wide_3").unlink()
    assert post.main(["post", "fine_ac", str(tmp_path)]) == 1
