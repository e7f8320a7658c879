import importlib.util
import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("sequencer_bench", ROOT / "benches" / "sequencer.py")
sequencer = importlib.util.module_from_spec(specification)
specification.loader.exec_module(sequencer)


def case(name):
    return (CASES / name).read_text()


# summaries

def test_passing_run_reads_its_counts():
    assert sequencer.parse_summary(case("sequencer_pass.log")) == sequencer.Summary(40302, 0)


def test_failing_run_reads_its_counts_with_fewer_lines_than_failures():
    assert sequencer.parse_summary(case("sequencer_failures.log")) == sequencer.Summary(8654, 4652)


@pytest.mark.parametrize("name", ["sequencer_no_summary.log", "sequencer_garbled.log",
                                  "sequencer_no_end.log"])
def test_missing_garbled_or_unfinished_summary_fails(name):
    with pytest.raises(sequencer.BenchError):
        sequencer.parse_summary(case(name))


@pytest.mark.parametrize("text", [
    "",
    "summary checks 10 failures 0\nsummary checks 10 failures 0\nend of run\n",
    "summary checks 0 failures 0\nend of run\n",
    "summary checks 3 failures 7\nend of run\n",
    "fail: 5 ns: tick level\nsummary checks 10 failures 0\nend of run\n",
    "summary checks -1 failures 0\nend of run\n",
    "summary checks 10 failures 0 extra\nend of run\n",
    "end of run\nsummary checks 10 failures 0\n",
])
def test_inconsistent_summaries_fail(text):
    with pytest.raises(sequencer.BenchError):
        sequencer.parse_summary(text)


# whole bench on stand-in tools

STAND_IN = """#!PYTHON
import os, sys
from pathlib import Path
if Path(sys.argv[0]).name == "iverilog":
    output = Path(sys.argv[sys.argv.index("-o") + 1])
    output.write_text(" ".join(sys.argv[1:]))
    sys.exit(int(os.environ.get("STAND_IN_COMPILE", "0")))
program = Path(sys.argv[-1])
print(Path(os.environ["STAND_IN_" + program.stem]).read_text(), end="")
sys.exit(int(os.environ.get("STAND_IN_EXIT", "0")))
"""


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in ("iverilog", "vvp"):
        program = folder / name
        program.write_text(STAND_IN.replace("PYTHON", sys.executable))
        program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    source = CASES / "sequencer_pass.log"
    monkeypatch.setattr(sequencer, "runs", lambda: (
        sequencer.Run("testbench_rtl", (source,)),
        sequencer.Run("reset_netlist", (source,), ("SYNTHESIS",)),
    ))
    return work


def figures(text):
    return {name: int(value) for name, value in (line.split(" = ") for line in text.splitlines())}


@pytest.mark.parametrize("first, second", [
    ("sequencer_pass.log", "sequencer_failures.log"),
    ("sequencer_failures.log", "sequencer_pass.log"),
])
def test_bench_sums_every_run(stand_in, monkeypatch, capsys, first, second):
    monkeypatch.setenv("STAND_IN_testbench_rtl", str(CASES / first))
    monkeypatch.setenv("STAND_IN_reset_netlist", str(CASES / second))
    assert sequencer.main() == 0
    printed = figures(capsys.readouterr().out)
    assert printed["checks"] == 48956
    assert printed["failures"] == 4652
    assert printed["testbench_rtl_checks"] == (40302 if first == "sequencer_pass.log" else 8654)
    assert "-DSYNTHESIS" in (stand_in / "reset_netlist.vvp").read_text()
    assert "-DSYNTHESIS" not in (stand_in / "testbench_rtl.vvp").read_text()


@pytest.mark.parametrize("variable, value", [
    ("STAND_IN_COMPILE", "1"),
    ("STAND_IN_EXIT", "1"),
])
def test_a_tool_that_fails_fails_the_bench(stand_in, monkeypatch, capsys, variable, value):
    monkeypatch.setenv("STAND_IN_testbench_rtl", str(CASES / "sequencer_pass.log"))
    monkeypatch.setenv("STAND_IN_reset_netlist", str(CASES / "sequencer_pass.log"))
    monkeypatch.setenv(variable, value)
    assert sequencer.main() == 1
    printed = capsys.readouterr().out
    assert "checks =" not in printed and "failures =" not in printed


def test_one_run_without_a_summary_fails_the_bench(stand_in, monkeypatch, capsys):
    monkeypatch.setenv("STAND_IN_testbench_rtl", str(CASES / "sequencer_pass.log"))
    monkeypatch.setenv("STAND_IN_reset_netlist", str(CASES / "sequencer_no_summary.log"))
    assert sequencer.main() == 1
    printed = figures(capsys.readouterr().out)
    assert "failures" not in printed and "reset_netlist_failures" not in printed
    assert printed["testbench_rtl_checks"] == 40302


def test_a_missing_source_fails_the_bench(stand_in, monkeypatch):
    monkeypatch.setattr(sequencer, "runs", lambda: (sequencer.Run("testbench_rtl", (CASES / "absent.sv",)),))
    assert sequencer.main() == 1


def test_cell_models_need_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sequencer.BenchError):
        sequencer.cell_models()
