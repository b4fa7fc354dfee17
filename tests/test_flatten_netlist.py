"""Tests of tools/flatten_netlist.py on small netlists written here."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import flatten_netlist as fn  # noqa: E402

HIER = """* two levels, as Magic writes them
.subckt dev a_1# a_2# a_3# b
X0 a_1# a_2# a_3# b sky130_fd_pr__nfet_01v8 ad=0.6 w=2.2 l=0.15
C0 a_1# b 0.5f
.ends
.subckt unit vss out code
Xd out code vss vss dev
Xcap out vss vss vss sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3
C1 out code 0.25f
.ends
.subckt dummy vss
Xd vss vss vss vss dev
Xcap vss vss vss vss sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3
.ends
.subckt top vss p
+ c
Xu1 vss p c unit
Xu2 vss p vss unit
Xdum vss dummy
C2 p vss 2f
.ends
"""


def flat(drop=False, devices_only=False):
    return fn.flatten(fn.parse(HIER), "top", drop, devices_only)


def test_ports_and_continuation():
    ports, _, _ = flat()
    assert ports == ["vss", "p", "c"]


def test_inner_nets_get_their_path_and_ports_map_through():
    _, lines, _ = flat()
    devices = [line for line in lines if line.startswith("X")]
    # u1's transistor: drain on p, gate on c; u2's gate lands on vss
    assert "p c vss vss sky130_fd_pr__nfet_01v8 ad=0.6 w=2.2 l=0.15" in devices[0]
    assert any(" p vss vss vss sky130_fd_pr__nfet_01v8" in line for line in devices)
    caps = [line.split()[1:] for line in lines if line.startswith("C")]
    assert ["p", "c", "0.25f"] in caps
    assert ["p", "vss", "2f"] in caps


def test_counts_without_and_with_dropping_tied_devices():
    _, lines, dropped = flat()
    assert sum(line.startswith("X") for line in lines) == 6 and dropped == 0
    _, lines, dropped = flat(drop=True)
    # the dummy's transistor (all but its body on vss) and its capacitor go
    assert sum(line.startswith("X") for line in lines) == 4 and dropped == 2


def test_a_device_with_distinct_nets_is_kept_even_if_its_body_differs():
    text = ".subckt t vdd vss\nX0 vss vss vss vdd sky130_fd_pr__pfet_01v8 w=1 l=1\n" \
           "X1 vss vdd vss vdd sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n"
    _, lines, dropped = fn.flatten(fn.parse(text), "t", drop_tied=True)
    assert dropped == 1 and len(lines) == 1 and " vss vdd vss vdd " in f" {lines[0]} "


def test_devices_only_leaves_out_every_capacitor():
    _, lines, _ = flat(devices_only=True)
    assert lines and all(line.startswith("X") for line in lines)


def test_a_short_capacitor_is_left_out():
    # a capacitor whose two ends are one net is no element
    text = ".subckt t a\nC0 a a 1f\nC1 a 0 1f\n.ends\n"
    _, lines, _ = fn.flatten(fn.parse(text), "t")
    assert lines == ["C0 a 0 1f"]


@pytest.mark.parametrize("text, message", [
    (".subckt t a\nX0 a missing_sub\n", "not closed"),
    (".subckt t a\nX0 a\n.ends\n", "no nodes"),
    (".subckt t a\nXu a b inner\n.ends\n.subckt inner x\n.ends\n", "gives 2 nodes"),
    ("C0 a b 1f\n", "outside a subcircuit"),
    (".subckt t a\nL0 a 0 1n\n.ends\n", "not expected"),
    ("+ a b\n", "continuation"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(fn.NetlistError, match=message):
        fn.flatten(fn.parse(text), "t")


def test_missing_cell_and_missing_file_fail(tmp_path):
    with pytest.raises(fn.NetlistError, match="not in the netlist"):
        fn.flatten(fn.parse(HIER), "nosuch")
    result = subprocess.run([sys.executable, str(Path(fn.__file__)), str(tmp_path / "none.spice"), "top",
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1 and "No such file" in result.stderr


def test_command_line_writes_one_subcircuit(tmp_path):
    src = tmp_path / "in.spice"
    src.write_text(HIER)
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(Path(fn.__file__)), str(src), "top", str(out), "--drop-tied"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.count(".subckt") == 1 and ".subckt top vss p c" in text and text.rstrip().endswith(".ends top")
    assert "2 tied dummy devices left out" in text


def net_totals(lines):
    totals = {}
    for line in lines:
        tokens = line.split()
        if tokens[0][0] == "C":
            for name in tokens[1:3]:
                totals[name] = totals.get(name, 0.0) + fn.farads(tokens[3])
    return totals


def test_merged_capacitors_keep_every_net_total():
    _, lines, _ = flat(drop=True)
    merged = fn.merge_capacitors(lines)
    assert sum(1 for line in merged if line[0] == "C") < sum(1 for line in lines if line[0] == "C")
    before, after = net_totals(lines), net_totals(merged)
    assert before.keys() == after.keys()
    for name in before:
        assert after[name] == pytest.approx(before[name], rel=1e-9)
    assert [line for line in merged if line[0] == "X"] == [line for line in lines if line[0] == "X"]


def test_merge_sums_both_orders_of_a_pair():
    merged = fn.merge_capacitors(["C0 a b 1f", "C1 b a 2.5f", "C2 a c 0.3f", "X3 a b c d nfet"])
    assert merged[0] == "X3 a b c d nfet"
    assert merged[1:] == ["C0 a b 3.5f", "C1 a c 0.3f"]


@pytest.mark.parametrize("text,value", [("0.5f", 0.5e-15), ("2e-15", 2e-15), ("3fF", 3e-15), ("1.5p", 1.5e-12)])
def test_farads_reads_units(text, value):
    assert fn.farads(text) == pytest.approx(value)


@pytest.mark.parametrize("line", ["C0 a b", "C0 a b 1f m=2", "C0 a b one"])
def test_garbled_capacitors_do_not_merge(line):
    with pytest.raises((fn.NetlistError, IndexError)):
        fn.merge_capacitors([line])
