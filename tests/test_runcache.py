import threading

import pytest

from tick import runcache

DECK = """* deck
.include {a}
.lib {b} mos_tt
.temp 27
"""


def files(tmp_path, a_text="a", b_text="b", folder="one"):
    where = tmp_path / folder
    where.mkdir(exist_ok=True)
    (where / "a.spice").write_text(a_text)
    (where / "b.lib").write_text(b_text)
    return DECK.format(a=where / "a.spice", b=where / "b.lib")


def test_key_ignores_the_folder_but_not_the_contents(tmp_path):
    here = runcache.deck_key(files(tmp_path, folder="one"))
    there = runcache.deck_key(files(tmp_path, folder="two"))
    assert here == there
    assert runcache.deck_key(files(tmp_path, a_text="other", folder="three")) != here
    assert runcache.deck_key(files(tmp_path, folder="four").replace(".temp 27", ".temp 70")) != here


def test_key_ignores_comment_lines_only(tmp_path):
    plain = runcache.deck_key(files(tmp_path, a_text="r1 a b 1k\n", folder="one"))
    named = runcache.deck_key(files(tmp_path, a_text="* The cells of bench tempco\nr1 a b 1k\n", folder="two"))
    changed = runcache.deck_key(files(tmp_path, a_text="r1 a b 2k\n", folder="three"))
    assert plain == named != changed


def test_key_covers_extra_files(tmp_path):
    text = files(tmp_path)
    extra = tmp_path / "seq.vvp"
    extra.write_text("one")
    first = runcache.deck_key(text, [extra])
    extra.write_text("two")
    assert runcache.deck_key(text, [extra]) != first


def test_missing_include_fails(tmp_path):
    with pytest.raises(runcache.CacheError):
        runcache.deck_key(".include /nonexistent/nokit.spice\n")


def test_stored_value_is_read_back(tmp_path):
    with runcache.entry(tmp_path, "k") as record:
        assert record["value"] is None
        record["value"] = 9.0372e-3
    with runcache.entry(tmp_path, "k") as record:
        assert record["value"] == 9.0372e-3


def test_nothing_is_stored_after_an_error(tmp_path):
    with pytest.raises(ZeroDivisionError):
        with runcache.entry(tmp_path, "k") as record:
            record["value"] = 1.0
            1 / 0
    with runcache.entry(tmp_path, "k") as record:
        assert record["value"] is None


@pytest.mark.parametrize("text", ["", "{}", '{"value": "10ms"}', '{"value": NaN}', "[1, 2]"])
def test_garbled_store_fails(tmp_path, text):
    (tmp_path / "k.json").write_text(text)
    with pytest.raises(runcache.CacheError):
        with runcache.entry(tmp_path, "k"):
            pass


def test_second_user_waits_for_the_first(tmp_path):
    started, seen = threading.Event(), []

    def first():
        with runcache.entry(tmp_path, "k") as record:
            started.set()
            threading.Event().wait(0.2)
            record["value"] = 2.5

    worker = threading.Thread(target=first)
    worker.start()
    started.wait()
    with runcache.entry(tmp_path, "k") as record:
        seen.append(record["value"])
    worker.join()
    assert seen == [2.5]
