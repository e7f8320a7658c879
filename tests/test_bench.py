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


def test_run_timer_steps_down_after_a_solver_stop(monkeypatch, tmp_path, capsys):
    data = tmp_path / "run.txt"
    data.write_text(" time v(tick)\n 0 0\n 1e-3 1.2\n")
    tried, names = [], []

    def deck(corner, name, code, temp, vdd, stop, options):
        return options, ["v(tick)"]

    def run(corner, name, text):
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
    def run(corner, name, text):
        raise bench.SolverStop("stopped")

    monkeypatch.setattr(bench, "timer_deck", lambda *args, options: (options, ["v(tick)"]))
    monkeypatch.setattr(bench, "run_deck", run)
    with pytest.raises(bench.SolverStop):
        bench.run_timer(None, "held", 13, 27.0, 1.2, 1e-3)
