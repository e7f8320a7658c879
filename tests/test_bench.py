import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from tick import bench

CLEAN = """Circuit: * whole timer
Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 63895
"""

TOO_SMALL = """Circuit: * whole timer
doAnalyses: TRAN:  Timestep too small; time = 0.00412134, timestep = 1.25e-17: cause unrecorded.
tran simulation(s) aborted
Error: incomplete or empty netlist
"""


def test_clean_log_voids_nothing():
    assert bench.log_failures(CLEAN) == ([], False)


def test_timestep_too_small_is_told_apart():
    bad, too_small = bench.log_failures(TOO_SMALL)
    assert too_small
    assert len(bad) == 2


def test_other_errors_void_the_run_without_a_retry():
    text = CLEAN + "Error on line 376 or its substitute:\nunable to open tick_sequencer.vvp\n"
    bad, too_small = bench.log_failures(text)
    assert len(bad) == 2 and not too_small
    bad, too_small = bench.log_failures("Warning: mismatched XSPICE/co-simulator input counts: 2/3.")
    assert bad and not too_small


def test_time_reversal_is_a_solver_stop():
    text = CLEAN + "Error: time reversal (0.3012->0.3011) in Icarus Shim VPI!\n"
    bad, solver_stop = bench.log_failures(text)
    assert solver_stop and len(bad) == 1


def test_solver_steps_tighten_to_the_careful_settings():
    first, last = bench.solver_options(), bench.solver_options(1e-16, len(bench.SOLVER_STEPS) - 1)
    assert "xtrtol=4" in first and "chgtol=1e-17" in first
    assert "xtrtol" not in last and "abstol=1e-16" in last and "chgtol=1e-18" in last
    with pytest.raises(bench.BenchError):
        bench.solver_options(step=len(bench.SOLVER_STEPS))


def test_run_timer_steps_down_after_a_solver_stop(monkeypatch, capsys):
    data = {"time": [0.0, 1e-3], "v(tick)": [0.0, 1.2]}
    tried, names = [], []

    def deck(corner, name, code, temp, vdd, stop, options):
        return options, ["v(tick)"]

    def run(corner, name, text, vectors, until):
        tried.append(text)
        names.append(name)
        if len(tried) < 3:
            raise bench.SolverStop("stopped")
        return data

    monkeypatch.setattr(bench, "timer_deck", deck)
    monkeypatch.setattr(bench, "run_deck", run)
    result = bench.run_timer(None, "held", 13, 27.0, 1.2, 1e-3)
    assert tried == [bench.solver_options(step=step) for step in range(3)]
    assert names == ["held", "held_retry1", "held_retry2"]
    assert result["v(tick)"][-1] == 1.2
    assert "retried_held = 2" in capsys.readouterr().out


def test_run_timer_fails_when_the_careful_settings_stop(monkeypatch):
    def run(corner, name, text, vectors, until):
        raise bench.SolverStop("stopped")

    monkeypatch.setattr(bench, "timer_deck", lambda *args, options: (options, ["v(tick)"]))
    monkeypatch.setattr(bench, "run_deck", run)
    with pytest.raises(bench.SolverStop):
        bench.run_timer(None, "held", 13, 27.0, 1.2, 1e-3)


# a stand-in for ngspice: writes the header of a binary rawfile, then one point of time and v(tick)
# every millisecond of wall time, v(tick) rising by 0.1 V a point, until it is stopped or reaches
# the count given in the deck
STAND_IN = """#!PYTHON
import struct, sys, time
arguments = sys.argv[1:]
raw, log, deck = arguments[arguments.index("-r") + 1], arguments[arguments.index("-o") + 1], arguments[-1]
count = int(open(deck).read().split()[0])
names = ["time", "v(tick)"]
header = ["Title: * stand-in", "Flags: real", "No. Variables: 2", "No. Points: 0", "Variables:"]
header += [f"\\t{index}\\t{name}\\tvoltage" for index, name in enumerate(names)] + ["Binary:"]
open(log, "w").write("Circuit: * stand-in\\n")
with open(raw, "wb", buffering=0) as stream:
    stream.write(("\\n".join(header) + "\\n").encode())
    for point in range(count):
        stream.write(struct.pack("<2d", point * 1e-3, point * 0.1))
        time.sleep(0.001)
"""


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(STAND_IN.replace("PYTHON", sys.executable))
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(bench, "POLL_SECONDS", 0.05)
    monkeypatch.setattr(bench, "link_sequencer", lambda folder: None)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    return bench.Corner("typical", "tt", 27.0, 1.2, run_folder, Path("header"), Path("netlist"))


def test_run_deck_stops_once_the_record_holds_the_measurement(stand_in):
    data = bench.run_deck(stand_in, "run", "100000\n", ["v(tick)"],
                          until=lambda record: record["v(tick)"][-1] >= 1.0)
    assert data["v(tick)"][-1] >= 1.0
    assert data["time"].size < 100000
    assert np.diff(data["v(tick)"]) == pytest.approx(0.1)


def test_run_deck_reads_a_whole_run(stand_in):
    data = bench.run_deck(stand_in, "run", "20\n", ["v(tick)"])
    assert data["time"].size == 20
    assert data["v(tick)"][-1] == pytest.approx(1.9)


def test_run_deck_returns_a_run_that_ended_before_its_test_held(stand_in):
    data = bench.run_deck(stand_in, "run", "20\n", ["v(tick)"], until=lambda record: False)
    assert data["time"].size == 20
    with pytest.raises(bench.BenchError):
        bench.run_deck(stand_in, "run", "20\n", ["v(sample)"])


def test_run_deck_fails_when_the_record_cannot_be_measured(stand_in):
    def broken(record):
        raise bench.measure.MeasureError("3 clock rises in the tick period, not 4")

    with pytest.raises(bench.BenchError):
        bench.run_deck(stand_in, "run", "100000\n", ["v(tick)"], until=broken)
