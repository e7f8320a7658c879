"""Sequencer leakage at transistor level, and the leakage of its stand-ins in tick_logic."""

import re
import subprocess
from pathlib import Path

import numpy as np

from tick import measure
from tick.leakage import strip_comments

SEQUENCER_OUTPUTS = ("enable", "sample", "tick")
SUPPLY_PINS = ("VDD", "VSS")
OUTPUT_PINS = ("X", "Y", "Q", "Q_N", "L_HI", "L_LO")

# One copy of the netlist is run through every state of one refresh interval, one transient a state
# with the inputs held and the storage nodes tied to their levels through TIE ohms. A transient
# with clock edges, or with the ties switched off, ends in "timestep too small". The supply current
# is averaged over the last SETTLED part of HOLD.
HOLD = 20e-6
SETTLED = 0.5
TIE = 10e3
# Leakage through a tie is tens of picoamps at typical and above 1 nA at fast, and a tie that fights
# a cell in another state carries tens of microamps, so more than this means that the cell disagrees
# with its state.
TIE_LIMIT = 100e-9
# clock periods from the release of reset to the first state held: tracking and the first count step
LEAD_PERIODS = 3
CYCLE_PERIODS = 100

# storage nodes of sg13g2_dfrbpq_1: the slave holds Q on net5 and its complement on net2, the master
# holds the sampled D on net4 and its complement on net6, and it follows D while CLK is low
FLOP_NODES = {"sg13g2_dfrbpq_1": {"slave": ("net5", "net2"), "master": ("net4", "net6")}}

# the operating point of these cells always ends in gmin stepping, so the direct attempt is skipped
SOLVER = "method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 gmin=1e-16 noopiter"


class SequencerError(RuntimeError):
    pass


def kit_ports(path):
    """Port order of every subcircuit in a SPICE library, by lowercase name."""
    ports = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.upper() for word in words[2:]]
    if not ports:
        raise SequencerError(f"{path}: no subcircuits")
    return ports


