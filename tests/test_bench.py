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


def test_solver_settings():
    assert "xtrtol=2" in bench.solver_options()
    careful = bench.solver_options(1e-16, careful=True)
    assert "xtrtol" not in careful and "abstol=1e-16" in careful and "chgtol=1e-18" in careful
