import pytest

from tick.reduce import ReduceError, main, reduce_text

HEAD = ".subckt core a b vss\n"
JUNCTIONS = "ad=1p as=1p pd=4u ps=4u"
TAIL = ".ends core\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.lower().startswith("x")]


def test_parallel_units_merge_with_sums():
    text = HEAD + (
        "X0 a g vss vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=25u\n"
        "Cw0 a vss 1.5e-15\n"
        "X1 a g vss vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=25u\n"
        "X2 a g vss vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=25u\n") + TAIL
    reduced, before, after = reduce_text(text)
    assert (before, after) == (3, 1)
    [words] = devices(reduced)
    values = dict(word.split("=") for word in words[6:])
    assert float(values["w"]) == pytest.approx(24e-6)
    assert float(values["ad"]) == pytest.approx(8.16e-12)
    assert float(values["ps"]) == pytest.approx(50.04e-6)
    assert values["ng"] == "3"
    assert values["l"] == "25u"
    assert "Cw0 a vss 1.5e-15" in reduced


def test_swapped_source_and_drain_merge():
    text = HEAD + (f"X0 a g b vss sg13_hv_nmos w=10.24u l=8u {JUNCTIONS}\n"
                   f"X1 b g a vss sg13_hv_nmos w=10.24u l=8u {JUNCTIONS}\n") + TAIL
    reduced, _, after = reduce_text(text)
    assert after == 1
    assert devices(reduced)[0][1:4] == ["a", "g", "b"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unlike_units_stay_apart_in_either_order(order):
    lines = [f"X0 a g vss vss sg13_hv_nmos w=8u l=25u {JUNCTIONS}", f"X1 a h vss vss sg13_hv_nmos w=4u l=25u {JUNCTIONS}"]
    text = HEAD + "\n".join(lines[i] for i in order) + "\n" + TAIL
    reduced, _, after = reduce_text(text)
    assert after == 2
    widths = {words[2]: dict(w.split("=") for w in words[6:])["w"] for words in devices(reduced)}
    assert float(widths["g"]) == pytest.approx(8e-6)
    assert float(widths["h"]) == pytest.approx(4e-6)


def test_shorted_dummy_is_left_out_and_resistors_kept():
    text = HEAD + (f"X0 vss vss vss vss sg13_hv_nmos w=10.24u l=8u {JUNCTIONS}\n"
                   f"X1 a g vss vss sg13_hv_nmos w=8u l=25u {JUNCTIONS}\n"
                   "X2 a b vss rppd l=100u w=0.5u b=0\n") + TAIL
    reduced, before, after = reduce_text(text)
    assert (before, after) == (2, 1)
    assert "X2 a b vss rppd l=100u w=0.5u b=0" in reduced
    assert not any(words[0] == "X0" for words in devices(reduced))


@pytest.mark.parametrize("text", [
    HEAD + f"X0 a g vss vss sg13_hv_nmos l=25u {JUNCTIONS}\n" + TAIL,
    HEAD + "X0 a g vss vss sg13_hv_nmos w=8u l=25u\n" + TAIL,
    HEAD + f"X0 a g vss vss sg13_hv_nmos w=8q l=25u {JUNCTIONS}\nX1 a g vss vss sg13_hv_nmos w=8u l=25u {JUNCTIONS}\n" + TAIL,
    HEAD + f"X0 a g vss vss sg13_hv_nmos w=8u l=25u {JUNCTIONS} bogus\n" + TAIL,
    f"X0 a g vss vss sg13_hv_nmos w=8u l=25u {JUNCTIONS}\n",
    HEAD + "X0 a b vss rppd l=100u w=0.5u b=0\n" + TAIL,
    "+ w=8u\n" + HEAD + TAIL,
])
def test_garbled_input_fails(text):
    with pytest.raises(ReduceError):
        reduce_text(text)


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
