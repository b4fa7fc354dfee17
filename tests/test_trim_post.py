import numpy as np
import pytest

from meas.spicedata import DataError
from model import trim

LINE = ("case typical/error{err} error_ppm={err} band=2 coarse=7 fine=88 count_error_ppm={res} step=1.98 "
        "busy=0 done=1 fail={fail} result={result}")


def bench_output(cases, label="typical"):
    lines = [LINE.format(**case) for case in cases]
    lines.append(f"case {label}/thermometer_outputs busy=0 done=1 fail=0 result=pass")
    failures = sum(case["result"] == "fail" for case in cases)
    lines.append(f"summary {label} cases={len(cases) + 1} failures={failures}")
    return "\n".join(lines) + "\n"


def test_cases_are_read_with_their_residuals_in_order():
    text = bench_output([{"err": "-100.0", "res": "+0.44", "fail": 0, "result": "pass"},
                         {"err": "+100.0", "res": "-1.71", "fail": 0, "result": "pass"}])
    cases = trim.parse_cases(text, "typical")
    assert [case["residual_ppm"] for case in cases] == [0.44, -1.71]
    assert [case["error_ppm"] for case in cases] == [-100.0, 100.0]
    assert cases[1]["codes"] == (2, 7, 88)


def test_a_fail_flag_and_a_failed_case_are_kept():
    text = bench_output([{"err": "+4000.0", "res": "+250.00", "fail": 1, "result": "fail"}])
    text = text.replace("result=fail\n", 'result=fail reason="fail asserted; residual 250.00 counts"\n')
    (case,) = trim.parse_cases(text, "typical")
    assert case["fail"] and not case["pass"]
    assert case["residual_ppm"] == 250.0


@pytest.mark.parametrize("text", [
    "",
    bench_output([{"err": "+0.0", "res": "+0.10", "fail": 0, "result": "pass"}]).replace("summary", "summery"),
    bench_output([{"err": "+0.0", "res": "x", "fail": 0, "result": "pass"}]),
    bench_output([{"err": "+0.0", "res": "+0.1", "fail": 0, "result": "pass"}]).replace("cases=2", "cases=3"),
    bench_output([]),
])
def test_garbled_or_empty_output_fails(text):
    with pytest.raises(trim.TrimError):
        trim.parse_cases(text, "typical")


def test_running_carrier_of_a_known_sine(tmp_path):
    time = np.linspace(0, 20e-9, 10001)
    tank = 0.49 * np.sin(2 * np.pi * 1.999e9 * time)
    np.savetxt(tmp_path / "trim_wave", np.column_stack([time, tank]))
    frequency, swing = trim.running_carrier(tmp_path / "trim_wave")
    assert frequency == pytest.approx(1.999e9, rel=2e-6)
    assert swing == pytest.approx(0.49, rel=0.01)


def test_missing_or_short_wave_fails(tmp_path):
    with pytest.raises(DataError):
        trim.running_carrier(tmp_path / "trim_wave")
    time = np.arange(0, 12e-9, 2e-12)
    np.savetxt(tmp_path / "trim_wave", np.column_stack([time, np.sin(2 * np.pi * 2e9 * time)]))
    with pytest.raises(DataError):
        trim.running_carrier(tmp_path / "trim_wave")


def test_table_round_trip_and_reach(tmp_path):
    table = np.full((5, 17, 129), 2.0e9)
    table[0, 0, 0] = 2.004e9
    table[4, 16, 128] = 1.996e9
    trim.write_table(tmp_path / "t.txt", table, "test")
    rows = np.loadtxt(tmp_path / "t.txt")
    assert rows.shape == (5 * 17 * 129, 4)
    assert rows[0].tolist() == [0, 0, 0, 2.004e9]
    low, high = trim.reach_ppm(table)
    assert low == pytest.approx(-1996.0, abs=0.1)
    assert high == pytest.approx(2004.0, abs=0.1)


def test_table_with_a_bad_entry_is_refused(tmp_path):
    table = np.full((5, 17, 129), 2.0e9)
    table[1, 2, 3] = np.nan
    with pytest.raises(trim.TrimError):
        trim.write_table(tmp_path / "t.txt", table, "test")
    with pytest.raises(trim.TrimError):
        trim.write_table(tmp_path / "t.txt", table[:, :, :128], "test")


def case(error, residual, fail=False):
    return {"error_ppm": error, "residual_ppm": residual, "done": True, "fail": fail}


