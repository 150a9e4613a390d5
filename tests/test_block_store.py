# Block result store tests
import json

import pytest

from model import block_store, blocks

DECK = """* divider
.include {netlist}
v1 in 0 dc 1.0
x1 in out divider
.control
op
echo "blocks: out = $&v(out)"
dc v1 0 1 0.5
set wr_vecnames
wrdata divider.txt v(out)
.endc
.end
"""
DIVIDER = ".subckt divider in out\nr1 in out {top}\nr2 out 0 1k\n.ends\n"


def setting(tmp_path, top="1k", where="a"):
    """A run folder whose netlist holds a divider with the given top resistor."""
    folder = tmp_path / where
    folder.mkdir()
    netlist = folder / "cells.spice"
    netlist.write_text(DIVIDER.format(top=top))
    return folder, DECK.format(netlist=netlist)


def out_of(text):
    return blocks.read_figures(text, ["out"])["out"]


def test_without_a_store_every_deck_simulates(tmp_path, monkeypatch):
    monkeypatch.delenv(block_store.VARIABLE, raising=False)
    folder, deck = setting(tmp_path)
    text, cpu = blocks.run_deck(folder, "divider", deck)
    assert out_of(text) == pytest.approx(0.5, rel=1e-6)
    assert not any(path.name.startswith("store") for path in tmp_path.iterdir())


def test_the_same_deck_elsewhere_comes_from_the_store(tmp_path, monkeypatch):
    monkeypatch.setenv(block_store.VARIABLE, str(tmp_path / "store"))
    first, deck = setting(tmp_path, where="model")
    text, _ = blocks.run_deck(first, "divider", deck)
    second, again = setting(tmp_path, where="lane")
    assert again != deck

    def no_simulation(*args, **kwargs):
        raise AssertionError("ngspice ran for a stored deck")

    monkeypatch.setattr(blocks.subprocess, "run", no_simulation)
    stored, cpu = blocks.run_deck(second, "divider", again)
    assert cpu == 0.0 and stored == text
    assert (second / "divider.txt").read_text() == (first / "divider.txt").read_text()
    assert (second / "divider.sp").read_text() == again


def test_a_changed_circuit_simulates_again(tmp_path, monkeypatch):
    monkeypatch.setenv(block_store.VARIABLE, str(tmp_path / "store"))
    first, deck = setting(tmp_path, top="1k", where="clean")
    blocks.run_deck(first, "divider", deck)
    patched, deck = setting(tmp_path, top="3k", where="patched")
    text, _ = blocks.run_deck(patched, "divider", deck)
    assert out_of(text) == pytest.approx(0.25, rel=1e-6)


def test_a_nested_include_is_part_of_the_key(tmp_path):
    for value in ("1k", "2k"):
        (tmp_path / "inner.sp").write_text(f"r1 a b {value}\n")
        (tmp_path / "outer.sp").write_text(".include inner.sp\n")
        if value == "1k":
            one = block_store.key(".include outer.sp\n", tmp_path)
    assert block_store.key(".include outer.sp\n", tmp_path) != one


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(block_store.StoreError, match="missing"):
        block_store.key(".include nothing.sp\n", tmp_path)


def test_a_failing_deck_is_not_stored(tmp_path, monkeypatch):
    monkeypatch.setenv(block_store.VARIABLE, str(tmp_path / "store"))
    folder, deck = setting(tmp_path)
    broken = deck.replace("x1 in out divider", "x1 in out nosuchcell")
    with pytest.raises(blocks.BlockError):
        blocks.run_deck(folder, "divider", broken)
    assert not (tmp_path / "store").exists() or not any((tmp_path / "store").iterdir())


@pytest.mark.parametrize("damage", ["manifest", "output", "listing"])
def test_a_garbled_entry_fails(tmp_path, monkeypatch, damage):
    monkeypatch.setenv(block_store.VARIABLE, str(tmp_path / "store"))
    folder, deck = setting(tmp_path, where="first")
    blocks.run_deck(folder, "divider", deck)
    entry = next(path for path in (tmp_path / "store").iterdir() if not path.name.startswith("."))
    if damage == "manifest":
        (entry / block_store.MANIFEST).write_text("{")
    elif damage == "output":
        (entry / "divider.txt").unlink()
    else:
        (entry / block_store.MANIFEST).write_text(json.dumps({"outputs": ["other.txt"]}))
    again, deck = setting(tmp_path, where="second")
    with pytest.raises(blocks.BlockError, match="store entry"):
        blocks.run_deck(again, "divider", deck)


NETLIST = """.subckt receiver in out
x1 in mid stage $ first stage
x2 mid out stage
.ends
.subckt stage a b
r1 a b {stage}
.ends
.subckt driver a b
r1 a b {driver}
.ends
"""
RECEIVER_DECK = ".include cells.spice\nx1 in out receiver\n.control\nop\n.endc\n"


def key_with(tmp_path, stage="1k", driver="1k", extra=""):
    (tmp_path / "cells.spice").write_text(NETLIST.format(stage=stage, driver=driver) + extra)
    return block_store.key(RECEIVER_DECK, tmp_path)


def test_a_cell_the_deck_never_reaches_leaves_the_key(tmp_path):
    assert key_with(tmp_path, driver="2k") == key_with(tmp_path, driver="1k")


def test_a_cell_reached_two_levels_down_changes_the_key(tmp_path):
    assert key_with(tmp_path, stage="2k") != key_with(tmp_path, stage="1k")


def test_a_top_level_line_or_second_definition_changes_the_key(tmp_path):
    clean = key_with(tmp_path)
    assert key_with(tmp_path, extra=".param scale=2\n") != clean
    assert key_with(tmp_path, extra=".subckt stage a b\nr1 a b 5k\n.ends\n") != clean


def test_a_subcircuit_without_its_end_fails(tmp_path):
    with pytest.raises(block_store.StoreError, match="no .ends"):
        key_with(tmp_path, extra=".subckt open a b\nr1 a b 1k\n")


def test_control_text_after_a_dollar_is_part_of_the_key(tmp_path):
    one = block_store.key('echo "blocks: out = $&v(out)"\n', tmp_path)
    assert block_store.key('echo "blocks: out = $&v(in)"\n', tmp_path) != one


def test_a_comment_leaves_the_key(tmp_path):
    clean = key_with(tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench lane\n\n" + NETLIST.format(stage="1k", driver="1k"))
    assert block_store.key(RECEIVER_DECK, tmp_path) == clean
