from pathlib import Path

import numpy as np
import pytest

from tick import sequencer

CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = CASES / "sequencer_cells.lib"
PORTS = CASES / "sequencer_cells.spice"
RIPPLE = CASES / "sequencer_ripple.v"


def ripple():
    return sequencer.LogicNetlist(RIPPLE, sequencer.read_functions(LIBERTY))


def levels(logic, *names):
    return tuple(int(logic.values[logic.node(name)]) for name in names)


# Liberty functions

@pytest.mark.parametrize("expression, values, result", [
    ("!(!A_N*B)", {"A_N": 0, "B": 1}, False),
    ("!(!A_N*B)", {"A_N": 1, "B": 1}, True),
    ("A+B*C", {"A": 0, "B": 1, "C": 0}, False),
    ("A+B*C", {"A": 1, "B": 0, "C": 0}, True),
    ("(A+B)*C", {"A": 1, "B": 0, "C": 0}, False),
    ("A'", {"A": 1}, False),
    ("A B", {"A": 1, "B": 0}, False),
    ("(A^B)", {"A": 1, "B": 0}, True),
    ("!((A1+A2)*B1)", {"A1": 0, "A2": 1, "B1": 1}, False),
])
def test_function_known_answers(expression, values, result):
    assert sequencer.evaluate(expression, values) is result


@pytest.mark.parametrize("expression", ["(A*B", "A**", "A+C"])
def test_garbled_or_unknown_function_raises(expression):
    with pytest.raises(sequencer.SequencerError):
        sequencer.evaluate(expression, {"A": 1, "B": 0})


def test_liberty_functions_and_flip_flop():
    cells = sequencer.read_functions(LIBERTY)
    assert cells["tiny_nand2b"] == {"outputs": {"Y": "!(!A_N*B)"}, "ff": None}
    assert cells["tiny_dff"]["ff"]["clocked_on"] == "CLK"
    assert cells["tiny_dff"]["ff"]["clear"] == "!RESET_B"


# zero-delay logic

def test_ripple_divides_by_two_and_four_on_rising_edges():
    logic = ripple()
    logic.apply({"clock": 0, "rst_n": 0})
    assert levels(logic, "first", "second") == (0, 0)
    logic.apply({"clock": 0, "rst_n": 1})
    seen = []
    for _ in range(4):
        for level in (1, 0):
            logic.apply({"clock": level, "rst_n": 1})
            seen.append(levels(logic, "first", "second"))
    # the second stage moves when the first falls
    assert seen == [(1, 0), (1, 0), (0, 1), (0, 1), (1, 1), (1, 1), (0, 0), (0, 0)]


def test_clear_wins_over_the_clock():
    logic = ripple()
    logic.apply({"clock": 0, "rst_n": 1})
    logic.apply({"clock": 1, "rst_n": 1})
    logic.apply({"clock": 0, "rst_n": 0})
    logic.apply({"clock": 1, "rst_n": 0})
    assert levels(logic, "first", "second") == (0, 0)


def test_combinational_output_follows_its_function():
    logic = ripple()
    logic.apply({"clock": 0, "rst_n": 0})
    logic.apply({"clock": 0, "rst_n": 1})
    for _ in range(3):
        logic.apply({"clock": 1, "rst_n": 1})
        logic.apply({"clock": 0, "rst_n": 1})
    first, second = levels(logic, "first", "second")
    assert levels(logic, "mixed") == (int(not (not first and second)),)


def test_flop_states_report_q_clock_and_d():
    logic = ripple()
    logic.apply({"clock": 0, "rst_n": 0})
    logic.apply({"clock": 0, "rst_n": 1})
    logic.apply({"clock": 1, "rst_n": 1})
    states = logic.flop_states()
    assert states["n3"] == ("tiny_dff", True, True, False)
    assert states["n5"] == ("tiny_dff", False, False, True)


