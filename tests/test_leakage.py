import subprocess
import sys
from pathlib import Path

import pytest

from tick import leakage

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
NETLIST = CASES / "leakage_netlist.v"


def test_known_sum_in_nanowatts():
    assert leakage.netlist_leakage_nw(NETLIST, CASES / "leakage_nw.lib") == pytest.approx(5.25, rel=1e-9)


@pytest.mark.parametrize("liberty", ["leakage_pw.lib", "leakage_10nw.lib"])
def test_unit_is_read_from_the_liberty(liberty):
    assert leakage.netlist_leakage_nw(NETLIST, CASES / liberty) == pytest.approx(5.25, rel=1e-9)


def test_each_instance_counts_once():
    total, counts, each, unit = leakage.netlist_leakage(NETLIST, CASES / "leakage_nw.lib")
    assert counts == {"tiny_inv": 2, "tiny_nand2": 1, "tiny_dff": 1}
    assert each["tiny_dff"] == pytest.approx(3e-9)
    assert unit == "1nW"


@pytest.mark.parametrize("unit, watts", [("1pW", 1e-12), ("10nW", 1e-8), ("1uW", 1e-6), ("1mW", 1e-3)])
def test_unit_scale(unit, watts):
    assert leakage.unit_watts(unit) == pytest.approx(watts)


@pytest.mark.parametrize("unit", ["1pA", "pW", "1 kW", ""])
def test_unknown_unit_raises(unit):
    with pytest.raises(leakage.LeakageError):
        leakage.unit_watts(unit)


def test_cell_missing_from_liberty_raises():
    with pytest.raises(leakage.LeakageError, match="tiny_nor2"):
        leakage.netlist_leakage_nw(CASES / "leakage_missing.v", CASES / "leakage_nw.lib")


def test_garbled_liberty_raises():
    with pytest.raises(leakage.LeakageError):
        leakage.netlist_leakage_nw(NETLIST, CASES / "leakage_garbled.lib")


def test_garbled_netlist_raises():
    with pytest.raises(leakage.LeakageError):
        leakage.netlist_leakage_nw(CASES / "leakage_garbled.v", CASES / "leakage_nw.lib")


def test_netlist_without_cells_raises():
    with pytest.raises(leakage.LeakageError, match="no cell instances"):
        leakage.netlist_leakage_nw(CASES / "leakage_empty.v", CASES / "leakage_nw.lib")


def test_missing_file_raises():
    with pytest.raises(OSError):
        leakage.netlist_leakage_nw(CASES / "absent.v", CASES / "leakage_nw.lib")


def test_command_line():
    result = subprocess.run([sys.executable, "-m", "tick.leakage", str(NETLIST), str(CASES / "leakage_pw.lib")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.strip() == "sequencer_leakage_nw = 5.2500"


def test_command_line_fails_on_a_missing_cell():
    result = subprocess.run([sys.executable, "-m", "tick.leakage", str(CASES / "leakage_missing.v"),
                             str(CASES / "leakage_nw.lib")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "sequencer_leakage_nw" not in result.stdout
