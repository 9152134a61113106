"""Decks that two benches write alike run once: the key of a deck, and the kept log."""

import pytest

from wacon import ngspice

DIVIDER = """* the cells of bench {bench}
.subckt half a b
r1 a b 1k
r2 b 0 {ohms}
.ends
"""
DECK = """divider
.include "{cells}"
v1 in 0 dc 1
x1 in out half
.op
.control
run
print v(out)
.endc
.end
"""


def write(folder, bench="one", ohms="1k"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(DIVIDER.format(bench=bench, ohms=ohms))
    deck = folder / "divider.sp"
    deck.write_text(DECK.format(cells=folder / "cells.spice"))
    return deck


@pytest.fixture(autouse=True)
def no_startup(monkeypatch, tmp_path):
    (tmp_path / "init").mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "init"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))


def test_the_same_deck_in_two_folders_with_other_comments_has_one_key(tmp_path):
    assert ngspice.deck_key(write(tmp_path / "a", "one")) == ngspice.deck_key(write(tmp_path / "b", "two"))


def test_a_value_changed_in_an_included_file_changes_the_key(tmp_path):
    assert ngspice.deck_key(write(tmp_path / "a")) != ngspice.deck_key(write(tmp_path / "b", ohms="2k"))


def test_the_start_up_file_changes_the_key(tmp_path):
    deck = write(tmp_path / "a")
    before = ngspice.deck_key(deck)
    (tmp_path / "init" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    assert ngspice.deck_key(deck) != before


def test_a_file_of_the_kit_stands_by_name(tmp_path):
    deck = tmp_path / "a" / "kit.sp"
    deck.parent.mkdir()
    deck.write_text(f'kit\n.include "{tmp_path / "kit" / "models.spice"}"\n.end\n')
    other = tmp_path / "a" / "other.sp"
    other.write_text(f'kit\n.include "{tmp_path / "kit" / "corner.spice"}"\n.end\n')
    assert ngspice.deck_key(deck) != ngspice.deck_key(other)


def test_a_missing_include_fails(tmp_path):
    deck = write(tmp_path / "a")
    (tmp_path / "a" / "cells.spice").unlink()
    with pytest.raises(ngspice.SimulationError, match="no file"):
        ngspice.deck_key(deck)


@pytest.mark.parametrize("card", ['.lib "models.lib" tt', '.model logic d_cosim simulation="./logic.so"',
                                  '.include more.spice $ an include that the key would not read'])
def test_a_deck_that_reads_a_file_otherwise_cannot_be_kept(tmp_path, card):
    deck = write(tmp_path / "a")
    deck.write_text(deck.read_text().replace(".op", f"{card}\n.op"))
    with pytest.raises(ngspice.SimulationError, match="would not follow"):
        ngspice.deck_key(deck)


def test_the_second_bench_takes_the_first_run_log(tmp_path, capsys):
    cache = tmp_path / "cache"
    first = ngspice.run(write(tmp_path / "a", "one"), cache)
    assert "not simulated again" not in capsys.readouterr().out
    second = ngspice.run(write(tmp_path / "b", "two"), cache)
    said = capsys.readouterr().out
    assert "not simulated again" in said and str(tmp_path / "a" / "divider.sp") in said
    assert second == first and (tmp_path / "b" / "divider.log").read_text() == first
    assert "0.5" in first.replace("5.000000e-01", "0.5")


def test_another_value_is_simulated_again(tmp_path, capsys):
    cache = tmp_path / "cache"
    ngspice.run(write(tmp_path / "a"), cache)
    text = ngspice.run(write(tmp_path / "b", ohms="3k"), cache)
    assert "not simulated again" not in capsys.readouterr().out
    assert "7.500000e-01" in text


def test_a_failed_run_is_not_kept(tmp_path):
    cache = tmp_path / "cache"
    deck = write(tmp_path / "a")
    deck.write_text(deck.read_text().replace("x1 in out half", "x1 in out nosuchcell"))
    for _ in range(2):
        with pytest.raises(ngspice.SimulationError):
            ngspice.run(deck, cache)
    assert not list(cache.glob("*.log"))
