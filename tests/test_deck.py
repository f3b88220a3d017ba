import pytest

from measure import deck

TEXT = """title line
.param bal=0
Vt0 t0_src 0 pwl(0 0
+ 1u 0 2u 1.8)
Rt0 t0_src t0 1k
.control
echo "gain_db = 7.1e+01"
echo "gain_db = 7.2e+01"
echo "broken_db = nan"
.endc
.end
"""


def test_edit_needs_exactly_one():
    assert ".param bal=1" in deck.edit(TEXT, ".param bal=0", ".param bal=1")
    with pytest.raises(deck.DeckError, match="found 0"):
        deck.edit(TEXT, ".param bal=2", ".param bal=1")
    with pytest.raises(deck.DeckError, match="found 2"):
        deck.edit(TEXT, "echo \"gain_db", "echo \"loss_db")


def test_replace_card_takes_its_continuation():
    text = deck.replace_card(TEXT, "Vt0", "Vt0 t0_src 0 0")
    assert "Vt0 t0_src 0 0\nRt0 t0_src t0 1k" in text
    assert "+ 1u" not in text
    with pytest.raises(deck.DeckError, match="found 0"):
        deck.replace_card(TEXT, "Vt1", "Vt1 t1 0 0")


def test_cut_and_compose():
    assert deck.cut(TEXT, ".control\n").endswith("Rt0 t0_src t0 1k\n")
    with pytest.raises(deck.DeckError, match="found 0"):
        deck.cut(TEXT, ".option\n")
    composed = deck.compose(TEXT, "/h.spice", "/n.spice")
    assert composed.startswith("title line\n.include /h.spice\n.include /n.spice\n.param bal=0\n")
    with pytest.raises(deck.DeckError, match="title line and nothing else"):
        deck.compose("title only", "/h.spice", "/n.spice")


def test_figures_last_value_and_failures():
    log = "gain_db = 7.1e+01\nnote: text\ngain_db = 7.2e+01\nbroken_db = nan\n"
    assert deck.figures(log, ["gain_db"]) == {"gain_db": 72.0}
    with pytest.raises(deck.DeckError, match="not finite"):
        deck.figures(log, ["broken_db"])
    with pytest.raises(deck.DeckError, match="printed no ugf_mhz"):
        deck.figures(log, ["gain_db", "ugf_mhz"])
    with pytest.raises(deck.DeckError, match="not a number"):
        deck.figures("gain_db = high\n", ["gain_db"])


DIVIDER = """divider
.include cells.spice
Vin in 0 1
Xdivider in out 0 divider
.control
op
echo "out_v = $&v(out)"
wrdata out.dat v(out)
.endc
.end
"""


def write_cells(root, lower, comment):
    (root / "cells.spice").write_text(f"* {comment}\n.subckt divider top mid bottom\n"
                                      f"R1 top mid 1k\nR2 mid bottom {lower}\n.ends\n")


def test_run_simulates_in_its_own_folder(tmp_path):
    write_cells(tmp_path, "3k", "cells")
    first = deck.run(tmp_path / "one", "run.sp", DIVIDER, tmp_path)
    assert deck.figures(first, ["out_v"]) == {"out_v": 0.75}

    write_cells(tmp_path, "1k", "cells")
    second = deck.run(tmp_path / "two", "run.sp", DIVIDER, tmp_path)
    assert deck.figures(second, ["out_v"]) == {"out_v": 0.5}
    assert (tmp_path / "one" / "out.dat").read_text() != (tmp_path / "two" / "out.dat").read_text()


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(deck.DeckError, match="ngspice failed|printed no"):
        log = deck.run(tmp_path / "broken", "run.sp", DIVIDER, tmp_path)
        deck.figures(log, ["out_v"])
