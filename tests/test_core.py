from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"

# the block ports as the core's nets
BLOCKS = {
    "tick_bias": {"vdd": "vdd_bias"},
    "tick_hold": {"vdd": "vdd_hold"},
}


def devices(text, name):
    """{instance: (nets, model, parameters)} of one subcircuit, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = line.split(" $ ")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found, inside = {}, False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == name
        elif words[0] == ".ends":
            inside = False
        elif inside:
            plain = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (tuple(plain[:-1]), plain[-1], tuple(sorted(word for word in words if "=" in word)))
    if not found:
        raise ValueError(f"no devices in .subckt {name}")
    return found


def repeated(core_text, block_texts):
    """Differences between the core and the blocks that it repeats, as lines."""
    core = devices(core_text, "tick_core")
    wanted = {}
    for block, text in block_texts.items():
        nets = BLOCKS[block]
        for name, (nodes, model, values) in devices(text, block).items():
            wanted[name] = (tuple(nets.get(node, node) for node in nodes), model, values)
    lines = [f"{name}: core has {core.get(name)}, block has {device}" for name, device in wanted.items() if core.get(name) != device]
    lines += [f"{name}: only in the core" for name in core if name not in wanted]
    return lines


def read_all():
    return (SPICE / "tick_core.spice").read_text(), {block: (SPICE / f"{block}.spice").read_text() for block in BLOCKS}


def test_core_repeats_both_blocks():
    core, blocks = read_all()
    assert repeated(core, blocks) == []


def test_changed_width_is_found():
    core, blocks = read_all()
    changed = core.replace("xinner hold sample mid vss sg13_hv_nmos w=4u", "xinner hold sample mid vss sg13_hv_nmos w=8u")
    assert changed != core
    assert [line.split(":")[0] for line in repeated(changed, blocks)] == ["xinner"]


def test_swapped_nets_are_found():
    core, blocks = read_all()
    changed = core.replace("xinner hold sample mid", "xinner mid sample hold")
    assert [line.split(":")[0] for line in repeated(changed, blocks)] == ["xinner"]


def test_missing_subcircuit_fails():
    core, blocks = read_all()
    with pytest.raises(ValueError):
        repeated(core.replace("tick_core", "tick_other"), blocks)
    with pytest.raises(ValueError):
        repeated(core, {"tick_bias": "", "tick_hold": blocks["tick_hold"]})
