# ==============================================================================
# test_rc_record.py   Known-answer tests of the ring's wiring resistance
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import rc_record  # noqa: E402


def test_series_and_parallel():
    pieces = ["a", "b", "c"]
    resistors = [("a", "b", 10.0), ("b", "c", 20.0), ("a", "c", 30.0)]
    assert rc_record.resistance(pieces, resistors, ["a"], ["c"]) == pytest.approx(15.0)
    assert rc_record.resistance(pieces, resistors, ["c"], ["a"]) == pytest.approx(15.0)
    assert rc_record.resistance(pieces, resistors, ["a"], ["b"]) == pytest.approx(10 * 50 / 60)


def test_joined_group():
    # b and c joined: 10 ohm in parallel with 40 ohm
    pieces = ["a", "b", "c"]
    resistors = [("a", "b", 10.0), ("a", "c", 40.0)]
    assert rc_record.resistance(pieces, resistors, ["a"], ["b", "c"]) == pytest.approx(8.0, rel=1e-6)


def test_open_wiring_fails():
    with pytest.raises(measure.MeasureError):
        rc_record.resistance(["a", "b", "c"], [("a", "b", 10.0)], ["a"], ["c"])


def _node(force_entry):
    """One node: heads h1 and h2 on a pad p; the force enters at force_entry."""
    lines = ["Rh1 n0__h1 n0__p 10", "Rh2 n0__h2 n0__p 10", "Rt n0__t n0__p 1",
             "Rf n0__f n0__t 2", "Rs n0__s n0__p 3",
             "X1 n0__h1 n7 vss rppd l=77.6u w=1u", "X2 n1 n0__h2 vss rppd l=77.6u w=1u"]
    senses = {"sp": "n0__s", "sn": "n0__s", "s1": "n0__s", "s2": "n0__s", "f1": "n0__f",
              "f2": force_entry}
    for kind, piece in senses.items():
        lines.append(f"XN{kind} {kind}__x g {piece} vss sg13_hv_nmos w=2u l=0.45u")
        lines.append(f"XP{kind} {kind}__x g {piece} vdda sg13_hv_pmos w=4u l=0.4u")
    return "\n".join(lines)


def test_a_tap_on_the_force_path_shares_its_wire():
    # f2 enters at the tap piece t, so the sense at s shares only the pad to the
    # heads (5 ohm), while f1 runs through t too
    pieces, resistors, contacts = rc_record.node_wiring(_node("n0__f"), 0)
    heads = contacts["heads"]
    sense = [contacts["sp"]["nmos"]]
    force = [contacts["f1"]["nmos"], contacts["f1"]["pmos"]]
    to_heads = rc_record.resistance(pieces, resistors, sense, heads)
    through = rc_record.resistance(pieces, resistors, force, heads)
    across = rc_record.resistance(pieces, resistors, force, sense)
    assert to_heads == pytest.approx(8.0, rel=1e-6)
    assert (through + to_heads - across) / 2 == pytest.approx(5.0, rel=1e-6)


def test_node_without_a_switch_pair_fails():
    text = "\n".join(line for line in _node("n0__f").splitlines() if not line.startswith("XPsn"))
    with pytest.raises(measure.MeasureError):
        rc_record.node_wiring(text, 0)
