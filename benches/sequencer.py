import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODEL = RTL / "tick_sequencer.sv"
NETLIST = ROOT / "build" / "rtl" / "tick_sequencer_synth.v"
TESTBENCH = RTL / "tick_sequencer_tb.sv"
RESET_TEST = RTL / "tick_sequencer_reset_tb.sv"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

SUMMARY = re.compile(r"summary checks (\d+) failures (\d+)")
END_MARKER = "end of run"
FAILURE_LINE = "fail:"


class BenchError(RuntimeError):
    pass


@dataclass
class Summary:
    checks: int
    failures: int


@dataclass
class Run:
    name: str
    sources: tuple
    defines: tuple = ()


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is unset")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return tuple(folder / name for name in CELL_MODELS)


def runs():
    cells = cell_models()
    # the time-zero reset of the model is simulation-only, and the reset test must start without it
    return (
        Run("testbench_rtl", (TESTBENCH, MODEL)),
        Run("testbench_netlist", (TESTBENCH, NETLIST, *cells)),
        Run("reset_rtl", (RESET_TEST, MODEL), ("SYNTHESIS",)),
        Run("reset_netlist", (RESET_TEST, NETLIST, *cells)),
    )


def parse_summary(text):
    lines = [line.strip() for line in text.splitlines()]
    found = [index for index, line in enumerate(lines) if line.startswith("summary")]
    if not found:
        raise BenchError("no summary")
    if len(found) > 1:
        raise BenchError(f"{len(found)} summaries")
    index = found[0]
    match = SUMMARY.fullmatch(lines[index])
    if not match:
        raise BenchError(f"garbled summary: {lines[index]!r}")
    if END_MARKER not in lines[index + 1:]:
        raise BenchError("no end marker after the summary")
    summary = Summary(int(match.group(1)), int(match.group(2)))
    if summary.checks == 0:
        raise BenchError("no checks made")
    if summary.failures > summary.checks:
        raise BenchError(f"{summary.failures} failures in {summary.checks} checks")

    # failure lines are printed up to a limit, so there can be fewer than failures but never more
    reported = sum(line.startswith(FAILURE_LINE) for line in lines)
    if reported > summary.failures:
        raise BenchError(f"{reported} failure lines against {summary.failures} in the summary")
    return summary


def execute(command, log, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise BenchError(f"{command[0]} exited with {result.returncode}: {tail}")
    return result.stdout


def simulate(run, folder):
    for source in run.sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")
    program = folder / f"{run.name}.vvp"
    defines = [f"-D{define}" for define in run.defines]
    execute(["iverilog", "-g2012", *defines, "-o", str(program), *map(str, run.sources)],
            folder / f"{run.name}.compile.log", folder)
    output = execute(["vvp", "-n", str(program)], folder / f"{run.name}.log", folder)
    return parse_summary(output)


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    # run by hand, outside signoff: the compiled benches and logs go to a new temporary folder
    folder = Path(tempfile.mkdtemp(prefix="sequencer-"))
    print(f"working in {folder}", file=sys.stderr)
    return folder


def main():
    try:
        folder = work_folder()
        planned = runs()
    except BenchError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    summaries, errors = {}, []
    for run in planned:
        try:
            summaries[run.name] = simulate(run, folder)
        except BenchError as error:
            errors.append(f"{run.name}: {error}")

    for name, summary in summaries.items():
        print(f"{name}_checks = {summary.checks}")
        print(f"{name}_failures = {summary.failures}")
    if errors:
        for error in errors:
            print(f"sequencer: {error}", file=sys.stderr)
        return 1
    print(f"checks = {sum(summary.checks for summary in summaries.values())}")
    print(f"failures = {sum(summary.failures for summary in summaries.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