def kit_cells(path, names):
    """The subcircuits of the named cells, copied from the kit's SPICE library, so that a deck parses
    only what it uses."""
    wanted = {name.lower() for name in names}
    found, lines, inside = set(), [], False
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() in wanted
            if inside:
                found.add(words[1].lower())
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                inside = False
    missing = sorted(wanted - found)
    if missing:
        raise SequencerError(f"{path}: no subcircuit for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def net_name(name):
    """A Verilog net or bit select as a SPICE node name."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    node = re.sub(r"[^\w]", "_", name).strip("_").lower()
    if not node:
        raise SequencerError(f"net {name!r} has no usable name")
    # yosys names internal nets _00_, and a node named 0 or 00 must not become ground
    return node if node[0].isalpha() else f"n{node}"


def read_structural(path):
    """Ports, cell instances (cell, instance, pin to net) and assigned aliases of a flat netlist."""
    text = strip_comments(Path(path).read_text(errors="replace"))
    modules = re.findall(r"\bmodule\s+\\?([\w$]+)\s*\(([^)]*)\)", text)
    if len(modules) != 1 or len(re.findall(r"\bendmodule\b", text)) != 1:
        raise SequencerError(f"{path}: expected exactly one module, found {len(modules)}")
    name, port_list = modules[0]
    ports = [net_name(port) for port in port_list.split(",") if port.strip()]
    body = text[text.index(")", text.index("module")) + 1:text.index("endmodule")]

    instances, aliases = [], {}
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        word = statement.split()[0]
        if word in ("input", "output", "inout", "wire"):
            continue
        if word == "assign":
            match = re.fullmatch(r"assign\s+(\S+)\s*=\s*(\S+)", statement)
            if not match:
                raise SequencerError(f"{path}: cannot read {statement[:60]!r}")
            aliases[net_name(match.group(1))] = net_name(match.group(2))
            continue
        match = re.fullmatch(r"([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)", statement)
        if not match:
            raise SequencerError(f"{path}: cannot read {statement[:60]!r}")
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", match.group(3)))
        if not pins or match.group(3).count(".") != len(pins):
            raise SequencerError(f"{path}: cannot read the pins of {match.group(2)}")
        instances.append((match.group(1), net_name(match.group(2)), {pin.upper(): net for pin, net in pins.items()}))
    if not instances:
        raise SequencerError(f"{path}: no cell instances")
    return name, ports, instances, aliases


def netlist_subckt(path, ports_by_cell, name="tick_sequencer_cells"):
    """The synthesized netlist as a SPICE subcircuit with ports (module ports..., vdd, vss).

    Nets joined by an assign become one node, named after the driven side's source.
    """
    module, ports, instances, aliases = read_structural(path)

    def node(net):
        node = net_name(net)
        seen = set()
        while node in aliases and node not in seen:
            seen.add(node)
            node = aliases[node]
        return node

    # an assigned output port keeps its own name, so the port list needs every alias resolved
    port_nodes = [node(port) for port in ports]
    if len(set(port_nodes)) != len(port_nodes):
        raise SequencerError(f"{path}: two ports of {module} are one net")
    lines = [f".subckt {name} {' '.join(port_nodes)} vdd vss"]
    for cell, instance, pins in instances:
        order = ports_by_cell.get(cell.lower())
        if order is None:
            raise SequencerError(f"{path}: cell {cell} is not in the kit's SPICE")
        needed = [pin for pin in order if pin not in SUPPLY_PINS]
        if sorted(needed) != sorted(pins):
            raise SequencerError(f"{path}: {instance} connects {sorted(pins)}, {cell} has {needed}")
        nodes = [{"VDD": "vdd", "VSS": "vss"}.get(pin) or node(pins[pin]) for pin in order]
        lines.append(f"x{instance} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return ports, "\n".join(lines) + "\n"


def read_functions(path):
    """Logic of each cell in a Liberty file: output pin functions, and the ff group if it has one."""
    text = strip_comments(Path(path).read_text(errors="replace")).replace("\\\n", " ")
    starts = [(m.start(), m.group(1)) for m in re.finditer(r"\bcell\s*\(\s*\"?([\w$]+)\"?\s*\)\s*\{", text)]
    if not starts:
        raise SequencerError(f"{path}: no cells")
    cells = {}
    for (begin, name), stop in zip(starts, [b for b, _ in starts[1:]] + [len(text)]):
        body = text[begin:stop]
        outputs = {}
        for pin, group in re.findall(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)(?=\bpin\s*\(|\bff\s*\(|\Z)", body, flags=re.S):
            function = re.search(r"\bfunction\s*:\s*\"([^\"]*)\"", group)
            if re.search(r"\bdirection\s*:\s*\"?output", group) and function:
                outputs[pin.upper()] = function.group(1)
        flop = re.search(r"\bff\s*\(\s*(\w+)\s*,\s*(\w+)\s*\)\s*\{([^}]*)\}", body)
        ff = None
        if flop:
            fields = dict(re.findall(r"\b(\w+)\s*:\s*\"([^\"]*)\"", flop.group(3)))
            ff = {"state": flop.group(1), "clocked_on": fields.get("clocked_on"),
                  "next_state": fields.get("next_state"), "clear": fields.get("clear"),
                  "preset": fields.get("preset")}
        cells[name.lower()] = {"outputs": outputs, "ff": ff}
    return cells


def evaluate(expression, values):
    """A Liberty function of pin values (!, ', *, &, +, |, ^, 0, 1 and parentheses)."""
    tokens = re.findall(r"\w+|[!'*&+|^()]|\S", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1] if position <= len(tokens) else None

    def primary():
        token = take() if peek() is not None else None
        if token == "!":
            value = not primary()
        elif token == "(":
            value = alternatives()
            if take() != ")":
                raise SequencerError(f"unbalanced {expression!r}")
        elif token in ("0", "1"):
            value = token == "1"
        elif token is not None and re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in values:
                raise SequencerError(f"{expression!r}: no value for {token}")
            value = bool(values[token])
        else:
            raise SequencerError(f"cannot read {expression!r}")
        while peek() == "'":
            take()
            value = not value
        return value

    def product():
        value = primary()
        while peek() in ("*", "&", "^") or (peek() is not None and peek() not in ("+", "|", ")")):
            operator = take() if peek() in ("*", "&", "^") else "*"
            other = primary()
            value = (value != other) if operator == "^" else (value and other)
        return value

    def alternatives():
        value = product()
        while peek() in ("+", "|"):
            take()
            value = product() or value
        return value

    result = alternatives()
    if position != len(tokens):
        raise SequencerError(f"cannot read {expression!r}")
    return result


class LogicNetlist:
    """Zero-delay logic of a flat netlist of library cells, flip-flops on their clock edges."""

    def __init__(self, netlist, liberty_cells):
        _, self.ports, instances, self.aliases = read_structural(netlist)
        self.gates, self.flops = [], []
        for cell, instance, pins in instances:
            logic = liberty_cells.get(cell.lower())
            if logic is None:
                raise SequencerError(f"{netlist}: cell {cell} is not in the Liberty")
            pins = {pin: self.node(net) for pin, net in pins.items()}
            (self.flops if logic["ff"] else self.gates).append((instance, cell.lower(), logic, pins))
        self.values = {}
        self.last_clock = {}

    def node(self, net):
        node, seen = net_name(net), set()
        while node in self.aliases and node not in seen:
            seen.add(node)
            node = self.aliases[node]
        return node

    def pin_values(self, logic, pins, state=None):
        values = {pin: self.values.get(net, False) for pin, net in pins.items()}
        if state is not None:
            values[logic["ff"]["state"]] = state
        return values

    def settle(self):
        for _ in range(len(self.gates) + len(self.flops) + 2):
            changed = False
            for _, _, logic, pins in self.gates + self.flops:
                state = None
                if logic["ff"]:
                    state = self.values.get(pins[self.flop_output(logic)], False)
                for pin, function in logic["outputs"].items():
                    if logic["ff"]:
                        continue
                    value = evaluate(function, self.pin_values(logic, pins, state))
                    if self.values.get(pins[pin]) != value:
                        self.values[pins[pin]] = value
                        changed = True
            if not changed:
                return
        raise SequencerError("the netlist's logic does not settle")

    @staticmethod
    def flop_output(logic):
        for pin, function in logic["outputs"].items():
            if function.strip() == logic["ff"]["state"]:
                return pin
        raise SequencerError("a flip-flop has no output that is its state")

    def apply(self, inputs):
        """Sets the inputs and runs every flip-flop edge that follows, until nothing moves."""
        before = dict(self.values)
        self.values.update({self.node(name): bool(value) for name, value in inputs.items()})
        for _ in range(4 * len(self.flops) + 4):
            self.settle()
            updates = {}
            for instance, _, logic, pins in self.flops:
                ff = logic["ff"]
                values = self.pin_values(logic, pins, self.values.get(pins[self.flop_output(logic)], False))
                clock = evaluate(ff["clocked_on"], values)
                if ff["clear"] and evaluate(ff["clear"], values):
                    updates[pins[self.flop_output(logic)]] = False
                elif ff["preset"] and evaluate(ff["preset"], values):
                    updates[pins[self.flop_output(logic)]] = True
                elif clock and self.last_clock.get(instance) is False:
                    # zero delay cannot tell which comes first when D moves with the clock edge
                    earlier = {pin: before.get(net, False) for pin, net in pins.items()}
                    earlier[ff["state"]] = values[ff["state"]]
                    next_state = evaluate(ff["next_state"], values)
                    if evaluate(ff["next_state"], earlier) != next_state:
                        raise SequencerError(f"{instance}: D moves with its own clock edge")
                    updates[pins[self.flop_output(logic)]] = next_state
                self.last_clock[instance] = clock
            moved = {net: value for net, value in updates.items() if self.values.get(net) != value}
            if not moved:
                return
            self.values.update(moved)
        raise SequencerError("the netlist's flip-flops do not settle")

    def flop_states(self):
        """Cell, Q, CLK and D of every flip-flop."""
        return {instance: (cell, self.values.get(pins[self.flop_output(logic)], False),
                           self.values.get(pins["CLK"], False), self.values.get(pins["D"], False))
                for instance, cell, logic, pins in self.flops}


def interval_states(logic, lead=LEAD_PERIODS, periods=CYCLE_PERIODS):
    """The states held through one refresh interval: each half period after `lead` clock periods
    from the release of reset, as (clock level, flip-flop states, output levels, every net's level)."""
    logic.apply({"clock": 0, "rst_n": 0})
    logic.apply({"clock": 0, "rst_n": 1})
    states = []
    for index in range(lead + periods):
        for level in (1, 0):
            logic.apply({"clock": level, "rst_n": 1})
            if index >= lead:
                outputs = {name: logic.values.get(logic.node(name), False) for name in SEQUENCER_OUTPUTS}
                states.append((bool(level), logic.flop_states(), outputs, dict(logic.values)))
    return states


def check_states(states):
    """The netlist must sequence as the sequencer does over one refresh interval of states."""
    clock = np.array([state[0] for state in states])
    levels = {name: np.array([state[2][name] for state in states]) for name in SEQUENCER_OUTPUTS}
    count = len(states)
    tick = levels["tick"]
    if tick.sum() * 2 != count or not all(tick[i] == tick[i + 1] for i in range(0, count, 2)):
        raise SequencerError("tick is not the clock divided by four")
    if levels["enable"].sum() != 2 or levels["sample"].sum() != 1:
        raise SequencerError(f"enable high in {levels['enable'].sum()} states and sample in "
                             f"{levels['sample'].sum()}, expected 2 and 1 in {count}")
    where = int(np.nonzero(levels["sample"])[0][0])
    if clock[where] or not (levels["enable"][where] and levels["enable"][where - 1]):
        raise SequencerError("sample is not the second half of the refresh period")
    return levels


def storage_levels(flops):
    """Level of every storage node: (instance, node) to high or low."""
    levels = {}
    for instance, (cell, state, clock, data) in flops.items():
        nodes = FLOP_NODES.get(cell)
        if nodes is None:
            raise SequencerError(f"no storage nodes known for {cell}")
        master = state if clock else data
        for (true, complement), level in ((nodes["slave"], state), (nodes["master"], master)):
            levels[(instance, true)] = level
            levels[(instance, complement)] = not level
    return levels


def sequencer_deck(header, cells, ports, subckt, states, temp, vdd, hold=HOLD, name="sequencer_leakage"):
    """The netlist held in each state in turn, one record file per state."""
    if sorted(ports) != sorted(("clock", "rst_n") + SEQUENCER_OUTPUTS):
        raise SequencerError(f"sequencer ports {ports}, expected clock, rst_n, {', '.join(SEQUENCER_OUTPUTS)}")
    nodes = {"clock": "clock", "rst_n": "rst_n", **{output: output for output in SEQUENCER_OUTPUTS}}
    lines = [
        "* synthesized sequencer on the kit's cells, held in each state of one refresh interval",
        f".include {header}",
        f".temp {temp:g}",
        "",
        cells,
        subckt,
        f"vsupply vdd 0 {vdd:g}",
        f"vreset rst_n 0 {vdd:g}",
        "vclock clock 0 0",
        f"xsequencer {' '.join(nodes[port] for port in ports)} vdd 0 tick_sequencer_cells",
        "",
        "* storage ties",
    ]
    ties = sorted(storage_levels(states[0][1]))
    for instance, node in ties:
        lines.append(f"vtie_{instance}_{node} tie_{instance}_{node} 0 0")
        lines.append(f"rtie_{instance}_{node} tie_{instance}_{node} xsequencer.x{instance}.{node} {TIE:g}")
    vectors = ["i(vsupply)"] + [f"v({output})" for output in SEQUENCER_OUTPUTS]
    vectors += [f"i(vtie_{instance}_{node})" for instance, node in ties]
    lines += [f".options {SOLVER}", "", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "save " + " ".join(vectors[:4])]
    lines += [f"save i(vtie_{instance}_{node})" for instance, node in ties]
    for index, (clock, flops, _, _) in enumerate(states):
        levels = storage_levels(flops)
        if sorted(levels) != ties:
            raise SequencerError(f"state {index} has other flip-flops")
        lines.append(f"alter vclock dc = {vdd if clock else 0:g}")
        lines += [f"alter vtie_{instance}_{node} dc = {vdd if levels[(instance, node)] else 0:g}"
                  for instance, node in ties]
        lines.append(f"tran {hold / 10:g} {hold:g} 0 {hold / 5:g}")
        lines.append(f"wrdata {name}_{index}.txt " + " ".join(vectors))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def state_power(data, index, state, vdd, hold=HOLD, settled=SETTLED):
    """Power in watts delivered to the netlist over the settled end of the hold, by the supply and
    the ties. The outputs must end at the levels of the state and no tie may carry more than
    TIE_LIMIT, so a cell that disagrees with its state fails."""
    _, flops, outputs, _ = state
    for output, level in outputs.items():
        if abs(data[f"v({output})"][-1] - (vdd if level else 0)) > 0.1 * vdd:
            raise SequencerError(f"state {index}: {output} did not end {'high' if level else 'low'}")
    start = hold * (1 - settled)
    # a source's current is positive into its positive pin, so a supplying source reads negative
    power = -measure.window_average(data["time"], data["i(vsupply)"], start, hold) * vdd
    for (instance, node), level in storage_levels(flops).items():
        current = measure.window_average(data["time"], data[f"i(vtie_{instance}_{node})"], start, hold)
        if abs(current) > TIE_LIMIT:
            raise SequencerError(f"state {index}: the tie on {instance} {node} carries {current:.3g} A")
        power -= current * (vdd if level else 0)
    return power


def run(folder, name, text):
    """Runs one deck with ngspice in folder; an error or an unfinished run fails."""
    folder = Path(folder).resolve()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    bad = []
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            lowered = line.lower()
            if (("error" in lowered and "errors" not in lowered) or "timestep too small" in lowered
                    or "too many args" in lowered):
                bad.append(line.strip())
    if result.returncode != 0 or bad or not log.is_file():
        raise SequencerError(f"ngspice failed on {deck.name} (exit {result.returncode}): {' | '.join(bad[:3])}")
    return folder / f"{name}.txt"


def sequencer_leakage(folder, header, stdcell, liberty, netlist, temp, vdd, hold=HOLD):
    """Mean power in watts over the states of one refresh interval, each held for the same time, and
    each output's duty."""
    ports, subckt = netlist_subckt(netlist, kit_ports(stdcell))
    cells = kit_cells(stdcell, {cell for cell, _, _ in read_structural(netlist)[2]})
    states = interval_states(LogicNetlist(netlist, read_functions(liberty)))
    levels = check_states(states)
    text, vectors = sequencer_deck(header, cells, ports, subckt, states, temp, vdd, hold)
    run(folder, "sequencer_leakage", text)
    power = []
    for index, state in enumerate(states):
        data = measure.read_wrdata(Path(folder) / f"sequencer_leakage_{index}.txt", vectors)
        power.append(state_power(data, index, state, vdd, hold))
    duties = {name: float(value.mean()) for name, value in levels.items()}
    duties["clock"] = float(np.mean([state[0] for state in states]))
    return float(np.mean(power)), duties


def stand_ins(path, ports_by_cell, subckt="tick_logic"):
    """Kit cells placed in a subcircuit: (instance, cell, input nets)."""
    text = Path(path).read_text(errors="replace")
    match = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends\b", text, flags=re.M | re.S | re.I)
    if not match:
        raise SequencerError(f"{path}: no subcircuit {subckt}")
    cells = []
    for line in match.group(0).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell = words[-1].lower()
        order = ports_by_cell.get(cell)
        if order is None:
            continue
        if len(order) != len(words) - 2:
            raise SequencerError(f"{path}: {words[0]} does not match the kit's {cell}")
        inputs = [net for pin, net in zip(order, words[1:-1]) if pin not in SUPPLY_PINS + OUTPUT_PINS]
        cells.append((words[0].lower(), cell, inputs))
    if not cells:
        raise SequencerError(f"{path}: no kit cells in {subckt}")
    return cells


def input_duty(net, duties):
    """Fraction of the time a stand-in input is high: clock, or a sequencer output behind its bridge."""
    key = net.lower().removesuffix("_model")
    if key not in duties:
        raise SequencerError(f"no duty for stand-in input {net}")
    return duties[key]


def standin_deck(header, library, ports_by_cell, cells, temp, vdd, hold=HOLD):
    """Each stand-in twice, inputs held low and held high, each on its own supply."""
    lines = [
        "* tick_logic stand-in cells alone, inputs held low and high",
        f".include {header}",
        f".temp {temp:g}",
        library,
        f"vhigh high 0 {vdd:g}",
        "vlow low 0 0",
    ]
    sources = []
    for instance, cell, inputs in cells:
        for level in ("low", "high"):
            source = f"v{instance}_{level}"
            sources.append(source)
            lines.append(f"{source} vdd_{instance}_{level} 0 {vdd:g}")
            nodes = {"VDD": f"vdd_{instance}_{level}", "VSS": "0"}
            pins = [nodes.get(pin, f"{pin.lower()}_{instance}_{level}" if pin in OUTPUT_PINS else level)
                    for pin in ports_by_cell[cell]]
            lines.append(f"{instance}_{level} {' '.join(pins)} {cell}")
    vectors = [f"i({source})" for source in sources]
    lines += [
        f".options {SOLVER}",
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        f"tran {hold / 100:g} {2 * hold:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata standin_leakage.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


def weighted_leakage(cells, power, duties):
    """Each stand-in's leakage in watts weighted by the time its inputs are high, from its power with
    the inputs held low and held high ({(instance, "low" or "high"): watts}). Every input of a
    stand-in must be on one net, so that the cell is either all low or all high."""
    each = {}
    for instance, _, inputs in cells:
        if len(set(inputs)) != 1:
            raise SequencerError(f"{instance} has inputs on more than one net")
        duty = input_duty(inputs[0], duties)
        if not 0 <= duty <= 1:
            raise SequencerError(f"duty {duty!r} of {inputs[0]} is not a fraction")
        each[instance] = power[(instance, "low")] * (1 - duty) + power[(instance, "high")] * duty
    return sum(each.values()), each


def standin_leakage(folder, header, stdcell, logic, duties, temp, vdd, hold=HOLD):
    """Stand-in leakage in watts at the corner, each cell weighted by the time its inputs are high."""
    ports_by_cell = kit_ports(stdcell)
    cells = stand_ins(logic, ports_by_cell)
    library = kit_cells(stdcell, {cell for _, cell, _ in cells})
    text, vectors = standin_deck(header, library, ports_by_cell, cells, temp, vdd, hold)
    data = measure.read_wrdata(run(folder, "standin_leakage", text), vectors)
    power = {}
    for instance, _, _ in cells:
        for level in ("low", "high"):
            current = data[f"i(v{instance}_{level})"]
            power[(instance, level)] = -measure.window_average(data["time"], current, hold, 2 * hold) * vdd
    return weighted_leakage(cells, power, duties)