def test_d_moving_with_its_clock_raises():
    logic = sequencer.LogicNetlist(CASES / "sequencer_race.v", sequencer.read_functions(LIBERTY))
    logic.apply({"clock": 0, "rst_n": 0})
    logic.apply({"clock": 0, "rst_n": 1})
    logic.apply({"clock": 1, "rst_n": 1})
    with pytest.raises(sequencer.SequencerError, match="moves with its own clock"):
        logic.apply({"clock": 0, "rst_n": 1})
        logic.apply({"clock": 1, "rst_n": 1})


def test_cell_missing_from_liberty_raises():
    with pytest.raises(sequencer.SequencerError, match="tiny_nor2"):
        sequencer.LogicNetlist(CASES / "leakage_missing.v", sequencer.read_functions(LIBERTY))


# netlist to SPICE

def test_subcircuit_follows_kit_pin_order_and_assigns():
    ports, text = sequencer.netlist_subckt(RIPPLE, sequencer.kit_ports(PORTS), name="cells")
    lines = text.splitlines()
    assert ports == ["clock", "rst_n", "first", "second", "mixed"]
    assert lines[0] == ".subckt cells clock rst_n stage_0 stage_1 mixed vdd vss"
    assert "xn5 stage_1 n0 n1 rst_n vdd vss tiny_dff" in lines
    assert "xn6 mixed stage_0 stage_1 vdd vss tiny_nand2b" in lines
    assert lines[-1] == ".ends cells"


def test_internal_net_never_becomes_ground():
    assert sequencer.net_name("_0_") == "n0"
    assert sequencer.net_name("count[3]") == "count_3"


@pytest.mark.parametrize("case, match", [("leakage_missing.v", "tiny_nor2"), ("leakage_garbled.v", "exactly one module")])
def test_bad_netlist_raises(case, match):
    with pytest.raises(sequencer.SequencerError, match=match):
        sequencer.netlist_subckt(CASES / case, sequencer.kit_ports(PORTS))


def test_missing_netlist_raises():
    with pytest.raises(OSError):
        sequencer.netlist_subckt(CASES / "absent.v", sequencer.kit_ports(PORTS))


def test_kit_cells_copies_only_the_named_cells():
    text = sequencer.kit_cells(PORTS, {"tiny_inv", "TINY_DFF"})
    assert ".subckt tiny_inv Y A VDD VSS" in text and ".subckt tiny_dff" in text
    assert "tiny_buf" not in text
    with pytest.raises(sequencer.SequencerError, match="tiny_absent"):
        sequencer.kit_cells(PORTS, {"tiny_absent"})


# states of one refresh interval

