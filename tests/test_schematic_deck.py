# ==============================================================================
# test_schematic_deck.py   Tests of the deck runner with schematic cells
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import schematic_deck  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_are_name_and_value_lines():
    text = "\n".join(["Circuit: deck",
                      "istart_end_ua = 0.0190",
                      "  istart_ratio_pct = 0.191  ",
                      "a_bias                  =  9.95e-06",
                      "* note = 3",
                      "Reference value : 8.0e-05",
                      "ratio = 1 2",
                      "= 4"])
    assert schematic_deck.figures(text) == ["istart_end_ua = 0.0190",
                                            "istart_ratio_pct = 0.191",
                                            "a_bias                  =  9.95e-06"]


def test_no_figure_gives_an_empty_list():
    assert schematic_deck.figures("Error: no such vector\n") == []


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_includes_follow_the_title_in_order():
    deck = "title line\n* banner\nX1 a b cell\n.end\n"
    text = schematic_deck.compose(deck, "/h.sp", "/n.spice", ["/s/bias.sp", "/s/op.sp"])
    assert text.splitlines() == ["title line",
                                 ".include /h.sp",
                                 ".include /n.spice",
                                 ".include /s/bias.sp",
                                 ".include /s/op.sp",
                                 "* banner",
                                 "X1 a b cell",
                                 ".end"]


@pytest.mark.parametrize("deck", ["", "\n* no title\n.end\n"])
def test_a_deck_without_title_fails(deck):
    with pytest.raises(measure.MeasureError):
        schematic_deck.compose(deck, "/h.sp", "/n.spice", [])


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def test_schematic_of_a_listed_cell_is_found(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* vitora_opamp, extracted by Magic\n"
                       ".subckt vitora_opamp inp inn out ibias vdda vss\n.ends\n")
    extracted, paths = schematic_deck.schematic_paths(ROOT, ["vitora_bias"], str(netlist))
    assert extracted == {"vitora_opamp": "capacitance only"}
    assert [os.path.basename(path) for path in paths] == ["vitora_bias.sp"]


def test_a_cell_both_extracted_and_schematic_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* vitora_bias, extracted by Magic\n"
                       ".subckt vitora_bias en enb ib1 ib2 vdda vss\n.ends\n")
    with pytest.raises(measure.MeasureError, match="extracted"):
        schematic_deck.schematic_paths(ROOT, ["vitora_bias"], str(netlist))


def test_a_cell_without_schematic_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(measure.MeasureError, match="no schematic"):
        schematic_deck.schematic_paths(ROOT, ["vitora_nothing"], str(netlist))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        schematic_deck.schematic_paths(ROOT, ["vitora_bias"], str(tmp_path / "none.spice"))


def test_a_missing_deck_exits_non_zero(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    assert schematic_deck.main(["benches/none.sp", "--schematic", "vitora_bias"]) == 1
