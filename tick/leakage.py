"""Leakage of a synthesized gate-level netlist, summed from the cell_leakage_power of a Liberty file."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

PREFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0",
            "supply1", "parameter", "localparam", "tri", "logic"}


class LeakageError(ValueError):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def unit_watts(unit):
    """Watts per unit of a Liberty leakage_power_unit such as "1pW" or "10nW"."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([fpnum]?)W\s*", unit)
    if not match:
        raise LeakageError(f"leakage_power_unit {unit!r} is not understood")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def read_liberty(path):
    """Cell leakage in watts by cell name, and the unit as written in the file."""
    text = strip_comments(Path(path).read_text(errors="replace")).replace("\\\n", " ")
    if not re.search(r"\blibrary\s*\(", text):
        raise LeakageError(f"{path}: no library group")
    if text.count("{") != text.count("}"):
        raise LeakageError(f"{path}: unbalanced braces")
    units = re.findall(r"\bleakage_power_unit\s*:\s*\"?([^\";\n]+)\"?\s*;", text)
    if len(units) != 1:
        raise LeakageError(f"{path}: {len(units)} leakage_power_unit lines, expected one")
    scale = unit_watts(units[0])

    cells = {}
    starts = [(m.start(), m.group(1)) for m in re.finditer(r"\bcell\s*\(\s*\"?([\w$]+)\"?\s*\)\s*\{", text)]
    for (start, name), end in zip(starts, [s for s, _ in starts[1:]] + [len(text)]):
        body = text[start:end]
        values = re.findall(r"\bcell_leakage_power\s*:\s*([-+0-9.eE]+)\s*;", body)
        if len(values) > 1:
            raise LeakageError(f"{path}: cell {name} has {len(values)} cell_leakage_power lines")
        if values:
            try:
                cells[name] = float(values[0]) * scale
            except ValueError as error:
                raise LeakageError(f"{path}: cell {name}: {error}") from None
        else:
            cells[name] = None
    if not cells:
        raise LeakageError(f"{path}: no cells")
    return cells, units[0].strip()


def read_netlist(path):
    """Instance count by cell name in a flat structural Verilog netlist."""
    text = strip_comments(Path(path).read_text(errors="replace"))
    modules = re.findall(r"\bmodule\s+\\?[\w$]+", text)
    if len(modules) != 1 or len(re.findall(r"\bendmodule\b", text)) != 1:
        raise LeakageError(f"{path}: expected exactly one module, found {len(modules)}")
    body = text[text.index(modules[0]):text.index("endmodule")]
    if body.count("(") != body.count(")"):
        raise LeakageError(f"{path}: unbalanced parentheses")

    counts = Counter()
    for statement in body.split(";")[1:]:
        statement = statement.strip()
        if not statement:
            continue
        word = statement.split()[0]
        if word in KEYWORDS:
            continue
        match = re.fullmatch(r"([A-Za-z_][\w$]*)\s+(?:#\s*\(.*?\)\s*)?(\\\S+|[A-Za-z_][\w$\[\]]*)\s*\((.*)\)",
                             statement, flags=re.S)
        if not match:
            raise LeakageError(f"{path}: cannot read statement {statement[:60]!r}")
        counts[match.group(1)] += 1
    if not counts:
        raise LeakageError(f"{path}: no cell instances")
    return counts


def netlist_leakage(netlist, liberty):
    """Total leakage in watts, with the instance counts and the Liberty's leakage unit."""
    cells, unit = read_liberty(liberty)
    counts = read_netlist(netlist)
    missing = sorted(name for name in counts if name not in cells)
    if missing:
        raise LeakageError(f"{netlist}: cells not in {liberty}: {', '.join(missing)}")
    unpriced = sorted(name for name in counts if cells[name] is None)
    if unpriced:
        raise LeakageError(f"{liberty}: no cell_leakage_power for {', '.join(unpriced)}")
    total = sum(cells[name] * number for name, number in counts.items())
    return total, counts, {name: cells[name] for name in counts}, unit


def netlist_leakage_nw(netlist, liberty):
    return netlist_leakage(netlist, liberty)[0] * 1e9


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tick.leakage", description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("liberty")
    parser.add_argument("--cells", action="store_true", help="list the cells on stderr")
    args = parser.parse_args(argv)
    try:
        total, counts, each, unit = netlist_leakage(args.netlist, args.liberty)
    except (LeakageError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.cells:
        print(f"leakage_power_unit {unit}", file=sys.stderr)
        for name in sorted(counts):
            print(f"{counts[name]:3d} {name:24s} {each[name] * 1e9:7.4f} nW", file=sys.stderr)
    print(f"sequencer_leakage_nw = {total * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