def make_states(enable=(0, 1), sample=1, tick_shift=0, count=200):
    states = []
    for index in range(count):
        clock = index % 2 == 0
        outputs = {"enable": index in enable, "sample": index == sample,
                   "tick": ((index + tick_shift) // 4) % 2 == 1}
        states.append((clock, {}, outputs, {}))
    return states


def test_good_interval_passes():
    result = sequencer.check_states(make_states())
    assert result["enable"].sum() == 2 and result["tick"].mean() == 0.5


@pytest.mark.parametrize("states, match", [
    (make_states(sample=0), "second half"),
    (make_states(enable=(1, 2), sample=2), "second half"),
    (make_states(enable=(0, 1, 2, 3)), "enable high in 4"),
    (make_states(tick_shift=1), "divided by four"),
])
def test_bad_interval_raises(states, match):
    with pytest.raises(sequencer.SequencerError, match=match):
        sequencer.check_states(states)


def test_master_follows_d_while_clock_is_low():
    flops = {"a": ("sg13g2_dfrbpq_1", True, True, False), "b": ("sg13g2_dfrbpq_1", True, False, False)}
    levels = sequencer.storage_levels(flops)
    assert (levels[("a", "net5")], levels[("a", "net2")]) == (True, False)
    assert (levels[("a", "net4")], levels[("a", "net6")]) == (True, False)
    assert (levels[("b", "net4")], levels[("b", "net6")]) == (False, True)
    with pytest.raises(sequencer.SequencerError, match="no storage nodes"):
        sequencer.storage_levels({"c": ("sg13g2_dfxtp_1", True, True, True)})


def record(supply, ties, enable=0.0, hold=20e-6):
    time = np.linspace(0, hold, 21)
    data = {"time": time, "i(vsupply)": np.full_like(time, supply), "v(enable)": np.full_like(time, enable)}
    data.update({f"i(vtie_a_{node})": np.full_like(time, current) for node, current in ties.items()})
    return data


STATE = (True, {"a": ("sg13g2_dfrbpq_1", True, True, True)}, {"enable": False}, {})
QUIET = {"net5": 0.0, "net2": 0.0, "net4": 0.0, "net6": 0.0}


def test_state_power_sign_and_scale():
    assert sequencer.state_power(record(-4e-9, QUIET), 0, STATE, 1.2) == pytest.approx(4.8e-9)


def test_state_power_counts_a_tie_that_supplies_a_high_node():
    ties = dict(QUIET, net5=-1e-11, net2=-1e-11)
    # only the tie at 1.2 V delivers power; the one at 0 V sinks it
    assert sequencer.state_power(record(-4e-9, ties), 0, STATE, 1.2) == pytest.approx(4.812e-9)


def test_state_power_averages_the_settled_end_only():
    data = record(-4e-9, QUIET)
    data["i(vsupply)"][:10] = -8e-9
    assert sequencer.state_power(data, 0, STATE, 1.2) == pytest.approx(4.8e-9)


def test_fighting_tie_raises():
    with pytest.raises(sequencer.SequencerError, match="tie on a net6"):
        sequencer.state_power(record(-4e-9, dict(QUIET, net6=5e-6)), 0, STATE, 1.2)


def test_output_at_the_wrong_level_raises():
    with pytest.raises(sequencer.SequencerError, match="enable"):
        sequencer.state_power(record(-4e-9, QUIET, enable=1.2), 0, STATE, 1.2)


def test_missing_record_column_raises():
    data = record(-4e-9, QUIET)
    del data["i(vtie_a_net4)"]
    with pytest.raises(KeyError):
        sequencer.state_power(data, 0, STATE, 1.2)


# stand-ins

def test_stand_ins_found_with_their_inputs():
    cells = sequencer.stand_ins(CASES / "sequencer_logic.spice", sequencer.kit_ports(PORTS))
    assert cells == [("xenable", "tiny_buf", ["enable_model"]), ("xtick", "tiny_buf", ["tick_model"]),
                     ("xclockload", "tiny_nand2", ["clock", "clock"])]


def test_stand_in_leakage_weighted_by_duty():
    cells = [("xenable", "tiny_buf", ["enable_model"]), ("xclockload", "tiny_nand2", ["clock", "clock"])]
    power = {("xenable", "low"): 1.0, ("xenable", "high"): 3.0,
             ("xclockload", "low"): 10.0, ("xclockload", "high"): 30.0}
    total, each = sequencer.weighted_leakage(cells, power, {"enable": 0.01, "clock": 0.5})
    assert each == pytest.approx({"xenable": 1.02, "xclockload": 20.0})
    assert total == pytest.approx(21.02)
    # swapped levels move the figure
    swapped = {(name, "high" if level == "low" else "low"): value for (name, level), value in power.items()}
    assert sequencer.weighted_leakage(cells, swapped, {"enable": 0.01, "clock": 0.5})[0] == pytest.approx(22.98)


@pytest.mark.parametrize("cells, duties, match", [
    ([("xenable", "tiny_buf", ["enable_model"])], {"clock": 0.5}, "no duty"),
    ([("xmixed", "tiny_nand2", ["clock", "enable_model"])], {"clock": 0.5, "enable": 0.01}, "more than one net"),
    ([("xenable", "tiny_buf", ["enable_model"])], {"enable": 1.5}, "not a fraction"),
])
def test_bad_stand_in_raises(cells, duties, match):
    power = {(cells[0][0], "low"): 1.0, (cells[0][0], "high"): 1.0}
    with pytest.raises(sequencer.SequencerError, match=match):
        sequencer.weighted_leakage(cells, power, duties)


def test_subcircuit_without_stand_ins_raises():
    with pytest.raises(sequencer.SequencerError, match="no subcircuit"):
        sequencer.stand_ins(CASES / "sequencer_logic.spice", sequencer.kit_ports(PORTS), subckt="tick_other")
