"""The sequencer through the kit's stock OpenROAD flow: violations left, slack at slow and fast, and leakage."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tick import leakage

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "tick_sequencer.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
SYNTH_NETLIST = ROOT / "build" / "rtl" / "tick_sequencer_synth.v"
DEFAULT_OUT = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "tick_sequencer" / "base"
CORES = 2
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
ENDPOINT_ROW = re.compile(rf"^(\S+) \((\S+)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
GROUP_HEADER = re.compile(r"^(max|min)_delay/(setup|hold) group (.+)$")
WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)$", re.M)
DRC_DETAIL = re.compile(r"^(srcs:|comment:|bbox\s*=)")
DRV_KEYS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
              "detailedroute__antenna__violating__pins")
CLASS_PREFIX = "finish__design__instance__count__class:"


class FlowError(RuntimeError):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def count_drc(text):
    """Entries in a detailed-routing DRC report, which the router leaves empty when it is clean."""
    entries = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            entries += 1
        elif entries == 0 or not DRC_DETAIL.match(line):
            raise FlowError(f"DRC report line not understood: {line[:80]!r}")
    return entries


def read_metrics(text, keys, name):
    """Integer metrics from one of the flow's JSON metric files."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{name}: not a metric table")
    values = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value):
            raise FlowError(f"{name}: {key} missing or not a count ({value!r})")
        values[key] = int(value)
    return values


def cell_classes(text, name):
    """Instance count by the flow's cell class (clock_buffer, fill_cell and so on)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name}: not JSON ({error.msg})") from None
    keys = [key for key in metrics if key.startswith(CLASS_PREFIX)]
    if not keys:
        raise FlowError(f"{name}: no instance count by class")
    return {key[len(CLASS_PREFIX):]: count
            for key, count in read_metrics(text, keys, name).items()}


def read_slacks(text):
    """Worst setup and hold slack in ns from the output of flow/sta.tcl."""
    check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.S | re.M)
    if not check:
        raise FlowError("no check_setup section in the timer's output")
    if check.group(1).strip():
        raise FlowError(f"check_setup: {check.group(1).strip().splitlines()[0]}")

    worst = {"max": None, "min": None}
    rows = {}
    group = None
    for line in text[check.end():].splitlines():
        line = line.strip()
        header = GROUP_HEADER.match(line)
        if header:
            group = (header.group(1), header.group(3))
            rows[group] = 0
            continue
        row = ENDPOINT_ROW.match(line)
        if row:
            if group is None:
                raise FlowError(f"endpoint before any path group: {line[:80]!r}")
            slack = float(row.group(5))
            if (slack < 0) != (row.group(6) == "VIOLATED"):
                raise FlowError(f"slack and verdict disagree: {line[:80]!r}")
            rows[group] += 1
            kind = group[0]
            worst[kind] = slack if worst[kind] is None else min(worst[kind], slack)
        elif "(MET)" in line or "(VIOLATED)" in line:
            raise FlowError(f"endpoint line not understood: {line[:80]!r}")

    empty = [f"{kind} {name}" for (kind, name), count in rows.items() if not count]
    if empty:
        raise FlowError(f"path groups without endpoints: {', '.join(empty)}")

    reported = dict(WORST_LINE.findall(text))
    for kind, label in (("max", "setup"), ("min", "hold")):
        if worst[kind] is None:
            raise FlowError(f"no {label} endpoint in the timer's output")
        if kind not in reported:
            raise FlowError(f"no worst {label} slack line in the timer's output")
        try:
            total = float(reported[kind])
        except ValueError:
            raise FlowError(f"worst {label} slack {reported[kind]!r} is not a number") from None
        if abs(total - worst[kind]) > 1e-3:
            raise FlowError(f"worst {label} slack {total} differs from its endpoints' {worst[kind]}")
    return worst["max"], worst["min"]


def liberty_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    for name in list(CORNERS.values()) + [TYPICAL]:
        if not (folder / name).is_file():
            raise FlowError(f"no Liberty {folder / name}")
    return folder


def run_logged(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def run_flow(out):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    if not SYNTH_NETLIST.is_file():
        raise FlowError(f"no synthesized netlist {SYNTH_NETLIST} (make -C rtl synth)")

    # every run starts from synthesis
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(out / folder, ignore_errors=True)

    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={out}", f"NUM_CORES={CORES}", "finish"]
    run_logged(command, out / "flow.log", out)


def count_violations(out):
    reports = out / "reports" / STAGE
    logs = out / "logs" / STAGE
    drc = count_drc(read_report(reports / "5_route_drc.rpt"))

    # the antenna report is empty when clean, and the router's metrics carry its counts
    read_report(reports / "drt_antennas.log")
    route = read_metrics(read_report(logs / "5_2_route.json"), ROUTE_KEYS, "5_2_route.json")
    final = read_metrics(read_report(logs / "6_report.json"), DRV_KEYS, "6_report.json")
    if route["detailedroute__route__drc_errors"] != drc:
        raise FlowError(f"DRC report holds {drc} entries, the router counted "
                        f"{route['detailedroute__route__drc_errors']}")
    antenna = route["detailedroute__antenna__violating__pins"]
    if (antenna == 0) != (route["detailedroute__antenna__violating__nets"] == 0):
        raise FlowError("antenna nets and pins disagree")
    drv = sum(final.values())
    return drc, antenna, drv


def time_corner(out, corner, liberty, netlist=None):
    env = dict(os.environ, STA_LIBERTY=str(liberty), STA_RESULTS=str(out / "results" / STAGE),
               SEQUENCER_SDC=str(SDC))
    if netlist:
        env["STA_NETLIST"] = str(netlist)
    text = run_logged(["openroad", "-no_splash", "-exit", str(STA_SCRIPT)], out / f"sta_{corner}.log", out, env)
    return read_slacks(text)


def main():
    started = time.monotonic()
    out = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_OUT).resolve()
    out.mkdir(parents=True, exist_ok=True)
    libraries = liberty_folder()

    run_flow(out)
    drc, antenna, drv = count_violations(out)

    routed = out / "tick_sequencer_routed.v"
    slacks = {}
    for corner, name in CORNERS.items():
        slacks[corner] = time_corner(out, corner, libraries / name, routed if corner == "slow" else None)

    typical = libraries / TYPICAL
    synth_total, synth_counts, _, _ = leakage.netlist_leakage(SYNTH_NETLIST, typical)
    routed_total, routed_counts, _, _ = leakage.netlist_leakage(routed, typical)
    classes = cell_classes(read_report(out / "logs" / STAGE / "6_report.json"), "6_report.json")

    print(f"violations = {drc + antenna + drv}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"drv_violations = {drv}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
    print(f"synth_leakage_nw = {synth_total * 1e9:.4f}")
    print(f"routed_leakage_nw = {routed_total * 1e9:.4f}")
    print(f"synth_cells = {sum(synth_counts.values())}")
    print(f"routed_cells = {sum(routed_counts.values())}")
    for name in sorted(classes):
        print(f"cells_{name} = {classes[name]}")
    for name in sorted(set(synth_counts) | set(routed_counts)):
        added = routed_counts.get(name, 0) - synth_counts.get(name, 0)
        if added:
            print(f"added_{name} = {added}")
    print(f"flow took {time.monotonic() - started:.0f} s on {CORES} cores", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, leakage.LeakageError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