def test_window_stops_at_the_first_miss_on_either_side():
    cases = [case(-300, 0.5), case(-200, 92.5, True), case(-100, 1.2), case(0, -0.4), case(100, 2.9),
             case(200, 3.4), case(300, 0.1)]
    assert trim.trimmed_window(cases) == (-100, 100)
    assert trim.trimmed_window(list(reversed(cases))) == (-100, 100)


def test_window_of_a_clean_sweep_and_of_a_missed_centre():
    assert trim.trimmed_window([case(e, 0.5) for e in (-200, -100, 0, 100, 200)]) == (-200, 200)
    assert trim.trimmed_window([case(-100, 0.5), case(0, 5.0), case(100, 0.5)]) is None


def kept(*bands):
    return [{"codes": (band, 8, 64)} for band in bands]


def test_kept_bands_each_once_lightest_first():
    assert trim.kept_bands(kept(2, 1, 2, 0, 1)) == [0, 1, 2]
    assert trim.kept_bands(kept(3)) == [3]


@pytest.mark.parametrize("cases", [[], kept(5), kept(2, -1)])
def test_no_band_or_a_band_outside_the_codes_fails(cases):
    with pytest.raises(trim.TrimError):
        trim.kept_bands(cases)


RUN_DECK = """* run at tt
.include /kit/models.spice
.include cells.spice
xres res_p res_n bvd vkick=1
iblock_probe res_n res_p dc 0 ac 1
.control
op
.endc
.options method=trap
.control
tran 2p 20n
.endc
.param vdd=1.8
.end
"""


def test_circuit_keeps_every_line_outside_the_controls(tmp_path):
    (tmp_path / "run.sp").write_text(RUN_DECK)
    lines = trim.circuit_lines(tmp_path / "run.sp")
    assert lines == [".include /kit/models.spice", f".include {tmp_path.resolve() / 'cells.spice'}",
                     "xres res_p res_n bvd vkick=1", "iblock_probe res_n res_p dc 0 ac 1",
                     ".options method=trap", ".param vdd=1.8"]
    starts = [2.0031e9 - 3e5 * code for code in range(17)] + [2.0008e9] * 17
    deck = trim.coarse_bands_deck(tmp_path / "run.sp", [0, 1], starts)
    assert "compose kept values 0 1\ncompose start values 2.003100e+09 2.002800e+09 " in deck
    assert deck.rstrip().endswith(".end")
    with pytest.raises(trim.TrimError):
        trim.coarse_bands_deck(tmp_path / "run.sp", [0, 1], starts[:17])


@pytest.mark.parametrize("text", [
    RUN_DECK.replace(".endc\n.options", ".options"),
    RUN_DECK.replace(".control\nop\n", "op\n"),
    RUN_DECK.replace("xres res_p res_n bvd vkick=1\n", ""),
])
def test_unbalanced_controls_or_no_resonator_fail(tmp_path, text):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(trim.TrimError):
        trim.circuit_lines(tmp_path / "run.sp")
    with pytest.raises(trim.TrimError):
        trim.circuit_lines(tmp_path / "missing.sp")


def test_band_carriers_and_steps_of_a_known_tank(tmp_path):
    # A parallel LC with -1 mS across it at every coarse code, its C rising by 1 fF a code, so
    # each step is about half of 1 fF over 2 pF, 250 ppm
    expected = []
    inductance = 1 / ((2 * np.pi * 2.0e9) ** 2 * 2e-12)
    for code in range(17):
        c = 2e-12 + code * 1e-15
        f0 = 1 / (2 * np.pi * np.sqrt(inductance * c))
        expected.append(f0)
        frequency = np.linspace(f0 - 1e6, f0 + 1e6, 201)
        w = 2 * np.pi * frequency
        admittance = -1e-3 + 1j * (w * c - 1 / (w * inductance))
        voltage = 1 / admittance
        np.savetxt(tmp_path / f"band_coarse_{100 + code}",
                   np.column_stack([frequency, voltage.real, voltage.imag, frequency, 0 * w, 0 * w]))
    frequencies = trim.band_carriers(tmp_path, 1)
    steps = np.diff(-frequencies) / frequencies[8] * 1e6
    assert frequencies == pytest.approx(expected, rel=1e-8)
    assert np.all((steps > 247) & (steps < 251))
    with pytest.raises(DataError):
        trim.band_carriers(tmp_path, 2)
